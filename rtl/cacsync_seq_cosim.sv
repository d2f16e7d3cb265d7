// cacsync_seq_cosim: cacsync_seq for ngspice d_cosim (ivlng), one input and one output vector
//
// d_cosim reports nothing before the first time step, so at the operating point every
// output reads 0. The lines that are high in reset therefore leave inverted and the
// d_cosim instance inverts them back (~), which puts the reset state into the operating
// point. d_cosim also maps its port lists most significant bit first.

`timescale 1ps / 1ps

module cacsync_seq_cosim (
    input  logic [1:0]  control,
    output logic [20:0] lines
);

    // RST DCI TQ2 TQ1 TI2 TI1
    localparam logic [20:0] HIGH_IN_RESET = 21'h144444;

    logic [20:0] ph;

    cacsync_seq sequencer (
        .clk  (control[1]),
        .rst_n(control[0]),
        .ph   (ph)
    );

    assign lines = ph ^ HIGH_IN_RESET;

endmodule
