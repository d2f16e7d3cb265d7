Design notes
============

Each entry is a failure met while building the first circuit, with its cause and the fix.
Figures are from the schematic (transistor netlists with estimated wire loads) unless an
entry says otherwise.

Cost of one whole-detector transient
------------------------------------

The plan budgets one whole-detector transient of 81 clocks (103.3 us) at 120 s of CPU on
one thread at ss. We timed the detect deck with GNU time, ngspice 45, one thread:

=============================================== ======== =========
Run                                             Corner   CPU time
=============================================== ======== =========
reltol 1e-3, trtol 7, KLU, digital CLK          ss       262 s
the same                                        tt       258 s
reltol 1e-4, trtol 7                            tt       506 s
reltol 1e-4, trtol 1, first 13 us only (*)      ss       83 s
=============================================== ======== =========

(*) With the RST line driven by a PWL source, since the bridge stops this run at E0.

Tightening reltol to 1e-4 doubles the cost and moves I and Q by 0.01% of full scale
(vector error 0.309% against 0.294% at tt), so the standard reltol serves the function
rows. With trtol cut to 1 as well, the run costs 2.5 times as much per microsecond and
stops at the first edge out of reset (next entry). Matrix loading takes 90% of the time:
the detector has 463 PSP transistors, 294 of them in the 21 clkdrv instances, and every
sequencer edge forces small steps through the drivers' transitions. Already cut: CLK is an
event file read by d_source, so only the bridges into clkdrv are analog breakpoints (a
d_osc clock forced a step limit of a few ns); KLU; five saved nodes; standard tolerances.
A longer print step (50 ns against 10 ns) saves 14% but at 200 ns the Icarus shim reports
time reversal, so 10 ns is kept. The budget is still missed by a factor of 2.2, so it
stands in ``signoff/pending``. The next cut is in the circuit: the eight T and D lines use
no complement, and their drivers could drop the complement stage.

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
``signoff sim`` of clkdrv at ss with the crossing supplies). The slowest edge found anywhere
is Y rising at ss, 85 C, 3.0 V (3.82 ns, by hand, not a signoff corner), set by P2 charging
LATCHB and the small N3. Two resizings would bring it to about 3.5 ns; neither is applied
yet.

Known gaps in the first cut
---------------------------

- Every line has the same clkdrv. The plan scales the C2 switches and their drivers to 12/17
  of C1's so that both banks see the same delay; the switches are scaled but the drivers
  are not.
- The top level gives each B line 40 fF of wire, while the clkdrv bench loads its output
  with 100 fF as well as two mixer_cores.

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

The compression row is met at every corner, but with little margin at ss: 0.189% against
the specification's 0.2% (0.112% at ff, 0.003% at tt, first whole CI run). The plan budgets
0.1%. At θ = 0 the I outputs swing VCM ± 0.53 V at VDD 3.0 V, and the OTA's output stage
is the likely limit there. It is to be looked at when the corners are closed.

Time reversal in the Icarus shim
--------------------------------

In the second whole CI run four command-bench runs (of 43) printed "Error: time reversal
... in Icarus Shim VPI!" two to six times, and ``scripts/simulate.tcl`` voided them. The
shim prints it when ngspice rejects an analog step that ended on a CLK edge after the
sequencer had already run to that edge; the shim keeps its state instead of stepping back.
The linearity run at tt with three of these lines gave I = 1.05884 V and Q = −0.00118 V,
the same to five digits as the same run without them in the first CI run, so the line
alone no longer voids a run. Any other error in the same log still does. signoff's own deck
runs (detect, supply) would still be voided by such a line; none printed one so far.

Goals and pending rows that signoff refused
-------------------------------------------

Two ``[[goal]]`` entries on bench figures (the CLK-to-sample delay and the start-up input
current) failed the first whole run, because a goal can only name the figure of a row.
They are rows of our own now (clk_to_sample, startup_input_current). In the second run
signoff failed the pending rows of the two stretch rows of the model, since a stretch row
fails nothing; they stand under a key of our own in the pending list.
