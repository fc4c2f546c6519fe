# Frolt

Frolt is a 1.5-bit comparator-based switched-capacitor (CBSC) pipeline stage for SKY130. It turns a sampled input into a 2-bit code and a residue with a gain of two, and it is sized for 9 bits at 20 MS/s as the repeated unit of the baseband ADC in a duty-cycled radio receiver. The supply is 1.7 V to 1.9 V over -20 C to 85 C.

No opamp settles in this stage. During the charge transfer a cascoded PMOS current source ramps the output up from ground after a reset, and a continuous-time zero-crossing detector stops the ramp when the summing node VX crosses its threshold. The detector's delay lets the output overshoot, so the threshold VCT sits below VCM by the expected overshoot referred to VX, as in equation 15 of "Design and behavioral simulation of comparator-based switched-capacitor circuits" (Wulff and Ytterdal, Section V). There is a single ramp and no fine second ramp. VCT is a static pin whose value is set once at the typical corner.

```
 VIN ─┬─[φ1]── B2 ─┐               ┌──[φ2]────────────────────────────┬──► VOUT ──► next stage
      ├─[φ1]── B1 ─┤ C1 = C2        │                                  │
      │            └──── VX ────────┼──[φ1e]── VCM                     ├──[reset]── VSS
      │      DAC: B1 to VREFN,      └──► detector (+)                  │
      │      VCM or VREFP in φ2     VCT ─► detector (−) ── STOP ──► ramp source (cascoded PMOS, IREF mirror)
      └──► sub-ADC: two StrongARMs at 0.65 V and 0.85 V ──► D1 D0 ──► DAC selects
 Sequencer (SystemVerilog): CLK, RST_N, PD ──► φ1 φ1e φ2 φ2e LATCH1 LATCH2 RST RAMP_EN PD_BIAS VALID
```

The stage is single-ended. Input and residue swing 0.35 V to 1.15 V about VCM = 0.75 V, with VREFP = 1.15 V and VREFN = 0.35 V. The sub-ADC decides at 0.65 V and 0.85 V, and the residue is 2(VIN − VCM) − D·VREF + VCM with D in {−1, 0, +1} and VREF = 0.4 V.

## Files

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a file: `frolt_cap_pair`, `frolt_sampling_network`, `frolt_ramp_source`, `frolt_reset_switch`, `frolt_zcd`, `frolt_strongarm`, `frolt_sub_adc` and the top level `frolt_stage` |
| `layout/` | One Magic script for each drawn block (`frolt_cap_pair`, `frolt_zcd`, `frolt_ramp_source`) and `render_layout.py`, which draws the pictures in `doc/` |
| `rtl/` | `frolt_sequencer.sv` and the one-vector wrapper that d_cosim loads |
| `tb/` | ngspice testbenches: the stage benches on the shared `frolt_testbench.spice`, the noise benches on `frolt_noise_testbench.spice`, the detector checks on `frolt_detector_op.spice`, one bench for each drawn block, the block checks, the loading stage, the d_cosim wrapper, the VCT trim values and the sequencer testbench |
| `frolt/` | Python measurement code: gain fit, residues at the sampling edges, wake-up time, power, power-down current, the noise estimate and the bootstrap stress |
| `tests/` | pytest with known answers (`tests/cases/` holds hand-written inputs) and the planted faults in `tests/faults/` |
| `signoff/` | `frolt.toml` for the stage, one analog configuration for each drawn block, the copies of the locked limits, `design_checks.toml` and `cap_pair_checks.toml` for the block checks outside sign-off, `crossed_corners.toml` with the corners that cross the specification's ranges, and `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, `crossed_corners.rst` and the layout pictures |

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V | Stage supply |
| VIN | input | analog | Input, 0.35 V to 1.15 V |
| VOUT | output | analog | Residue, drives the next stage's sampling network |
| VREFP, VREFN, VCM | input | analog | 1.15 V, 0.35 V and 0.75 V |
| VCT | input | analog | Static detector threshold, see `tb/frolt_trim.spice` |
| IREF | input | analog | 20 uA drawn out of the pin by an external NMOS sink; opened in power-down |
| PHI1, PHI1E, PHI2 | input | VDD logic | Sampling, top-plate and charge-transfer phases |
| LATCH | input | VDD logic | Sub-ADC strobe |
| RST, RAMP_EN | input | VDD logic | Output reset tick and ramp window |
| PD | input | VDD logic | Power-down: every bias gate goes to its rail and the IREF and ladder paths open |
| D1, D0 | output | VDD logic | Code 00, 01, 10 for D = −1, 0, +1 |

## Timing

The sequencer counts 20 ticks of the bench clock per conversion, 2.5 ns each at 20 MS/s. Signals change on the rising clock edge, except the strobes, which change on the falling edge.

| Signal | High |
|---|---|
| φ1 | ticks 1 to 9 |
| φ1e | ticks 1 to 8 (its fall samples the input) |
| LATCH1 | middle of tick 9 to middle of tick 11 |
| φ2 | ticks 11 to 19 |
| φ2e | ticks 11 to 18 (the next stage's top plate; its fall samples the residue) |
| RST | tick 11 |
| RAMP_EN | ticks 12 to 18 |
| LATCH2 | middle of tick 19 to middle of tick 1 |

The ramp current is steered to VOUT from the reset tick on, while the reset switch still holds VOUT, and VOUT starts to rise when RST falls. On release of PD the first frame starts 17 ticks after a two-flop synchroniser, so its ramp starts 77.5 ns to 80 ns and its residue is sampled 95 ns to 97.5 ns after release.

## Stability and start-up

No stability or start-up bench applies to this stage. There is no linear feedback amplifier: the charge-transfer loop fires once a phase, since the detector stops the ramp once and the stop latch holds it stopped until the next ramp window, so there is no loop gain or phase margin to show. The detector's first stage uses cross-coupled loads at 0.9 of the diode width, below the ratio of 1 at which it would latch. Every bias is mirrored from IREF, which the bench draws out of the pin, and no block biases itself, so there is no second operating point and no start-up circuit. The wake-up bench covers the return of every bias after power-down.

## Results

The figures below come from the last clean-clone `.ci/run` (`make check`, which runs `signoff run` on `signoff/frolt.toml` and on each drawn block's configuration; each leaves its figures in `build/signoff/NAME/spec/values.csv`), with VCT at 0.689 V. The ramp source, the detector and the capacitor pair are simulated from their extracted layouts (capacitance only) in every bench. The sampling network, the reset switch, the sub-ADC and its comparators are simulated from their schematics, so signoff reports the stage's rows as "on the schematic". The last line of `signoff run` decides what is signed off, and `signoff/pending` lists every row that is not met or not built. The margin is the distance from the worst figure to the limit, as a share of the limit.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Margin | State |
|---|---|---|---|---|---|---|---|
| Conversion error (`transfer`) | ≤ 30 mV | 1.63 | 1.01 | 4.56 | 3.09 | 85 % | met |
| Residue gain error (`transfer`) | ±0.4 % | +0.251 | +0.204 | +0.072 | +0.338 | 15 % | met |
| Residue offset, VCT set at tt (`offset`) | ±50 mV | +2.0 | +0.4 | +8.3 | +4.8 | 83 % | met |
| Residue offset, 30 mismatch samples at tt (`offset`) | ±50 mV | −14.9 to +25.6 | | | | 49 % | met |
| Wake-up to 0.8 mV, worst of three inputs (`wakeup`) | ≤ 100 ns | 96.43 | 96.46 | 96.45 | 96.41 | 3.5 % | met |
| Power at 20 MS/s (`power`) | ≤ 0.8 mW | 0.748 | | | | 6.5 % | met |
| Power-down current, sum of pin magnitudes (`powerdown`) | ≤ 2 uA | | | | 1.06 | 47 % | met |
| Input-referred noise at 85 C, estimate (`noise`) | ≤ 250 uV | 344.7 | | | | −38 % | pending |
| Ramp source output resistance, 0.3 V to 1.2 V (`frolt_ramp_source`) | ≥ 3 Mohm | 8.46 | 6.19 | 5.34 | 10.45 | 78 % | met |
| Detector delay (`frolt_zcd`) | ≤ 1.4 ns | 1.209 | 1.316 | 1.353 | 1.154 | 3.4 % | met |
| Capacitor pair C1/C2 ratio error (`frolt_cap_pair`) | ±0.05 % | 0 | 0 | 0 | 0 | 100 % | met |
| 9-bit pipeline SNDR (model) | ≥ 50 dB | not built | | | | | pending |
| Model against transistors, gain error | ≤ 0.15 pp | not built | | | | | pending |
| Sequencer testbench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | | | | | met |
| Sequencer slack and routing (OpenROAD) | ≥ 0 ns, 0 | not built | | | | | pending |
| Stretch: gain error at 40 MS/s (`transfer_40msps`) | ±0.4 % | run fails | | | | | printed only |
| Stretch: power-down current (`powerdown`) | ≤ 0.2 uA | | | | 1.06 | | printed only |

The gain error, wake-up, power and detector delay rows are met with less than the 30 % margin aimed for: the detector's delay and power were traded against each other within their limits (`doc/failures.rst`), and the wake-up figure is set by the sequencer's 17-tick wake count. With every residue near the top of the range the stage draws 0.778 mW at tt (`signoff sim signoff/design_checks.toml power_top --corner tt`), since the detector draws more while VX is below VCT. The noise estimate counts the sampled charge on the whole summing node, the detector's noise at its first-stage output over its gain, and the ramp source's noise over the detector delay. The 40 MS/s stretch run fails its own check at tt: its lowest in-range conversion (VIN 0.37 V) stays at reset, with VCT at 0.662 V. At the eight crossed corners of `doc/crossed_corners.rst` the offset stays within +23.3 mV and the detector delay within 1.38 ns.

## Use

`signoff` is a tool that this project needs; it is installed on the project's machines (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make            # compile the sequencer and run the stage at the typical corner
make check      # run the tests and every sign-off configuration
```

`make check` is what continuous integration runs, through `.ci/run`, which also installs the Python packages in `requirements.txt`. The sequencer is compiled with Icarus Verilog into `build/rtl/frolt_sequencer.vvp`, which every deck loads through d_cosim, so `make rtl` must run before any bench.

## Run times

Each bench was timed alone at tt on an otherwise idle machine, as one single-thread ngspice run (`signoff sim CONFIG BENCH --corner tt --samples 0`):

| Bench | Seconds |
|---|---|
| `transfer` | 275 |
| `offset` | 81 |
| `wakeup` | 465 |
| `power` | 215 |
| `powerdown` | 84 |
| `noise` (at 85 C) | 237 |
| `transfer_40msps` | 385 |
| `sequencer` (Icarus) | 1 |
| `detector` (`frolt_zcd`) | 69 |
| `ramp_source` (`frolt_ramp_source`) | 121 |
| `cap_pair` (`frolt_cap_pair`) | 6 |

A full `signoff run signoff/frolt.toml` runs these at every corner of their rows, 30 mismatch samples of `offset` at tt, and the planted faults, eight at a time. A clean-clone `.ci/run` with an empty HOME and `../shared` beside the clone took 29.3 minutes on eight cores (1756 s: tests 14 s, the stage's rows 1340 s, its faults 159 s, the three drawn blocks about 4 minutes), within the 30-minute aim; every configuration's lock check passed. The 40 MS/s stretch runs and the 30 mismatch samples take the largest shares.
