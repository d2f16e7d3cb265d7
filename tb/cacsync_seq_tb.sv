// Self-checking testbench of cacsync_seq, with the real-number model at a known input

`timescale 1ps / 1ps

module cacsync_seq_tb;

    localparam int TICK = 78125;
    localparam int SLOTS = 1024;
    localparam int RESET_TICKS = 13;
    localparam int SHOWN = 20;

    // model input and its reading, whole LO periods after the output has settled
    localparam real AMPLITUDE = 1.0;
    localparam real THETA = 30.0;
    localparam real FREQUENCY = 100e3;
    localparam int  INPUT_STEP = 2500;
    localparam int  READ_FROM = 104;
    localparam int  READ_CLOCKS = 32;
    localparam real TOLERANCE = 5e-4;

    // line numbers in ph
    localparam int SI1P = 0, SI1N = 1, TI1 = 2, DI1 = 3;
    localparam int SI2P = 4, SI2N = 5, TI2 = 6, DI2 = 7;
    localparam int SQ1P = 8, SQ1N = 9, TQ1 = 10, DQ1 = 11;
    localparam int SQ2P = 12, SQ2N = 13, TQ2 = 14, DQ2 = 15;
    localparam int B1 = 16, B2 = 17, DCI = 18, DCR = 19, RST = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] ph;
    real         vin = 0.0;
    real         outi, outq;

    cacsync_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .ph   (ph)
    );

    cacsync_model model (
        .ph  (ph),
        .vin (vin),
        .outi(outi),
        .outq(outq)
    );

    // 78125 ps is odd, so the low half gets the extra picosecond. Falling edges then lie on
    // whole ticks and rising edges 39063 ps later.
    always begin
        clk = 1'b0;
        #39063;
        clk = 1'b1;
        #39062;
    end

    int failures = 0;
    int checked_clocks = 0;

    task automatic failure(input string message);
        if (failures < SHOWN)
            $display("seq_tb: %s", message);
        failures++;
    endtask

    function automatic string line_name(input int line);
        case (line)
            SI1P: return "SI1P";  SI1N: return "SI1N";  TI1: return "TI1";  DI1: return "DI1";
            SI2P: return "SI2P";  SI2N: return "SI2N";  TI2: return "TI2";  DI2: return "DI2";
            SQ1P: return "SQ1P";  SQ1N: return "SQ1N";  TQ1: return "TQ1";  DQ1: return "DQ1";
            SQ2P: return "SQ2P";  SQ2N: return "SQ2N";  TQ2: return "TQ2";  DQ2: return "DQ2";
            B1:   return "B1";    B2:   return "B2";    DCI: return "DCI";  DCR: return "DCR";
            RST:  return "RST";
            default: return "?";
        endcase
    endfunction

    // Schedule

    // weights in seventeenths, by slot
    function automatic int weight(input bit q, input int slot);
        if (!q)
            case (slot)
                0: return 17;   1: return 12;   2: return 0;    3: return -12;
                4: return -17;  5: return -12;  6: return 0;    default: return 12;
            endcase
        else
            case (slot)
                0: return 0;    1: return -12;  2: return -17;  3: return -12;
                4: return 0;    5: return 12;   6: return 17;   default: return 12;
            endcase
    endfunction

    // Lines in tick N after E0, or in reset for N < 0. Each bank of each channel has four
    // lines from S..P upward: S..P, S..N, T, D.
    function automatic logic [20:0] expected_lines(input int n);
        logic [20:0] lines;
        int slot, tick, w, base;
        bit window, sampling;

        lines = '0;
        if (n < 0) begin
            lines[TI1] = 1'b1;
            lines[TI2] = 1'b1;
            lines[TQ1] = 1'b1;
            lines[TQ2] = 1'b1;
            lines[DCI] = 1'b1;
            lines[RST] = 1'b1;
            return lines;
        end

        slot = (n / 16) % 8;
        tick = n % 16;
        window = tick <= 14;
        for (int q = 0; q < 2; q++)
            for (int bank = 1; bank <= 2; bank++) begin
                base = 8 * q + 4 * (bank - 1);
                sampling = slot % 2 == bank - 1;
                if (sampling) begin
                    w = weight(q, slot);
                    lines[base + (w < 0 ? 1 : 0)] = window;
                    lines[base + 2] = tick <= 13;
                end else begin
                    w = weight(q, (slot + 7) % 8);
                    if (bank == 2 && n < 16)
                        w = 0;
                    lines[base + (w != 0 ? 3 : 2)] = window;
                end
            end

        lines[B1] = slot % 2 == 1 && window;
        lines[B2] = slot % 2 == 0 && window;
        lines[DCI] = tick <= 7;
        lines[DCR] = tick >= 9 && tick <= 14;
        return lines;
    endfunction

    initial begin
        for (int slot = 0; slot < 8; slot++)
            if (weight(1, slot) != weight(0, (slot + 2) % 8))
                failure($sformatf("the bench's Q weight of slot %0d is not the I weight two slots later", slot));
    end

    // Rules read from the lines alone

    // pairs that must never be closed together, nor one in the tick after the other
    int pair_a[$], pair_b[$];

    initial begin
        pair_a.push_back(DCI);
        pair_b.push_back(DCR);
        for (int base = 0; base < 16; base += 4) begin
            pair_a.push_back(base);      pair_b.push_back(base + 1);
            pair_a.push_back(base + 2);  pair_b.push_back(base + 3);
            pair_a.push_back(RST);       pair_b.push_back(base + 3);
            for (int sample = base; sample < base + 2; sample++) begin
                pair_a.push_back(sample);  pair_b.push_back(base + 3);
                pair_a.push_back(sample);  pair_b.push_back(base % 8 == 0 ? B1 : B2);
            end
        end
    end

    task automatic check_rules(input int n, input logic [20:0] earlier, input logic [20:0] previous,
                               input logic [20:0] now);
        int a, b;

        foreach (pair_a[k]) begin
            a = pair_a[k];
            b = pair_b[k];
            if (now[a] === 1'b1 && now[b] === 1'b1)
                failure($sformatf("tick %0d: %s and %s overlap", n, line_name(a), line_name(b)));
            if ((previous[a] === 1'b1 && now[b] === 1'b1) || (previous[b] === 1'b1 && now[a] === 1'b1))
                failure($sformatf("tick %0d: no gap between %s and %s", n, line_name(a), line_name(b)));
        end

        // an input line falls one tick after its top plate
        for (int base = 0; base < 16; base += 4)
            for (int sample = base; sample < base + 2; sample++)
                if (previous[sample] === 1'b1 && now[sample] === 1'b0
                        && !(earlier[base + 2] === 1'b1 && previous[base + 2] === 1'b0))
                    failure($sformatf("tick %0d: %s does not open one tick before %s", n,
                                      line_name(base + 2), line_name(sample)));
    endtask

    // Each slot's observed weight class (+1, -1 or 0) from its sampling bank's sign in the slot
    // and that bank's dump in the next. Q must repeat I two slots later.
    int class_i[SLOTS + 1], class_q[SLOTS + 1];
    int sign_i, sign_q;

    function automatic int sampled_sign(input logic [20:0] lines, input int base);
        if (lines[base] === 1'b1 && lines[base + 1] === 1'b0)
            return 1;
        if (lines[base] === 1'b0 && lines[base + 1] === 1'b1)
            return -1;
        return 2;
    endfunction

    function automatic int weight_class(input int sign, input logic [20:0] lines, input int base);
        if (lines[base + 3] === 1'b1 && lines[base + 2] === 1'b0)
            return sign;
        if (lines[base + 3] === 1'b0 && lines[base + 2] === 1'b1)
            return 0;
        return 2;
    endfunction

    task automatic check_offset(input int n, input logic [20:0] now);
        int slot, base;

        slot = n / 16;
        base = slot % 2 == 0 ? 0 : 4;
        if (slot > 0) begin
            class_i[slot - 1] = weight_class(sign_i, now, 4 - base);
            class_q[slot - 1] = weight_class(sign_q, now, 12 - base);
        end
        sign_i = sampled_sign(now, base);
        sign_q = sampled_sign(now, base + 8);
        if (slot >= 3 && class_q[slot - 3] != class_i[slot - 1])
            failure($sformatf("slot %0d: Q weight class %0d, I two slots later %0d", slot - 3,
                              class_q[slot - 3], class_i[slot - 1]));
    endtask

    // Lines change only on rising CLK edges

    time rising = 0;

    always @(posedge clk)
        rising = $time;

    always @(ph)
        if (rst_n && $time != rising)
            failure($sformatf("lines change at %0d ps, between clock edges", $time));

    // First sampling instant

    time e0 = 0;
    time top_plate_fall = 0;

    always @(posedge clk)
        if (rst_n && e0 == 0)
            e0 = $time;

    always @(negedge ph[TI1])
        if (e0 != 0 && top_plate_fall == 0) begin
            top_plate_fall = $time;
            if (ph[TQ1] !== 1'b0)
                failure("TQ1 does not open with TI1");
        end

    // Model input

    // E0 is the first rising edge after the release, and t0 comes 14 ticks later
    localparam int FIRST_EDGE = RESET_TICKS * TICK + 39063;
    localparam int T0 = FIRST_EDGE + 14 * TICK;
    localparam real PI = 3.14159265358979;

    always begin
        vin = AMPLITUDE * $cos(2.0 * PI * FREQUENCY * ($realtime - T0) * 1e-12 + THETA * PI / 180.0);
        #INPUT_STEP;
    end

    // Outputs step once per slot, so their means over whole LO periods are the means of
    // their values in the middle of every tick.
    real sum_i = 0.0, sum_q = 0.0;

    task automatic check_model;
        real g0, i, q, i_expected, q_expected;

        g0 = (34.0 + 24.0 * $sqrt(2.0)) / 64.0;
        i = sum_i / (16 * READ_CLOCKS);
        q = sum_q / (16 * READ_CLOCKS);
        i_expected = g0 * AMPLITUDE * $cos(THETA * PI / 180.0);
        q_expected = g0 * AMPLITUDE * $sin(THETA * PI / 180.0);
        $display("seq_tb: model I %.6f V, Q %.6f V, expected %.6f V and %.6f V", i, q,
                 i_expected, q_expected);
        if ($abs(i - i_expected) > TOLERANCE * g0 * AMPLITUDE)
            failure($sformatf("model I is %.6f V, expected %.6f V", i, i_expected));
        if ($abs(q - q_expected) > TOLERANCE * g0 * AMPLITUDE)
            failure($sformatf("model Q is %.6f V, expected %.6f V", q, q_expected));
    endtask

    // Main sequence, read in the middle of every tick

    logic [20:0] earlier, previous, lines, expected;

    initial begin
        earlier = 'x;
        previous = 'x;
        for (int n = -RESET_TICKS; n < 16 * SLOTS; n++) begin
            @(negedge clk);
            lines = ph;
            expected = expected_lines(n);
            for (int line = 0; line < 21; line++)
                if (lines[line] !== expected[line])
                    failure($sformatf("tick %0d: %s is %b, expected %b", n, line_name(line),
                                      lines[line], expected[line]));
            if (n >= 0 && n < 16 && (lines[DI2] !== 1'b0 || lines[DQ2] !== 1'b0))
                failure($sformatf("tick %0d: bank 2 dumps before it has sampled", n));
            if (n > -RESET_TICKS + 1)
                check_rules(n, earlier, previous, lines);
            if (n >= 0 && n % 16 == 0)
                check_offset(n, lines);
            if (n >= 0 && n % 16 == 15)
                checked_clocks++;
            if (n >= 16 * READ_FROM && n < 16 * (READ_FROM + READ_CLOCKS)) begin
                sum_i += outi;
                sum_q += outq;
            end
            earlier = previous;
            previous = lines;

            // release a quarter tick before E0
            if (n == -1) begin
                #(TICK / 4);
                rst_n = 1'b1;
            end
        end

        check_model();
        if (e0 != FIRST_EDGE)
            failure($sformatf("E0 at %0d ps", e0));
        if (top_plate_fall != e0 + 14 * TICK)
            failure($sformatf("TI1 first opens %0d ps after E0, expected 14 ticks", top_plate_fall - e0));

        $display("result failures = %0d", failures);
        $display("result checked_clocks = %0d", checked_clocks);
        $finish;
    end

endmodule
