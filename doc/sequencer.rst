Sequencer
=========

``cacsync_seq`` (``rtl/cacsync_seq.sv``) makes the 21 switch phases of both mixer channels
and both damped integrators. It runs from CLK at 12.8 MHz on DVDD and is built from kit
standard cells. A 7-bit count c walks through one LO period: slot = c[6:4] (8 slots of
1.25 us) and tick = c[3:0] (16 ticks of 78.125 ns). Every line is a flip-flop output, so the
lines change only on rising CLK edges and never glitch.

Ports
-----

========== ========= =====================================================
Port       Direction Function
========== ========= =====================================================
clk        in        CLK, 12.8 MHz
rst_n      in        reset, active low, asserts asynchronously
ph[20:0]   out       phase lines, high = switch closed
========== ========= =====================================================

Phase lines
-----------

In the names, I and Q are the channel and 1 and 2 the bank (C1 or C2). The B lines serve
both channels.

===== ====== ========== ==================================================
Bit   Line   In reset   Switch
===== ====== ========== ==================================================
0     SI1P   low        bank 1 input, INP to capP, INN to capN
1     SI1N   low        bank 1 input, exchanged (negative weight)
2     TI1    high       bank 1 top plates to VCMI
3     DI1    low        bank 1 top plates to the summing node
4-7   SI2P   ...        the same for bank 2 (SI2P, SI2N, TI2, DI2)
8-15  SQ1P   ...        the same for channel Q (SQ1P to DQ2)
16    B1     low        bank 1 bottom plates to VCM
17    B2     low        bank 2 bottom plates to VCM
18    DCI    high       damping capacitor across Cf
19    DCR    low        damping capacitor reset to VCM - VCMI
20    RST    high       integrator and CMFB reset
===== ====== ========== ==================================================

Operation
---------

Bank 1 samples in the even slots and bank 2 in the odd slots. Each bank dumps its sample
into the summing node in the slot after, so both banks are busy in every slot. The Q
weights are the I weights two slots later.

==== ============= ======= ======= =============
Slot Sampling bank I       Q       Dumping bank
==== ============= ======= ======= =============
0    C1            +1      0       C2 (slot 7)
1    C2            +12/17  -12/17  C1 (slot 0)
2    C1            0       -1      C2 (slot 1)
3    C2            -12/17  -12/17  C1 (slot 2)
4    C1            -1      0       C2 (slot 3)
5    C2            -12/17  +12/17  C1 (slot 4)
6    C1            0       +1      C2 (slot 5)
7    C2            +12/17  +12/17  C1 (slot 6)
==== ============= ======= ======= =============

A sampling bank has its top plates on VCMI and its bottom plates on the input, through
S..P for a weight of zero or more and through S..N for a negative weight. A dumping bank
has its bottom plates on VCM (B) and its top plates on the summing node (D). A sample of
zero weight is not dumped: T stays closed instead, which resets the bank. The lines are
high in these ticks of a slot:

=================================== ==========
Line                                Ticks
=================================== ==========
S..P or S..N of the sampling bank    0 to 14
T of the sampling bank               0 to 13
D of the dumping bank, weight not 0  0 to 14
T of the dumping bank, weight 0      0 to 14
B of the dumping bank                0 to 14
DCI                                  0 to 7
DCR                                  9 to 14
=================================== ==========

T opens at tick 14, one tick before S, and that edge is the sampling instant. Every pair
that must not conduct together is separated by at least one tick with both open: S and
the B and D of its bank, SP and SN, T and D of the same bank and channel, DCI and DCR,
and RST and every D.

Reset and start
---------------

While RST_N is low every S, D and B line is low, every T line, DCI and RST are high, and
DCR is low. Reset holds the count at 127, so the first rising CLK edge that sees RST_N high
(E0) loads c = 0. After edge En the lines show c = n mod 128. Bank 2 holds no sample in
the first slot, so that slot dumps it as a zero weight (T2 closed, no D2). The reset state
was chosen so that no line rises at E0 while a line it must not overlap falls: at E0 only
RST falls and SI1P, SQ1P and B2 rise, and the first D rises at tick 16.

========================================== ==========
Event                                      Ticks
========================================== ==========
E0, first rising CLK edge with RST_N high  0
RST falls, slot 0 starts                   0
first slot-0 sampling instant (TI1, TQ1)   14
next slot-0 sampling instant               142
========================================== ==========

A bench computes t0 = E0 + 14 ticks from its CLK source. For example, with rising CLK
edges at (k + 1/2)/12.8 MHz and RST_N released at 13/12.8 MHz (1.015625 us, the middle of
a tick), E0 = 1.0546875 us and t0 = 2.1484375 us. The delay from the CLK edge to the
top-plate switch opening is not part of t0.

RST_N must be released synchronously to CLK, its rising edge meeting the flip-flops'
recovery and removal times against the rising CLK edge. A release inside that window can
start the count one tick early or late, which moves every sampling instant by 78 ns, or
2.8 degrees at 100 kHz, and gives a 4.9% vector error. Benches release RST_N in the middle
of a tick to avoid it.

Co-simulation in ngspice
------------------------

Transistor benches run the RTL in ngspice through d_cosim and Icarus Verilog. The top
``cacsync_seq_cosim`` (``rtl/cacsync_seq_cosim.sv``) has one input vector {clk, rst_n} and
one output vector. It is compiled with::

    iverilog -g2012 -o build/rtl/cacsync_seq.vvp -s cacsync_seq_cosim rtl/cacsync_seq.sv rtl/cacsync_seq_cosim.sv

and instantiated as below. d_cosim maps the port lists most significant bit first, so the
output list runs from PH20 down to PH0. It also reports nothing before the first time
step, so every output reads 0 at the operating point. To get the reset state into the
operating point, the six lines that are high in reset leave the top inverted and the
instance inverts them back (``~``). Each line then leaves through a bridge with 0.2 ns
edges and 1 kohm, as a standard-cell output would::

    aclk 0 clk clock
    .model clock d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0
    + rise_delay=1e-12 fall_delay=1e-12
    arst 0 rst_n reset
    .model reset d_osc cntl_array=[-1 1] freq_array=[1e3 1e3] duty_cycle={1 + 1e-6 - rst_release*1e3}
    + init_phase=-360e-6 rise_delay=1e-12 fall_delay=1e-12
    aseq [clk rst_n] [~seq20 seq19 ~seq18 seq17 seq16 seq15 ~seq14 seq13 seq12 seq11 ~seq10
    + seq9 seq8 seq7 ~seq6 seq5 seq4 seq3 ~seq2 seq1 seq0] sequencer
    .model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cacsync_seq.vvp"] delay=0.2n
    .model cell_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.2n t_fall=0.2n
    aout [seq0 seq1 ... seq20] [out0 out1 ... out20] cell_output
    r0 out0 PH0 1k
    ...

The d_cosim delay of 0.2 ns stands for the kit flip-flop's clock-to-output delay at light
load. Some behaviour of these models is easy to trip over:

- d_osc makes exact edges, but its level before the first edge mostly carries an
  undetermined strength, which d_cosim reads as x. An initial phase from 0 to 90 degrees
  puts the first rising edge at 1/2 to 1/4 of a period (init_phase = 360 (1/2 - delay
  fclk)). From 90 to 180 degrees the output starts high and the first rising edge is lost.
- An initial phase just below 360 degrees gives a strong 0 from time 0, so RST_N uses it.
  It rises at rst_release and falls again after about 1 ms.
- ngspice lowercases the sim_args path. signoff links the compiled file into the run
  folder, which avoids it. A run by hand needs a path without capitals.
- A missing or unreadable compiled file gives only the warning "mismatched XSPICE/co-
  simulator input counts", after which every output stays 0.

Verification
------------

``make seq-check`` runs ``benches/seq_cosim.sp``, the co-simulated sequencer with its
bridges for two LO periods, and ``scripts/seq_check.tcl`` reads the bridged lines in the
middle of every tick. It compares them with the weight table above, checks every one-tick
gap and the T-before-S order from the waveforms alone (the ticks in reset included, so E0
is covered), and times the first fall of TI1. The bench has no transistors, so it runs once
with DVDD at 1.2 V. ``make test`` runs it and fails on any error. These figures are from
that run:

============== ================================================== ======
Figure         Meaning                                            Value
============== ================================================== ======
seq_errors     mismatches and gap violations                      0
checked_ticks  ticks compared, reset ticks included               275
sampling_tick  first TI1 fall after E0, in ticks, through bridges 14.001
============== ================================================== ======

The whole-detector benches read CLK and RST_N from an event file through d_source
(``scripts/clock_source.tcl``, built by ``make bench-inputs``) instead of d_osc, because
d_osc bounds the analog time step. The flow is not built yet and stands in
``signoff/pending``.

Testbench and reset test
------------------------

The command bench ``seq`` (``scripts/seq_bench.tcl``, or ``make seq-bench`` outside
signoff) compiles two Icarus testbenches with the RTL and runs them. The runner fails on a
compile error, a non-zero exit, a line that Icarus marks as an error, or a result line that
is missing, repeated or not a plain count, so a broken run never reads as zero failures.

``tb/cacsync_seq_tb.sv`` holds the schedule of this page as its own table of weights in
seventeenths and compares all 21 lines with it in the middle of every tick, through 13 ticks
of reset and 1024 sample clocks after E0. Apart from the table, it checks from the lines
alone that every pair under Operation keeps its one-tick gap, that each T line opens
exactly one tick before its S line, that the Q weight of every slot (its sign when sampled,
zero or not when dumped) is the I weight two slots later, that no D2 line is high in the
first slot, that the lines change only on rising CLK edges, and that TI1 and TQ1 first
open 14 ticks after E0.

The same bench drives the real-number model (``model/cacsync_model.sv``) from the
sequencer's lines with vin = 1 V cos(2 pi 100 kHz (t - t0) + 30 deg), updated every 2.5 ns.
I and Q are averaged over the four LO periods from clock 104, when the 20 kHz pole has
settled, and each must lie within 0.05% of G0 A of G0 A cos(30 deg) and G0 A sin(30 deg).
The model runs on its ideal table with its noise off (``+cacsync_noise=0``), because the
check is of gain and phase. In a run by hand with the noise on (seed 1), Q came out 0.03% of
G0 A low, more than half the tolerance.

``tb/cacsync_reset_tb.sv`` asserts RST_N 64 times, with times drawn by ``$random`` from
seed 1. The flip-flops start unknown with CLK running. Each assertion follows a run of random
length and falls at a random point of its tick, so it lands anywhere in a slot, and every
eighth one falls exactly on a rising CLK edge. RST_N is held for 1 to 8 ticks and released at
a random point at least 5 ns from a rising CLK edge, which stands for the flip-flops'
recovery and removal window (see Reset and start). The test counts every unknown (x or z)
line 1 ps after each assertion and each release and in the middle of every later tick. In
reset it also checks every line against its reset level, and for every start that runs long
enough it checks that TI1 and TQ1 open exactly 14 ticks after E0. The test fails if fewer
than half of the starts get that far.

These figures are from ``signoff sim signoff/cacsync.toml seq --corner tt`` on the RTL in
Icarus, with I and Q from the model:

================ ================================================= ==========
Figure           Meaning                                           Value
================ ================================================= ==========
failures         schedule, rule, model and reset mismatches        0
checked_clocks   sample clocks compared line by line               1024
unknown_outputs  unknown lines after RST_N falls or rises          0
model I          settled mean, expected 0.919355 V                 0.919356 V
model Q          settled mean, expected 0.530790 V                 0.530790 V
starts timed     reset releases followed to the sampling instant   46 of 64
================ ================================================= ==========

One run of the bench takes about 4 s of CPU. The planted fault
``tests/faults/seq_q_offset.patch`` gives channel Q the I weights one slot later instead of
two. Applied by hand to a copy of the tree, it gave failures = 23552 in the same bench.
