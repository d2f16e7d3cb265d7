Design notes
============

Each entry is a failure met while building the detector, with its cause and the fix, or a
measurement that the design rests on. Figures up to the drawn mixer_core are from the
schematics with estimated wire loads; later ones say whether mixer_core was the extracted
layout.

Cost of verification
--------------------

CI must fit a machine with two cores, so we count the CPU time of the whole ``.ci/run``
(user plus sys) against 150 min, and one whole-detector transient of 81 clocks against the
plan's 120 s at ss. Before this work the whole CI took 283 min of CPU, and 67 whole-detector
transients of 230 to 262 s each made nearly all of it. A transient spends about three quarters
of its time loading the 463 PSP devices, of which the 21 clock drivers held 294.

We looked at where the time steps go in a 20-clock run at ss. A tick in which no line switches
takes about 8 points, set by the 10 ns step limit, while each of the five ticks per slot in which
lines switch takes 45 to 65 points: the bridge ramps, the driver stages and the charge transfer
that follows. About one step in five is rejected by the truncation-error test. Newton never
fails to converge, since raising ``itl4`` changes nothing.

Each lever was tried on that 20-clock run at ss (gear, reltol 1e-3, trtol 7, KLU unless the
row says otherwise). CPU times were taken on a loaded machine and scatter by about 10%
between identical runs, so the iteration count is the figure to compare.

============================================== ========== =========== ======= ================
Run                                            Iterations Time points CPU     Time reversals
============================================== ========== =========== ======= ================
10 ns step limit (as before)                   29,553     7,225       63 s    0
40 ns step limit                               34,809     5,566       80 s    12
trapezoidal rule, 10 ns                        22,929     5,696       57 s    0
trapezoidal rule, 40 ns                        22,021     3,982       54 s    3
trapezoidal rule, 10 ns, chgtol 1e-13          69,610     18,061      161 s   0
40 ns, abstol 1e-10, vntol 1e-5                25,944     5,512       63 s    0
``bypass=1`` or ``itl4=30``                    29,553     7,225       62 s    0
============================================== ========== =========== ======= ================

A longer step limit or looser tolerances give fewer points but more rejected steps, and
``bypass`` does nothing for the OSDI devices. The trapezoidal rule saves a fifth of the
iterations but is not accurate enough here: the 81-clock detect run at tt read a vector error
of 0.506% against 0.293% with gear (I 0.19% and Q 0.29% low), so it moves a function figure
by ten times what a cut may. Whole-detector runs keep gear.

The first pass adopted three cuts:

- The T and D lines have drivers without a complement stage, which takes the detector from
  463 to 431 PSP devices (Clock drivers, below).
- The linearity bench read a 48-clock record, since both of its amplitudes settle through the
  same pole from the same start.
- The tones bench read a 60-clock record (44 clocks to settle, two LO periods). Its 300 and
  500 kHz responses are 60 dB below full scale but ride on an LO-rate ripple of about 0.1 V,
  whose start-up transient is 45 times the response and decays only through the 20 kHz pole.
  With 16 clocks to settle the rejection read 51.0 and 47.5 dB against 60.6 and 58.3 dB.

======================================= ============= =============
Settling clocks, window                 300 kHz       500 kHz
======================================= ============= =============
49, four LO periods (81 clocks)         60.57 dB      58.31 dB
44, two LO periods (60 clocks)          60.34 dB      58.09 dB
36, two LO periods                      59.48 dB      57.24 dB
16, four LO periods (48 clocks)         51.01 dB      47.54 dB
======================================= ============= =============

That left the whole CI at 210 min of CPU (CI run of 237893d), 40 runs of them in the tones
bench.

Settled reading
~~~~~~~~~~~~~~~

The output of each channel settles as one decay. The damped integrator is the only state
that outlives a clock, so from the first LO period on, the mean over each LO period moves
toward its final value by the same factor every period, 0.285 for the 20 kHz pole over one
10 us LO period. The tt runs below show 0.284 to 0.287 in every channel of every input (the
reference, both harmonic pairs and the linearity pairs), and the tones runs at ss show 0.283
to 0.295. The final value is then the last period mean plus the rest of that geometric
series. ``cacsync::settled`` takes it from three or more period means, and it fails the run
when any step between them shows a factor outside 0.24 to 0.33, so a run that does not settle
as that one decay is never extrapolated.

The long runs read both ways show that the settled value is what their own tails head for,
and that the old windows were not quite there. The detect run of 81 clocks at tt
(``signoff sim`` at ab31611) reads 0.3233% by the old window (LO periods 6 to 9), 0.3140% from
its last four periods and 0.3133% from its first four. The tones runs of 60 clocks
(inverted pairs) read 59.56 and 58.18 dB from their first four periods and 59.57 and
58.14 dB from their last four.

The first period after reset is a little off the decay, and a small slower part remains, so
fewer periods read a little further from the settled value. Three periods from t0 + 2 clocks
read I 5e-5 V low on the 81-clock detect run, 0.005% of full scale. The detect, tones and
supply benches use them (27 clocks). Linearity keeps four periods from t0 (33 clocks),
because its 0.2 Vpp response is only 0.1 V. A few uV of difference between runs then move
compression by 0.005%, and three periods read it 0.073% at tt against 0.063% from four.

Each response of tones is read less one run with no input, in place of an inverted pair,
which drops the detector's offset and its start from reset, so the bench makes four runs
(100, 300 and 500 kHz and none) instead of five. The part of the response that is even in
the input, which a pair would also have removed, was 12 uV at full scale and at most 5 uV for
the harmonics at tt, 0.04 dB on a rejection figure. Linearity reads its two levels as they
are, offset included, because the offset is a digital correction, so CI makes no run with no
input for it. The runs of ``make input-range`` make one to print the offset (Offset from the
input common mode).

The same circuit at tt, before and after the cut (runs of ``scripts/simulate.tcl`` with the tt
header of ``signoff sim``, at ab31611 before the cut and on the working tree of this change
after it, on 8 cores loaded with 8 to 13 runs):

================================= ============================== =============== ============
Figure at tt                      Before                         After           Move
================================= ============================== =============== ============
vector error                      0.3233% (81 clocks)            0.3234%         +0.0001% FS
compression                       0.0535% (48 clocks)            0.0635%         +0.0100% FS
300 kHz rejection                 59.34 dB (60 clocks)           59.56 dB        +0.22 dB
500 kHz rejection                 57.96 dB (60 clocks)           58.23 dB        +0.27 dB
supply current with IREF          333.87 uA (81 clocks)          333.87 uA       0
CLK edge to top-plate opening     0.880 ns                       0.880 ns        0
CPU of one run                    235 to 251 s (60 clocks)       97 to 115 s (27 clocks)
================================= ============================== =============== ============

Each move is toward the settled value of the long run itself, and inside what a cut may move
a figure (0.02% of full scale, 0.5 dB). Compression at tt is 0.063%, against 0.008% on the
first circuits. The Cd switch change and the plate-to-plate loads (Compression at ss,
Conversion gain with the drawn array) moved it, and the 48-clock window read it 0.01% low.
At ss, three periods read the vector error 0.412% against 0.396% from four, and the 500 kHz
rejection 61.0 dB against 62.2 dB.

What was tried and not adopted:

- A 40 ns step limit, just over the 39 ns between CLK events, so that a quiet tick takes two
  points instead of eight. On a 24-clock run at tt it cut the iterations by 14% and moved I and
  Q by 2e-5 V, but two of four 33-clock runs at tt (300 and 500 kHz) stopped at 0.93 us with
  "timestep too small" at the reference node while the bias started from zero. The first pass
  had found 12 time-reversal lines with it at ss. Whole-detector runs keep 10 ns.
- Longer step limits in the startup bench. With 10 ns the run at ss with both supplies
  together went through in 13% less CPU, but at ff with DVDD late the step collapsed at
  24.6 us while the latches resolved on the ramp. 20 and 40 ns, with or without 1 nF on each
  supply node, collapsed at ss at 23.7 us (VDD near 1.1 V), and 40 ns at ff too. The startup
  bench keeps 5 ns over its ramps (Startup step limit, below).

The first step of this pass (33 clocks everywhere, linearity in pairs) was run whole twice:
the CI run of e96139f took 27 min of wall time and 146 min of CPU (145 min 6 s user and
53 s sys), and the same work at f30448c took 31 min and 165 min (163 min 51 s and 58 s),
against 210 min before. The machine alone moved the CPU time by 13%, so the three-period
records and the run with no input in linearity were added to leave a margin. Both runs made
57 whole-detector runs, and every one passed its sequence check with no time-reversal line.
In the second, the tones bench took 71 min, the startup bench 56 min and linearity 23 min.

The CI run of 4e40561, with every cut in place, took 29 min of wall time and 145 min of CPU
(144 min 28 s user and 55 s sys). Its 54 whole-detector runs all passed their sequence check
with no time-reversal line. The tones bench took 57 min, the startup bench 58 min and
linearity 18 min (sums of the runs' wall times on a machine running eight at once). Against
the slower run of f30448c the cuts saved 21 min. The startup bench is now the largest part,
and the model's transistor run and its fault will add to the total, so the startup bench is
the next place to look.

The CI run of d25f622 added the model bench (a 27-clock transient and four short block
runs at each corner, with its fault rerunning all of it), the sequencer's testbench, the
flow, and the startup change below. It took 25 min of wall time and 125.8 min of CPU
(124 min 50 s user and 57 s sys). The sums of its ngspice runs' wall times were 49 min for
tones, 38 min for startup, 15 min for linearity, 4.7 min for the model bench and 5.0 min for
its fault, and 4.7 min for detect. Its 60 whole-detector runs all passed their sequence
check, and one of them printed time-reversal lines (startup at ss, VDD late, below).

No bench runs an 81-clock transient any more, so the plan's budget for one (120 s at ss)
stands unmet in ``signoff/pending`` (transient_budget) with its last figure, 235 s. A 27-clock
record costs about 100 to 115 s at tt and ss on a loaded machine.

Startup step limit
~~~~~~~~~~~~~~~~~~

The startup bench makes nine runs of 110 us (three ramp orders at three corners), which took
58 min in the CI run of 4e40561 with the 5 ns step limit throughout. We split one run
into phases with ``stop when`` and ``resume`` and read ngspice's counters (``rusage``) at each
stop. In the run at tt with both supplies together (5 ns throughout, 339 s) the 20 us with
both supplies at zero took 24 s and 4,018 points, the ramps 13 s, the sample clock of reset
after them 3 s, and the 79 us of clocked operation 298 s and 29,375 points. A quiet tick took
16 points, set by the limit. The five ticks per slot in which lines switch took 51 to 72
points, most of them in the 2.5 ns after the CLK edge, where the limit does not bind.

The deck now holds the step to 5 ns from the start of each ramp until one sample clock after
it ends, and sets ``nostepsizelimit`` before, between and after the ramps. ngspice reads that
variable again at every ``resume``, so the deck stops the transient at each boundary and
switches it. With no limit a quiet tick takes 0 to 3 points and a switching tick 42 to 68, and
the 20 us at zero take 33 points. The same run at tt, stopped at the new boundaries, needed
86,277 iterations and 19,138 accepted points against 115,651 and 35,685.

The table compares ``signoff sim`` at 8181610 (before) with ``signoff sim`` with the deck of
78e8693 (after), both on the schematic. The ff runs with one supply late were read from the
CI run of 8181610, which ran the same decks. A ``signoff sim`` at tt of bcb5971 read the same
figures. CPU is user plus sys of ngspice on the deck that signoff wrote, with the old and the
new deck of each row run side by side so that both saw the same load (4 to 8 runs on 8
cores). At other times one deck took 228 s and 259 s in two runs, so the load matters.

====== ============ =============== ================= ====================
Corner Order        CPU (s)         Common mode (mV)  INP to INN (uA)
                    before / after  before / after    before / after
====== ============ =============== ================= ====================
tt     together     363 / 260       1.3806 / 1.2858   0.05858 / 0.05858
tt     VDD late     368 / 268       1.4275 / 1.2855   0.01958 / 0.01958
tt     DVDD late    372 / 280       1.3802 / 1.2859   0.3541 / 0.3541
ss     together     393 / 288       1.1643 / 1.0000   0.09937 / 0.09930
ss     VDD late     389 / 271       1.1639 / 0.9996   0.02070 / 0.02070
ss     DVDD late    374 / 278       1.1644 / 1.0000   0.2408 / 0.2408
ff     together     407 / 281       0.2133 / 0.2028   0.01606 / 0.01606
ff     VDD late     428 / 318       0.2133 / 0.2019   0.01600 / 0.01600
ff     DVDD late    393 / 292       0.2136 / 0.2026   0.3697 / 0.3697
Sum or worst        3485 / 2536     1.4275 / 1.2859   0.3697 / 0.3697
====== ============ =============== ================= ====================

The output common-mode error falls by 0.09 to 0.14 mV at tt, 0.16 mV at ss and 0.01 mV at ff,
at most 0.33% of the specification's 50 mV, and the three orders now agree within 0.001 mV at
each corner, where they differed by up to 0.047 mV. The figure moves this much with any step
limit in the clocked part. With 10 ns throughout, the tt run with both supplies together read
1.203 mV, 0.178 mV below 5 ns. The peak INP-to-INN current moves by less than 0.0002% at tt
and ff, since the ramps are stepped as before. At ss it moves by 0.07% at most, because
the free steps before a ramp leave the nodes a little apart when it starts. The ss run with
VDD late printed five time-reversal lines, all for the CLK edge at 31.914 us in the first slot
after reset, and its switch sequence held. No other run printed any.

The nine runs took 3,485 s of CPU before and 2,536 s after, 27% less (69% to 75% of the old
time per run). In the CI run of 4e40561 the bench took 58 min, so the change should save
about 16 min there, short of the 20 min we aimed at. In the CI run of d25f622 the bench
took 38 min. What remains is the switching ticks of
the clocked part, whose points are set by the edges themselves and not by the limit.

What was tried and not adopted:

- 10 ns throughout, at tt with both supplies together: 260 s, but the peak INP-to-INN current
  read 0.0697 uA against 0.0586 uA, so the ramps need 5 ns, and 10 ns collapsed at ff with
  DVDD late (above).
- ``maxord=3``: the run was identical, since ngspice never raises the gear order past 2.
- Two transients chained through a saved state, with 10 ns in the second, were not built.
  d_cosim cannot run a second transient in one process, and 10 ns gives a quiet tick 8 points
  where the free step gives it one or two.

Note that stopping a run moves it slightly. The 5 ns run at tt with eleven stops read
1.3831 mV against 1.3806 mV without them.

Timestep too small at the first edge out of reset
-------------------------------------------------

Every whole-detector run stopped at E0 + 0.2 ns (2.0705 us), at every corner, with
"timestep too small" on the supply or bridge branch. At E0 the RST line falls while SI1P,
SQ1P and B2 rise. Holding RST high, or holding SI1P, SQ1P and B2 low, let the run go on,
and so did RST from a PWL source with the same edge. Separate bridges per line, the
trapezoidal method, the sparse solver, 0.25 ns edges and a 0.3 ns cosim delay all failed
the same way. The cause inside ngspice was not found. The failure needs two bridge ramps that start at
the same instant, reltol 1e-4 and trtol at 1, which ngspice sets when XSPICE devices are
present; with trtol at 7 the same run at tt went through.
Whole-detector decks now set ``reltol=1e-3`` and ``xtrtol=7`` (the usual SPICE values) in
``benches/detector.inc``; the block benches keep the tighter reltol of the configuration.

Bench supplies overrode the corners
-----------------------------------

The first benches set ``.param vdd=3.3 dvdd=1.2`` after the corner's own parameters, so
ngspice used 3.3 V at every corner and the first ss and ff figures of the OTA benches were
taken at 3.3 V. The lines were removed, and every bench takes ``{vdd}`` and ``{dvdd}``
from the corner. The OTA figures were taken again (ota_settle 108, 112 and 117 ns,
ota_loop 80.2 to 80.6 degrees differential, 94.8 to 95.9 degrees common mode, at ss, tt
and ff).

One co-simulation per ngspice process
-------------------------------------

The d_cosim instance of the sequencer cannot run a second transient in the same ngspice
process. The tones and linearity benches need several runs each, so they are command
benches: ``scripts/simulate.tcl`` writes one deck per input from the detect deck and runs
each in its own ngspice process.

Measurements that fail quietly
------------------------------

A ``.meas ... param=`` line that scaled the CLK-to-sampling delay to ns printed "failed"
(ngspice's insertnumber) while the run went on. The delay is now measured in the control
section, with its parameters passed by ``.csparam``, and a failed measurement prints an
error line. ``scripts/simulate.tcl`` fails a run whose log shows an error, an aborted
transient, a failed measurement or a sequencer image that d_cosim could not open, since
d_cosim only warns and leaves every line in reset when its image is missing.

A parameter named after a function
----------------------------------

The input's sign was first a parameter named ``sgn``, which is also an ngspice function,
and the deck would not parse. It is now ``pol``.

Noise contributions of PSP devices
----------------------------------

In ngspice 45 the integrated-noise plot names each OSDI device's total with a trailing
space, so no expression can reach it, and its value is wrong. The noise bench sums the
per-device spectra of the spectral plot and integrates them itself; its own integral of
the in-band noise (11.602 uV) agrees with ngspice's total (11.587 uV) at tt.

An ``if`` on a missing vector
-----------------------------

In ngspice 45 an ``if`` whose condition names a vector that does not exist silently takes
the ``else`` branch. Every bench check is therefore written so that its ``else`` branch is
the failure, or the vector is set to a failing value before the measurement.

Noise margin
------------

The noise row is met with margin (18.19, 16.29 and 20.55 uV at tt, ss and ff, from
``signoff sim`` of the noise bench with the mixer_core cell as the OTA's load), but the OTA's input pair gives 8.0 uV of the 10.9 uV
in band at tt, above the plan's 6 uV allowance for it, and the top current sources
(XM7, XM8) give 6.4 uV. Larger input and current-source devices, or chopping, would
restore the allowance.

Level shifter at high VDD and low DVDD
--------------------------------------

The review feared that at ss, −20 C, VDD 3.6 V and DVDD 1.08 V the shifter's NMOS, with
about 0.3 V of overdrive, could not pull down against its PMOS. It does: at full drive M1
and M2 carry about eight times the current of the 0.3 um PMOS loads, and the clkdrv bench
still sees every edge with both input levels moved 20% of DVDD inside the rails (22.5% with
the kit's mos_sf devices, run by hand). The slowest edge there is 2.68 ns (schematic,
``signoff sim`` of clkdrv at ss with the crossing supplies) in the first cut and 1.88 ns
after the resizing described under Clock drivers.

Sequencer stuck in reset after a stepped operating point
--------------------------------------------------------

With both supplies at 0 V the operating point of the startup bench at ss converged only
through gmin and source stepping, and after that the d_source CLK and RST_N stayed unknown
for the whole run. The sequencer never left reset and the log said nothing. The startup
transient now starts with ``uic`` (every node at 0 V, which is the true state at power-up),
and the deck checks that TI1 falls after the reset release. The detect, tones, linearity
and supply runs also pass through gmin stepping (a singular node in the bias divider), but
their sequencer does leave reset, since their clk_to_sample measurement would fail
otherwise.

Step collapse while the supplies ramp
-------------------------------------

At ss, with both supplies ramping together, the startup run stopped at 23.7 us (VDD 1.12 V,
DVDD 0.40 V) with "timestep too small" while the clkdrv latches resolved. A 5 ns step limit
passes at the same CPU time. reltol 1e-4 also passes but costs 501 s a run against about
290 s.

With the new clock drivers the whole CI run at bf6b679 stopped the startup run at ff with
DVDD late at 24.6 us, again with "timestep too small" on the supply while the latches
resolved on the DVDD ramp. The startup deck now puts 1 Tohm from every node to ground
(``rshunt``), which carries a few pA, far below any junction leakage. That run then went
through (output common-mode error 0.21 mV, peak INP-to-INN current 0.37 uA) at the same
5 ns step limit.

With the mirrored bus channel of mixer_core (Offset from the input common mode) the CI run of
b0af09f stopped the startup run at tt with both supplies together at 31.914 us, the first
switching edge out of reset, with five time-reversal lines from the Icarus shim and then
"timestep too small" at node vdd. The step limit had been lifted 0.66 us earlier, one sample
clock after the last ramp. ngspice rejected a long step across the edge after d_cosim had
already advanced the sequencer, and d_cosim cannot take that back. The same edge had printed
reversal lines in four of the nine runs before. The deck now holds the 5 ns limit through
the first sample clock out of reset as well. All nine runs then went through with no
reversal line (``signoff sim signoff/cacsync.toml startup`` at 0dab026), the failing run in
240 s of CPU, and the output common-mode error and peak
INP-to-INN current read 0.97 mV and 0.38 uA at worst.

Deck expansion and kit paths
----------------------------

``scripts/simulate.tcl`` inlines every ``.include`` itself and first took a path that
starts with ``$PDK_ROOT`` as relative, which broke the startup deck's include of the kit's
standard cells. Such a path is now left to ngspice, which expands it. ngspice 45 also returns 0 with no "failed" from a
``meas ... avg`` whose window runs past the end of the data, so the startup deck checks the
time span first, and every other window ends before the transient does.

Operating point under mismatch
------------------------------

In the first whole CI run every mismatch sample of the tones bench ran into its 30-minute
limit. With MOS and resistor mismatch together (either alone converges) the operating point
of the whole detector fails gmin and source stepping, and the transient operating point
that ngspice falls back on did not end. The whole-detector decks now start the transient
from zero (``uic``) and let the 2 us of reset bring the bias up. At tt the vector error
moved from 0.2942% to 0.2930%, and the failing sample ran through in 263 s (vector error
0.194%).

Compression at ss
-----------------

The first CI run read 0.189% of compression at ss and 0.112% at ff against the
specification's 0.2% and the plan's 0.1%. The OTA was not the cause. In its integrator loop
with the outputs forced apart, its gain at 10 Hz fell from 1328 at VCM to 1306 at VCM ±
0.55 V at ss (1.6%, worth about 0.003% of compression), and at that swing every device kept
at least 0.07 V of Vds above Vdsat. The cause was in the integrator. The DCI switches on the
output side of Cd (M3N/M3P, M4N/M4P) open before the summing-side switches on the same edge,
and for that short time part of their channel charge passes through Cd into SUMP. When the
2 um PMOS turns off depends on the output voltage, so that charge is nonlinear in the output.

``benches/integrator_swing.sp`` (run by hand, one channel clocked with a static input,
0.585 V against ten times 0.0585 V) showed it: 0.180% at ss, with an output step at tick 8 of
−0.42 mV at the large level against −0.07 mV at the small one.

================================================ ========= ========= =========
Change in the integrator (hand-run bench)        ss        ff        tt
================================================ ========= ========= =========
none                                             0.180%    0.165%
NMOS switches narrowed to 0.4 um                 0.197%
PMOS switches narrowed to 0.4 um                 0.073%
both narrowed to 0.4 um (adopted)                0.072%    0.030%    0.041%
0.8 um switches with 0.4 um dummies              0.095%
================================================ ========= ========= =========

The dummies did worse because the charge does not split evenly between the two sides. With
the narrow switches the linearity bench reads 0.055%, 0.023% and 0.015% at ss, ff and tt
(81 clocks, schematic mixer_core, ``signoff sim`` at 08236fc), and 0.063% and 0.017% at ss
and ff with the extracted mixer_core and the 48-clock record (``signoff sim`` at b27b279;
0.066% at ss from 81 clocks on the same circuit). Settling, phase margins and noise did not
move (ota_settle 108 to 119 ns, differential margin 79.9 to 80.4 degrees, common-mode margin
93.3 to 95.6 degrees, noise 16.2 to 20.5 uV over ss, tt and ff).

Time reversal in the Icarus shim
--------------------------------

In the second whole CI run four runs of 43 printed "Error: time reversal ... in Icarus Shim
VPI!" two to six times. ngspice's d_cosim advances Icarus to the time of every analog step
that it is called in, and cannot take a step back. When ngspice then rejects that step, it
calls d_cosim again at an earlier time, and the shim reports the reversal and keeps its
state. The lines we read show Icarus at a rising CLK edge and ngspice asking for a time about
2 ns before it, which is a rejected step that ended on the edge. Such rejections come with
longer steps (12 lines in a 20-clock run with a 40 ns step limit, none with 10 ns), and they
cannot be removed from the project's side, since d_cosim has no support for abandoning a
step. An output edge that Icarus produced in the abandoned step could be lost.

Every whole-detector run (detect, supply, tones, linearity, startup) therefore goes through
``scripts/simulate.tcl``, which saves the 21 driver outputs and checks them against the
sequencer's schedule before it reports anything. In every tick the lines must hold their
scheduled states, the one-tick gaps and the top-plate rule, and every edge must belong to its
CLK edge (the same count, the same direction, at most 10 ns after the edge). A run that misses
any of this is void, reversal lines or not. A reversal line is accepted only when the
sequence holds, and every run prints their count (``reversal_lines``) and its CLK-to-sample
delay, which the detect bench's row reads. detect and supply became command benches for this,
because signoff voids a plain deck run on any line that starts with Error.

Goals and pending rows that signoff refused
-------------------------------------------

Two ``[[goal]]`` entries on bench figures (the CLK-to-sample delay and the start-up input
current) failed the first whole run, because a goal can only name the figure of a row.
They are rows of our own now (clk_to_sample, startup_input_current). In the second run
signoff failed the pending rows of the two stretch rows of the model, since a stretch row
fails nothing; they stand under a key of our own in the pending list.

Clock drivers
-------------

The slowest clkdrv edge found by hand was Y rising at ss, 85 C, 3.0 V (3.82 ns against the
4 ns row). P2 (0.3/2.5 um) charged LATCHB slowly, and the 0.5 um N3 then pulled DRIVE down
against 15 um of gates. P2 is now 1.5 um long, M2 is 6 um wide to win back the flip margin,
N3 is doubled and P3 trimmed to 1.5 um. The edge is 2.60 ns there, and the flip margin at the
crossing supplies is 17.5% of DVDD (it was 20%). Widening M1 instead was faster, but its drain
capacitance held LATCH down against MCAP while VDD ramped with DVDD absent, and Y rose to
1.39 V. M1 stays at 8 um unless MCAP grows with it.

The eight T and D lines use no complement, so they have their own driver without the
complement stage (clkdrv_single, 10 devices against 14).

Scaling only the output stages of the C2 drivers to 12/17 made the bank skew worse. With
identical drivers C2 opened 11 ps before C1; with the output stages at 12/17 it opened 38 to
49 ps early, because the pre-driver sees less load and the T lines' 25 fF of wire is not
scaled. The C2 drivers (clkdrv_c2, clkdrv_single_c2) scale P3 together with the output
stages and keep N3 at full size, which holds the skew within 5 ps at tt, ss and ff
(clkdrv_skew bench, schematic, before 2f0c3a7 and after 2e0bfec):

====== ============================= ===========================
Corner Before (same drivers), C2-C1  After (C2 drivers at 12/17)
====== ============================= ===========================
tt     -10.6 ps                      +1.9 ps
ss     -11.3 ps                      -4.6 ps
ff     -10.4 ps                      +4.0 ps
====== ============================= ===========================

Drawn mixer_core
----------------

The first extracted array missed charge_ratio by −1413, −984 and −1835 ppm at tt, ss and
ff. Its rows mixed C1 and C2 units, and each row's bottom-plate via tab ran beside the next
row's top-plate strap. C2's bottom plates switch during C1's dump, so that coupling moved
charge. Each row now holds one bank side, and alternate rows are mirrored so that tabs face
tabs and straps face straps (−243, +109 and −654 ppm).

Moving a dump switch's gate line outside its drain strap put D1 beside the TOP2P line, which
floats while D1 falls, and the ratio went to about −4600 ppm. Every dump switch is now
flipped so that gate lines face gate lines, and the right-hand buses are ordered so that no
phase line crosses a top-plate bus. The planted fault mixer_dump_gate_coupling keeps one
switch unflipped and is caught by charge_ratio (−5666, −4561 and −6927 ppm).

With P and N straps 2 um apart in every row, 51 fF (C1) and 38 fF (C2) of P-to-N top-plate
coupling acted on the mixer bench's moving summing nodes (+1342 to +1450 ppm). One bank side
per row brought this down to 13 and 9 fF. The array now reads +396, +512 and +320 ppm at
tt, ss and ff (extracted, ``signoff run signoff/mixer_core.toml``).

KLayout's DRC first reported NW.e1 (the NWell around the hv ntap enclosed it by less than
0.62 um) and M1.d (the generator's Metal1 on 0.4 um contacts was below the minimum area).
The script widens the NWell and adds a Metal1 patch on each narrow contact. Magic once wrote
an incomplete GDS ("Failure to read entire subtree") from a stale .mag that pointed to
generated cells never written to disk, so the script now starts from an empty cell and make
checks Magic's log.

Magic extracts each finger of a switch as a device of its own, which gave 464 transistors per
mixer_core against the schematic's 32 and would have tripled the cost of every
whole-detector run. ``layout/extract.tcl`` extracts the drawn GDS with Magic's own parallel
merge (32 instances with m=17 or m=12), and both configurations simulate that netlist through
their ``extracted`` key. It also sorts the coupling capacitors, because Magic writes them in a
different order on each run and the order alone moved charge_ratio by up to 12 ppm. Plain
labels on the eight plate buses keep the schematic's net names after flattening. With the
extraction checked against the schematic before any bench runs, an open top plate is now
caught by LVS, not by the mixer bench, so the strap fault names lvs.

Conversion gain with the drawn array
------------------------------------

With the drawn array in place the detector's conversion gain first read about 0.9% above
G0, and the vector error at tt went from 0.29% to 0.86% (detect at tt, extracted
mixer_core, ``signoff sim`` at 17552e2); under mismatch it reached 1.09% (``make
mismatch`` at b27b279). Magic adds 0.68 fF between the plates of every unit on top of the
cap_cmim device (BOTTOM1P to TOP1P is 11.4 fF for 17 units), which makes each bank 1.2%
larger than its unit count. A lone unit drawn by hand extracts the same 0.68 fF, and 0.40 fF
with a 2 um TopMetal1 pad in place of the 5.6 um one, so most of it is TopMetal1 and the MIM
plate edge seen against Metal5. Part of it may also be in the kit's perimeter term (0.96 fF a
unit). Both banks grow alike and the C2/C1 ratio holds.

The integrator's Cf and Cd are still schematics of ideal units, so they did not grow with the
banks. Once they are drawn from the same unit and strap they will carry the same parasitic,
so their schematic now carries it as an estimated load: 32 fF across each Cf (47 units) and
5.4 fF across each Cd (8 units). The pole does not move, since both grow alike. The vector
error is back to 0.32% at tt and 0.22% at ff (``signoff sim`` at 9b14d8f), and settling,
phase margins and noise moved by less than 0.5 ns, 0.05 degrees and 0.01 uV.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the
specification's ranges: ss at 85 C (3.0 V), ff at 3.0 V and 85 C, ff at 3.6 V and −20 C,
and tt transistors with the passives at wcs and at bcs. Every block kept working and every
row held. Figures below are from the run at 8ad7de3 (schematics, mixer_core extracted), whose
circuits are those of the last CI run. The first run, at eab595b before the integrator got its
plate-to-plate loads, gave the same figures to the digits shown. The clock-driver figures are
the worst over the four driver variants.

============ ========== ======= ======= ======== ========= ========= ========== ============
Crossing     ota_settle PM diff PM cm   clkdrv   flip      Y at      YB at      charge_ratio
                                        delay    margin    power-up  power-up
============ ========== ======= ======= ======== ========= ========= ========== ============
ss, 85 C     135.8 ns   80.8°   95.5°   2.65 ns  22.5%     0.105 V   2.999 V    +545 ppm
ff, 3.0 V    119.8 ns   80.3°   94.8°   2.03 ns  35%       0.085 V   3.000 V    +399 ppm
ff, −20 C    93.7 ns    79.6°   95.4°   1.24 ns  37.5%     0.120 V   3.600 V    +259 ppm
tt, wcs      118.9 ns   80.4°   95.8°   1.75 ns  30%       0.109 V   3.300 V    +437 ppm
tt, bcs      105.8 ns   79.9°   95.1°   1.74 ns  30%       0.121 V   3.300 V    +347 ppm
============ ========== ======= ======= ======== ========= ========= ========== ============

The limits are the specification's (500 ns, 60 degrees, ±2000 ppm) and the project's own
clkdrv rows (4 ns, 10% of DVDD, 0.3 V and 2.7 V). The static driver current stayed below
1 nA. The slowest driver edge, 2.65 ns at ss and 85 C, was 3.82 ns before the clock-driver
change.

Mismatch and input common mode
------------------------------

``make mismatch`` runs detect and linearity at five fixed seeds at tt (kit MOS, resistor and
capacitor mismatch), and ``make input-range`` runs detect and linearity at tt, ss and ff with
the source's common mode 0.25 V above and below the VCM pin. Both ran at b0af09f
(schematics, mixer_core extracted, 27-clock records with the settled reading), and every run
settled as one decay. Compression is read with each level's offset in the figure, and the
offset is the mean of the run with no input over its last LO period, as a magnitude of I and
Q (at b0af09f the linearity bench still made that run; the input-range benches make it).

======== ============ =========== ==========
Sample   Vector error Compression Offset
======== ============ =========== ==========
1        0.481%       1.487%      1.82 mV
2        0.535%       1.477%      2.12 mV
3        0.516%       0.596%      1.91 mV
4        0.662%       1.623%      3.28 mV
5        0.384%       0.785%      1.47 mV
======== ============ =========== ==========

Under mismatch the compression row fails in every sample. Each sample's offset of 1.5 to
3.3 mV is about 1.5 to 3% of the 0.2 Vpp response, and the figure moves by that share of
it which lies along the response. It stays in signoff/pending as compression_mismatch. The
nominal circuit's offset at VCM is under 0.1 mV (CI run of b0af09f). Until that commit the
linearity bench subtracted the run with no input, and the same seeds then read 0.06 to 0.07%
(at 8ad7de3).

================== ============ =========== ============ ============
Source common mode Corner       Vector      Compression  Offset
                                error
================== ============ =========== ============ ============
VCM + 0.25 V       tt           0.383%      0.032%       0.110 mV
VCM + 0.25 V       ss           0.454%      0.086%       0.112 mV
VCM + 0.25 V       ff           0.278%      0.044%       0.106 mV
VCM − 0.25 V       tt           0.306%      0.048%       0.002 mV
VCM − 0.25 V       ss           0.395%      0.006%       0.007 mV
VCM − 0.25 V       ff           0.213%      0.018%       0.009 mV
================== ============ =========== ============ ============

The function and compression rows hold across VCM ± 0.25 V at every corner, with the worst
compression 0.086% at ss and VCM + 0.25 V. A wider range has not been simulated. The 0.11 mV
left at VCM + 0.25 V, against under 0.01 mV at VCM − 0.25 V, has not been traced.

Offset from the input common mode
---------------------------------

With the source common mode 0.25 V off VCM the detector first read 1.1 to 1.5 mV of offset,
and compression read with it missed 0.2% by more than three times. The linearity bench ran
only at VCM and subtracted its run with no input from each level, which is an offset
correction, so it never saw this. The input-range runs read only the vector error, whose
asymmetry (0.50% at VCM + 0.25 V against 0.19% at VCM − 0.25 V, tt) was this offset.

The cause was the order of mixer_core's right-hand bus channel (TOP1P, TOP2P, TOP1N, TOP2N,
SUMP, VCMI, SUMN). TOP2P ran between TOP1P and TOP1N, while TOP2N had TOP1N on one side and
SUMP on the other, so the two sides of each bank saw the other bank's plate buses unequally.
One bank's plates take a common-mode step that follows the input's distance from VCM while
the other bank sits on the summing nodes, and the imbalance turned that step into
differential charge of one sign in every slot.

The channel is now a mirror about VCMI between two grounded shields (SHIELDW, TOP1P, TOP2P,
SUMP, VCMI, SUMN, TOP2N, TOP1N, SHIELDE, then the phase buses). The four plate buses run over
one span and VCMI covers both summing buses, so mirrored pairs run side by side over equal
lengths. The shields are tied to the ring's ground line, and the east one keeps the phase
buses from the group.

============================== ============ =============
Extracted coupling (fF)        Before       After
============================== ============ =============
TOP1P–TOP2P / TOP1N–TOP2N      6.88 / 5.23  10.74 / 10.55
TOP1P–TOP2N / TOP1N–TOP2P      1.24 / 5.93  1.23 / 1.20
SUMP–TOP2N / SUMN–TOP2P        0.79 / 0.00  0.04 / 0.00
T1–SUMP / T1–SUMN              0.07 / 0.64  0.06 / 0.05
TOP1P–VSS / TOP1N–VSS          21.7 / 20.6  27.8 / 28.2
============================== ============ =============

====== ============================ ============================
Corner Compression at VCM + 0.25 V  Compression at VCM − 0.25 V
       before / after (offset)      before / after (offset)
====== ============================ ============================
tt     0.770% / 0.032% (0.11 mV)    0.804% / 0.048% (0.002 mV)
ss     0.813% / 0.086% (0.11 mV)    0.658% / 0.006% (0.007 mV)
ff     0.795% / 0.044% (0.11 mV)    0.904% / 0.018% (0.009 mV)
====== ============================ ============================

Both columns are ``make input-range`` with the scripts of b0af09f, before on the earlier
layout and after on the mirrored one. The first reading settled I and Q apart and failed at
ss, VCM + 0.25 V, on the 0.2 Vpp run's Q. At θ = 0 that channel carries little more than the
offset, which builds up from reset at about 0.45 a period against the integrator's 0.285.
The linearity script now settles ``|I + jQ|`` period by period, which Q moves only in the second
order, and the before column is those records read again that way. The first layout change
met every row, and charge_ratio went from −432, −322 and −510 ppm to −317, −225 and −371 ppm
at tt, ss and ff (``signoff run signoff/mixer_core.toml``). DRC and LVS stayed clean.

Other figures moved with the new channel, though every row still holds. Against the CI run
of a118c88, the CI run of 405f5a6 reads the worst 300 kHz rejection 56.89 dB (was 59.53),
the worst 500 kHz rejection 56.62 dB (was 58.07), 55.06 and 56.30 dB under mismatch (were
57.69 and 57.92), and model_agreement 0.054 to 0.077% (was 0.014 to 0.041%).
None of these moves has been traced to a coupling yet.

With both levels read with their offset, the linearity bench's run with no input fed only
the offset figure, which no row reads. The CI run of 2be4fe1, which still made it, took
30 min 10 s and 152.7 min of CPU, over the budget of 150 min. CI now makes no such run (the
outside-CI configurations keep it and print the offset with ``-offset``), and the CI run of
405f5a6 took 30 min 23 s and 146.9 min. Its figures equal those of the CI run of b0af09f, except
the start-up rows, which that run did not complete at tt.

Start-up figure taken for a missing prefix
------------------------------------------

The CI run of edd65b2 met every built row, but signoff failed the startup row because the
figure (1.43 mV against at most 50 mV) looked to it like one printed without its unit's
prefix. The figure is in mV as the deck prints it, so the startup bench lists cm_err_mv in
``as_printed``, which is the remedy signoff names.

Real-number model
-----------------

``model/cacsync_model.sv`` is driven by the sequencer's own lines and works per slot. At
the fall of a bank's top-plate line it takes q = s·C·v(t) at the bank's effective sampling
instant, and at the rise of DCI it dumps the charge of the bank whose D line is high into
the damped integrator:

    vout·((Cf + Cd)(1 + 1/A) + Ck/A) = Cf·vout_old·(1 + 1/A_old) + q

with A the OTA gain at the new output, followed by slewing and settling until Cd leaves.
kT/C (two switch openings per use of every capacitor, Cd in every slot) and the OTA's noise
as a white error on each sample come from a seeded generator. The model bench
(``scripts/model.tcl``) writes the parameter table from six block runs at its corner:

================= ========================================================================== ============================= ===================
Parameter         Block run                                                                  At tt                         Carries
================= ========================================================================== ============================= ===================
c1, c2            benches/dump_spike.sp: each bank's packet into the integrator, per volt    944.87 and 666.99 fF          conversion gain
cf, cd            benches/model_blocks.sp: AC from both outputs, Cd across Cf and in reset   2615 and 445.1 fF             gain and pole
gain rows         benches/model_blocks.sp: DC servo of the OTA over ±1.6 V of output         38,600 at 0 V, 16,100 at      finite-gain loss
                                                                                             1.55 V
aperture1, 2      benches/clkdrv_skew.sp (CLK to TI1, TI2) less the input lag of both        −2.24 and −1.53 ns            phase
                  channels' banks from a 1 kohm leg
tau, slew         benches/ota_settle.sp: largest C1 packet                                   13.3 ns, 220 V/us             incomplete settling
temp_k, ota_sigma the blocks run's temperature; the OTA's in-band noise from                 300 K, 11.8 uV in band        dynamic range
                  benches/noise.sp
spike_*           benches/dump_spike.sp: the dip's area at each kind of dump                 see The dump's spike          gain lost in the
                                                                                                                           dips
================= ========================================================================== ============================= ===================

The mixer bench (``benches/mixer.sp``) still runs in the model bench, and the table's comment
row gives the packets against its c1 and c2 (−0.054% and −0.008% at tt, 2ed1198).

Against G0, at full scale and 30 degrees on the same 27-clock record and settled reading as
the detect bench (``signoff sim`` of model at 2ed1198, model and schematic with mixer_core
extracted):

====== ============== ============== ============ ============= ==========
Corner Model gain     Transistor     Model phase  Transistor    agree_pct
       against G0     gain           error        phase error
====== ============== ============== ============ ============= ==========
tt     −0.310%        −0.285%        −0.066°      −0.087°       0.025%
ss     −0.421%        −0.381%        −0.068°      −0.089°       0.040%
ff     −0.193%        −0.178%        −0.068°      −0.074°       0.015%
====== ============== ============== ============ ============= ==========

The model's gain carries the dips at every dump (−0.19% at tt), the packets into the
integrator against Cd, and the OTA's finite gain (2.28/A, −0.006%), and its phase carries
the aperture. The input lag sets the phase: the two channels' C1 banks load each leg with
1.3 pF and the sample is the input of about 3 ns earlier, while the top-plate line opens
0.88 ns after the CLK edge, so the effective instant is about 2 ns before t0. How the dips
and the packets came in, and what agreement read before, is in The dump's spike below.

The model's gain against level, read as the linearity bench reads it (2 Vpp against ten times
0.2 Vpp at θ = 0), is −0.0024% at tt, +0.0004% at ss and −0.0025% at ff (level_change_pct of
the same runs). ``doc/plots/compression.png`` shows the model's curve beside the
transistors'.

Two faults were found in the model's first cut and fixed:

- The OTA gain was first taken with the resistor equivalent of the switched-capacitor CMFB
  that the noise bench uses. Its 11 Mohm from each output to the CMFB node loads the outputs
  differentially, and the servo read 4200. The summing node of the whole detector at tt moves
  by 1/33,000 of the output from slot to slot, since the CMFB's capacitors draw their charge
  from the OTA's output, never from the summing node. The servo now drives the CMFB node
  from the output common mode directly and reads 38,600. This took 0.05% of loss out of the
  model.
- The aperture was first the driver delay plus the input lag, and the model read +0.13° of
  phase where the transistors read −0.087°. A sample of a lagging input is the input of an
  earlier instant, so the lag is subtracted. The model then reads −0.067°.

Two smaller failures met while building the model bench:

- The model's testbench first ran at 1 ps resolution. Half a CLK period is 39,062.5 ps, so
  every half period rounded up and the clock drifted 1 ps a period. After 200 clocks the
  ideal model read 0.1° of phase error. The model and its testbench now use 1 fs
  resolution, and the ideal table gives I and Q to 1.3e-6.
- ``benches/model_blocks.sp`` first set abstol to 1e-15 for a precise gain sweep. Its
  operating point then failed through gmin and source stepping and ran on for minutes.
  With ngspice's default abstol, reltol 1e-6 and vntol 1e-9 it converges in under 3 s and
  the summing-node steps (about 3 uV a point) are still resolved.

The noise figure of the model is a run of 64 blocks of 0.5 ms with no input (17.2 uV
input-referred at tt, against 18.2 uV from the noise bench, the in-band OTA noise treated as
white). dr_db is full-scale rms over that.

Fault aimed at the model
------------------------

A fault in a cell must move a model row through the parameters that the model bench takes.
Only beat_h3 can move that way, since agreement follows the circuit. We tried these slips at
tt (and ss where noted) and took the beat's third harmonic from the model bench (runs by hand,
``signoff sim`` of model in a patched copy):

========================================================= ===================================
Slip                                                      beat_h3 (model)
========================================================= ===================================
OTA PMOS cascodes (M5, M6) at one finger instead of six   −94 dBc
OTA NMOS cascodes (M3, M4) at one finger instead of six   −76 dBc
bias, VBNC diode (M13) 16 um long instead of 4 um         −78 dBc
bias, VBNC diode 12 um long                               −69 dBc at ss
bias, VBNC diode 24 um or 40 um long                      the settled reading fails
bias, VBPC diode (M6) 4, 8 or 15 um instead of 1.5 um     −83 to −94 dBc
OTA degeneration resistors 60 um or more instead of 15 um OTA common mode off by 1.5 V, the
                                                          blocks run fails
OTA NMOS cascodes 10 or 16 um long                        the blocks run fails
bias, VCM divider's R3 60 um instead of 20 um             −67 dBc at tt, −54 dBc at ss
bias, VCM divider's R3 100 um                             −37 dBc at tt
========================================================= ===================================

The OTA holds its gain across its swing through most single slips, so only a slip that takes
output headroom away moves the beat. The planted fault (``tests/faults/bias_vcm_divider.patch``)
is R3 at 60 um, which puts VCM at 3/8 of VDD. It fails beat_h3 at ss, where the supply is
lowest, and the model still agrees with the transistors there (0.15%), so the model sees the
fault through its gain curve rather than by losing track of the circuit.

Solver share of small differences
---------------------------------

The whole-detector decks run at reltol 1e-3 (gear, KLU, xtrtol 7), which leaves an output
error of some tens of microvolts that a run with no input does not remove. Every figure read
from a small difference therefore shows its solver share on one case, tt, at a tolerance ten
times tighter than CI's. Where the share is more than a fifth of its row's margin (the
distance from the figure to its limit), the bench must run tighter in CI.

``make convergence`` runs ``benches/convergence.toml`` at tt. Its whole-detector benches
(detect_tight, tones_tight, linearity_tight, startup_tight, supply_tight) are CI's commands
and record lengths with ``reltol=1e-4`` given to ``scripts/simulate.tcl``. The mixer and OTA
decks set reltol 1e-4 in their own ``.options`` line, which wins over ``[spice]``, so make
writes copies of them into ``build/`` with 1e-5 in that line and nothing else changed
(mixer_tight, ota_settle_tight). clkdrv_skew has no line of its own and takes 1e-5 from the
configuration's ``[spice]`` (clkdrv_skew_tight). At 3fee593 the configuration also ran the CI
mixer deck (mixer), and it read every digit as ``signoff/mixer_core.toml`` does although its
own ``[spice]`` says 1e-5, which shows that the deck's line is the one used. That bench and
the 1 nF copies below left the configuration when the CI deck moved to 1 nF.

The CI figures are ``signoff sim signoff/cacsync.toml BENCH --corner tt`` at 1f9b0be (tones
with ``--samples 0``, so that only the nominal circuit runs) and ``signoff sim
signoff/mixer_core.toml mixer --corner tt``. The tight figures are ``signoff sim
benches/convergence.toml BENCH_tight --corner tt`` with the configuration of 3fee593. Every
whole-detector figure is from the schematics with mixer_core extracted, and the mixer
figures are from the extracted mixer_core alone. Every whole-detector run that finished
passed its sequence check with no time-reversal line, except the start-up run described
below.

============================ ============ ========== ============ ========= ======== ======== =======
Figure at tt                 CI tolerance Tight      Solver share Limit     Margin   Fifth    Tighter
============================ ============ ========== ============ ========= ======== ======== =======
detect vector error          0.3234%      0.3302%    +0.0068%     ≤ 1%      0.677%   0.135%   no
detect I                     0.91754 V    0.91738 V  −0.16 mV     no row
detect Q                     0.52788 V    0.52790 V  +0.02 mV     no row
CLK edge to sample           0.8800 ns    0.8727 ns  −0.0073 ns   ≤ 5 ns    4.12 ns  0.82 ns  no
300 kHz rejection            59.56 dB     59.45 dB   −0.11 dB     ≥ 40 dB   19.56 dB 3.91 dB  no
500 kHz rejection            58.23 dB     58.20 dB   −0.03 dB     ≥ 40 dB   18.23 dB 3.65 dB  no
compression                  0.0635%      0.0026%    −0.0609%     ≤ 0.2%    0.137%   0.027%   **yes**
linearity offset             0.0534 mV    0.0504 mV  −0.0030 mV   no row
start-up CM error, DVDD late 1.2859 mV    1.7067 mV  +0.421 mV    ≤ 50 mV   48.71 mV 9.74 mV  no
same, step held to 5 ns      1.3799 mV    1.7687 mV  +0.389 mV    ≤ 50 mV   48.62 mV 9.72 mV  no
INP-to-INN peak, DVDD late   0.3541 uA    0.3483 uA  −0.0058 uA   ≤ 5 uA    4.646 uA 0.929 uA no
supply current with IREF     333.87 uA    333.81 uA  −0.06 uA     ≤ 900 uA  566.1 uA 113.2 uA no
charge ratio                 +396.2 ppm   +394.7 ppm −1.5 ppm     ±2000 ppm 1604 ppm 321 ppm  no
mixer C1                     944.634 fF   944.635 fF +0.001 fF    no row
mixer C2                     667.065 fF   667.064 fF −0.001 fF    no row
C2 against C1 top skew       −0.02 ps     +0.06 ps   +0.09 ps     ±0.4 ns   0.400 ns 0.080 ns no
OTA settling                 112.35 ns    112.36 ns  +0.01 ns     ≤ 500 ns  387.6 ns 77.5 ns  no
============================ ============ ========== ============ ========= ======== ======== =======

CI's tolerance is reltol 1e-3 for the whole detector and 1e-4 for the blocks, and the tight
one 1e-4 and 1e-5. The margin is taken from the CI figure.

Compression is the one figure that must run tighter. Nearly all of the 0.063% that the
linearity bench reads at tt is solver error, and at reltol 1e-4 it reads 0.0026%, which
agrees with the +0.0027% that 81-clock records read at 1e-4 (e861400). The bench's three
runs cost 2.1 times as much at 1e-4 (table below). It took 15 min in the CI run of d25f622,
so at 1e-4 it would have added about 16 min. Since 6963797 it runs at reltol 1e-4 with
chgtol 1e-13 (Linearity at reltol 1e-4 and the tones step limit), and its own share at reltol
1e-5 is in Level dependence at every corner. Every other share is below a twentieth of its margin.
The rejection figures, read from responses of about a millivolt, move by 0.11 dB at most.

The start-up bench does not run at reltol 1e-4 as it stands. With both supplies together the
run stopped at 58.24 us, and with VDD late at 40.04 us, each with "timestep too small" at
node vdd. Both stops came in the clocked part, where the deck lets the step run free, after
27 and 9 lines of "XSPICE time is behind vtime" from the sequencer's d_cosim, which no run
at 1e-3 prints. The run with DVDD late went through but printed 121 time-reversal lines,
although its switch sequence held. To read the share on clean runs we made a copy of the
startup deck in which the step is held to 5 ns throughout (every ``set nostepsizelimit``
made ``unset``). It ran DVDD late at tt at reltol 1e-3 and 1e-4 with no time-reversal line
(``scripts/simulate.tcl`` with ``order=2`` under ``signoff sim`` at tt, in a configuration
outside the repository with the cells and ``[spice]`` of ``benches/convergence.toml``). The
two ways agree on a share of about +0.4 mV, far below a fifth of the margin. The peak
current is read during the ramps, which every run passed, and with both supplies together it
read 0.0866 uA against 0.0586 uA at 1e-3 before the run stopped.

CPU time is user plus sys of each ``signoff sim``, one bench at a time on one core of a
machine that other work kept busy. The block benches' few seconds are mostly signoff's own
preparation.

============================= ===== ============== ============== =======
Bench                         Runs  CI tolerance   Tight          Ratio
============================= ===== ============== ============== =======
detect                        1     96 s           191 s          2.0
tones                         4     367 s          796 s          2.2
linearity                     3     323 s          668 s          2.1
supply                        1     116 s          188 s          1.6
startup                       3     873 s          214 s, stopped
startup, DVDD late alone      1     about 290 s    515 s          1.8
startup, step held, DVDD late 1     354 s          629 s          1.8
mixer                         1     3.8 s          3.7 s
ota_settle                    1     11.6 s         8.9 s
clkdrv_skew                   1     7.6 s          6.5 s
============================= ===== ============== ============== =======

Mixer bench capacitor
~~~~~~~~~~~~~~~~~~~~~

The mixer bench holds each summing node with 100 pF, so a packet moves it by about 9 mV, and
whatever capacitance sits on the summing node and on the bank's top-plate line keeps part of
the charge. The configuration's mixer_1nf and mixer_1nf_tight are the mixer deck with 1 nF
on each side (both bench capacitors and the three lines of the control block that repeat the
value). The 10 pF and 10 nF rows come from the same kind of copy in a configuration outside
the repository. All are at tt on the extracted mixer_core. Since 9fbd7f1 the CI deck itself
holds 1 nF.

=============== ======= ============ ============ ============
Bench capacitor reltol  C1           C2           Charge ratio
=============== ======= ============ ============ ============
10 pF           1e-4    937.291 fF   666.842 fF   +7897 ppm
100 pF (CI)     1e-4    944.634 fF   667.065 fF   +396.2 ppm
100 pF          1e-5    944.635 fF   667.064 fF   +394.7 ppm
1 nF            1e-4    945.380 fF   667.039 fF   −431.7 ppm
1 nF            1e-5    945.383 fF   667.038 fF   −436.7 ppm
10 nF           1e-4    945.455 fF   667.036 fF   −516.3 ppm
=============== ======= ============ ============ ============

C1 reads low by about 90 fF times the summing-node step (0.82 fF at 100 pF, 0.08 fF at 1
nF), so it closes on 945.46 fF as the bench capacitor grows. C2 hardly moves, which we read
as two parasitics cancelling. C2 dumps onto nodes that already hold C1's packet, so its top
plates end 2.7 mV below VCMI while the summing nodes step 6.7 mV up, and the top-plate and
summing-node capacitances take charge of opposite sign. With 100 pF the bench therefore
reads the C2/C1 ratio about 830 ppm above a stiff summing node at tt (+396 ppm against −432
ppm at 1 nF and −516 ppm at 10 nF). In the detector the OTA holds the summing nodes, so the
larger capacitors are the closer case. The charge_ratio row holds with either, and the
solver share at 1 nF is −5 ppm. With 1 nF the row reads −432 ppm at tt, −322 ppm at ss and
−510 ppm at ff (the mixer runs of the model bench at 9fbd7f1), against +396, +512 and +320
ppm at 100 pF.

Linearity at reltol 1e-4 and the tones step limit
--------------------------------------------------

At the decks' reltol 1e-3 nearly all of the 0.063% of compression that the linearity bench
read at tt was solver error (Solver share of small differences). The bench now runs at
reltol 1e-4 with chgtol 1e-13, on the same 27-clock record and three-period window as the
other whole-detector benches, and costs about 6% more than before. The tones bench runs
with a 20 ns step limit, which takes a tenth off its iterations. Reltol 1e-4 alone would have
doubled the linearity bench, about 16 min of CPU in CI, and it does not run at ff.

Every figure here is from the schematics with mixer_core extracted, at commit dc42b36 or
with the changes described. CPU is user plus sys of one ngspice run on one core of a machine
that other work kept busy. It scatters by about 15% between identical runs, so the
iteration count (ngspice's ``rusage``) is the better figure to compare where it is given.
The per-run figures come from the decks that ``scripts/simulate.tcl`` wrote under
``signoff sim``, rerun with ``rusage`` and the change named, and every run passed the
switch-sequence check of ``scripts/simulate.tcl``.

Linearity at ff
~~~~~~~~~~~~~~~

With reltol 1e-4 the fs run at ff stops at the first edge out of reset (2.0705 us, that is
E0 + 0.2 ns) with "timestep too small" at node ph0, although xtrtol is 7 (Timestep too small
at the first edge out of reset). tt and ss go through. We ran the ff deck to 4 us with one
change at a time:

================================== ===============
Change (reltol 1e-4, xtrtol 7)     Result at ff
================================== ===============
none                               stops at E0
rshunt 1e12                        stops at E0
abstol 1e-11                       stops at E0
vntol 1e-5                         stops at E0
xtrtol 10                          stops at E0
minbreak 1e-15                     stops at E0
5 ns step limit                    stops at E0
reltol 1.5e-4                      stops at E0
reltol 2e-4                        passes
chgtol 1e-13                       passes
================================== ===============

We also tried to run reset at 1e-3 and switch to 1e-4 one sample clock after E0, with
``stop when``, ``option reltol=1e-4`` and ``resume``. The run went through but cost no more
than one at 1e-3. ngspice's ``option`` sets the circuit's default task, and a resumed
transient keeps the task it started with, so the tolerance never changed.

We kept chgtol 1e-13. It also brings the cost of the tighter reltol down from twice a run at
1e-3 to about 1.3 times, and at tt and ss it moves compression by less than 0.01% against
chgtol 1e-14 (below). ``benches/detector.inc`` now writes chgtol out at its default, so
that ``scripts/simulate.tcl`` can set it from the command line, and ``linearity_tight`` in
``benches/convergence.toml`` takes it back to 1e-14.

Record length
~~~~~~~~~~~~~

At reltol 1e-4 the short window agrees with the long one. Three periods from t0 + 2 clocks
(27 clocks) read compression within 0.004% of four periods from t0 (33 clocks) at every
corner, where at 1e-3 they differed by 0.010% at tt and 0.016% at ss. The offset moves by up
to 0.025 mV, which is 0.0023% of the 1.06 V full-scale response. The offset is the mean of
the run with no input over the last period of the window, so the short window reads it
earlier in the output's decay from reset. No row reads it. A 27-clock run repeats the first
27 clocks of a 33-clock run point for point, so both windows of one setting read the same
circuit.

====== ======= ========= ======== ============ ========= ============ ==========
Corner reltol  chgtol    Record   Compression  Offset    CPU of three Iterations
                         (clocks) (%)          (mV)      runs (s)     at tt
====== ======= ========= ======== ============ ========= ============ ==========
tt     1e-3    1e-14     33 (CI)  0.0635       0.0534    335          129,553
tt     1e-4    1e-14     33       0.0026       0.0504    716
tt     1e-4    1e-14     27       0.0017       0.0707
tt     1e-4    1e-13     33       0.0088       0.0559    424          166,843
tt     1e-4    1e-13     27 (new) 0.0048       0.0758    393          137,081
ss     1e-3    1e-14     33 (CI)  0.0658       0.0079    357
ss     1e-4    1e-14     33       0.0186       0.0089    685
ss     1e-4    1e-14     27       0.0152       0.0210
ss     1e-4    1e-13     33       0.0271       0.0034    459
ss     1e-4    1e-13     27 (new) 0.0236       0.0279    406
ff     1e-3    1e-14     33 (CI)  0.0180       0.1171    340
ff     1e-4    1e-14     33       stops at E0
ff     1e-4    1e-13     33       0.0085       0.1348    451
ff     1e-4    1e-13     27 (new) 0.0064       0.1478    376
====== ======= ========= ======== ============ ========= ============ ==========

The 27-clock figures at chgtol 1e-14 are the 33-clock records read with the short window.
The CI rows ran under ``signoff sim`` with the bench of dc42b36, and they read the figures
of the CI run of that commit. Their CPU includes the runner's sequence check, a second or two
per run. The new bench, run as committed with ``signoff sim
signoff/cacsync.toml linearity`` at each corner, read the same digits as the table with no
time-reversal line, in 366, 422 and 355 s of CPU at tt, ss and ff, signoff's own work
included.

Compression at ss is now the worst case, 0.024% against 0.2%. The share of chgtol there
(+0.008%, 27 clocks) is a quarter of a fifth of the row's margin (0.035%).

Tones step limit
~~~~~~~~~~~~~~~~

A tick in which no line switches takes about eight points at the 10 ns step limit, about a
quarter of the points of a run. ``benches/detect.sp`` now takes the limit as ``step_limit``
(default 10 ns), given to ``tran`` apart from its 10 ns step, and the tones bench gives
20 ns. Iterations are those of one run at tt.

================================ ======== ======== ======== ======== ==================
Step limit                       ref      zero     h3       h5       Rejection at tt
                                                                     (300 / 500 kHz)
================================ ======== ======== ======== ======== ==================
10 ns (CI)                       37,259   34,442   37,904   38,283   59.56 / 58.23 dB
20 ns                            33,535   31,300   33,834   34,008   59.54 / 58.14 dB
none from E0 + 1 clock           31,100   29,855   29,195   29,258   60.43 / 61.57 dB
================================ ======== ======== ======== ======== ==================

Two other forms were not adopted:

- No limit after reset, as in the clocked part of the start-up bench. The deck held 10 ns to
  E0 + 1 clock, set ``nostepsizelimit`` and resumed. At ss the h3 and h5 runs stopped at
  35.2 us with "timestep too small" at node iref, the other runs printed up to 140
  time-reversal lines, and the 500 kHz rejection at tt moved by 3.3 dB.
- A 20 ns tran step. ngspice takes its first step from the tran step, and under mismatch two
  of the twenty runs (sample 1 h3, sample 3 zero) stopped at the first point with "timestep
  too small" at node iref. Passing 20 ns as the step limit and keeping the 10 ns tran step
  ran both of them through.

The committed bench ran under ``signoff sim signoff/cacsync.toml tones`` at tt (with its
five mismatch samples), ss and ff, and every run went through with no time-reversal line.
Before is the CI run of dc42b36, whose runs our own 10 ns runs at tt and ss repeated digit
for digit.

================ ================= ================= =============
Corner           300 kHz (dB)      500 kHz (dB)      Largest move
                 before / after    before / after
================ ================= ================= =============
tt               59.56 / 59.53     58.23 / 58.14     −0.09 dB
ss               59.61 / 59.73     60.99 / 61.19     +0.20 dB
ff               59.55 / 59.79     58.31 / 58.06     −0.25 dB
tt, sample 1     57.74 / 57.69     57.64 / 57.92     +0.28 dB
tt, sample 2     59.43 / 59.38     57.91 / 58.14     +0.24 dB
tt, sample 3     63.32 / 63.26     60.01 / 60.16     +0.15 dB
tt, sample 4     59.51 / 59.50     58.40 / 58.87     +0.47 dB
tt, sample 5     60.37 / 60.40     59.19 / 59.40     +0.21 dB
================ ================= ================= =============

The largest move, 0.47 dB, is an eighth of a fifth of the row's margin (3.5 dB). The 32 runs
took 2,682 s of CPU, 84 s a run with signoff's own work, where our 10 ns runs at tt took
94 s a run beside them. The detect bench, which keeps 10 ns through the same deck, read
its CI digits (0.323438% and 0.879953 ns at tt).

The solver's share at the new limit: ``tones_tight`` (reltol 1e-4, the same 20 ns limit) read
59.59 and 58.01 dB at tt against 59.53 and 58.14 dB from the CI bench (``signoff sim`` of both
at 8971852, schematics with mixer_core extracted), a share of +0.05 and −0.13 dB against a
fifth of the margin of 3.9 and 3.6 dB. At reltol 1e-4 one of its four runs printed 28
time-reversal lines from the sequencer's Icarus shim, which no CI run prints; its switch
sequence held.

Start-up record
~~~~~~~~~~~~~~~

The start-up rows read the output common mode over the LO period that ends 64 clocks after
the last ramp, the peak INP-to-INN current from zero to the reset release, and the first
sampling edge after it. The row names the 64 clocks, and the 10 us ramps and the 20 us delay
of the late supply are the plan's, so the 110 us record is the shortest that serves them. In
a run the 20 us at zero take 33 points and each ramp, held to 5 ns from its start to one
clock after its end, about 2,300. The 63 clocks after reset take the rest, and their
switching ticks set the points.

Two changes would save time but change a circuit, so we leave them as ideas:

- The start-up deck drove the switch lines through 21 kit buffers on the ramping DVDD, 84 lv
  devices beside the detector's 431. In one run at tt with both supplies together, sources
  that give the bridge level times DVDD in their place took 79,156 iterations and 233 s
  against 86,240 and 321 s (run side by side), because the lv devices cost more per
  iteration. That would be about 10 min of the whole CI. The figures moved (common mode
  0.68 against 1.29 mV, peak INP-to-INN current 0.026 against 0.059 uA), and the buffers
  are what shows the level shifters a real output stage at low DVDD. Half of this was
  taken later, keeping the output stage (Two more cuts, below).
- The clock drivers hold about 260 of the detector's 431 PSP devices, and device evaluation
  is about 85% of a run's time (ngspice's load time against its analysis time). Every tenth
  of the drivers' devices removed would save about 5% of every whole-detector run, about
  5 min of the whole CI.

Whole CI
~~~~~~~~

========= ==== ============================= ============================= ==============
Bench     Runs Before                        After                         Change in CI
========= ==== ============================= ============================= ==============
linearity 9    reltol 1e-3, 33 clocks,       reltol 1e-4, chgtol 1e-13,    +6% of 15 to
               1,032 s                       27 clocks, 1,174 s            18 min, +1 min
tones     32   10 ns limit, 147,888          20 ns limit, 132,677          −10% of 47 to
               iterations at tt              iterations at tt              54 min, −5 min
========= ==== ============================= ============================= ==============

The CPU sums are over the three corners. The bench times of 15 to 18 min and 47 to 54 min are
those of recent CI runs. The whole CI should take about 4 min less than before, against the
machine's own scatter of 123 to 150 min for identical work, with compression read at
reltol 1e-4.

It did not show. The whole ``.ci/run`` on a clean clone at 9ff380e (8 cores, nothing else
running) took 31 min 45 s of wall and 154.9 min of CPU, against 123.2 and 150.2 min for the
two runs at dc42b36, and the aim of 130 min is not met. The sums of each run's wall time, taken
from its files in that run, show where it went: tones 53.0 min in 32 runs, startup 43.9 min in
9, linearity 19.7 min in 9, the model bench 11.1 min, its planted fault 10.0 min, detect
6.1 min and the rest 3.4 min, 147.3 min in all. The tones bench is where it was in the runs of
dc42b36 (47 to 54 min), so the 20 ns limit's tenth is inside the machine's scatter, and
linearity costs about 2 min more. With every core loaded a run costs more CPU than alone (the
two-core run of e861400 read 97 min against 146 min on 8 cores), and the same work scatters by
a quarter between CI runs on this machine, so the budget holds no margin for it. The cuts still
open then were the two named above that change a circuit of the bench, and one shared
full-scale run, which signoff's naming of figures keeps out (signoff/pending,
shared_full_scale_run). Half of the first was taken next, with a cut in the model bench's
spike runs (Two more cuts); fewer driver devices and the shared run stay open.

Two more cuts
~~~~~~~~~~~~~

Two cuts that change no circuit of the detector followed, one in each of the two benches that
grew most since dc42b36.

**Start-up output stages.** Each of the 21 kit buffers (sg13g2_buf_1) is now the kit's
inverter (sg13g2_inv_1), which is the buffer's output stage with the same devices, driven by a
source that gives what the buffer's first stage gave: 0 or DVDD as DVDD ramps, inverted from
the sequencer's output. The level shifters see the same output stage on the same ramping
supply, and 42 lv devices go. Both forms ran the startup bench at tt, ss and ff side by side
(``signoff sim`` at 3118118 and with the change, schematics with mixer_core extracted, eight
jobs on the machine):

====== ============ ====================== ====================== ================
Corner Order        Common mode (mV)       INP to INN (uA)        Reversal lines
                    buffer / inverter      buffer / inverter      buffer / inverter
====== ============ ====================== ====================== ================
tt     together     1.2858 / 0.9147        0.05858 / 0.05858      0 / 5
tt     VDD late     1.2855 / 0.9147        0.01958 / 0.01958      0 / 0
tt     DVDD late    1.2859 / 0.9152        0.35411 / 0.35414      0 / 3
ss     together     1.0000 / 0.5639        0.09930 / 0.09933      0 / 0
ss     VDD late     0.9996 / 0.5642        0.02070 / 0.02070      5 / 3
ss     DVDD late    1.0000 / 0.5636        0.24076 / 0.24164      0 / 0
ff     together     0.2028 / 0.2887        0.01606 / 0.01606      0 / 0
ff     VDD late     0.2019 / 0.2887        0.01600 / 0.01600      0 / 0
ff     DVDD late    0.2026 / 0.2885        0.36972 / 0.36972      0 / 3
====== ============ ====================== ====================== ================

The nine runs took 50.98 min of CPU with the buffers and 43.78 min with the inverters, 14%
less. The peak current, read during the ramps, moves by 0.4% at most, so the first stage
added nothing there. The common mode 64 clocks after the ramps moves by −0.37, −0.44 and
+0.09 mV at the three corners, the same in every order, because the sample-clock edges now
reach the level shifters about 26 ps sooner (CLK to sample 0.967 against 0.993 ns at tt) and
the switches' charge into the common mode follows their timing. That is under 1% of the
50 mV row. Four runs of nine printed three to five time-reversal lines, against one before,
all at the CLK edge at 31.914 us, the first after reset (Time reversal in the Icarus shim),
and every run's switch sequence held.

**Spike runs' step.** The four spike runs of the model bench held the step to 0.5 ns, about
17,000 points and 21 s a run, twelve runs in the bench and twelve more in its planted fault.
The area of each dump is the mean over the record's points, so its accuracy follows the
points kept. The areas of the five dumps of the +1 V and +0.5 V runs at tt, against the same
runs held to 0.2 ns (runs by hand on the decks that the model bench at 4a8bee8 wrote):

============ ================== ==================
Step limit   Full scale         Half scale
============ ================== ==================
0.5 ns (CI)  within 0.05%       within 0.09%
1 ns         within 0.13%       within 0.18%
2 ns         within 0.39%       within 0.47%
============ ================== ==================

The largest difference in each column is that of the dump with no bank, whose area is
about a fifteenth of a C1 dump's. At 2 ns a run keeps about 5,000 points and takes 7 s. The model's
figures at each corner (model bench at 4a8bee8 and with the deck held to 2 ns, schematics
with mixer_core extracted for the block runs):

====== ======================= ======================= =======================
Corner beat_h3 (dBc)           agree_pct (%)           Level change (%)
       0.5 ns / 2 ns           0.5 ns / 2 ns           0.5 ns / 2 ns
====== ======================= ======================= =======================
tt     −103.96 / −104.05       0.02455 / 0.02465       −0.00242 / −0.00239
ss     −115.20 / −115.17       0.04039 / 0.04067       +0.00044 / +0.00043
ff     −103.72 / −103.92       0.01453 / 0.01405       −0.00253 / −0.00247
====== ======================= ======================= =======================

dr_db did not move. The largest change, 0.2 dB of beat_h3 and 0.0005 points of agreement,
is far below a fifth of either row's margin, so the deck now holds the step to 2 ns. The
model bench at tt took 182 s of CPU against 245 s, and the bench with its fault about 5 min
less in CI.

The whole ``.ci/run`` on a clean clone at a118c88, with both cuts in (8 cores, nothing else
running), took 30 min 10 s of wall and 145.2 min of CPU (143 min 58 s user and 1 min 12 s
sys), against 31 min 45 s and 154.9 min at 9ff380e. That is inside the budget of 150 min but
not the aim of 130 min, and the machine's scatter between identical runs (a quarter, above)
is larger than the margin. Every worst figure of the run equals that of 9ff380e except the start-up
common mode (0.915 mV worst, at tt with DVDD late), beat_h3 (−103.92 dBc worst, at ff), and
model_agreement (0.0407% worst, at ss), which moved as the tables above show.

Level dependence at every corner
--------------------------------

The model's level dependence is set beside the circuit's at every corner at θ = 0, where the
linearity bench reads it: the change of gain from ten times the 0.2 Vpp response to the 2 Vpp
response, three LO periods from t0 + 2 clocks. Positive is expansion. The figures of this
section were read with each level less the run with no input, as the bench read them until
b0af09f, whose CI run reads that run's offset below 0.1 mV at VCM. ``scripts/linearity.tcl`` prints it with its sign as level_change_pct beside the
row's compression_pct (its absolute value) since 44e7da8, and ``scripts/model.tcl`` prints the
model's the same way. ``make level-dependence`` runs the bench's three runs at reltol 1e-5
(``benches/level.toml``).

The tighter runs needed two changes of the deck's start and nothing in the circuit. At reltol
1e-5 the 10 ns first step of ``tran`` fails at 0.1 ns with "timestep too small" at node incm,
so ``benches/detect.sp`` now takes its first step as ``first_step`` (10 ns by default, so CI
runs as before) and these runs give 1 ns. With chgtol at the deck's 1e-14 the tt run then
fails at the first edge out of reset (node vdvdd#branch), and with CI's 1e-13 the ff run fails
there (node xdut.xclk.xdrv0.latch). At ff we ran the same deck to 2.6 us with one change at a
time: reltol 2e-5, maxord 2, abstol 1e-13, chgtol 3e-13 and gmin 1e-15 each failed at the same
edge, and only chgtol 1e-12 went through. So ``linearity_converged`` runs at reltol 1e-5 with
chgtol 1e-12 at all three corners, and ``linearity_converged_chgtol`` at 1e-5 with 1e-13 at tt
and ss. The 1e-5 runs printed up to six lines of "time reversal" from the sequencer's Icarus
shim (the reversal_lines figure), which no run at 1e-4 prints; their switch sequence held.

All figures are from the schematics with mixer_core extracted, from ``signoff sim`` at the
commit named: the linearity bench of ``signoff/cacsync.toml`` at 8971852 (CI's tolerance),
the bench ``linearity_converged`` at 8971852, the same command at 1e-13 at 44e7da8 (where it
had that name; it is ``linearity_converged_chgtol`` now), and the 1e-14 rows from the
records of Linearity at reltol 1e-4 and the tones step limit (sign not printed then). The
model rows are the model bench at 2ed1198 (tt, ff) and at 8971852 (ss, the same digits).

=========================== ============ ============ ============ ============
Run                         reltol,      tt           ss           ff
                            chgtol
=========================== ============ ============ ============ ============
linearity (CI)              1e-4, 1e-13  −0.0048%     +0.0236%     −0.0064%
linearity, 27 clocks        1e-4, 1e-14  0.0017%      0.0152%      stops at E0
linearity_converged_chgtol  1e-5, 1e-13  +0.0048%     +0.0207%     stops at E0
linearity_converged         1e-5, 1e-12  −0.0048%     +0.0197%     −0.0233%
model                                    −0.0024%     +0.0004%     −0.0025%
=========================== ============ ============ ============ ============

The 2 Vpp and 0.2 Vpp responses (I at θ = 0, volts) show where the spread lies:

=========================== =========== =========== =========== ===========
Run                         tt, 2 Vpp   tt, 0.2 Vpp ss, 2 Vpp   ss, 0.2 Vpp
=========================== =========== =========== =========== ===========
linearity (CI)              1.058503    0.1058554   1.057576    0.1057326
linearity_converged_chgtol  1.058589    0.1058539   1.057672    0.1057453
linearity_converged         1.058584    0.1058635   1.057610    0.1057401
=========================== =========== =========== =========== ===========

At tt the 0.2 Vpp response moves by 10 uV between tolerances, 0.009% of it, and the figure
moves from −0.0048% to +0.0048% and back. The circuit's level dependence at tt is therefore
zero within ±0.005%, and reltol 1e-5 does not narrow it. The model's −0.0024% lies inside
that spread, so tt matches within 0.01 points. At ss every tolerance reads expansion, +0.020
to +0.024%, and the model reads +0.0004%: the model misses it by 0.02 points. At ff the
two runs that go through read −0.0064% and −0.0233%, so the circuit's figure at ff is not
known to 0.01 points. The model's −0.0025% is 0.004 points from CI's figure and 0.021 points
from the 1e-12 run, whose chgtol moved tt by 0.0096 points against 1e-13. The row itself
(compression at most 0.2%) holds with 0.176% of margin whichever figure is taken.

The runs cost little more than CI's: 130 to 300 s of wall a run at 1e-5 on a machine that other
runs kept busy, against 120 to 140 s at 1e-4.

Looking for the term at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~

The spike deck's two levels hold level-dependent terms of one channel, so they were fitted and
tried in the model (a patch outside the repository on 8971852, model bench at tt, ss and ff):
the sampled charge as c·v·(1 + k·v²) from the packets at ±1 V against ±0.5 V, and the old
output kept through a slot as (1 + r·v_old²) from the no-bank dumps at the two levels. The fit
gave k = +136, −213 and +82 ppm/V² and r = +62, +78 and +46 ppm/V² (tt, ss, ff). The model then
agreed with the transistors' gain to 0.0018, 0.0034 and 0.0024%, but read level changes of
+0.047, +0.036 and +0.033% and a beat_h3 of −79.8, −78.4 and −83.0 dBc, far from the circuit's
level dependence at tt and ff and from the transistors' −88 dBc at tt (Beat on the
transistors). k changes sign from corner to corner, and the no-bank dumps' r rests on 14 ppm
between two readings of about 0.4 and 0.2 V (6 uV), which is the size of the block runs'
solver error at reltol 1e-4. Two levels of one deck do not separate such terms from the
solver, so the model does not carry them.

The phase sweep (below) found the integrator's Cd output-side switches (XM3 and XM4) behind
most of the cross-channel term, so the linearity bench was run with them ideal too: ``make
level-ideal-cd`` (``benches/ideal_cd.toml``) runs its three runs at CI's tolerance
(reltol 1e-4, chgtol 1e-13) at every corner with each CMOS pair replaced by one 2 kΩ switch,
as ``make theta-ideal-cd`` does. All figures are ``signoff sim`` at 4a8bee8 with the
configuration as committed, schematics with mixer_core extracted, no time-reversal line.

==================================== ============ ============ ============
Run (level change, signed)           tt           ss           ff
==================================== ============ ============ ============
linearity (CI), Cd switches drawn    −0.0048%     +0.0236%     −0.0064%
linearity_ideal_cd, Cd switches      −0.0188%     −0.0324%     −0.0140%
ideal
Difference: the switches' own term   +0.0140      +0.0560      +0.0076
model                                −0.0024%     +0.0004%     −0.0025%
==================================== ============ ============ ============

With ideal switches every corner compresses, and ss most. The drawn switches add an expansion
of their own that is largest at ss, +0.056 points, where VDD is 3.0 V and the switches have the
least overdrive at an output of VCM ± 0.5 V. The expansion at ss is therefore the Cd switches'
term, and it outweighs a compression of 0.03% from the rest of the circuit. The model carries
neither: it has Cd switched ideally and no level-dependent term beside the OTA's gain curve, so
its small figure at every corner is two missing terms of opposite sign that nearly cancel at
tt and ff. To carry them the model needs the Cd switches' charge against the output level from
a block run at the corner, read finely enough to stand above the block run's solver error (the
no-bank dumps of the spike deck were not, above). That block run is not built, and
signoff/pending carries the miss as model_level_dependence.

Beat on the transistors
-----------------------

The model's beat_h3 had never been set beside the transistors, so we ran the whole detector
for 880 sample clocks at tt with a 101 kHz input at θ = 0 (``make transistor-beat``, which
runs ``benches/beat.toml`` outside CI). The testbench is the detect testbench with a CLK and
RST_N file long enough for 880 clocks, and each run goes through the same runner and
switch-sequence check as the CI runs. ``scripts/beat.tcl`` takes the means of 100 whole LO
periods of I and of Q from t0 + 64 clocks, which is exactly one period of the 1 kHz beat, and
reads the beat's harmonics from them. Full scale (2 Vpp) and half scale ran at reltol 1e-4,
and full scale ran again at the deck's own 1e-3 to show the solver's share. All three runs
are ``signoff sim`` of beat_full, beat_half and beat_full_coarse at 4a144e0, on the schematic
with mixer_core extracted, and all three passed their switch-sequence check.

============ =========== =========== =========== =========== =========== ===========
Harmonic     Full, 1e-4  Full, 1e-4  Half, 1e-4  Half, 1e-4  Full, 1e-3  Full, 1e-3
             I           Q           I           Q           I           Q
============ =========== =========== =========== =========== =========== ===========
H1           1.0570 V    1.0570 V    0.52851 V   0.52853 V   1.0571 V    1.0571 V
H2           −97.8 dBc   −103.2 dBc  −116.8 dBc  −120.2 dBc  −109.2 dBc  −110.5 dBc
H3           −86.1 dBc   −86.3 dBc   −102.0 dBc  −101.5 dBc  −83.4 dBc   −83.1 dBc
H4           −102.5 dBc  −108.6 dBc  −123.0 dBc  −131.2 dBc  −121.3 dBc  −128.4 dBc
H5           −92.3 dBc   −91.8 dBc   −115.0 dBc  −116.2 dBc  −89.8 dBc   −89.8 dBc
============ =========== =========== =========== =========== =========== ===========

The transistors' third harmonic at full scale is −86.1 dBc (the worse of I and Q), against
−108.0 dBc from the model at tt in the CI run of d25f622 (−102.0 dBc at ss and −110 dBc at
ff, model). The transistors are therefore 22 dB worse than the model says, and still 26 dB
inside the −60 dBc row and 14 dB inside the −72 dBc stretch. Only tt was run on the
transistors, so the ss figure, where the model is worst, is not known on them.

The third harmonic is a term of the circuit and not a floor of the run. At half scale it falls
from −86.1 to −101.5 dBc, by 15.6 dB, or from 52 µV to 4.4 µV. A cubic falls by 12 dB in dBc as
the level halves, while a floor that stays in volts would rise by 6 dB in dBc. The fall is
steeper than a cubic's, so a fifth-order part adds to it, and H5 indeed falls by 23.1 dB, close
to the 24 dB of a fifth-order term. H1 is 1.0570 V against 1.0601 V for an ideal detector (G0
times the integrator's response at 1 kHz and the 10 µs mean), which is the −0.29% gain loss
that the detect testbench reads too. The model carries the OTA's gain against its swing from
the blocks run, so the level-dependent part that the transistors show comes from something in
the whole detector that the model leaves out. The phase sweep below looks for it.

The solver's share was read from the difference of the two full-scale runs, taken as vectors of
each harmonic. For H3 the difference is 20 µV in I and 24 µV in Q (−94.6 and −92.9 dBc), and
the H3 figures move by 2.7 and 3.2 dB between 1e-3 and 1e-4. If the solver's error falls
tenfold with reltol (the linearity bench's expansion fell from +0.06% at 1e-3 to +0.003% at
1e-4 at e861400), the 1e-4 figures carry about 2.4 µV of it, which is ±0.4 dB on H3. H5 at 1e-3
is mostly the solver, since its component turns over by about 180° between the two runs with a
60 µV (−85 dBc) difference. The 1e-4 figure of H5 can then still be off by about ±2.5 dB, and
the 1e-3 figure of H5 should not be used. A run at 1e-5 would check the tenfold assumption, and
it has not been made. Starting the window at t0 + 72 or t0 + 76 clocks instead of t0 + 64 moves
H3 and H5 by less than 0.1 dB at either level, so the integrator's start does not reach them.

================================= ============= ========= ========== ==================
Run                               Time points   ngspice   Sequence   Peak memory of the
                                                CPU       check CPU  sequence check
================================= ============= ========= ========== ==================
full scale, reltol 1e-4           558,338       94.1 min  1.3 min    3.5 GB
half scale, reltol 1e-4           546,671       90.3 min  1.4 min    3.3 GB
full scale, reltol 1e-3           305,238       49.5 min  0.8 min    1.8 GB
================================= ============= ========= ========== ==================

The three runs took 1 h 36 min of wall on three cores and 238.6 min of CPU in all (user plus
sys). The tighter tolerance costs 1.8 times the time points and 1.9 times the CPU of the
deck's own. Each run's sequence.dat (the 21 driver outputs at every time point) is 423 MB at
reltol 1e-4, and the switch-sequence check holds about eight times that in memory while it
reads the file.

Phase sweep
~~~~~~~~~~~

A beat is the detector's response turning slowly through every input phase θ, so a gain that
changes with θ as cos 4θ puts third and fifth harmonics into it. ``make theta-sweep``
(``benches/theta.toml``) runs the detect bench at θ = 0, 22.5, 45, 67.5 and 90° at tt, full
scale at reltol 1e-4 and 1e-3 and half scale at 1e-4, and the model at the same phases.
``scripts/theta.tcl`` fits the gain and phase against θ and gives the harmonics that the fit
predicts for the beat. The figures are ``signoff sim`` at 70d307d, the schematics with
mixer_core extracted, and the model for the last row. Gain errors are against the ideal G0.

================== ========= ========= ========= ========= ========= ========== ========== ==========
Run                θ = 0     22.5°     45°       67.5°     90°       cos 4θ     H3         H5
================== ========= ========= ========= ========= ========= ========== ========== ==========
full, 1e-4         −0.2849%  −0.2943%  −0.3000%  −0.2974%  −0.2847%  +77.1 ppm  −88.3 dBc  −87.9 dBc
full, 1e-3         −0.2765%  −0.2850%  −0.2869%  −0.2859%  −0.2771%  +51.9 ppm  −81.4 dBc  −89.5 dBc
half, 1e-4         −0.2880%  −0.2908%  −0.2924%  −0.2922%  −0.2905%  +10.7 ppm  −100.2 dBc −120.6 dBc
model, full        −0.3109%  −0.3102%  −0.3096%  −0.3105%  −0.3112%  −7.1 ppm   −103.5 dBc −127.8 dBc
================== ========= ========= ========= ========= ========= ========== ========== ==========

The sweep predicts the transistor beat: −88.3 dBc of H3 at full scale and −100.2 dBc at half
scale against −86.1 and −101.5 dBc from the 880-clock runs. So the beat's third harmonic is the
gain's cos 4θ term, 77 ppm at full scale, and the model, at −7 ppm, leaves it out.

The sweep also tells a channel's own term from one between the channels. Let each channel's
gain be 1 + a·x² + b·y², with x its own output and y the other's, both as fractions of full
scale. At θ = 0 the I gain goes from half to full scale by +0.0031 points, which is
a·(1 − 1/4), so a ≈ +41 ppm. At 45° it goes by −0.0076 points, which is (a + b)/2·(1 − 1/4),
so b ≈ −244 ppm. The cos 4θ term these give, (a − b)/4 = 71 ppm, is close to the 77 ppm
fitted. The term that makes the beat is therefore mostly between the channels: each channel's
gain falls with the square of the other's output. The linearity bench, at θ = 0 with Q near
zero, sees only a, which is why the level dependence there is small.

``make theta-ideal-cd`` (``benches/ideal_cd.toml``) runs the full-scale sweep at 1e-4
with the integrator's Cd output-side switches (XM3 and XM4, both channels) replaced by ideal
2 kΩ switches. It read gain errors of −0.3036, −0.3011, −0.2995, −0.3053 and −0.3068% at the
five phases and a cos 4θ term of −29.0 ppm, which predicts H3 at −91.0 dBc (``signoff sim``
at 8971852, schematics with mixer_core extracted). The switches therefore make a term of about
+106 ppm of their own, and something else one of about −29 ppm, of the other sign, which
still leaves the beat 12 dB above the model's. The DCI and DCIB lines drive the Cd switches of both channels, and the gate
charge of a switch depends on the voltage at its channel, so one channel's output could load
and shift the edge that sets the other's damping. That is a reading of these runs, not a
measured path; no run has held the two channels' DCI lines apart. The model has one channel
per update and no such cross term, so it would need a block run of both channels with shared
DCI drivers to carry it.

Switch-sequence check and the timing copies
-------------------------------------------

The check of the switch sequence now lives in ``scripts/cacsync_sequence.tcl``, apart from
the waveform arithmetic of ``scripts/cacsync_measure.tcl``, which it sources. It holds the
21 phase lines, the weight table, the expected state of every tick, the pairs that need a
one-tick gap, the check of the bridged lines that ``scripts/seq_check.tcl`` runs, and the
check of the driver outputs that ``scripts/simulate.tcl`` runs on every whole-detector run.
A new chop line is taught to the check in that one file. Its messages and figures did not
change. The detect bench at tt (``signoff sim`` at f470335, schematic with mixer_core
extracted) passed its sequence check with no reversal line and read 0.880 ns from CLK to
sample and a vector error of 0.323%. Its test suite gives every kind of miss a record of its
own, written with the expected lines mutated: a wrong state in a tick, two switches of a pair
closed together or in adjacent ticks, a top plate that does not open one tick before its
input switch, an edge late, early, lost, extra or the wrong way, a swapped or unknown sign,
and a record too short to hold the sampling edge. A record with the wrong column count, a
field that is not a number, a single row, time running backwards or a missing file fails.

The detector's timing has one home, ``benches/detector.inc`` (fclk, nrst, tick0, nslots, and
from them te0, t0 and the record's end), but copies of it are typed into other files because
command lines, testbenches and the flow cannot read a SPICE deck. ``tests/timing.test``
evaluates the deck's parameters and compares every copy with them:

====================================== ===================================================
Copy                                   Rule
====================================== ===================================================
Window starts on the command lines     t0 plus whole sample clocks (detect, tones,
                                       linearity, model), or after t0 (supply)
Window ends                            inside every record that the script reads, with
                                       each run's own nslots
Model bench's record length            the nslots of its detect run
Makefile, detect event file            RST_N in tick nrst, enough cycles for the longest
                                       record (27 clocks)
Startup deck and its event file        same fclk, tick0 and slot, RST_N one sample clock
                                       after the last ramp and in the Makefile's tick,
                                       enough cycles
Model testbench                        TICK, NRST and TICK0
Sequencer and reset testbenches, flow  the CLK period
Sequencer, OTA and integrator decks    fclk, tick and slot
Scripts                                lo_period, the model script's sample clock, the
                                       datasheet's windows, and the OTA settling window
                                       (from the dump to the DCI edge 8 ticks later)
====================================== ===================================================

The test fails when a file or a copy is missing, and it edits copies of the files in a
temporary folder to show that each kind of disagreement is caught. A deck with nrst moved to
27, for example, gives 37 disagreements, one for each window, the Makefile and the model
testbench. The datasheet script now takes its sample-clock period from ``lo_period``. The
configurations outside CI that run the detect deck (``benches/convergence.toml``,
``benches/level.toml``, ``benches/theta.toml`` and ``benches/ideal_cd.toml``) are checked
too, 124 comparisons in all. The phase sweep's own fit
(``scripts/theta.tcl`` and ``scripts/model_theta.tcl``, whose windows are typed in the
Makefile and ``benches/theta.toml``) and the 880-clock beat runs, which have their own event
file, are not.

The dump's spike
----------------

At tick 0 of every slot the bank, the reset Cd and the CMFB capacitors join the summing nodes
before the OTA answers (about 3.2 pF a side, 2.1 pF of it the pair's gates, against Cf of
2.6 pF). The output first moves away from its new value and comes back with the OTA's
settling. Means over whole LO periods take in the area of that excursion, and the model's
clean staircase did not, which was most of the 0.21 to 0.25% of gain that the transistors
lost against the model.

``benches/dump_spike.sp`` drives one channel (the extracted mixer_core, the integrator, the
OTA and the bias) through the sequencer's tick pattern with a DC input: C1 sampled and dumped
from zero, C2 positive, a slot with no bank (a zero-weight C1 sample that resets instead), C2
negative, and C1 again. The model bench runs it at ±1 V and at ±0.5 V, and half the
difference of each pair of records takes out every step that does not follow the input, such
as the T lines' unequal coupling into the summing nodes (about 0.7 mV on the output at tt).
For each dump ``scripts/cacsync_model.tcl`` takes the output at tick 7.5 and the area of the
output less that value from the DCI rise to tick 7.5. The area grows faster than the step:
the first C1 dump, which starts from zero, gives −24.2, −27.1 and −40.4 ns per volt of step
for steps of 0.154, 0.309 and 0.617 V at tt (the same deck at ±0.5, ±1 and ±2 V, by hand at
13f3735). Each bank's area is therefore fitted as old·v_old + step·dv + step_cube·dv³ over
its four dumps (least squares), with dv = v_new − v_old, and the slot with no bank as
none·v_old + none_cube·v_old³. A bank's cubic in v_old is left out, because the deck's old
outputs stay below 0.5 V and the detector's reach 1 V. A first fit that held one diverged
there and read 1.4% of gain loss and −47 dBc of beat. The model puts each dump's area out as
a pulse one τ wide at the DCI rise, so the period means see it and the values at tick 7.5
stay as they were. The same readings, with the model's dump equation solved for q, give each
bank's packet into the integrator, which the model now takes as c1 and c2. The figures below
are from the model bench at 13f3735 (schematic with mixer_core extracted for the block runs,
model for the last row):

============================================ =============== =============== ===============
Coefficient or reading                       tt              ss              ff
============================================ =============== =============== ===============
spike_step1, per volt of C1's step           −23.0 ns        −22.2 ns        −24.2 ns
spike_step1_cube, per volt cubed             −43.2 ns        −59.7 ns        −29.5 ns
spike_step2, per volt of C2's step           −22.8 ns        −22.3 ns        −23.7 ns
spike_step2_cube                             −23.5 ns        −32.0 ns        −16.6 ns
spike_old1, per volt of old output, C1       −3.40 ns        −3.60 ns        −3.24 ns
spike_old2, the same with C2                 −2.42 ns        −2.31 ns        −2.52 ns
spike_none, no bank                          +1.18 ns        +1.35 ns        +1.11 ns
spike_none_cube                              +0.10 ns        +0.30 ns        +0.04 ns
τ (OTA settle run)                           13.3 ns         12.5 ns         14.2 ns
Lowest output, C1 dump from zero to +0.309 V −0.151 V        −0.151 V        −0.147 V
Time of that lowest output after DCI rises   2.5 ns          2.8 ns          2.3 ns
Model gain with the spike less without       −0.192%         −0.179%         −0.203%
============================================ =============== =============== ===============

The lowest output is from the ±1 V records, and the last row from the linear fit of 9fbd7f1
(the model with its spike rows set to zero, on the same table otherwise).

The step terms hold nearly all of it. A C1 packet first throws the output half its step the
wrong way, so its area is about twice τ per volt of step. The steps of a settled LO period
sum to zero, but C1's steps weigh more than C2's and the old-output terms of every dump
have one sign, which leaves −0.19% of gain. For the chopped OTA this is the form to compare:
the first C1 dump's area per volt of step against τ (27.1 ns against 13.3 ns at tt, at a
0.309 V step) and its first excursion against the step (−0.49 at tt). Capacitance added at
the pair's gates deepens the excursion, and a faster OTA shortens it.

The packets into the integrator are smaller than the mixer bench's, whose summing nodes are
held by 1 nF: C1 by 0.098%, 0.147% and 0.082% and C2 by 0.052%, 0.112% and 0.022% at tt, ss
and ff. The two dumps of each bank give the same packet to 0.05%, the summing node at tick 7.5
sits 8 uV from its rest per 0.3 V of output (a gain of 38,600, so no charge waits there), the
no-bank dump gives the AC damping ratio of Cf and Cd to 0.015%, and a reading at tick 15.5
gives the same packets as one at tick 7.5. Most of it was the blocks run's measurement of Cf
and Cd (below).

Packets against the mixer bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The packets that the model bench fitted from the spike runs at 9fbd7f1 came out smaller than
the mixer bench's c1_ff and c2_ff, by 0.098% and 0.052% at tt, 0.147% and 0.112% at ss and
0.082% and 0.022% at ff. At tt and ss most of this was not charge lost on the way. The
blocks run read Cf and Cd too low, and the spike fit, which solves the dump equation for q
with those values, handed the error on to the packets. Two things cause it.

- The blocks run drove one output of each integrator with 1 V against the bias cell's VCM
  and held the summing node at the bias cell's VCMI. The AC current through Cf and Cd
  returns through those two bias outputs, which moved by a few millivolts (2.6 mV on VCM and
  1.5 mV on VCMI with one integrator driven), so the capacitors did not see the 1 V that the
  deck assumed. When both outputs are driven with 0.5 V in opposite phase and the
  capacitance is taken from the difference of the two summing-node currents, the return
  currents cancel and the run reads exactly the drawn values (47 and 8 units plus the 32 fF
  and 5.4 fF loads, 2615.12 and 445.08 fF at tt). Driven single-ended against ideal VCM and
  VCMI sources, it reads the same.
- The summing node also sees the gate-drain capacitance of the OTA's input pair to the
  folding node, which follows the output by 0.83% at tt (0.87% at ss). This acts as 0.45 fF
  more across Cf at every corner, and the blocks run, which measures the integrator alone,
  misses it.

Cf and Cd per side from each way of measuring:

====== ==================== ==================== ====================
Corner Blocks run (9fbd7f1) Differential drive   Differential, OTA on
====== ==================== ==================== ====================
tt     2613.97, 444.88 fF   2615.12, 445.08 fF   2615.57, 445.08 fF
ss     2868.72, 488.24 fF   2871.65, 488.74 fF   2872.11, 488.74 fF
ff     2358.25, 401.36 fF   2358.62, 401.43 fF   2359.08, 401.43 fF
====== ==================== ==================== ====================

The same spike records, fitted with each pair, give these packets (C1, C2) against the
mixer bench:

====== ================== ================== ====================
Corner Blocks run         Differential drive Differential, OTA on
====== ================== ================== ====================
tt     −0.098%, −0.052%   −0.054%, −0.008%   −0.040%, +0.008%
ss     −0.147%, −0.112%   −0.045%, −0.010%   −0.032%, +0.004%
ff     −0.082%, −0.022%   −0.066%, −0.006%   −0.050%, +0.011%
====== ================== ================== ====================

The blocks run now drives both outputs in opposite phase (``ac 0.5`` and ``ac 0.5 180``) and
takes each capacitance from ``abs(imag(i(vfsa) - i(vfna)))/(2*pi*10k)``, from 2ed1198 on.
The gain rows do not change. The banks' input lag does, because the single-ended sources
were active in the 100 kHz analysis as well and moved VCM and VCMI there: at tt lag1 goes
from 3.152 to 3.110 ns and lag2 from 2.317 to 2.399 ns (0.003° at 100 kHz). The OTA's
0.45 fF is not carried. An OTA on each integrator in the same deck reads it, but the two
extra OTAs load the shared bias cell and move the servo's gain rows (38,576 to 38,928 near
0 V at tt, 4,788 to 6,335 at 1.55 V at ss), so it would need a bias cell or a deck of its
own. It is worth about 0.014% of both packets.

About 0.02% of what is left is already in the banks' charge in the spike deck's tick
pattern. In a copy of the spike deck in which the integrator and OTA are replaced by the
mixer bench's 1 nF per side, the banks' charge read at tick 7.5 differs from the mixer
bench's, C1 by −0.018% and −0.027% (slots b and f) and C2 by +0.009% and +0.032% (slots c and
e) at tt, with the same pattern at ss and ff. The slot with no bank also moves the summing
nodes by −0.24 uV in that copy, a charge equal to 0.025% of a C1 packet, so some
input-dependent charge reaches the summing nodes outside the dumps. The mixer bench reads its
packets 50 ns after the dump switch opens, while the spike deck reads at tick 7.5 with it
still closed. Ideal VCM and VCMI sources and 0.5 ns edges each move these figures by less
than 0.005%. A further 0.01% (ss) to 0.025% (ff) of both packets is not accounted for.

The integrator itself reads a known charge right. With no input and an ideal current pulse of
exactly a C1 or C2 full-scale packet into each summing node at every dump, the spike fit
returns the injected packets to within 0.005% with Cf and Cd from differential drive and
the OTA on, and 0.064% (C1) and 0.059% (C2) low with the old blocks run's values.

That injection test needs a fine time step. With the spike deck's 0.5 ns step limit, a 21 ns
current pulse with 1 ns corners read 0.017 to 0.023% low, and the loss went away with a
0.05 ns limit, with the pulse 100 ns after the DCI edge, or with Cd held across Cf
throughout. It did not respond to reltol (1e-6), so we read it as a charge error of the
integration where the pulse meets the DCI edge, not as a circuit effect. The real spike runs
and the mixer run do not have it: their packets moved by 0.0002% or less at a 0.05 ns limit.

A level or frequency dependence of the capacitances is ruled out. With the OTA on, Cf moves
by 0.004 fF at 0.3 V and 0.016 fF at 0.6 V of differential output, and not at all at 1 kHz.
Two input-dependent steps fall between the spike deck's readings. The opening of DCI at tick
8 takes 0.013 to 0.017% of the output, and the edges at tick 15 of a dump slot (the bank's
dump switch opening, the other bank's sampling switches) move it by a further 0.06 to
0.11 mV. The fit books both into the next dump's packet, and the no-bank dump reads the
damping ratio 0.018% below the AC values with the OTA on.

These runs are ``signoff sim`` at 9fbd7f1 of a configuration outside the repository with the
cells and ``[spice]`` of ``signoff/netlist.toml``, on copies of the benches named, schematic
with mixer_core extracted where it is present. Packets are given against the mixer bench at
the same corner, and injected ones against the charge injected (945.38 and 667.04 fF a
volt). "Fixed" marks Cf and Cd from differential drive with the OTA on.

=============================================== ====== =====================================================
Run                                             Corner Result
=============================================== ====== =====================================================
model bench as at 9fbd7f1                       tt     C1 −0.098%, C2 −0.052%, agree_pct 0.0092%
blocks, mixer and spike runs as at 9fbd7f1      ss     C1 −0.147%, C2 −0.112%
blocks, mixer and spike runs as at 9fbd7f1      ff     C1 −0.082%, C2 −0.022%
spike deck with 1 nF a side, read at tick 7.5   tt     C1 −0.018%, −0.027%, C2 +0.009%, +0.032%
spike deck with 1 nF a side, read at tick 7.5   ss     C1 −0.016%, −0.025%, C2 +0.002%, +0.025%
spike deck with 1 nF a side, read at tick 7.5   ff     C1 −0.021%, −0.030%, C2 +0.017%, +0.041%
the same, ideal VCM and VCMI                    tt     within 0.002% of the run above
the same, 0.5 ns edges                          tt     within 0.005%
the same, 0.1 ns step limit                     tt     within 0.001%
integrator alone, outputs driven differentially tt     Cf 2615.12 fF, Cd 445.08 fF (2614.47 fF single-ended)
the same with the OTA on                        tt     Cf 2615.57 fF, Cd 445.08 fF, folding node at 0.83%
the same at 0.3 V, 0.6 V and at 1 kHz           tt     Cf +0.004, +0.016 and 0 fF
blocks deck, differential drive                 tt     Cf and Cd as above, lag1 3.110 ns, lag2 2.399 ns
blocks deck, differential drive, OTA on         tt     Cf 2615.57 fF, gain rows moved (see above)
no input, ideal packets, 0.05 ns step limit     tt     −0.064%, −0.059%, or −0.005%, 0.000% (fixed)
no input, ideal packets, 0.5 ns step limit      tt     −0.023%, −0.008% (fixed)
no input, ideal packets, 0.5 ns step limit      ss     −0.017%, −0.017% (fixed)
no input, ideal packets, 0.5 ns step limit      ff     −0.020%, −0.016% (fixed)
the same, ideal OTA and no mixer                tt     first dump 0.017% low
the same, 0.05 ns step limit                    tt     exact
the same, pulse 100 ns after the DCI edge       tt     exact
the same, Cd always across Cf                   tt     exact
spike deck as at 9fbd7f1, 0.05 ns step limit    tt     within 0.0002% of that run
mixer bench, 0.05 ns step limit                 tt     C1 945.381 fF, C2 667.039 fF
=============================================== ====== =====================================================

Agreement through these steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Agreement and the beat's third harmonic through these steps (agree_pct from the model bench,
beat_h3 from the model):

======================================================== ======= ======= ======= =======================
Model                                                    tt      ss      ff      Runs
======================================================== ======= ======= ======= =======================
No spike, c1 and c2 from the mixer bench at 100 pF       0.221%  0.250%  0.214%  CI run of dc42b36
Spike carried, linear                                    0.028%  0.070%  0.010%  by hand before 9fbd7f1
Mixer bench at 1 nF                                      0.065%  0.108%  0.048%  by hand before 9fbd7f1
Packets from the spike runs                              0.009%  0.021%  0.003%  9fbd7f1
Spike cubic in the step                                  0.024%  0.040%  0.014%  13f3735
Cf and Cd from differential drive                        0.025%  0.040%  0.015%  2ed1198
======================================================== ======= ======= ======= =======================

The model's beat_h3 was −108.26, −102.01 and −110.11 dBc (tt, ss and ff, CI run of dc42b36),
−108.29, −102.05 and −110.11 dBc with the linear spike (9fbd7f1), and is −103.96, −115.17 and
−103.72 dBc with the cubic (13f3735). At ss the spike's cubic works against the OTA gain
curve's, which had set the ss figure before. The whole detector reads its gain 0.008% lower at reltol 1e-4 than at the 1e-3 of its CI run (Solver
share of small differences), which would bring tt to 0.001%. The spike deck's own solver
share is small: a copy at reltol 1e-5 (tt, one polarity, before the two-polarity form) gave
every linear coefficient within 0.03% of its value at 1e-4.

What the model still leaves out: the input-free steps of the T lines and the other switch
edges, which the two-polarity fit takes out and which cancel over an LO period; the
transistors' beat term, a gain that falls with the square of the other channel's output
(Beat on the transistors, Phase sweep: −86.1 dBc on the transistors at tt at 4a144e0 against
−104.05 dBc from the model in the CI run of a118c88, 18 dB apart); the expansion of about 0.02% at ss, which is the Cd
output-side switches' (Level dependence at every corner); and the 0.1% of packet named above, which the model carries as measured without a
cause.
