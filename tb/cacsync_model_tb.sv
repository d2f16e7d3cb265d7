// cacsync_model_tb: the sequencer and the real-number model with a sine input, as in the
// transistor benches. CLK rises at (k + 1/2) ticks, RST_N is released mid-tick in tick nrst,
// and t0, the slot-0 sampling instant, is 14 ticks after the first edge that sees it high.
//
// Plusargs: +out=PATH +clocks=N (sample clocks after that edge) +amp=V +fin=HZ +theta=DEG,
// and the model's own (+cacsync_params, +cacsync_noise, +cacsync_seed). The output file holds
// "t I t Q" rows at every step of the outputs, each step as two rows 1 ps apart.

`timescale 1ps / 1fs

module cacsync_model_tb;

    localparam real TICK = 78125.0;     // ps, 12.8 MHz
    localparam real VIN_STEP = 2500.0;  // ps between input updates
    localparam int  NRST = 26;
    localparam int  TICK0 = 14;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [20:0] ph;
    real         vin = 0.0;
    real         outi, outq;

    string path;
    int    clocks, file;
    real   amp, fin, theta, t0, t_end;
    real   last_i = 0.0, last_q = 0.0;

    cacsync_seq sequencer (.clk(clk), .rst_n(rst_n), .ph(ph));
    cacsync_model model (.ph(ph), .vin(vin), .outi(outi), .outq(outq));

    initial begin
        if (!$value$plusargs("out=%s", path) || !$value$plusargs("clocks=%d", clocks) ||
            !$value$plusargs("amp=%f", amp) || !$value$plusargs("fin=%f", fin) ||
            !$value$plusargs("theta=%f", theta)) begin
            $display("cacsync_model_tb: needs +out +clocks +amp +fin +theta");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cacsync_model_tb: cannot write %s", path);
            $fatal(1);
        end
        t0 = (NRST + 0.5 + TICK0) * TICK;
        t_end = (NRST + 0.5 + 16.0 * clocks) * TICK;
        $display("t0 = %.12e", t0 * 1e-12);
    end

    // clock and reset
    initial begin
        #(TICK / 2.0);
        forever begin
            clk = 1'b1;
            #(TICK / 2.0);
            clk = 1'b0;
            #(TICK / 2.0);
        end
    end

    initial begin
        #(NRST * TICK);
        rst_n = 1'b1;
    end

    // input on a fixed grid; a constant input is written once
    initial begin
        #1;
        if (amp == 0.0) begin
            vin = 0.0;
        end else begin
            forever begin
                vin = amp * $cos(2.0 * 3.14159265358979 * fin * ($realtime - t0) * 1e-12 +
                                 theta * 3.14159265358979 / 180.0);
                #(VIN_STEP);
            end
        end
    end

    // output steps
    always @(outi or outq) begin
        if ($realtime < 2.0)
            ;
        else if (outi != last_i || outq != last_q) begin
        $fdisplay(file, "%.12e %.9e %.12e %.9e", ($realtime - 1.0) * 1e-12, last_i,
                  ($realtime - 1.0) * 1e-12, last_q);
        $fdisplay(file, "%.12e %.9e %.12e %.9e", $realtime * 1e-12, outi, $realtime * 1e-12, outq);
        last_i = outi;
        last_q = outq;
        end
    end

    initial begin
        #1;
        #(t_end - 1.0);
        $fdisplay(file, "%.12e %.9e %.12e %.9e", $realtime * 1e-12, last_i, $realtime * 1e-12,
                  last_q);
        $fclose(file);
        $finish;
    end

endmodule
