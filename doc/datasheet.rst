cacsync datasheet
=================

cacsync is a quadrature synchronous detector for the 100 kHz channel of a bioimpedance
monitor, on IHP SG13G2 with 3.3 V sg13_hv devices and a standard-cell sequencer on a 1.2 V
supply. It turns the electrode voltage into I and Q outputs, each the input's component in
phase and in quadrature with a 100 kHz LO, low-passed by a 20 kHz pole. Each channel samples
the input eight times per LO period and weights the samples by cos(2πk/8) with ping-pong
banks of 17 and 12 unit MIM capacitors, so the LO is a sampled sinusoid and the input's third
and fifth harmonics are rejected by about 60 dB, where a square-wave chopper passes them at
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
Input common mode               VCM ± 0.25 V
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
CLK edge to top-plate switch opening  0.80 to 1.08 ns (ff to ss), not part of t0
Effective sampling instant            about 2 ns before t0, since the sample is of the input
                                      lagging through 1 kohm and both channels' banks
Output settling                       one 20 kHz pole, 49 sample clocks to 0.05%
===================================== =============================================================

Reading the output
------------------

Each output is a staircase that steps once per sample clock around its mean, because every
slot adds a weighted sample and damps the integrator. At full scale and 30 degrees the steps
reach ±0.115 V around the mean on either channel (model at tt, from ``make datasheet-plots``
at 0a4cf27). The output must therefore be read as its average over whole LO periods (10 us),
or through a filter whose response has nulls at 100 kHz and its multiples. In the transistor
circuit each dump also shows a spike of about 100 ns while the OTA settles, which the average
over a period takes in with the rest.

.. image:: plots/output_ripple.png
   :alt: settled I and Q staircases over two LO periods with their means

Results
-------

RESULTS_TABLE

Main curves
-----------

The curves come from ``make datasheet-plots`` at 0a4cf27, which runs the model, tones and
linearity benches at tt and draws them with ``scripts/datasheet_plots.tcl``.

Detected amplitude against input frequency, relative to that at 100 kHz, from the model at
each 5 kHz step and from the transistors at 100, 300 and 500 kHz (tones bench). The sampled
LO has no lines at 300 and 500 kHz, so the third and fifth harmonics fall about 60 dB below
the fundamental. The seventh and ninth harmonics (700 and 900 kHz) alias onto the
fundamental at full gain, so the front end's anti-alias filter must remove them.

.. image:: plots/amplitude_vs_frequency.png
   :alt: detected amplitude from 50 kHz to 1 MHz

Gain against that at 0.1 V, with θ = 0. The model's curve comes from its OTA gain curve, and
the transistor point is the linearity bench's 2 Vpp against 0.2 Vpp. The transistors' small
expansion at full scale is not in the model (design notes, Real-number model).

.. image:: plots/compression.png
   :alt: gain against input amplitude

The OTA in its integrator after the largest charge packet (C1 at full scale), from the model
bench's settle run at tt. It settles to 0.05% in 112 ns of the 625 ns that Cd stays in.

.. image:: plots/ota_settling.png
   :alt: OTA output after the largest C1 packet

The drawn mixer capacitor array of one channel and the routed sequencer:

.. image:: mixer_core_layout.png
   :alt: mixer_core layout

.. image:: cacsync_seq_layout.png
   :alt: routed cacsync_seq
