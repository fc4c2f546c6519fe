Stage model
===========

``frolt/model.py`` converts an input the way one Frolt stage does, conversion by conversion,
with the output model of Section IV and the design equations of Section V of "Design and
behavioral simulation of comparator-based switched-capacitor circuits" (Wulff and Ytterdal).
Every parameter comes from block simulations that the bench runs at the same corner
(``frolt/stage_parameters.py``), so a drawn block enters the model through its extraction. The
model takes no figure from another bench's run.

Conversion
----------

A conversion with code D and input VIN goes through these steps.

1. The sampled charge sets the target, where VX returns to VCM:
   Vt = VCM + (1 + C1/C2)(VIN - VCM) - (C1/C2)(V_D - VCM), with V_D the DAC level of D.
2. The detector trips when the output reaches Vc = Vt + dVc(Tc) - (C1/C2)·β·C1·s·(R_D - R_0).
   dVc is the output at the trip less the target, measured at D = 0 against the ramp time Tc.
   It holds VCT's shift of equation 15 over β, the threshold pin's kick at that time and the
   feedback gate's drop. The last term is the extra drop of the selected DAC path, with s the
   ramp's slope.
3. The ramp follows equation 3 with the output capacitance against the output,
   Co(Vo)·dVo/dt = g(t)·(I0 - Vo/Ro), from the reset switch's release. g(t) is the ramp
   source's own start: it is steered to the output from the reset tick on, and its current is
   still rising when the output is let go. Tc is the time at which the ramp reaches Vc
   (equation 5).
4. The current runs on for the detector's delay Td, so the output stops at Vo(Tc + Td)
   (equations 4 and 7).
5. After STOP the ramp source still delivers a charge Q(Tc) up to the residue sample. The
   plates behind the feedback gate, the next stage's input gates and its top-plate switch then
   catch up with the output, which loses s·(Cs²·R_fb + 2·C1²·(R_in + 2·R_tp))/Co, where
   Cs = (1 - β)·C2.
6. VX drifts by dVX after the stop, and the output follows by C2/Co.

A target below range leaves the output at reset, and a stop after the ramp window ends the ramp
at the window. The sub-ADC decides at 0.65 V and 0.85 V with no offset. Noise enters as one
Gaussian term referred to the input, from kT/C of the summing node, the detector's noise and the
ramp source's noise over Td (``frolt/noise.py``), at the corner's own temperature.

Parameters
----------

``tb/stage_model.sp`` runs the detector, the ramp source, the capacitor pair and the reset
switch, extracted where they are drawn, in the charge-transfer network of
``tb/frolt_noise_testbench.spice``, with the output held by the bench.
``tb/switch_resistance.sp`` gives the gates' resistances. The bench prints every parameter as a
figure.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Symbol
     - Run
     - Figures
   * - C1, C2
     - AC at the top plate of the pair, each plate driven alone
     - ``c1_ff``, ``c2_ff``
   * - I0, Ro
     - DC sweep of the held output from 0.2 V to 1.3 V, a line through 0.3 V to 1.2 V
     - ``i0_ua``, ``ro_mohm``
   * - g(t)
     - The timed ramp source's current, steered from the reset tick as in the stage, as a share
       of its value just before the stop, in the held conversion with the longest run
     - ``startup_0ns``, ``startup_3ns``
   * - Co(Vo)
     - A ramp of the held output that never crosses, with the phases running, at 0.35 V to
       1.15 V: the ramp source's current less the held source's, over the slope. VX runs far
       above VCT on this ramp, so the feedback branch's share is moved to the β of the
       crossings by adding C2·(dVX/dVo - β)
     - ``co_ff`` (at 0.75 V), ``co_change_ff``
   * - dVc(Tc), Td, Q(Tc)
     - Four held conversions at D = 0 with targets of 0.40 V to 1.12 V, ramped at the slope
       I(0.75 V)/Co(0.75 V)
     - ``crossing_N_mv``, ``td_N_ns``, ``stop_charge_N_fc``, with ``ramp_time_N_ns``
   * - β, dVX
     - VX against the output in the nanosecond before each crossing; VX from 2 ns after STOP
       to the sample
     - ``beta``, ``drift_N_mv``
   * - release
     - RST falling to the reset switch's gate at half the supply
     - ``release_ns``
   * - R_fb, R_in, R_tp, R_D
     - ``switch_resistance`` at 0.35 V, 0.75 V and 1.15 V, and the three DAC paths
     - ``r_feedback_*_ohm``, ``r_input_*_ohm``, ``r_top_plate_ohm``, ``r_dac_*_ohm``
   * - noise
     - ``.noise`` of the detector at its trip point and of the ramp source into the held output
     - ``noise_uv`` and its three terms

The held conversions also print the threshold pin's own shift at each crossing
(``vct_shift_N_mv``), which is part of dVc. The transients take steps of at most 10 ps. Halved
to 5 ps at tt at commit 46d81b9 on 2026-12-21, the model's gain error moved by 0.0007 pp, under a
tenth of the agreement row's margin.

Agreement with the transistors
------------------------------

The ``model_agreement`` bench runs ``tb/transfer.sp`` on the transistors beside the block runs,
converts the same eleven inputs with the model, and fits both with the transfer bench's fit.
The clean-clone ``.ci/run`` of commit 618ade8 on 2026-12-22 gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Difference
   * - tt
     - +0.299 %
     - +0.336 %
     - +0.036 pp
   * - ss_cold
     - +0.266 %
     - +0.365 %
     - +0.099 pp
   * - ss_hot
     - +0.156 %
     - +0.113 %
     - -0.044 pp

In the same run the residues of the model sit 5.9 mV to 9.0 mV below the transistors'
(``model_offset_mv`` against ``transistor_offset_mv``). The model leaves out the next stage's
injection when its top plate opens at the sample, about +10 mV at tt in the transfer bench's
run at commit 9eeaf5b on 2026-12-21, the clock feedthrough of the phases after the crossing, and the 0.8 mV
by which the sub-ADC's ladder pulls the references toward VCM. These are offsets and level
shifts, which the gain fit takes apart from the gain.

The positive gain error comes from terms that grow with the ramp time, so with the residue.
The detector kicks the threshold pin when VX steps down at the start of the transfer, and VCT
has not recovered through its 1 kohm and 2 pF when the early crossings come: at tt it sits
0.93 mV above its value at a ramp time of 2.9 ns and 1.47 mV above at 11.8 ns, 1.4 mV at the
output over the range. With the feedback gate's drop, the trip moves by 1.9 mV over the range,
+0.25 pp of gain. The ramp source's current is still 2.5 % short of its settled value when the
output is let go at tt, so the early ramps are slower and overshoot less, +0.10 pp. The charge
after STOP grows with the current at the stop, +0.07 pp. The output capacitance grows by
7.4 fF from 0.35 V to 1.15 V, -0.11 pp, and Ro with equation 12 gives -0.01 pp. These figures
come from the model at tt on the block runs of ``signoff sim signoff/frolt.toml
model_agreement --corner tt`` at commit e116adf, each with one term held flat.

Pipeline
--------

``frolt/pipeline.py`` chains seven stages at one corner's parameters and a 2-bit flash with
digital correction into 9 bits over 0.35 V to 1.15 V. The ``pipeline`` bench converts a
-1 dBFS tone of 409 cycles in 4096 points at 20 MS/s (1.997 MHz) with noise from a fixed seed,
and prints the SNDR, SFDR and ENOB (``frolt/spectrum.py``), the chain's offset referred to the
input and the room left to the ends of the code range. It writes the spectrum to
``spectrum.dat`` in its run folder. The clean-clone ``.ci/run`` of commit 618ade8 on 2026-12-22
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR
     - SFDR
     - ENOB
     - Offset
     - Room
     - Noise per stage
   * - tt
     - 51.72 dB
     - 62.4 dB
     - 8.30
     - -7.1 mV
     - 36.0 mV
     - 319 uV
   * - ss_cold
     - 51.81 dB
     - 61.7 dB
     - 8.31
     - -6.7 mV
     - 36.3 mV
     - 290 uV
   * - ss_hot
     - 52.02 dB
     - 62.4 dB
     - 8.35
     - +2.0 mV
     - 41.2 mV
     - 318 uV
   * - ff_hot
     - 50.85 dB
     - 60.8 dB
     - 8.15
     - -7.1 mV
     - 35.8 mV
     - 391 uV

With the noise term left out, the tt parameters of the clean-clone ``.ci/run`` of commit e116adf
on 2026-12-21 gave 53.4 dB, held down by the harmonics of the gain error that all seven stages
share (SFDR 62.7 dB), so the detector's noise costs the rest. In the run of 618ade8, ff_hot,
with the highest noise and the smallest capacitors, leaves 0.85 dB.
