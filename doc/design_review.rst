Design review
=============

The plan of the stage was reviewed against the specification before any circuit was drawn, by
working concrete cases through it by hand. A second review added three cases (S1 to S3), and a
review of the first cut on transistors added ten more (D1 to D10, in the second table). A review
of the faster detector and the delayed reset release, worked from the specification and the plan
with the change alone, added E1 to E10 (third table). Each row gives the failing case, its
severity, the fix, and the test or run that covers it. Where nothing covers a case yet, the row
says so, and the part stands in ``signoff/pending``. Figures marked "extracted" come from the drawn
ramp source, detector and capacitor pair; the rest of the stage is simulated from its schematic.
The figures in the Fix and Covered columns of the first table were recorded on 2026-12-20 at
commits 5aa5e99, e2ac235 and 4e89695, except R8's, recorded at 56b2418 on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ramp current flows through signal-dependent switches (about 20 uA through each
       next-stage input gate, 11 uA through the feedback gate). Their drops redistribute into
       the residue when the ramp stops, and a plain gate whose resistance moves from 1.0 kohm to
       1.5 kohm over the range gives 0.9 % gain error.
     - Serious
     - The input and feedback switches are bootstrapped NMOS switches, whose resistance hardly
       moves over the range, with the feedback switch at 1.8 times the input switch's resistance.
       Transmission gates were tried first and changed the capacitance on VOUT by about 75 fF
       (``doc/failures.rst``). The next stage's top-plate switch carries the same current and is
       widened from 1.5 um to 6 um of NMOS because it lagged by 0.3 V at ss_cold.
     - ``tb/switch_resistance.sp`` (resistances, their ratio and the capacitance change seen
       from VOUT); transfer bench, gain row.
   * - R2
     - One gate size for all three DAC levels gives each level its own offset through the
       9.5 uA of ramp current, a 7.5 mV step of the D = 0 segment, and 43.7 dB in a 9-bit
       pipeline, while the gain figure does not move.
     - Serious
     - NMOS to VREFN, a wide gate to VCM and PMOS to VREFP, matched within 70 ohm.
     - ``tb/switch_resistance.sp`` (``dac_path_spread_ohm``); transfer bench prints
       ``dac_error_mv`` and ``level_step_mv``. The pipeline row is not built yet.
   * - R3
     - A steering switch on VOUT adds capacitance and channel charge that depend on VOUT, each
       worth 0.2 % to 0.7 % of gain.
     - Serious
     - The steering pair sits at the main device's drain and feeds two cascodes. VOUT sees one
       cascode drain whose gate does not move during the ramp.
     - ``tb/ramp_source.sp`` (output resistance, current and the change of output capacitance);
       transfer bench, gain row.
   * - R4
     - The first residue after wake-up came at 52.5 ns with 35 ns for the biases, the budget
       mixed its units, and a stage whose IREF path stayed open passed the bench.
     - Serious
     - The first frame starts 17 ticks after the synchroniser (ramp at 77.5 ns to 80 ns,
       residue at 95 ns to 97.5 ns). The wake-up bench requires its settled residue within
       60 mV of the ideal, and every bench fails a run whose detector did not stop the ramp.
     - Sequencer testbench (wake timing); wakeup bench; the planted fault
       ``iref_open_after_wake``, caught by the power-down row.
   * - R5
     - A model with only the output-resistance term cannot agree with the transistors within
       0.15 pp.
     - Serious
     - The model takes every stage-level term from block simulations at the same corner.
     - Model agreement row at tt, ss_cold and ss_hot (``doc/model.rst``).
   * - R6
     - Reading the residue at the VOUT node misreads the gain, because the next stage's network
       lags VOUT during the ramp.
     - Minor
     - The residue is the charge that the loading stage holds at the fall of its top-plate
       phase.
     - ``frolt.measure.residues_at_edges`` and its tests (a swapped edge is caught).
   * - R7
     - A common offset above about 44 mV clips the -1 dBFS tone in the pipeline.
     - Minor
     - A target of 35 mV for the systematic offset; the pipeline bench prints the chain's offset.
     - Offset rows. The pipeline bench is not built yet.
   * - R8
     - The output resistance was sized at one corner only.
     - Minor
     - At least 3 Mohm at every corner.
     - ``tb/ramp_source.sp`` prints the smallest output resistance over 0.3 V to 1.2 V, the
       locked row of ``signoff/frolt_ramp_source.toml``: at least 5.3 Mohm at every corner on the
       extraction (see D3).
   * - R9
     - The 40 MS/s mode cannot meet its gain at ss_cold, where the doubled current leaves no
       headroom.
     - Minor
     - The mode has its own threshold pin value, set once at tt, and its row is printed only.
     - ``transfer_40msps`` bench (stretch row).
   * - R10
     - The ramp source's noise over the detector delay was missing from the noise bench.
     - Minor
     - The noise bench integrates the ramp source, its mirror and the IREF sink over the
       measured detector delay.
     - ``tb/noise.sp`` with ``frolt.noise``.
   * - R11
     - The sub-ADC strobes rose on the sampling edges, so driver skew decided whether the
       comparator kickback was sampled.
     - Minor
     - Each strobe rises half a tick after its sampling edge (see S2).
     - Sequencer testbench.
   * - S1
     - After reset, a residue target below about 0.1 V leaves VX above the threshold, so the
       detector never arms and the ramp runs to the rail; the following stages then read +1.
     - Serious
     - The ramp runs only while RAMP_EN is high, STOP is low and the stop latch is clear. A
       detector that never reports below threshold keeps VOUT at reset.
     - Transfer and offset benches: the first conversion is below range and must stay below
       0.1 V.
   * - S2
     - LATCH2 rose as phi2 opened, so the next stage's sub-ADC decided on about 40 fF of
       floating VOUT, where 4 fC of injection or kickback used up the redundancy.
     - Serious
     - LATCH1 and LATCH2 rise half a tick after phi1e and phi2e fall, on the falling clock edge,
       while phi1 and phi2 still hold the node.
     - Sequencer testbench; the transfer bench fails a run in which the loading stage's code
       disagrees with the residue by more than 20 mV of margin.
   * - S3
     - A signed sum of the pin currents in power-down cancels a path left open (20 uA in at VDD
       and out at IREF, or a ladder from VREFP to VREFN).
     - Minor
     - The power-down figure is the sum of the magnitudes of the six mean pin currents.
     - ``frolt.post powerdown`` and its test with the IREF path left open (40 uA, not 0).

Review of the first cut on transistors
--------------------------------------

The figures in the Fix column were recorded on 2026-12-21, at commits 56b2418 and 2bc499a, on the
design of that day; later changes of the circuit are in the third table and in
``doc/failures.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The detector's first-stage gain was 2.8 to 4.55 and rested on a difference of mirrored
       currents. Its DC trip point moved from 0.681 V to 0.696 V with the supply, its noise was
       430 uV, and the offset reached +47 mV at ff_hot.
     - Serious
     - Diode and cross-coupled NMOS loads of one length at a 0.9 width ratio set the gain, and a
       second stage compares the two load currents, with a replica branch so that it switches
       where they are equal. Extracted: a1 is 10.9, 12.4, 10.5 and 8.33 at tt, ss_cold, ss_hot
       and ff_hot, the trip point sits within 0.1 mV of VCT at 0.65 V, 0.689 V and 0.72 V at
       every corner, and a1 times the first-stage load is 878, 1073, 851 and 641 fF. The noise
       row is still missed (see E1).
     - ``signoff sim signoff/frolt_zcd.toml detector`` at each corner; ``detector_pole`` (on
       the extraction) and ``detector_gm`` (on the schematic) in ``design_checks.toml``; offset
       and noise rows.
   * - D2
     - About 43 uA through the next stage's top-plate switch (460 ohm to 1.4 kohm) gave a flat
       offset of -59 mV at ss_cold.
     - Serious
     - An LVT NMOS top-plate switch (12/0.15 in four fingers) with a half-size dummy, no PMOS:
       151, 266, 301 and 121 ohm at tt, ss_cold, ss_hot and ff_hot, a spread of 180 ohm, and a
       top-plate step of 0.08 mV to 1.46 mV. The offset is +0.4 mV at ss_cold.
     - ``switch_resistance`` and ``top_plate_injection`` in ``design_checks.toml``; offset and
       function rows at every corner.
   * - D3
     - The ramp source's output resistance was 1.3 Mohm at ss_hot and the gain error -0.71 %.
     - Serious
     - A main device of 104/1 at 0.6 uA/um, a 64/0.5 output cascode and a cascode bias that
       tracks the main device's saturation voltage. Extracted: at least 8.5, 6.2, 5.3 and
       10.4 Mohm over 0.3 V to 1.2 V at tt, ss_cold, ss_hot and ff_hot, and at least 5.6 Mohm at
       the crossed corners (``doc/crossed_corners.rst``). Gain error at ss_hot is +0.072 %.
     - ``signoff run signoff/frolt_ramp_source.toml`` (locked row); gain row.
   * - D4
     - Bootstrap helper devices saw up to 2.13 V for tens of picoseconds at each turn-off at
       ff_hot.
     - Serious
     - Every device of the three boot circuits apart from the bottom-plate switch is the kit's
       thick-oxide g5v0d10v5. The 1.8 V devices see at most 1.907 V at ff_hot with the top input.
     - ``boot_stress`` in ``design_checks.toml`` (``frolt.stress`` and its tests).
   * - D5
     - With the ladder opened in power-down, both taps were about 80 mV high at the first
       decisions, so inputs just above a threshold took the wrong code and the wake-up was 146 ns
       at ss_hot.
     - Serious
     - Ladder units of 6.25 kohm (16 uA) with 400 fF on each tap, so the taps settle before the
       first decision. The wake-up bench runs three releases with inputs of 0.665 V, 0.895 V and
       1.10 V and reports the worst: 96.4 ns at every corner (96.41 ns to 96.46 ns).
     - Wake-up row at every corner; ``sub_adc_check`` (tap error and codes).
   * - D6
     - The 200 fF cascode-gate capacitor of the failure notes was missing from the netlist.
     - Minor
     - ``XCDEC`` (200 fF on vbc) is in the ramp source and in its drawing.
     - LVS of ``signoff/frolt_ramp_source.toml``.
   * - D7
     - The noise bench drove VCT from an ideal source.
     - Minor
     - The noise bench has the stage testbench's 1 kohm and 2 pF on VCT.
     - ``tb/noise.sp``.
   * - D8
     - The offset bench's steps give residues 20 mV from the loading stage's thresholds, and its
       comparators had about 7.5 mV sigma.
     - Minor
     - A 6/0.6 LVT input pair and native kickback-cancelling devices in the StrongARM:
       3.77 mV sigma over 30 samples at tt, and a
       sub-ADC input capacitance that moves by 0.47 fF to 0.96 fF over the range. The steps and the 20 mV check stay.
     - ``comparator_offset`` with 30 samples; ``sub_adc_input_cap``; offset mismatch row.
   * - D9
     - The detector delay was 1.20 ns at tt and 1.43 ns at ss against the plan's 1.0 ns and
       1.4 ns.
     - Minor
     - See D1 and the failure notes. Extracted: 1.21, 1.32, 1.35 and 1.15 ns at tt, ss_cold,
       ss_hot and ff_hot, within the locked 1.4 ns, and 1.13 ns to 1.38 ns at the crossed
       corners. The plan's 0.9 ns at tt is not reached.
     - ``signoff run signoff/frolt_zcd.toml`` (locked row).
   * - D10
     - The README's 50 minutes for CI disagreed with a 17 minute clean-clone run.
     - Minor
     - Bench steps were halved once and kept where the figures moved by under a tenth of their
       margin (transfer 25 ps, offset, power and wake-up 50 ps, power-down 200 ps). The README
       gives the minutes of the last clean-clone run and each bench's time alone at tt.
     - README, "Run times".

Review of the faster detector and the delayed reset release
-----------------------------------------------------------

The figures in the Fix column come from the clean-clone CI run of commit eb3931f on 2026-12-22
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The noise row is likely missed: the summing node carries about 130 fF besides C1 and C2,
       which adds to the sampled kT/C and to the detector's gain from VX to the input, and the
       detector's loads add to its input pair's noise. Hand estimate 215 uV to 275 uV.
     - Serious
     - The row is missed on the extraction: 344.5 uV at tt and 85 C (detector 305 uV, sampled charge 120 uV, ramp source
       107 uV). The bench's sampled term now counts
       the whole summing node through the feedback factor. The loads give 60 % of the noise
       power at the detector's first-stage output and the input pair 25 % (``noise_contrib`` at
       85 C on the schematic, commit 5c25448 on 2026-12-22); the fixes that would cut them cost
       delay past the locked 1.4 ns or power past 0.8 mW (``doc/failures.rst``).
     - Noise row, pending; ``noise_contrib`` in ``design_checks.toml``.
   * - E2
     - The gain error is positive (+0.32 % at tt) while the output capacitance change and the
       output resistance each make it negative, so an unidentified term of about +0.5 % sits in
       it, which a model built from the planned terms would miss by 0.4 pp to 0.6 pp.
     - Serious
     - Found with the model. The detector kicks VCT when VX steps down at the start of the
       transfer, and VCT has recovered less at the early crossings of low residues (0.93 mV above
       its value at a ramp time of 2.9 ns, 1.47 mV at 11.8 ns at tt), which with the feedback
       gate's drop moves the trip by 1.9 mV over the range, +0.25 pp. The ramp source's current
       is still 2.5 % short of its settled value when the output is let go, +0.10 pp, and the
       charge after STOP follows the current at the stop, +0.07 pp (after F1 and F2 below; these
       terms come from the model at commit e116adf, ``doc/model.rst``). The model measures these
       on the blocks and agrees with the transistors within 0.10 pp in the clean-clone CI run of
       commit eb3931f, and again in that of 618ade8 (``doc/model.rst``). The circuit is not
       changed; the datasheet gives the VCT drive that the figures hold for.
     - Model agreement row at tt, ss_cold and ss_hot.
   * - E3
     - Gain error +0.39 % at ff_hot has no margin, and ss_hot was not shown; ff at 1.7 V and
       85 C may cross the limit.
     - Serious
     - The transfer bench gives +0.299 %, +0.266 %, +0.156 % and +0.362 % at tt, ss_cold,
       ss_hot and ff_hot, and +0.301 %, +0.260 % and +0.227 % at ff_hot_1v7, sf_hot and fs_hot.
       The delayed reset release lowered the gain error at tt from +0.32 % to +0.25 % (figures
       recorded at commit 56b2418 on 2026-12-21), most
       likely because the switch-over kick has longer to settle before the ramp starts; no run
       has separated that term.
     - Gain row at every corner; ``transfer`` at ff_hot_1v7, sf_hot and fs_hot in
       ``doc/crossed_corners.rst``.
   * - E4
     - The widened second stage could mirror the tail's off leakage in power-down.
     - Serious if so
     - No fault: the first-stage outputs, the clamp bias and the replica are pulled to ground and
       the second-stage mirror to VDD in power-down. The detector draws 1.08 nA at ff_hot in
       power-down, and the stage draws 1.16 uA at ff_hot.
     - ``detector`` at ff_hot; power-down row.
   * - E5
     - The delayed reset release is an open-loop race against the ramp source's steering (0.19 ns
       of margin at ff_hot), and every conversion loses up to 1.2 ns of its ramp window.
     - Minor
     - Not changed. Gating the delayed copy with STOP would release in-range conversions at once;
       the margins are shown at every corner and crossing by the function row.
     - Function row at every corner; ``offset`` at the crossed corners.
   * - E6
     - The wake-up budget (0.5 % of the ss_hot overshoot) now fills the whole 0.8 mV row.
     - Minor
     - The wake-up row holds with margin on the extraction: 96.4 ns at every corner (96.41 ns to 96.46 ns).
     - Wake-up row at every corner.
   * - E7
     - The detector's delay row is measured at 50 mV/ns at VX, while the stage ramps VX at about
       35 mV/ns to 42 mV/ns (the review's figure; the run in the Fix column gives less).
     - Minor
     - The locked row stays as written. The stage ramps VX at 28 mV/ns to 32 mV/ns over the
       four corners (``slope_mv_ns`` times ``beta`` of the ``pipeline`` bench, clean-clone CI
       run of commit 618ade8 on 2026-12-22). The noise bench measures the delay on the stage's
       own ramp (1.40 ns at tt and 85 C), and the model takes it from held conversions on the
       stage's own slope (1.38 ns at tt, 1.55 ns at ss_cold, 1.59 ns at ss_hot, to STOP).
     - Noise bench (``detector_delay_ns``); ``td_N_ns`` of the model benches.
   * - E8
     - Mismatch is about 10 mV sigma at the residue against the plan's 2 mV at VX, and the
       offset margin is thin at ss, -20 C with R and C low.
     - Minor
     - Not changed. The offset mismatch row holds with -16.7 mV to +22.4 mV at tt, 30 samples at
       ss_cold give -17.0 mV to +20.0 mV, and the nominal offset at ss_cold_rc_low is +22.7 mV.
       Larger loads would cut the mismatch but lengthen the delay (see E1).
     - Offset mismatch row; ``offset`` at the crossed corners and 30 samples at ss_cold and
       ff_hot (``doc/crossed_corners.rst``).
   * - E9
     - The detector draws more while VX is below VCT, so power depends on the input; residues
       near the top could add about 43 uW.
     - Minor
     - The power bench visits all three codes. With every residue near the top
       (``power_top``, commit 5c25448 on 2026-12-22) the stage draws 0.779 mW at tt, within the 0.8 mW row.
     - ``power_top`` in ``design_checks.toml``; power row.
   * - E10
     - The ramp source's headroom at ss_cold with the larger current is not shown.
     - Minor
     - At ss_cold the output resistance is at least 6.19 Mohm up to 1.2 V, and the output
       capacitance grows by 8.86 fF from 0.35 V to 1.15 V.
     - ``signoff sim signoff/frolt_ramp_source.toml ramp_source --corner ss_cold``.

Review of the stage model
-------------------------

The stage model, its block runs and the pipeline were reviewed against the specification, the
plan and the design-equations paper by rebuilding the model from the figures of the clean-clone
CI run of commit 3869864; the figures in F1 to F3 come from that run. The fixes' figures come
from the clean-clone CI run of commit a3c6faa. The digital correction, the flash, the tone, the noise referral, the DAC-path and
redistribution terms and the tables' extrapolation were found right.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Co(Vo) was read on a ramp along which VX runs from 0.90 V to 1.22 V, where the detector's
       input capacitance differs from that at the crossings: dVX/dVo rose from 0.388 to 0.403
       against 0.377 before the crossings at tt, so 3.3 fF of the feedback branch's share entered
       the table as a change with the output. Corrected, the model's gain error at ss_hot fell
       from +0.116 % to +0.015 %.
     - Serious
     - Each level of the table is moved to the crossings' β by adding C2·(dVX/dVo - β). At tt
       the output capacitance now grows by 7.4 fF over the range, not 4.1 fF.
     - Model agreement row; ``co_change_ff``.
   * - F2
     - The charge after STOP was read on a ramp source enabled one tick after phi2 with its
       reset input low, while the stage steers its source from the reset tick. The copy's
       current was still rising at the held stops (52.2 uA 3 ns after its enable, 61.9 uA after
       13 ns), and the charge over the current stayed at 0.58 ns, so the table's rise came from
       the copy's start and not from a settling after STOP. The stage's own start was left out.
     - Serious
     - The timed ramp source now gets the reset tick at phi2 and its enable at the next tick, as
       in the stage. The model takes the source's start g(t) from it: 97.5 % of the settled
       current at the release at tt, 95.8 % at ss_cold. The charge after STOP at tt now rises
       from 35.56 fC to 35.96 fC over the range.
     - Model agreement row; ``startup_0ns``, ``stop_charge_N_fc``.
   * - F3
     - The DAC levels are taken as exactly 1.15 V, 0.75 V and 0.35 V, while the sub-ADC's ladder
       pulls the bench's references about 0.8 mV toward VCM. The transistors' K - VREF·G/2 is
       -0.75 mV at tt against -0.01 mV for the model.
     - Minor
     - Not changed. The gain fit takes K apart, so the agreement row does not see it, and the
       pipeline's SNDR moves by 0.15 dB or less. The model's residues are read as a gain and
       an offset only.
     - ``model_offset_mv`` and ``transistor_offset_mv`` of the agreement bench.

Later findings
--------------

One case was found after these reviews, by the wake-up bench that releases the stage from a full
power-down at both ends of the input range.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After a full power-down the first residue was 0.87 mV off at ss_hot with 1.14 V (recorded
       at commit f9a08e9 on 2026-12-22, ``doc/failures.rst``).
     - Serious
     - VOUT held at ground and the output cascode at VCM in power-down, comparator tails precharged.
     - Range-end wake-up row at every corner.
