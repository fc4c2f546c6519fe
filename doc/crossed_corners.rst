Crossed corners
===============

The stage is signed off at tt, ss_cold, ss_hot and ff_hot. The specification's ranges also allow
process, supply, temperature and passives to cross, so each block's shortest bench was run once,
outside CI, at eight more corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_rc_low
     - ss
     - 1.7 V
     - -20 C
     - low
   * - ff_hot_1v7
     - ff
     - 1.7 V
     - 85 C
     - low
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.8 V
     - -20 C, 85 C
     - nominal
   * - fs_cold, fs_hot
     - fs
     - 1.8 V
     - -20 C, 85 C
     - nominal

The corners are in ``signoff/crossed_corners.toml``. Every figure below comes from one
``signoff sim signoff/design_checks.toml BENCH --corner CORNER --samples 0`` (the capacitor pair
from ``signoff/cap_pair_checks.toml``), on the extracted ramp source, detector and capacitor pair,
with VCT at 0.689 V as set at tt, run on the circuits of commit f9a08e9 on 2026-12-22. The four
signed-off corners are listed beside them where the same bench was run there, from the clean-clone
CI run of commit eb3931f on 2026-12-22, whose circuits are those of f9a08e9.

What failed
-----------

- The sub-ADC's lower comparator decided below its threshold for an input 4 mV above it in all
  three strobes at ss_cold_rc_low and at fs_cold (9 code errors of ``sub_adc_check`` at each).
  Both are cold corners with slow NMOS, where the decision is slowest (1.28 ns and 1.32 ns), and
  the tap kick is largest at ss_cold_rc_low (46.9 mV). The stage's +-100 mV redundancy absorbs
  such an error, and no row of the stage misses there (offset +22.7 mV and -5.6 mV). It stands
  in ``signoff/pending``.
- The detector's first-stage gain falls to 4.5 at fs_hot and 7.5 at ff_hot_1v7, against 8 at
  the signed-off corners, because the loads' output conductance, which the 0.9 width ratio does
  not cancel, grows with fast NMOS and heat. The trip point and the delay hold there. It stands
  in ``signoff/pending``.
- Before the reset switch waited for the ramp source to steer its current away, 8 of the 30
  samples at ss_cold failed with a below-range conversion leaving reset (``doc/failures.rst``).
  The same run now passes, and the case stays covered by the function row at ss_hot, where the
  nominal stage failed the same way.

Stage
-----

Residue offset from the ``offset`` bench, and the ``transfer`` bench at the crossings where the
review expected the gain to be worst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Gain error (%)
     - Conversion error (mV)
   * - tt
     - +2.0
     - +0.299
     - 1.62
   * - ss_cold
     - +0.1
     - +0.266
     - 1.40
   * - ss_hot
     - +8.2
     - +0.156
     - 4.53
   * - ff_hot
     - +4.8
     - +0.362
     - 2.96
   * - ss_cold_rc_low
     - +22.7
     -
     -
   * - ff_hot_1v7
     - +9.5
     - +0.301
     - 5.36
   * - tt_rc_high
     - -7.8
     -
     -
   * - tt_rc_low
     - +12.5
     -
     -
   * - sf_cold
     - -1.2
     -
     -
   * - sf_hot
     - +10.2
     - +0.260
     - 5.61
   * - fs_cold
     - -5.6
     -
     -
   * - fs_hot
     - -3.4
     - +0.227
     - 2.94

Thirty mismatch samples of the ``offset`` bench (``--samples`` left at its default of 30):

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (mV)
     - Samples (mV)
     - Sigma (mV)
     - Failed runs
   * - tt
     - +2.0
     - -16.7 to +22.4
     - 10.9
     - 0
   * - ss_cold
     - +0.1
     - -17.0 to +20.0
     - 10.3
     - 0
   * - ff_hot
     - +4.8
     - -16.2 to +26.9
     - 12.0
     - 0

Detector
--------

``detector`` bench on the extracted detector, with the ramp at 50 mV/ns at VX.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - a1
     - Trip point against VCT (mV)
     - Supply (uA)
   * - tt
     - 1.209
     - 10.9
     - -0.1
     - 386
   * - ss_cold
     - 1.315
     - 12.4
     - -0.1
     - 337
   * - ss_hot
     - 1.353
     - 10.5
     - -0.1
     - 393
   * - ff_hot
     - 1.154
     - 8.33
     - -0.1
     - 437
   * - ss_cold_rc_low
     - 1.380
     - 12.3
     - -0.1
     - 323
   * - ff_hot_1v7
     - 1.206
     - 7.53
     - -0.1
     - 419
   * - tt_rc_high
     - 1.240
     - 10.9
     - -0.1
     - 388
   * - tt_rc_low
     - 1.243
     - 10.9
     - -0.1
     - 388
   * - sf_cold
     - 1.218
     - 12.5
     - -0.1
     - 356
   * - sf_hot
     - 1.298
     - 11.3
     - -0.1
     - 417
   * - fs_cold
     - 1.198
     - 9.91
     - -0.1
     - 361
   * - fs_hot
     - 1.134
     - 4.50
     - -0.1
     - 428

The figures at the signed-off corners come from ``signoff run signoff/frolt_zcd.toml`` in the
clean-clone CI run of commit eb3931f on 2026-12-22.
The trip point is found on a 0.2 mV grid.

Ramp source
-----------

``ramp_source`` bench on the extracted ramp source: the smallest output resistance over 0.3 V to
1.2 V, the ramp current at 0.75 V, the growth of the output capacitance from 0.35 V to 1.15 V, and
the time from STOP to the current leaving OUT. The signed-off corners are in the failure notes
and the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output resistance (Mohm)
     - Current (uA)
     - Capacitance change (fF)
     - Stop delay (ns)
   * - ss_cold_rc_low
     - 6.19
     - 60.3
     - 8.9
     - 0.37
   * - ff_hot_1v7
     - 5.57
     - 61.9
     - 12.0
     - 0.26
   * - tt_rc_high
     - 8.46
     - 61.6
     - 6.8
     - 0.28
   * - tt_rc_low
     - 8.46
     - 61.6
     - 6.9
     - 0.28
   * - sf_cold
     - 8.09
     - 60.8
     - 6.7
     - 0.29
   * - sf_hot
     - 8.22
     - 62.1
     - 8.2
     - 0.28
   * - fs_cold
     - 8.32
     - 61.1
     - 5.9
     - 0.27
   * - fs_hot
     - 8.31
     - 62.3
     - 7.4
     - 0.27

Capacitor pair
--------------

``cap_pair`` bench on the extracted pair: the C1/C2 ratio error is 0 % (to the bench's printed
resolution) at all twelve corners, with C1 from 189.9 fF (capacitors low) to 250.2 fF
(capacitors high).

Sampling network and sub-ADC
----------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Top-plate switch (ohm)
     - Top-plate step (mV)
     - DAC path spread (ohm)
     - Sub-ADC code errors
     - Decision at 1 mV (ns)
     - Sub-ADC input capacitance span (fF)
     - Comparator offset (mV)
   * - tt
     - 151
     - 0.51
     - 15.6
     - 0
     - 0.74
     - 1.37
     - +0.4
   * - ss_cold
     - 266
     - 0.08
     - 39.5
     - 0
     - 1.28
     - 1.49
     - +0.1
   * - ss_hot
     - 301
     - 0.13
     - 38.6
     - 0
     - 0.85
     - 1.09
     - -1.2
   * - ff_hot
     - 121
     - 1.46
     - 16.9
     - 0
     - 0.53
     - 1.22
     - +0.3
   * - ss_cold_rc_low
     - 266
     - 0.10
     - 34.8
     - 9
     - 1.28
     - 1.49
     - +0.1
   * - ff_hot_1v7
     - 189
     - 0.47
     - 48.3
     - 0
     - 0.52
     - 1.17
     - -1.3
   * - tt_rc_high
     - 151
     - 0.46
     - 17.4
     - 0
     - 0.74
     - 1.37
     - +0.4
   * - tt_rc_low
     - 151
     - 0.57
     - 13.3
     - 0
     - 0.74
     - 1.37
     - +0.4
   * - sf_cold
     - 116
     - 0.77
     - 84.2
     - 0
     - 0.62
     - 1.65
     - -1.2
   * - sf_hot
     - 156
     - 0.78
     - 39.5
     - 0
     - 0.51
     - 1.27
     - -3.5
   * - fs_cold
     - 160
     - 0.26
     - 16.6
     - 9
     - 1.32
     - 1.37
     - +1.8
   * - fs_hot
     - 200
     - 0.34
     - 47.3
     - 0
     - 0.86
     - 0.99
     - +0.1

The benches are ``switch_resistance``, ``top_plate_injection``, ``sub_adc_check``,
``sub_adc_input_cap`` and ``comparator_offset`` (one comparator, no mismatch). The DAC path
spread at sf_cold (84 ohm) is the largest: its PMOS path to VREFP is slow there, and 84 ohm
times about 10 uA is under 1 mV.
