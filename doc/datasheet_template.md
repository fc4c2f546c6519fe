# Frolt pipeline stage

Frolt is a 1.5-bit comparator-based switched-capacitor (CBSC) pipeline stage for SKY130. Each conversion samples VIN, gives a 2-bit code on D1 and D0 and drives VOUT with the residue at a gain of two. The stage is sized for 9 bits at 20 MS/s and is placed as the repeated unit of a pipeline ADC, with its residue sampled by the next stage.

No opamp settles in this stage. In the charge-transfer phase a cascoded PMOS current source, mirrored from IREF, ramps VOUT up from ground after a reset, and a zero-crossing detector stops the ramp when the summing node crosses VCT. Because the detector's delay lets VOUT overshoot, VCT is held below VCM by the expected overshoot as seen at the summing node. VCT is a static pin that is set once at the typical corner.

The stage is single-ended. Input and residue swing from 0.35 V to 1.15 V about VCM. The sub-ADC decides at 0.65 V and 0.85 V, and the residue is

VRES = 2 (VIN − VCM) − D · VREF + VCM

with D in {−1, 0, +1} and VREF = VREFP − VCM = 0.4 V. The code is 00 for D = −1, 01 for D = 0 and 10 for D = +1, and 11 never occurs. Because the thresholds lie 100 mV inside the points where the residue would leave its range, the digital correction of the pipeline absorbs a sub-ADC error of up to ±100 mV.

## Pins

The pins are listed in the order of the `frolt_stage` subcircuit.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V | Stage supply and ground |
| VIN | input | analog | Input, 0.35 V to 1.15 V |
| VOUT | output | analog | Residue, drives the next stage's sampling network |
| VREFP, VREFN, VCM | input | analog | References at 1.15 V, 0.35 V and 0.75 V |
| VCT | input | analog | Static detector threshold |
| IREF | input | analog | Bias current, drawn out of the pin by an external NMOS sink, opened in power-down |
| PHI1, PHI1E, PHI2 | input | VDD logic | Sampling, top-plate and charge-transfer phases |
| LATCH | input | VDD logic | Sub-ADC strobe, driven by the sequencer's LATCH1 |
| RST, RAMP_EN | input | VDD logic | Output reset tick and ramp window |
| PD | input | VDD logic | Power-down, driven by the sequencer's PD_BIAS |
| D1, D0 | output | VDD logic | Code of the conversion |

In power-down every bias gate goes to its rail, the IREF path and the sub-ADC's threshold ladder open, the reset switch holds VOUT at ground and the ramp source holds its output cascode at VCM, so that the first conversion after release starts as the later ones do.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.7 V to 1.9 V |
| Temperature | −20 C to 85 C |
| Conversion rate | 20 MS/s |
| IREF | 20 uA drawn out of the pin |
| VREFP, VCM, VREFN | 1.15 V, 0.75 V, 0.35 V |
| VCT | 0.689 V, trimmed at tt |

In the testbenches each reference is driven through 50 ohm with 10 pF at the pin, and VCT through 1 kohm with 2 pF. The figures hold for this drive, and where you place the stage, the references and VCT should be decoupled at least as well. The detector kicks VCT by a few millivolts at the start of each transfer, and the part of the kick that is left at the crossing depends on the residue: with this drive it adds about +0.2 percentage points to the gain error at tt (`doc/model.rst`, from the model at commit e116adf on 2026-12-21). A stiffer VCT lowers the gain error, and a softer one raises it.

The specification is judged at four corners:

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | −20 C | high |
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |

## Timing

The phases come from the sequencer (`rtl/frolt_sequencer.sv`), which counts 20 ticks of its clock per conversion, 2.5 ns each at 20 MS/s. The signals change on the rising clock edge, except the strobes, which change on the falling edge.

| Signal | High |
|---|---|
| φ1 | ticks 1 to 9 |
| φ1e | ticks 1 to 8 (its fall samples the input) |
| LATCH1 | middle of tick 9 to middle of tick 11 |
| φ2 | ticks 11 to 19 |
| φ2e | ticks 11 to 18 (the next stage's top plate, its fall samples the residue) |
| RST | tick 11 |
| RAMP_EN | ticks 12 to 18 |
| LATCH2 | middle of tick 19 to middle of tick 1 |

φ2e and LATCH2 belong to the next stage. The ramp current is steered to VOUT from the reset tick on while the reset switch still holds VOUT, and VOUT starts to rise when RST falls.

When the sequencer's PD input is released, its two-flop synchroniser and a count of 17 ticks delay the first frame, so its ramp starts 77.5 ns to 80 ns after release and its residue is sampled 95 ns to 97.5 ns after release.

Hold PD asserted while the supply comes up and until IREF flows. The wake-up time counts from its release. With PD low during a fast supply ramp, the first conversions after power-up are wrong.

## Specification

<!-- datasheet: run -->

The ramp source, the detector and the capacitor pair are simulated from their extracted layouts (capacitance only) in every stage bench, and the sampling network, the reset switch and the sub-ADC from their schematics. Rows of the stage benches therefore read "schematic" in the From column, and the rows of the drawn blocks' own benches read "extraction". The pipeline SNDR and the model agreement come from the behavioural model, and the sequencer rows from Icarus and the OpenROAD flow.

Limits are inclusive. The margin is the distance from the worst figure to the limit as a share of the limit, so a negative margin is a missed limit. A row whose limit is 0 has no margin (n/a). Stretch rows are printed for information and are not part of the specification.

<!-- datasheet: specification -->

The residue gain error is fitted over 11 ascending input steps from 0.37 V to 1.13 V. A sequence whose residues jump between the ends of the range can give a larger figure. The detector delay is measured with VX ramped at 50 mV/ns. The stage ramps VX more slowly, at 28 mV/ns to 32 mV/ns over the four corners (the output's slope times the feedback factor in the model bench's block runs), and on that slope the delay is longer.

## Model

The pipeline SNDR and the model agreement come from the stage model in `frolt/model.py`, which follows the output model and design equations of "Design and behavioral simulation of comparator-based switched-capacitor circuits" (Wulff and Ytterdal, Sections IV and V). Its parameters come from block simulations at the same corner in the same run, with the drawn blocks extracted. `doc/model.rst` gives its equations and parameters. In the run named above, the model's residues sit 5.9 mV to 9.0 mV below the transistors' because it leaves out the next stage's injection at the sample, which is an offset. The SNDR uses seven stages at one corner's parameters, a 2-bit flash and a −1 dBFS tone of 409 cycles in 4096 points at 20 MS/s.

## Plots

The residue transfer at each corner, with the ideal residue, and the input-referred error of each conversion (the input reconstructed from code and residue, less VIN):

![Residue transfer](plots/transfer.png)

The residue gain error and offset at each corner, with the mismatch samples of the offset bench and the limits dashed:

![Gain error and offset](plots/gain_offset.png)

Wake-up after a release of power-down, for each input of the wake-up bench. Each residue is shown against the last residue of its release, with the settling band of ±0.8 mV shaded and the wake-up limit dashed:

![Wake-up residues](plots/wakeup.png)

The spectrum of the 9-bit pipeline model at each corner:

![Pipeline spectrum](plots/spectrum.png)

## Layout

The capacitor pair, the ramp source and the detector are drawn in Magic from the PDK's device generators. The other blocks are not drawn yet.

![Capacitor pair](frolt_cap_pair_layout.png)

![Ramp source](frolt_ramp_source_layout.png)

![Zero-crossing detector](frolt_zcd_layout.png)

## Rows not met

Each row that is not met is listed with its best figure and the reason.

<!-- datasheet: not met -->
