* detector, sequencer and next stage, shared by the whole-detector testbenches
* The deck names the CLK and RST_N events (asource, clock_reset) and drives PH0 to PH20.

.include ../spice/cacsync.spice

* sequencer in Icarus; the six lines that are high in reset leave Icarus inverted, because
* d_cosim outputs read 0 until Icarus has run
aseq [clk rst_n] [~seq20 seq19 ~seq18 seq17 seq16 seq15 ~seq14 seq13 seq12 seq11 ~seq10
+ seq9 seq8 seq7 ~seq6 seq5 seq4 seq3 ~seq2 seq1 seq0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cacsync_seq.vvp"] delay=0.2n

xdut inp inn iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20
+ outip outin outqp outqn vcm vdd dvdd 0 cacsync

* next stage
Cloadip outip 0 1p
Cloadin outin 0 1p
Cloadqp outqp 0 1p
Cloadqn outqn 0 1p
