# cacsync

cacsync is a quadrature synchronous detector for the 100 kHz channel of a bioimpedance
monitor, on IHP SG13G2 with 3.3 V sg13_hv devices. It turns the electrode voltage into
I and Q outputs and rejects the input's third and fifth harmonics by at least 40 dB,
which a square-wave chopper cannot do. Each channel samples the input eight times per LO
period and weights the samples by cos(2πk/8) with ping-pong banks of 17 and 12 unit MIM
capacitors, so the effective LO is a sampled sinusoid with no lines at 300 or 500 kHz.
A damped switched-capacitor integrator (pole at 20 kHz) is the low-pass, and a
SystemVerilog sequencer makes every switch phase from a 12.8 MHz clock.

## Results

Every figure comes from one whole CI run (`.ci/run`, which calls `signoff run` on both
configurations) at commit 405f5a6, on 8 cores, and is the worst over the corners tt (3.3 V,
27 C), ss (3.0 V, −20 C) and ff (3.6 V, 85 C), and over the five mismatch samples where the
row has them. Both configurations ended SIGNOFF PASS. The datasheet
(`doc/datasheet.rst`) gives the same table with the conditions of use and the main curves.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| I/Q vector error, full scale, 30°, tt | ≤ 1% | 0.328% | tt | schematic, mixer_core extracted |
| I/Q vector error, every corner | ≤ 2% | 0.407% | ss | schematic, mixer_core extracted |
| 300 kHz rejection | ≥ 40 dB | 56.9 dB | ff | schematic, mixer_core extracted |
| 500 kHz rejection | ≥ 40 dB | 56.6 dB | ff | schematic, mixer_core extracted |
| 300 kHz rejection, five mismatch samples | ≥ 40 dB | 55.1 dB | tt, sample 1 | schematic, mixer_core extracted |
| 500 kHz rejection, five mismatch samples | ≥ 40 dB | 56.3 dB | tt, sample 4 | schematic, mixer_core extracted |
| compression, 2 Vpp against 0.2 Vpp, θ = 0, offset included | ≤ 0.2% | 0.038% | ss | schematic, mixer_core extracted |
| OTA settling to 0.05% | ≤ 500 ns | 118 ns | ff | schematic, mixer_core extracted |
| differential loop phase margin | ≥ 60° | 79.9° | ss | schematic, mixer_core extracted |
| common-mode loop phase margin | ≥ 60° | 94.8° | ff | schematic, mixer_core extracted |
| input-referred noise, 0.1 Hz to 1 kHz (estimate from .noise and folded kT/C) | ≤ 40 µV rms | 20.5 µV | ff | schematic, mixer_core extracted |
| supply current with IREF, 3.3 V, 27 C | ≤ 900 µA | 334 µA | tt | schematic, mixer_core extracted |
| output common-mode error 64 clocks after start-up, three ramp orders | ≤ 50 mV | 0.97 mV | tt, DVDD late | schematic, mixer_core extracted |
| third harmonic of the 1 kHz beat, full-scale 101 kHz input | ≤ −60 dBc | −104.0 dBc | ff | model (transistors at tt: −86.1 dBc, `make transistor-beat` at 4a144e0, outside CI) |
| beat's third harmonic, stretch (gates nothing) | ≤ −72 dBc | −104.0 dBc | ff | model |
| dynamic range in a 1 kHz band, stretch (gates nothing) | ≥ 90 dB | 91.3 dB | ff | model |
| model against transistors, full-scale amplitude | ≤ 0.3% | 0.077% | ss | model and schematic, mixer_core extracted |
| sequencer testbench failures | 0 | 0 |  | RTL in Icarus, with the model |
| sample clocks checked by the testbench | ≥ 256 | 1024 |  | RTL in Icarus |
| outputs unknown after reset | 0 | 0 |  | RTL in Icarus, 64 resets |
| route and antenna violations of the sequencer | 0 | 0 |  | stock OpenROAD flow |
| worst setup slack (recovery included), slow and fast Liberty, 5% derate | ≥ 0 ns | 0.067 ns | slow | routed sequencer |
| worst hold slack (removal included), slow and fast Liberty, 5% derate | ≥ 0 ns | 0.142 ns | fast | routed sequencer |
| C2/C1 charge ratio against 12/17 (mixer_core configuration) | ±2000 ppm | −371 ppm | ff | extracted layout |
| mixer_core DRC (kit's KLayout deck) and LVS | clean, match | clean, match |  | extracted layout |
| peak INP-to-INN current during start-up (own row) | ≤ 5 µA | 0.38 µA | ff, DVDD late | schematic, mixer_core extracted |
| CLK edge to top-plate opening (own row) | ≤ 5 ns | 1.08 ns | ss | schematic, mixer_core extracted |
| clock-driver slowest edge (own row; crossing row at VDD 3.6 V, DVDD 1.08 V: 1.93 ns) | ≤ 4 ns | 2.11 ns | ss | schematic, mixer_core extracted as load |
| C2 against C1 top-plate driver skew (own row) | ±0.4 ns | −8 ps | ss | schematic, mixer_core extracted as load |

## How it works

```
             +-------------------- channel I ---------------------+
 INP/INN --+-| mixer_core (C1 17u, C2 12u) -> SUM -> ota + integrator |-- OUTIP/OUTIN
           | +----------------------------------------------------+
           | +-------------------- channel Q ---------------------+
           +-| mixer_core                  -> SUM -> ota + integrator |-- OUTQP/OUTQN
             +----------------------------------------------------+
 IREF -> bias (cascode biases, VCM, VCMI) -> both channels
 CLK, RST_N -> cacsync_seq (RTL, DVDD) -> clock drivers x 21 (1.2 V to 3.3 V) -> switch phases
```

For an input A·cos(2π·100 kHz·(t − t0) + θ), with t0 the slot-0 sampling instant and A the
differential peak, the outputs averaged over whole LO periods are I = G0·A·cos θ and
Q = G0·A·sin θ, with G0 = (34 + 24√2)/64 = 1.0616. Full scale is 2 Vpp differential.
INP and INN must be biased within 0.25 V of the detector's own VCM pin (VDD/2), since every
bank's bottom plates return to VCM in its dump. At the ends of that range the vector error
is at most 0.454% and compression at most 0.086% at tt, ss and ff (`make input-range` at
b0af09f, schematic with mixer_core extracted; design notes, Mismatch and input common mode).
A wider range has not been simulated.
RST_N must be released synchronously to CLK (see the sequencer's documentation, Reset and
start).

## Verification

The analog leaf cells are xschem schematics with estimated wire loads, except mixer_core,
which is drawn and simulated as its extracted layout (capacitance only) in every bench that
contains it. DVDD is 1.2, 1.08 and 1.32 V at the three corners. Every whole-detector record
is 27 clocks, from which the measurement scripts take the settled output
of the integrator's one decay (design notes, Cost of verification). The model takes its
parameters from block runs at each corner, including the spike that every dump puts on the
output while the OTA settles (about 0.19% of gain over a period, model bench at 13f3735) and
the banks' packets into the integrator, and agrees with the transistors within 0.054 to
0.077% (CI run of 405f5a6). It leaves out the switch edges' input-free steps, a gain that
falls with the square of the other channel's output, which gives the transistors' beat its
third harmonic (−86.1 dBc at tt on the transistors, `make transistor-beat` at 4a144e0,
against −104.19 dBc from the model in the CI run of 405f5a6; the phase sweep of `make
theta-sweep` at 8971852 finds the term), the detector's offset, and the expansion that the
transistors show at ss. In the CI run of 405f5a6 the linearity bench reads +0.038% at ss
with each level's offset in it, and the records of b0af09f read +0.024% less the run with
no input, as the bench read them until then; runs with
the integrator's Cd output-side switches made ideal (`make level-ideal-cd` at 4a8bee8) trace
the expansion to those switches (design notes, The dump's spike, Beat on the transistors,
and Level dependence at every corner; pending model_level_dependence).

All 57 whole-detector runs of the CI run of 405f5a6 (three of them in the model fault) passed
their switch-sequence check, and none printed a time-reversal line. The five planted faults were caught:
the OTA tail (ota_settling), the VCM divider (beat_h3, through the model), the sequencer's Q
offset (logic_bench), and in mixer_core an open C2 top-plate strap (LVS) and a dump switch
drawn unflipped (charge_ratio). Outside CI, the crossings of the ranges, five mismatch
samples of the vector error and compression, and a source common mode 0.25 V off VCM are in
the design notes, with the runs that made them. Under mismatch the compression row fails
(0.60 to 1.62% at tt, `make mismatch` at b0af09f), because each sample's offset of 1.5 to
3.3 mV is in the figure.

That CI run took 30 min 23 s of wall time and 146.9 min of CPU (145 min 42 s user and 1 min
11 s sys) on 8 cores, inside the 150 min budget but short of the 130 min aimed at. The run
of 2be4fe1, whose linearity bench still made a run with no input at each corner, took
152.7 min. The run of 8ad410a, which changes only a comment and the documents, took 31 min
35 s and 153.7 min, over the budget, so identical work has now read 123 to 154 min on this
machine (design notes, Linearity at reltol 1e-4 and the tones step limit, Whole CI and Two
more cuts). The tones bench's 32 runs (about 61 min of the run of 8ad410a, from its run
times) and the startup bench's nine (about 43 min) are most of it. `signoff/pending` holds the plan's
budget for a single 81-clock transient, which no bench runs any more, the two blocks not drawn
yet, one item that signoff's naming of figures keeps open (a shared full-scale run), the
model's level dependence at ss and ff, and compression under mismatch.

## Building and testing

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem,
ngspice 45, Icarus Verilog, Tcl 8.6 with tcltest, GNU make, OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD, Yosys and KLayout, gnuplot for the
datasheet's plots only, and `signoff`,
the sign-off command of this machine kind. `signoff` is the project's sign-off: only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

| Command | What it does |
|---|---|
| `make detect` | builds everything, then runs one detect transient at tt and prints I, Q and the vector error (about 4 minutes) |
| `make test` | builds everything, runs the Tcl measurement tests and the sequencer check, runs `signoff run` whole on `signoff/cacsync.toml` and `signoff/mixer_core.toml`, and prints the pending list |
| `make tcltest` | the Tcl measurement tests alone |
| `make layout` | draws mixer_core with Magic into build/layout/mixer_core.gds; `make all` includes it |
| `make extract` | extracts mixer_core from its drawn GDS with Magic, each switch's fingers merged into one instance (m=17 or m=12), into build/extracted/mixer_core.spice, the netlist that every bench simulates; `make all` includes it |
| `make layout-png` | redraws `doc/mixer_core_layout.png` from the GDS |
| `make seq-bench` | the sequencer's testbench and reset test in Icarus, with the model's I and Q at a known input |
| `make datasheet-plots` | runs the model, tones and linearity benches at tt and redraws the plots in `doc/plots` with gnuplot (about 5 minutes) |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow into build/flow and prints its route violations and slacks (about a minute) |
| `make flow-png` | redraws `doc/cacsync_seq_layout.png` from the routed sequencer |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges (`benches/crossings.toml`), outside CI |
| `make mismatch` | detect and linearity at five mismatch samples at tt (`benches/characterisation.toml`), outside CI |
| `make input-range` | detect and linearity at tt, ss and ff with the source common mode 0.25 V above and below VCM (`benches/characterisation.toml`), outside CI |
| `make convergence` | every bench that reads a small difference once more at tt with reltol ten times tighter than CI's (`benches/convergence.toml`), outside CI (about 35 min of CPU). The startup bench stops there with a time step too small (design notes, Solver share of small differences). Linearity, which CI runs at reltol 1e-4 with chgtol 1e-13, runs there at 1e-4 with chgtol 1e-14; its runs at 1e-5 are `make level-dependence` |
| `make transistor-beat` | the 1 kHz beat of a 101 kHz input at full and half scale on the transistors at tt, 880 clocks at reltol 1e-4, and full scale again at the deck's own 1e-3 (`benches/beat.toml`), outside CI (about 1 h 40 min on three cores, 4 h of CPU) |
| `make theta-sweep` | the settled I and Q of a 100 kHz input at five input phases on the transistors at tt (full scale at reltol 1e-4 and 1e-3, half scale at 1e-4) and in the model, with the gain and phase fitted against the phase and the beat harmonics that they predict (`benches/theta.toml`), outside CI (about 45 min of CPU) |
| `make theta-ideal-cd` | the full-scale sweep of `make theta-sweep` at reltol 1e-4 with the integrator's Cd output-side switches (XM3, XM4) replaced by ideal switches (`benches/ideal_cd.toml`), outside CI (about 17 min of CPU) |
| `make level-dependence` | the linearity bench's three runs at reltol 1e-5 at tt, ss and ff, and at tt and ss again with chgtol 1e-13, for the comparison with the model's level dependence (`benches/level.toml`), outside CI (about 45 min of CPU) |
| `make level-ideal-cd` | the linearity bench's three runs at CI's tolerance at tt, ss and ff with the integrator's Cd output-side switches ideal, as in `make theta-ideal-cd` (`benches/ideal_cd.toml`), outside CI (about 20 min of CPU) |

`.ci/run` installs what CI needs on a fresh machine and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: mixer_core, ota, integrator, bias, and the clock drivers clkdrv, clkdrv_c2, clkdrv_single and clkdrv_single_c2 |
| `layout/` | Magic scripts that draw and extract mixer_core, and the script of its PNG |
| `spice/` | levels above the leaves: cacsync_channel, cacsync_clocks, cacsync |
| `rtl/` | sequencer and its d_cosim top |
| `model/` | the real-number SystemVerilog model of both channels |
| `tb/` | SystemVerilog testbenches: the sequencer's, its reset test, and the model bench's |
| `flow/` | the sequencer's OpenROAD flow: configuration, SDC, and the script that runs it and reads the final timing |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl measurement scripts and the runner of whole-detector runs, which checks each run's switch sequence |
| `tests/` | tcltest suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (cacsync of kind models, mixer_core of kind analog), the locked limits' copies, the pending list |
| `doc/` | datasheet and its plots, design review, design notes, sequencer, layout plots |
