cacsync datasheet
=================

cacsync is a quadrature synchronous detector for the 100 kHz channel of a bioimpedance
monitor, on IHP SG13G2 with 3.3 V sg13_hv devices and a standard-cell sequencer on a 1.2 V
supply. It turns the electrode voltage into I and Q outputs, each the input's component in
phase and in quadrature with a 100 kHz LO, low-passed by a 20 kHz pole. Each channel samples
the input eight times per LO period and weights the samples by cos(2πk/8) with ping-pong
banks of 17 and 12 unit MIM capacitors, so the LO is a sampled sinusoid and the input's third
and fifth harmonics are rejected by about 57 dB, where a square-wave chopper passes them at
−9.5 and −14 dB.

For an input A·cos(2π·100 kHz·(t − t0) + θ), with A the differential peak and t0 the slot-0
sampling instant, the outputs averaged over whole LO periods are

    I = G0·A·cos θ,   Q = G0·A·sin θ,   G0 = (34 + 24√2)/64 = 1.0616

Full scale is 2 Vpp differential (A = 1 V), where each output carries about 1.06 V of
differential signal.

Pins
----

========= ========= =====================================================================
Pin       Direction Function
========= ========= =====================================================================
INP, INN  in        differential input, biased within 0.25 V of VCM
IREF      in        reference current, 10 uA into the pin
CLK       in        sequencer clock, 12.8 MHz, DVDD levels
RST_N     in        reset, active low, asserted asynchronously, released synchronously
OUTIP     out       channel I, positive side
OUTIN     out       channel I, negative side
OUTQP     out       channel Q, positive side
OUTQN     out       channel Q, negative side
VCM       out       common mode of the outputs, VDD/2; INP and INN are biased near it
VDD                 3.3 V analog supply
DVDD                1.2 V sequencer and level-shifter supply
VSS                 ground
========= ========= =====================================================================

The 21 phase lines run inside the IP, from the sequencer (``rtl/cacsync_seq.sv``) through one
level shifter and driver each into the analog top level (``spice/cacsync.spice``).

Operating conditions
--------------------

=============================== ==================================================
Condition                       Range
=============================== ==================================================
VDD                             3.0 to 3.6 V
DVDD                            1.08 to 1.32 V, in any order with VDD at power-up
Temperature                     −20 to 85 C
IREF                            10 uA
Input common mode               VCM ± 0.25 V; at either end compression is at most
                                0.086% (``make input-range`` at b0af09f)
Input source                    1 kohm per leg, as simulated
Output load                     1 pF per output pin
Full scale                      2 Vpp differential
=============================== ==================================================

Timing
------

===================================== =============================================================
Item                                  Value
===================================== =============================================================
CLK                                   12.8 MHz, 16 ticks per sample clock, 8 sample clocks per LO
                                      period (LO 100 kHz)
RST_N release                         on a falling CLK edge, 39 ns before the rising edge that counts
                                      (E0); recovery and removal are timed by the flow
t0, first slot-0 sampling instant     E0 + 14 ticks (1.09375 us), then every 10 us
CLK edge to top-plate switch opening  0.80 to 1.08 ns (ff to ss, CI run of 405f5a6), not part
                                      of t0
Effective sampling instant            about 2 ns before t0, since the sample is of the input
                                      lagging through 1 kohm and both channels' banks
Output settling                       one 20 kHz pole, 49 sample clocks to 0.05%
===================================== =============================================================

Reading the output
------------------

Each output is a staircase that steps once per sample clock around its mean, because every
slot adds a weighted sample and damps the integrator. At full scale and 30 degrees the steps
reach ±0.117 V around the mean on either channel, read at tick 7.5 of each slot, past the
spikes (model at tt, from ``make datasheet-plots`` at b0af09f). The output must therefore be
read as its average over whole LO periods (10 us), or through a filter whose response has
nulls at 100 kHz and its multiples. Each dump also puts a spike on the output while the OTA
settles: the output first moves against the step, by about half of it, and recovers within
about 100 ns. The average over a period takes it in with the rest (about 0.19% of gain, model bench at 13f3735), and
the model draws it as a pulse of the same area one settling constant wide, which is the thin
line at each step of the plot.

.. image:: plots/output_ripple.png
   :alt: settled I and Q staircases over two LO periods with their means

Results
-------

Every figure below comes from the CI run of 405f5a6 (``signoff run`` on both configurations)
and is the worst over the corners tt (3.3 V, 27 C), ss (3.0 V, −20 C) and ff (3.6 V, 85 C),
with DVDD at 1.2, 1.08 and 1.32 V, and over five mismatch samples where the row has them.
"Schematic" means the xschem cells with estimated wire loads and mixer_core as its extracted
layout (capacitance only). The noise figure is an estimate from .noise of the OTA in its loop
and folded kT/C, because ngspice has no periodic noise analysis and its devices are silent in
a transient. The model figures come from the real-number model with its parameters taken from
block runs at the same corner.

The model carries, from those block runs: the banks' packets into the integrator, Cf and Cd,
the OTA's gain against its output swing, its settling constant and slew, the sampling
aperture of each bank, the noise, and the area of the spike that every dump puts on the
output while the OTA settles (linear and cubic in the dump's step, about 0.19% of gain over
an LO period, model bench at 13f3735). It leaves out four things (design notes, The dump's
spike, Level dependence at every corner and Beat on the transistors). The first is the
input-free steps of the switch edges, which cancel over an LO period. The second is a gain
that falls with the square of the other channel's output: it sets the transistors' beat
third harmonic, −86.1 dBc at tt from 880-clock runs at reltol 1e-4 (``make
transistor-beat`` at 4a144e0) against the model's −104.19 dBc (CI run of 405f5a6), both
well inside the row's −60 dBc. The third is the detector's offset, 0.05 to 0.06 mV at VCM
(CI run of b0af09f, the last with a run with no input). The fourth is the expansion at ss,
+0.038% with the offset in it (CI run of 405f5a6) and +0.024% from the records of b0af09f
less that run, which is the integrator's Cd output-side switches' (runs with those switches
ideal, ``make level-ideal-cd`` at 4a8bee8). The model's beat_h3 and dynamic range rows below
are therefore the model's, and the transistor beat stands beside them only at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - Limit
     - Worst
     - At
     - Source
   * - I/Q vector error, full scale, 30°, tt
     - ≤ 1%
     - 0.328%
     - tt
     - schematic, mixer_core extracted
   * - I/Q vector error, every corner
     - ≤ 2%
     - 0.407%
     - ss
     - schematic, mixer_core extracted
   * - 300 kHz rejection
     - ≥ 40 dB
     - 56.9 dB
     - ff
     - schematic, mixer_core extracted
   * - 500 kHz rejection
     - ≥ 40 dB
     - 56.6 dB
     - ff
     - schematic, mixer_core extracted
   * - 300 kHz rejection, five mismatch samples
     - ≥ 40 dB
     - 55.1 dB
     - tt, sample 1
     - schematic, mixer_core extracted
   * - 500 kHz rejection, five mismatch samples
     - ≥ 40 dB
     - 56.3 dB
     - tt, sample 4
     - schematic, mixer_core extracted
   * - compression, 2 Vpp against 0.2 Vpp, θ = 0, offset included (at VCM ± 0.25 V:
       0.086% at ss and VCM + 0.25 V, ``make input-range`` at b0af09f, outside CI)
     - ≤ 0.2%
     - 0.038%
     - ss
     - schematic, mixer_core extracted
   * - compression, five mismatch samples (outside CI); fails, because each sample's offset
       of 1.5 to 3.3 mV is in the figure
     - ≤ 0.2%
     - 1.62%
     - tt, sample 4
     - schematic, mixer_core extracted (``make mismatch`` at b0af09f)
   * - OTA settling to 0.05%
     - ≤ 500 ns
     - 118 ns
     - ff
     - schematic, mixer_core extracted
   * - differential loop phase margin
     - ≥ 60°
     - 79.9°
     - ss
     - schematic, mixer_core extracted
   * - common-mode loop phase margin
     - ≥ 60°
     - 94.8°
     - ff
     - schematic, mixer_core extracted
   * - input-referred noise, 0.1 Hz to 1 kHz (estimate from .noise and folded kT/C)
     - ≤ 40 µV rms
     - 20.5 µV
     - ff
     - schematic, mixer_core extracted
   * - supply current with IREF, 3.3 V, 27 C
     - ≤ 900 µA
     - 334 µA
     - tt
     - schematic, mixer_core extracted
   * - output common-mode error 64 clocks after start-up, three ramp orders
     - ≤ 50 mV
     - 0.97 mV
     - tt, DVDD late
     - schematic, mixer_core extracted
   * - third harmonic of the 1 kHz beat, full-scale 101 kHz input
     - ≤ −60 dBc
     - −104.0 dBc
     - ff
     - model (transistors at tt: −86.1 dBc, ``make transistor-beat`` at 4a144e0, outside CI)
   * - beat's third harmonic, stretch (gates nothing)
     - ≤ −72 dBc
     - −104.0 dBc
     - ff
     - model
   * - dynamic range in a 1 kHz band, stretch (gates nothing)
     - ≥ 90 dB
     - 91.3 dB
     - ff
     - model
   * - model against transistors, full-scale amplitude
     - ≤ 0.3%
     - 0.077%
     - ss
     - model and schematic, mixer_core extracted
   * - sequencer testbench failures
     - 0
     - 0
     - 
     - RTL in Icarus, with the model
   * - sample clocks checked by the testbench
     - ≥ 256
     - 1024
     - 
     - RTL in Icarus
   * - outputs unknown after reset
     - 0
     - 0
     - 
     - RTL in Icarus, 64 resets
   * - route and antenna violations of the sequencer
     - 0
     - 0
     - 
     - stock OpenROAD flow
   * - worst setup slack (recovery included), slow and fast Liberty, 5% derate
     - ≥ 0 ns
     - 0.067 ns
     - slow
     - routed sequencer
   * - worst hold slack (removal included), slow and fast Liberty, 5% derate
     - ≥ 0 ns
     - 0.142 ns
     - fast
     - routed sequencer
   * - C2/C1 charge ratio against 12/17 (mixer_core configuration)
     - ±2000 ppm
     - −371 ppm
     - ff
     - extracted layout
   * - mixer_core DRC (kit's KLayout deck) and LVS
     - clean, match
     - clean, match
     - 
     - extracted layout
   * - peak INP-to-INN current during start-up (own row)
     - ≤ 5 µA
     - 0.38 µA
     - ff, DVDD late
     - schematic, mixer_core extracted
   * - CLK edge to top-plate opening (own row)
     - ≤ 5 ns
     - 1.08 ns
     - ss
     - schematic, mixer_core extracted
   * - clock-driver slowest edge (own row; crossing row at VDD 3.6 V, DVDD 1.08 V: 1.93 ns)
     - ≤ 4 ns
     - 2.11 ns
     - ss
     - schematic, mixer_core extracted as load
   * - C2 against C1 top-plate driver skew (own row)
     - ±0.4 ns
     - −8 ps
     - ss
     - schematic, mixer_core extracted as load

Main curves
-----------

The curves come from ``make datasheet-plots`` at b0af09f, which runs the model, tones and
linearity benches at tt and draws them with ``scripts/datasheet_plots.tcl``.

Detected amplitude against input frequency, relative to that at 100 kHz, from the model at
each 5 kHz step and from the transistors at 100, 300 and 500 kHz (tones bench). The sampled
LO has no lines at 300 and 500 kHz, so the third and fifth harmonics fall about 57 dB below
the fundamental. The seventh and ninth harmonics (700 and 900 kHz) alias onto the
fundamental at full gain, so the front end's anti-alias filter must remove them.

.. image:: plots/amplitude_vs_frequency.png
   :alt: detected amplitude from 50 kHz to 1 MHz

Gain against that at 0.1 V, with θ = 0. The model's curve comes from model runs at each
amplitude, so it holds the OTA's gain against its swing and the dump spike's cubic term. The
transistor point is the linearity bench's 2 Vpp against 0.2 Vpp at reltol 1e-4, each level
read with its offset (−0.0017% at b0af09f). At ss the transistors expand by 0.038% (CI run of
405f5a6), or 0.024% less the run with no input (records of the CI run of b0af09f), and the
model does not; with the integrator's Cd output-side switches ideal they compress by 0.032% there (read less the run with no input,
``make level-ideal-cd`` at 4a8bee8), so the expansion is those switches' (design notes,
Level dependence at every corner).

.. image:: plots/compression.png
   :alt: gain against input amplitude

The OTA in its integrator after the largest charge packet (C1 at full scale), from the model
bench's settle run at tt (``make datasheet-plots`` at b0af09f). It settles to 0.05% in 112 ns
of the 625 ns that Cd stays in.

.. image:: plots/ota_settling.png
   :alt: OTA output after the largest C1 packet

The drawn mixer capacitor array of one channel (``make layout-png`` at b0af09f) and the routed
sequencer:

.. image:: mixer_core_layout.png
   :alt: mixer_core layout

.. image:: cacsync_seq_layout.png
   :alt: routed cacsync_seq
