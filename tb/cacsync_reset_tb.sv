// Reset test of cacsync_seq: RST_N asserted at random times from a fixed seed

`timescale 1ps / 1ps

module cacsync_reset_tb;

    localparam int TICK = 78125;
    localparam int RISE = 39063;
    localparam int RESETS = 64;
    localparam int SHOWN = 20;

    // Releases keep this far from a rising CLK edge, as the recovery and removal window of a
    // real flip-flop would ask. Assertions may fall anywhere, the edge itself included.
    localparam int GUARD = 5000;

    localparam int TI1 = 2, TQ1 = 10;
    localparam logic [20:0] RESET_LINES = 21'h144444;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [20:0] ph;

    cacsync_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .ph   (ph)
    );

    // falling edges on whole ticks, rising edges RISE later
    always begin
        clk = 1'b0;
        #RISE;
        clk = 1'b1;
        #(TICK - RISE);
    end

    int failures = 0;
    int unknown_outputs = 0;
    int resets = 0;
    int timed_starts = 0;
    int seed = 1;

    task automatic failure(input string message);
        if (failures < SHOWN)
            $display("reset_tb: %s", message);
        failures++;
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // counts the unknown lines, and in reset every line off its reset level
    task automatic check_lines(input string when, input bit in_reset);
        int unknown;

        unknown = 0;
        for (int line = 0; line < 21; line++)
            if ($isunknown(ph[line]))
                unknown++;
        if (unknown > 0 && unknown_outputs < SHOWN)
            $display("reset_tb: %0d unknown lines %s at %0d ps", unknown, when, $time);
        unknown_outputs += unknown;
        if (in_reset && ph !== RESET_LINES)
            failure($sformatf("lines %b %s at %0d ps, expected %b", ph, when, $time, RESET_LINES));
    endtask

    // Start from reset: E0 is the first rising edge that sees RST_N high, and TI1 and TQ1
    // must open 14 ticks after it.

    time e0 = 0;
    bit starting = 1'b0;
    bit timing = 1'b0;

    always @(posedge clk)
        if (rst_n && starting) begin
            e0 = $time;
            starting = 1'b0;
            timing = 1'b1;
        end

    always @(negedge rst_n)
        timing = 1'b0;

    always @(negedge ph[TI1])
        if (timing) begin
            timing = 1'b0;
            timed_starts++;
            if ($time != e0 + 14 * TICK)
                failure($sformatf("TI1 opens %0d ps after E0 at %0d ps, expected 14 ticks",
                                  $time - e0, e0));
            if (ph[TQ1] !== 1'b0)
                failure($sformatf("TQ1 does not open with TI1 at %0d ps", $time));
        end

    int hold, run, offset;

    initial begin
        // a few ticks with the flip-flops still unknown
        repeat (3) @(negedge clk);

        for (int r = 0; r < RESETS; r++) begin
            // assert anywhere in the tick, every eighth time on the rising edge itself
            offset = r % 8 == 3 ? RISE : draw(TICK);
            #offset;
            rst_n = 1'b0;
            resets++;
            #1;
            check_lines("after RST_N falls", 1'b1);

            hold = 1 + draw(8);
            repeat (hold) begin
                @(negedge clk);
                check_lines("in reset", 1'b1);
            end

            offset = (RISE + GUARD + draw(TICK - 2 * GUARD)) % TICK;
            #offset;
            rst_n = 1'b1;
            starting = 1'b1;
            #1;
            check_lines("after RST_N rises", 1'b0);

            // Runs are mostly long enough to reach the first sampling instant, and some end
            // inside the first slot.
            run = draw(4) == 0 ? 1 + draw(14) : 15 + draw(300);
            repeat (run) begin
                @(negedge clk);
                check_lines("after release", 1'b0);
            end
        end

        repeat (32) begin
            @(negedge clk);
            check_lines("after release", 1'b0);
        end

        if (timed_starts < RESETS / 2)
            failure($sformatf("only %0d of %0d starts reached the first sampling instant",
                              timed_starts, RESETS));

        $display("result failures = %0d", failures);
        $display("result unknown_outputs = %0d", unknown_outputs);
        $display("result resets = %0d", resets);
        $display("result timed_starts = %0d", timed_starts);
        $finish;
    end

endmodule
