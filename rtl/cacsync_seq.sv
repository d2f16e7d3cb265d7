// cacsync_seq: switch phases of the two mixer channels and the damped integrators.
//
// A 7-bit count c steps through one LO period of 8 slots of 16 ticks (slot = c[6:4],
// tick = c[3:0]), and every phase line is a flip-flop loaded with the decoded value of
// the next count, so the lines change only on rising clk edges and never glitch.
// Reset holds c at 127, so the first rising edge that sees rst_n high (E0) loads c = 0,
// after edge En the lines show c = n mod 128, and the slot-0 sampling instant (TI1 and TQ1
// falling, tick 14) comes exactly 14 ticks after E0.
// Bank 1 samples in even slots and bank 2 in odd slots, each dumps in the slot after,
// and the Q weights are the I weights two slots later.

module cacsync_seq (
    input  logic        clk,
    input  logic        rst_n,
    output logic [20:0] ph
);

    // phase vector
    localparam int SI1P = 0,  SI1N = 1,  TI1 = 2,  DI1 = 3;
    localparam int SI2P = 4,  SI2N = 5,  TI2 = 6,  DI2 = 7;
    localparam int SQ1P = 8,  SQ1N = 9,  TQ1 = 10, DQ1 = 11;
    localparam int SQ2P = 12, SQ2N = 13, TQ2 = 14, DQ2 = 15;
    localparam int B1 = 16, B2 = 17, DCI = 18, DCR = 19, RST = 20;

    // I weights +1 +12/17 0 -12/17 -1 -12/17 0 +12/17, bit k for slot k
    localparam logic [7:0] I_NEGATIVE = 8'b0011_1000;
    localparam logic [7:0] I_NONZERO  = 8'b1011_1011;

    // Top-plate switches stay closed in reset, so E0 raises no line whose partner falls.
    localparam logic [20:0] RESET_LINES =
        (21'd1 << TI1) | (21'd1 << TI2) | (21'd1 << TQ1) | (21'd1 << TQ2) |
        (21'd1 << DCI) | (21'd1 << RST);

    // {D, T, SN, SP} of one bank of one channel
    function automatic logic [3:0] bank_lines(input logic sampling, input logic negative,
                                              input logic dump, input logic [3:0] tick);
        logic window, top_plate;
        window    = tick != 4'd15;
        top_plate = tick < 4'd14;
        if (sampling)
            return {1'b0, top_plate, window & negative, window & ~negative};
        else
            return {window & dump, window & ~dump, 2'b00};
    endfunction

    function automatic logic [20:0] decode(input logic [6:0] c, input logic bank2_empty);
        logic [2:0] slot, previous;
        logic [3:0] tick;
        logic       even, window;
        logic [20:0] lines;

        slot     = c[6:4];
        tick     = c[3:0];
        previous = slot - 3'd1;
        even     = ~slot[0];
        window   = tick != 4'd15;

        // channel I
        lines[DI1:SI1P] = bank_lines(even, I_NEGATIVE[slot], I_NONZERO[previous], tick);
        lines[DI2:SI2P] = bank_lines(~even, I_NEGATIVE[slot],
                                     I_NONZERO[previous] & ~bank2_empty, tick);

        // channel Q, index wraps modulo 8
        lines[DQ1:SQ1P] = bank_lines(even, I_NEGATIVE[slot + 3'd2],
                                     I_NONZERO[previous + 3'd2], tick);
        lines[DQ2:SQ2P] = bank_lines(~even, I_NEGATIVE[slot + 3'd2],
                                     I_NONZERO[previous + 3'd2] & ~bank2_empty, tick);

        // bottom plates, damping, reset
        lines[B1]  = ~even & window;
        lines[B2]  = even & window;
        lines[DCI] = tick <= 4'd7;
        lines[DCR] = tick >= 4'd9 && tick <= 4'd14;
        lines[RST] = 1'b0;
        return lines;
    endfunction

    logic [6:0] count, count_next;
    logic       bank2_empty, bank2_empty_next;

    // Bank 2 has sampled nothing before slot 1, so its first dump is a bank reset.
    assign count_next       = count + 7'd1;
    assign bank2_empty_next = bank2_empty & (count_next[6:4] == 3'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count       <= '1;
            bank2_empty <= 1'b1;
            ph          <= RESET_LINES;
        end else begin
            count       <= count_next;
            bank2_empty <= bank2_empty_next;
            ph          <= decode(count_next, bank2_empty_next);
        end
    end

endmodule
