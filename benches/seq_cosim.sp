* cacsync_seq in d_cosim: phase lines against the weight table, two LO periods

.param fclk=12.8meg
* RST_N rises in the middle of tick 13: E0 is the next rising CLK edge, 13.5/fclk
.param rst_release={13/fclk}

* CLK, rising edges at (k + 1/2)/fclk
aclk 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* RST_N. A phase just below 360 deg is what gives a strong 0 from time 0, since other
* phases start with an undetermined strength that d_cosim reads as x. It rises at
* rst_release and stays high for about 1 ms.
arst 0 rst_n reset
.model reset d_osc cntl_array=[-1 1] freq_array=[1e3 1e3] duty_cycle={1 + 1e-6 - rst_release*1e3}
+ init_phase=-360e-6 rise_delay=1e-12 fall_delay=1e-12

* sequencer: most significant bit first, lines high in reset inverted back
aseq [clk rst_n] [~seq20 seq19 ~seq18 seq17 seq16 seq15 ~seq14 seq13 seq12 seq11 ~seq10
+ seq9 seq8 seq7 ~seq6 seq5 seq4 seq3 ~seq2 seq1 seq0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cacsync_seq.vvp"] delay=0.2n

* standard-cell outputs: 0.2 ns edges through 1 kohm
.model cell_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
aout [seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq8 seq9 seq10 seq11 seq12 seq13 seq14 seq15
+ seq16 seq17 seq18 seq19 seq20]
+ [out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ out16 out17 out18 out19 out20] cell_output
r0 out0 ph0 1k
r1 out1 ph1 1k
r2 out2 ph2 1k
r3 out3 ph3 1k
r4 out4 ph4 1k
r5 out5 ph5 1k
r6 out6 ph6 1k
r7 out7 ph7 1k
r8 out8 ph8 1k
r9 out9 ph9 1k
r10 out10 ph10 1k
r11 out11 ph11 1k
r12 out12 ph12 1k
r13 out13 ph13 1k
r14 out14 ph14 1k
r15 out15 ph15 1k
r16 out16 ph16 1k
r17 out17 ph17 1k
r18 out18 ph18 1k
r19 out19 ph19 1k
r20 out20 ph20 1k

* CLK and RST_N as the check sees them
aprobe [clk rst_n] [clk_v rst_n_v] cell_output

.control
save v(clk_v) v(rst_n_v) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
+ v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20)
tran 5n 21.5u
wrdata seq.dat v(clk_v) v(rst_n_v) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18)
+ v(ph19) v(ph20)
.endc

.end
