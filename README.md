# cacsync

cacsync is a quadrature synchronous detector for the 100 kHz channel of a bioimpedance
monitor, on IHP SG13G2 with 3.3 V sg13_hv devices. It turns the electrode voltage into
I and Q outputs and rejects the input's third and fifth harmonics by at least 40 dB,
which a square-wave chopper cannot do. Each channel samples the input eight times per LO
period and weights the samples by cos(2πk/8) with ping-pong banks of 17 and 12 unit MIM
capacitors, so the effective LO is a sampled sinusoid with no lines at 300 or 500 kHz.
A damped switched-capacitor integrator (pole at 20 kHz) is the low-pass, and a
SystemVerilog sequencer makes every switch phase from a 12.8 MHz clock.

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
bank's bottom plates return to VCM in its dump. Across that range the vector error stays
below 0.6% at tt and ss (design notes, Mismatch and input common mode); a wider range has
not been simulated.
RST_N must be released synchronously to CLK (see the sequencer's documentation, Reset and
start).

## Results

Every figure below comes from the transistor schematics (leaf cells netlisted from xschem,
estimated wire loads, no layout yet) simulated by `signoff`. Corners are tt (3.3 V, 27 C),
ss (3.0 V, −20 C) and ff (3.6 V, 85 C), with DVDD at 1.2, 1.08 and 1.32 V.

The figures are the worst over the corners and the five mismatch samples, from a whole CI
run (`.ci/run`, which calls `signoff run signoff/cacsync.toml`) on commit 3093d00, except
noise. The noise bench was then changed to load the OTA with the mixer_core cell itself
instead of a copy of its banks, and its figure is from `signoff sim` of that bench at tt,
ss and ff (18.19, 16.29 and 20.55 µV). The other later commits change the pending list,
the documents, and how the whole-detector testbenches include their shared lines.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| I/Q vector error, full scale, 30°, tt | ≤ 1% | 0.293% | tt | schematic |
| I/Q vector error, every corner | ≤ 2% | 0.345% | ff | schematic |
| 300 kHz rejection | ≥ 40 dB | 60.6 dB | ss | schematic |
| 500 kHz rejection | ≥ 40 dB | 58.3 dB | tt | schematic |
| 300 kHz rejection, five mismatch samples | ≥ 40 dB | 57.3 dB | tt, sample 2 | schematic |
| 500 kHz rejection, five mismatch samples | ≥ 40 dB | 55.9 dB | tt, sample 2 | schematic |
| compression, 2 Vpp against 0.2 Vpp, θ = 0 | ≤ 0.2% | 0.185% | ss | schematic |
| OTA settling to 0.05% | ≤ 500 ns | 117 ns | ff | schematic |
| differential loop phase margin | ≥ 60° | 80.2° | ss | schematic |
| common-mode loop phase margin | ≥ 60° | 94.8° | ff | schematic |
| input-referred noise, 0.1 Hz to 1 kHz (estimate from .noise and folded kT/C) | ≤ 40 µV rms | 20.55 µV | ff | schematic, by `signoff sim` |
| supply current with IREF, 3.3 V, 27 C | ≤ 900 µA | 335 µA | tt | schematic |
| output common-mode error 64 clocks after start-up, three ramp orders | ≤ 50 mV | 4.2 mV | tt | schematic |
| peak INP-to-INN current during start-up (own row) | ≤ 5 µA | 0.30 µA | tt | schematic |
| CLK edge to top-plate opening (own row) | ≤ 5 ns | 1.01 ns | ss | schematic |
| clkdrv slowest edge, ss at VDD 3.6 V and DVDD 1.08 V (own row) | ≤ 4 ns | 2.68 ns | ss | schematic |
| model rows, sequencer bench, reset test and flow | | not built yet | | |

That run ended SIGNOFF FAIL only because two pending rows (the model's stretch rows) had
nothing failing under them, which the pending list now handles. The compression margin at
ss is thin (design notes, Compression at ss).

Rows that are not met yet, and parts that are not built yet, are listed in
`signoff/pending`, which CI prints.

## Building and testing

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem,
ngspice 45, Icarus Verilog, Tcl 8.6 with tcltest, GNU make, and `signoff`, the sign-off
command of this machine kind. `signoff` is the project's sign-off: only a run whose last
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
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges (`benches/crossings.toml`), outside CI |
| `make mismatch` | detect and linearity at five mismatch samples at tt (`benches/characterisation.toml`), outside CI |
| `make input-range` | detect at tt and ss with the source common mode 0.25 V above and below VCM, outside CI |

`.ci/run` installs what CI needs on a fresh machine and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: mixer_core, ota, integrator, bias, and the clock drivers clkdrv, clkdrv_c2, clkdrv_single and clkdrv_single_c2 |
| `layout/` | Magic scripts that draw and extract mixer_core, and the script of its PNG |
| `spice/` | levels above the leaves: cacsync_channel, cacsync_clocks, cacsync |
| `rtl/` | sequencer and its d_cosim top |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl measurement scripts and the runner of whole-detector runs, which checks each run's switch sequence |
| `tests/` | tcltest suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (cacsync of kind models, mixer_core of kind analog), the locked limits' copies, the pending list |
| `doc/` | design review, design notes, sequencer, layout plot |
