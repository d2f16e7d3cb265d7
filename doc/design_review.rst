Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported each fault with its failing case. The plan
was fixed as below, and each finding is held by a test or run of ours. A second reading of
the plan and the specification added cases R1 to R4; they are listed after the first nine.
A review of the corners, layout and model work added S1 and S2, listed last.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The Q weights were taken as sin(2πk/8), two slots early, so Q came out as
       −G0·A·sin θ. At 30° detect would read −0.53 V for +0.53 V, a 100% vector error.
     - high
     - Q weights are the I weights two slots later, w_Q[k] = w_I[k+2]; a positive weight
       raises OUTxP − OUTxN.
     - ``detect`` at 30° (function_typical, function_corners); ``seq``, whose testbench
       checks the sign and weight of every slot of both channels against its own table,
       and Q two slots after I (logic_bench), with the planted fault
       ``tests/faults/seq_q_offset.patch``.
   * - 2
     - G0 taken as 68/64 instead of (34 + 24√2)/64 = 1.0616, a 0.09% bias.
     - medium
     - G0 = 1.0616 from the capacitor counts.
     - ``scripts/detect.tcl`` uses 1.0616, tested in ``tests/measure.test``.
   * - 3
     - t0 counted from an asynchronous RST_N: a release 31 ns before the first CLK edge
       gives 1.96% vector error for a perfect circuit.
     - high
     - Slots count from the first rising CLK edge that sees RST_N high; benches release
       RST_N mid-tick and compute t0 from the CLK source; the CLK-to-sampling delay is
       measured on its own.
     - ``detect`` prints ``clk_to_sample_ns``, held at 5 ns by the project row clk_to_sample;
       function rows.
   * - 4
     - With Cd reset in the first half of a slot and placed across Cf in the second, the
       output sits above its damped level for half of every slot and G0 reads 8.5% high.
     - medium
     - Cd is across Cf from the first tick of every dump to tick 8, then reset between
       one-tick gaps; its phases come from the sequencer.
     - ``detect`` (function rows); ``seq``, which checks DCI and DCR in every tick
       (logic_bench).
   * - 5
     - Phase margin taken in the C1 configuration only; with no bank attached the loop is
       1.32 times faster and a 60° design has about 53°.
     - medium
     - The least margin over every feedback configuration counts.
     - ``ota_loop`` (ota_pm_differential, ota_pm_common_mode) over C1, C2 and no bank,
       Cd in and out.
   * - 6
     - No DC path at the summing nodes in AC, noise and reset states, so the OTA rails and
       an SC CMFB needs about 160 slots to recover.
     - high
     - AC and noise benches use the resistor equivalent of each switched capacitor and an
       L–C loop break; reset closes switches to VCMI and VCM and ties the CMFB node.
     - ``ota_loop`` and ``noise`` from a valid operating point; ``startup`` (startup row).
   * - 7
     - With VDD up and DVDD absent a cross-coupled level shifter can power up on, and a
       complement made from the other latch node half-opens every transmission gate.
     - medium
     - ``clkdrv`` makes YB from Y in the VDD domain and powers up with its switch open.
     - ``startup`` over three ramp orders prints the peak INP-to-INN current while the
       switches must be open, held at 5 uA by the project row startup_input_current (one
       closed switch would draw about 500 uA); ``clkdrv`` rows clkdrv_powerup_y and
       clkdrv_powerup_yb.
   * - 8
     - The skew budget left out the source RC: even slots load 1 kΩ with 1.84 pF, odd
       slots with 1.30 pF, and at 1.7 ns of skew 500 kHz rejection is 50.2 dB.
     - medium
     - Skew budget of 1 ns including source RC; C2 switches scaled 12/17 of C1's.
     - ``tones`` through 1 kΩ at every corner and in the mismatch run (rejection rows).
   * - 9
     - CI time rested on an unmeasured 120 s per transient.
     - high
     - One ss transient timed first and recorded; 81 clocks; one 100 kHz reference run;
       digital CLK in d_cosim; KLU; faults on short benches.
     - The recorded time in the design notes (Cost of one whole-detector transient),
       262 s at ss against the 120 s budget, which stands in ``signoff/pending``; CI
       wall time of each landing.
   * - R1
     - VDD and DVDD are separate supplies, yet every corner pairs them low with low and
       high with high. At ss, −20 C, VDD 3.6 V and DVDD 1.08 V the shifter's NMOS has
       about 0.3 V of overdrive against a PMOS with its full gate drive, and a shifter
       with little margin at ss never flips.
     - high
     - A clkdrv run at that crossing, kept as a row of the project's own.
     - ``clkdrv`` at ss with VDD 3.6 V and DVDD 1.08 V, project rows clkdrv_delay_crossing
       and clkdrv_flip_margin_crossing. The shifter flips with both input levels 20% of
       DVDD inside the rails (schematic, ``signoff sim`` of clkdrv at ss).
   * - R2
     - The top level exports VCM but not VCMI. A source biased at VCMI (0.9 V against
       VCM 1.8 V at 3.6 V) injects common-mode charge at every dump, moves the summing
       nodes to about 0.4 V and can forward-bias switch junctions at a positive peak.
     - medium
     - INP and INN are biased at the VCM pin, as the README says. The banks' bottom plates
       return to VCM in the dump (B lines), and every bench biases its source from the
       VCM pin.
     - ``detect``, ``tones``, ``linearity``, ``supply`` and ``startup``, whose source sits
       on the VCM pin.
   * - R3
     - Compression is read from √(I² + Q²). At 30° an output that loses 0.3% at full swing
       shows 0.19% and passes, while at 0°, where one output carries the whole signal, it
       misses the 0.2% limit.
     - medium
     - The linearity bench runs at θ = 0°.
     - ``linearity`` (compression) at θ = 0°.
   * - R4
     - RST_N released inside the flip-flops' recovery window can start the count a tick
       early or late: 78 ns, 2.8° at 100 kHz, a 4.9% vector error that changes after
       each reset.
     - medium
     - RST_N must be released synchronously to CLK; the sequencer's documentation and the
       README say so. Recovery and removal belong in the flow's constraints and slacks.
     - ``flow``: the SDC gives RST_N an input delay against the falling CLK edge, so
       OpenSTA times recovery and removal at every flip-flop, and both enter the worst
       setup and hold slacks (flow_setup_slack, flow_hold_slack); the sequencer's
       documentation, Place and route.
   * - S1
     - CI does not fit a machine with two cores. The whole CI used 282 min of CPU, 67
       whole-detector transients of about 250 s each, which is at least 141 min of wall
       time on two cores against CI's 120 min, before the model and the drawn array add
       theirs.
     - high
     - A CI budget of 150 min of CPU. Each lever is measured and recorded: step limit,
       tolerances, integration method, clock-driver device count, shorter records for the
       tones and linearity benches, the startup bench's step limit. Adopted: drivers
       without a complement on the T and D lines, and 27-clock records read as the
       settled value of the integrator's one decay, each response less a run with no
       input, the startup bench's 5 ns step limit held over the ramps only, and a 20 ns
       step limit in the tones bench.
     - Design notes, Cost of verification, with the before and after figures of each
       lever; the CPU and wall time of each landing's ``.ci/run`` in its closing note
       (125.8 min of CPU in the CI run of d25f622, the model and its fault included).
   * - S2
     - The co-simulation's time-reversal line voided plain deck runs at random: 4 of 43
       runs printed it, and detect and supply, already met, were plain decks that signoff
       voids on any line that starts with Error.
     - high
     - Every whole-detector run goes through ``scripts/simulate.tcl``, which checks the 21
       driver outputs against the sequencer's schedule (tick states, gaps, and every edge
       against its CLK edge) and voids the run on any miss. It accepts the reversal line
       only then, and prints its count. detect and supply are command benches now. The
       cause lies in d_cosim, which cannot abandon a step, and is described in the design
       notes.
     - ``tests/runs.test`` (a correct sequence, late edges, a lost edge, a glitch between
       tick centres, garbled and missing inputs, reversal lines with and without a good
       sequence); ``reversal_lines`` printed by every whole-detector run.

Fourth round: the landed detector read against its model
---------------------------------------------------------

With every row met, the landed detector was read against its model by a reviewer with no part
in it, from the cells' netlists, the extracted mixer_core, the benches, the model and the tt
detect record, and then from ss and ff records and 81-clock records at tt made with the
detect bench. U2's repair belongs to the drawing of the channel. U5 came later, from the
input's common-mode ends.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U1
     - At tick 0 the bank, the reset Cd and the CMFB capacitors join the summing nodes
       before the OTA answers, so the output dips by about a fifth and recovers with the
       OTA's 13 ns. The period means take in the dip's area and the model's staircase does
       not. On the tt record the held values (tick 7.5) read I 0.185% and Q 0.193% above
       the period means, which is most of the model's 0.22% gap.
     - high
     - The model carries each dump's area as a pulse, fitted from
       ``benches/dump_spike.sp`` at the corner (two polarities at two levels, five dumps,
       cubic in the step), and takes
       the banks' packets into the integrator from the same runs.
     - agree_pct at every corner in CI: 0.025%, 0.040% and 0.015% at tt, ss and ff
       (model bench at 2ed1198, model and schematic; ss again at 8971852 with the same
       digits), against 0.221%, 0.250% and 0.214% before. The spike's coefficients and size are in the design notes (The dump's
       spike), and ``tests/model.test`` checks the fit on records of known areas.
   * - U2
     - The extracted array couples T1 into SUMN with 0.636 fF against 0.068 fF into SUMP,
       a step of about 0.7 mV on the output at every sampling edge. It cancels over an LO
       period to about 0.05 mV of offset, which is not chopped.
     - medium
     - Route mixer_core so that SUMP and SUMN see each line alike, when the channel is
       drawn.
     - Not run yet. The step at tick 14 on a detect record, before and after the new
       routing.
   * - U3
     - The mixer bench holds its summing nodes with 100 pF, so the island and
       summing-node capacitance keep part of each packet.
     - low
     - The CI bench now holds 1 nF.
     - ``make convergence`` at 3fee593 (mixer against mixer_1nf): c1 read 0.08% low at
       100 pF, c2 did not move, and the charge ratio read about 830 ppm high (design
       notes, Mixer bench capacitor). charge_ratio in CI at 1 nF: −432, −322 and −510 ppm
       at tt, ss and ff. The model now takes its packets from the spike runs, which read
       0.02 to 0.15% below the 1 nF bench.
   * - U4
     - The linearity bench's +0.063% of expansion is the solver's, and the same output
       error weighs on every small reading.
     - high
     - Every bench that reads a small difference shows its solver share at a tenfold
       tighter tolerance, and runs tighter where the share passes a fifth of its row's
       margin.
     - ``make convergence`` at tt: only compression passes that bound (share −0.061%
       against 0.027%), so the linearity bench runs at reltol 1e-4 with chgtol 1e-13 in
       CI, where it reads −0.0048%, +0.0236% and −0.0064% at tt, ss and ff (signed, at
       8971852). ``make level-dependence`` reads the same at reltol 1e-5: within ±0.005% of
       zero at tt, +0.020% at ss, and at ff a figure that moves by 0.017 points with chgtol.
       The model's level dependence (−0.0024%, +0.0004%, −0.0025%) matches within 0.01
       points at tt and misses at ss by 0.02 points; ``make level-ideal-cd`` traces the
       expansion at ss to the integrator's Cd output-side switches (−0.0324% with them
       ideal, at 4a8bee8). The miss stays open in signoff/pending as model_level_dependence (design
       notes, Level dependence at every corner). ``make
       transistor-beat`` and ``make theta-sweep`` set the beat on the transistors beside the
       model's: −86.1 dBc (at 4a144e0) against −104.05 dBc at tt (CI run of a118c88), the gap being a gain that falls with the
       square of the other channel's output (design notes, Phase sweep).
   * - U5
     - Common mode 0.25 V off VCM: unequal plate-bus coupling, 1.1 to 1.5 mV of offset,
       compression 0.66 to 0.90%.
     - high
     - Right-hand channel mirrored about VCMI between grounded shields.
     - ``make input-range`` at b0af09f: 0.086% worst.
