Design review
=============

The plan of the stage was reviewed against the specification before any circuit was drawn, by
working concrete cases through it by hand. A second review added three cases (S1 to S3), and a
review of the first cut on transistors added ten more (D1 to D10, in the second table). Each row
gives the failing case, its severity, the fix, and the test or run that covers it. Where nothing
covers a case yet, the row says so, and the part stands in ``signoff/pending``.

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
     - ``tb/ramp_source_check.sp`` (output resistance and current); transfer bench, gain row.
   * - R4
     - The first residue after wake-up came at 52.5 ns with 35 ns for the biases, the budget
       mixed its units, and a stage whose IREF path stayed open passed the bench.
     - Serious
     - The first frame starts 17 ticks after the synchroniser (ramp at 77.5 ns to 80 ns,
       residue at 95 ns to 97.5 ns). The wake-up bench requires its settled residue within
       60 mV of the ideal, and every bench fails a run whose detector did not stop the ramp.
     - Sequencer testbench (wake timing); wakeup bench. The planted fault that leaves the IREF
       path open is not built yet.
   * - R5
     - A model with only the output-resistance term cannot agree with the transistors within
       0.15 pp.
     - Serious
     - The model takes every stage-level term from block simulations at the same corner.
     - Not built yet: the model and its agreement row stand in ``signoff/pending``.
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
     - ``tb/ramp_source_check.sp`` prints the output resistance over 0.3 V to 0.75 V and
       0.75 V to 1.2 V. It is not yet met at the top of the range at 1.7 V.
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
