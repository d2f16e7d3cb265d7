// cacsync_model: real-number model of both detector channels, one update per sample clock.
//
// The model follows the sequencer's own phase lines. When a bank's top-plate line falls it
// takes the charge q = s*C*vin at the bank's effective sampling instant, which lies an
// aperture away from that edge (s is +1 or -1 by the input line that is closed). When DCI
// rises it dumps the charge of the bank whose D line is high into the damped integrator,
// with the OTA's finite gain at the new output, slewing and settling, and kT/C and OTA noise
// from a seeded generator. Each dump also carries the output's spike: the bank, the reset Cd
// and the CMFB capacitors join the summing nodes before the OTA answers, so the output dips
// and recovers. Its area, linear in the old output and cubic in the step, goes out as a
// pulse one settling constant wide at the DCI rise, so that means over whole LO periods take
// it in.
//
// The parameters come from a table named by +cacsync_params=PATH, one "name value" per line
// (gain rows are "gain VOUT A", in increasing VOUT). +cacsync_noise=0 turns the noise off and
// +cacsync_seed=N sets its seed. Outputs are differential volts.

`timescale 1ps / 1fs

module cacsync_model (
    input  logic [20:0] ph,
    input  real         vin,
    output real         outi,
    output real         outq
);

    localparam int SI1P = 0,  SI1N = 1,  TI1 = 2,  DI1 = 3;
    localparam int SI2P = 4,  SI2N = 5,  TI2 = 6,  DI2 = 7;
    localparam int SQ1P = 8,  SQ1N = 9,  TQ1 = 10, DQ1 = 11;
    localparam int SQ2P = 12, SQ2N = 13, TQ2 = 14, DQ2 = 15;
    localparam int DCI = 18, RST = 20;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  MAX_GAIN_ROWS = 64;

    // table
    real c_bank[1:2];           // charge capacitance of each bank, per side (F)
    real cf, cd;                // feedback and damping capacitors, per side (F)
    real aperture[1:2];         // top-plate line falling to the effective sampling instant (s),
                                // negative where the input lags by more than the line's delay
    real tau, slew;             // OTA small-signal settling constant (s), output slew (V/s)
    real temperature;           // K, for kT/C
    real ota_sigma;             // OTA noise as a white input sample error, rms (V)
    real spike_none;            // spike area per volt of old output, no bank dumping (s)
    real spike_old[1:2];        // the same with bank 1 or 2 dumping (s)
    real spike_step[1:2];       // spike area per volt of that bank's output step (s)
    real spike_none_cube;       // per volt cubed of old output, no bank (s/V^2)
    real spike_step_cube[1:2];  // per volt cubed of the bank's output step (s/V^2)
    real gain_vout[MAX_GAIN_ROWS], gain_value[MAX_GAIN_ROWS];
    int  gain_rows;

    int  noise_on;
    int  seed;

    // input history for the sampling instant
    real vin_time[2], vin_value[2];

    // state of each channel (0 = I, 1 = Q)
    real vout[2];
    real charge[2][1:2];
    real dci_rise;

    // table reader
    function automatic void fail(input string message);
        $display("cacsync_model: %s", message);
        $fatal(1);
    endfunction

    task automatic read_table;
        string path, name, line;
        int    file, fields;
        real   value, second;
        logic [17:0] seen;

        if (!$value$plusargs("cacsync_params=%s", path))
            fail("no +cacsync_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});

        gain_rows = 0;
        seen = '0;
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f %f", name, value, second);
            if (name == "gain" && fields == 3) begin
                if (gain_rows == MAX_GAIN_ROWS)
                    fail("too many gain rows");
                if (gain_rows > 0 && value <= gain_vout[gain_rows - 1])
                    fail("gain rows not in increasing VOUT");
                if (second <= 0.0)
                    fail("gain not positive");
                gain_vout[gain_rows] = value;
                gain_value[gain_rows] = second;
                gain_rows++;
                continue;
            end
            if (fields != 2)
                fail({"unreadable line: ", line});
            if      (name == "c1")        begin c_bank[1] = value;    seen[0] = 1'b1; end
            else if (name == "c2")        begin c_bank[2] = value;    seen[1] = 1'b1; end
            else if (name == "cf")        begin cf = value;           seen[2] = 1'b1; end
            else if (name == "cd")        begin cd = value;           seen[3] = 1'b1; end
            else if (name == "aperture1") begin aperture[1] = value;  seen[4] = 1'b1; end
            else if (name == "aperture2") begin aperture[2] = value;  seen[5] = 1'b1; end
            else if (name == "tau")       begin tau = value;          seen[6] = 1'b1; end
            else if (name == "slew")      begin slew = value;         seen[7] = 1'b1; end
            else if (name == "temp_k")    begin temperature = value;  seen[8] = 1'b1; end
            else if (name == "ota_sigma") begin ota_sigma = value;    seen[9] = 1'b1; end
            else if (name == "spike_none")  begin spike_none = value;    seen[10] = 1'b1; end
            else if (name == "spike_old1")  begin spike_old[1] = value;  seen[11] = 1'b1; end
            else if (name == "spike_old2")  begin spike_old[2] = value;  seen[12] = 1'b1; end
            else if (name == "spike_step1") begin spike_step[1] = value; seen[13] = 1'b1; end
            else if (name == "spike_step2") begin spike_step[2] = value; seen[14] = 1'b1; end
            else if (name == "spike_none_cube")  begin spike_none_cube = value;    seen[15] = 1'b1; end
            else if (name == "spike_step1_cube") begin spike_step_cube[1] = value; seen[16] = 1'b1; end
            else if (name == "spike_step2_cube") begin spike_step_cube[2] = value; seen[17] = 1'b1; end
            else fail({"unknown parameter ", name});
        end
        $fclose(file);

        if (!(&seen))
            fail("the table lacks a parameter");
        if (gain_rows < 2)
            fail("the table needs two gain rows or more");
        if (c_bank[1] <= 0.0 || c_bank[2] <= 0.0 || cf <= 0.0 || cd <= 0.0)
            fail("a capacitor is not positive");
        if (tau <= 0.0 || slew <= 0.0 || temperature <= 0.0 || ota_sigma < 0.0)
            fail("tau, slew, temp_k or ota_sigma out of range");
    endtask

    // OTA gain at differential output v, linear between rows, held beyond the ends
    function automatic real gain_at(input real v);
        int k;
        if (v <= gain_vout[0])
            return gain_value[0];
        for (k = 1; k < gain_rows; k++)
            if (v <= gain_vout[k])
                return gain_value[k - 1] + (gain_value[k] - gain_value[k - 1]) *
                       (v - gain_vout[k - 1]) / (gain_vout[k] - gain_vout[k - 1]);
        return gain_value[gain_rows - 1];
    endfunction

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // kT/C charge of one switch opening on both sides, differential (C)
    function automatic real ktc_charge(input real capacitance);
        if (!noise_on)
            return 0.0;
        return normal() * $sqrt(2.0 * BOLTZMANN * temperature * capacitance);
    endfunction

    // input at time t, linear through its last two updates
    function automatic real input_at(input real t);
        if (vin_time[1] <= vin_time[0])
            return vin_value[1];
        return vin_value[1] + (vin_value[1] - vin_value[0]) * (t - vin_time[1]) /
               (vin_time[1] - vin_time[0]);
    endfunction

    // One dump into the damped integrator. Charge at the summing node, with the node at
    // -vout/A:  vout*((Cf + Cd)*(1 + 1/A) + Ck/A) = Cf*vout_old*(1 + 1/A_old) + q.
    // The OTA slews, then settles with tau, until Cd leaves at the DCI fall; the charge
    // still on its way then lands on Cf alone.
    function automatic real dump(input real old, input real q, input real ck, input real window);
        real settled, step, lag, a;
        int  pass;

        settled = old;
        for (pass = 0; pass < 4; pass++) begin
            a = gain_at(settled);
            settled = (cf * old * (1.0 + 1.0 / gain_at(old)) + q) /
                      ((cf + cd) * (1.0 + 1.0 / a) + ck / a);
        end

        step = settled - old;
        if ($abs(step) > slew * tau) begin
            lag = $abs(step) / slew - tau;
            if (lag >= window)
                lag = $abs(step) - slew * window;
            else
                lag = slew * tau * $exp(-(window - lag) / tau);
        end else begin
            lag = $abs(step) * $exp(-window / tau);
        end
        if (step < 0.0)
            lag = -lag;
        return settled + lag * cd / cf;
    endfunction

    initial begin
        read_table();
        if (!$value$plusargs("cacsync_noise=%d", noise_on))
            noise_on = 1;
        if (!$value$plusargs("cacsync_seed=%d", seed))
            seed = 1;
        for (int k = 0; k < 2; k++) begin
            vin_time[k] = 0.0;
            vin_value[k] = 0.0;
            vout[k] = 0.0;
            charge[k][1] = 0.0;
            charge[k][2] = 0.0;
        end
        dci_rise = 0.0;
        outi = 0.0;
        outq = 0.0;
    end

    always @(vin) begin
        vin_time[0] = vin_time[1];
        vin_value[0] = vin_value[1];
        vin_time[1] = $realtime * 1e-12;
        vin_value[1] = vin;
    end

    // sampling: top-plate line falls while an input line is closed
    task automatic sample(input int channel, input int bank, input logic positive,
                          input logic negative);
        real v;
        if (positive == negative)
            return;
        if (aperture[bank] > 0.0)
            #(aperture[bank] * 1e12);
        v = input_at($realtime * 1e-12 + (aperture[bank] < 0.0 ? aperture[bank] : 0.0));
        if (noise_on)
            v = v + ota_sigma * normal();
        charge[channel][bank] = (positive ? 1.0 : -1.0) * c_bank[bank] * v +
                                ktc_charge(c_bank[bank]);
    endtask

    always @(negedge ph[TI1]) sample(0, 1, ph[SI1P], ph[SI1N]);
    always @(negedge ph[TI2]) sample(0, 2, ph[SI2P], ph[SI2N]);
    always @(negedge ph[TQ1]) sample(1, 1, ph[SQ1P], ph[SQ1N]);
    always @(negedge ph[TQ2]) sample(1, 2, ph[SQ2P], ph[SQ2N]);

    // Each slot's dump is worked out at the DCI rise from the settling window of the slot
    // before, DCI high being the same 8 ticks in every slot.
    real window = 0.0;
    always @(negedge ph[DCI]) window = $realtime * 1e-12 - dci_rise;

    always @(posedge ph[DCI]) begin
        real q, ck, old, step;
        real area[2];
        int  channel, bank, dumping;
        logic [1:0] d;

        dci_rise = $realtime * 1e-12;
        for (channel = 0; channel < 2; channel++) begin
            d = channel == 0 ? {ph[DI2], ph[DI1]} : {ph[DQ2], ph[DQ1]};
            q = ktc_charge(cd);
            ck = 0.0;
            dumping = 0;
            for (bank = 1; bank <= 2; bank++)
                if (d[bank - 1]) begin
                    q = q + charge[channel][bank] + ktc_charge(c_bank[bank]);
                    ck = c_bank[bank];
                    dumping = bank;
                end
            old = vout[channel];
            area[channel] = 0.0;
            if (ph[RST] || window <= 0.0) begin
                vout[channel] = 0.0;
            end else begin
                vout[channel] = dump(old, q, ck, window);
                step = vout[channel] - old;
                if (dumping == 0)
                    area[channel] = spike_none * old + spike_none_cube * old ** 3;
                else
                    area[channel] = spike_old[dumping] * old + spike_step[dumping] * step +
                                    spike_step_cube[dumping] * step ** 3;
            end
        end

        // spike, then the settled output
        outi = vout[0] + area[0] / tau;
        outq = vout[1] + area[1] / tau;
        #(tau * 1e12);
        outi = vout[0];
        outq = vout[1];
    end

    // reset holds the outputs at the common mode
    always @(posedge ph[RST]) begin
        vout[0] = 0.0;
        vout[1] = 0.0;
        outi = 0.0;
        outq = 0.0;
    end

endmodule
