Pipeline linearity
==================

The INL and DNL of the 9-bit pipeline come from the stage model, with each corner's parameters
from its own block runs, and a code-density histogram of a sine (``frolt/linearity.py``): 2^17
points of a coherent tone near 2 MHz at 20 MS/s, 40 mV beyond full scale at each end so that
both end codes are hit, with the model's noise from a fixed seed. The record is too long for
CI. It was made with the model and blocks of commit f9a08e9 on 2026-12-22 with::

    make linearity

which runs ``signoff sim signoff/model_checks.toml linearity --corner CORNER`` at tt, ss_cold,
ss_hot and ff_hot into ``build/linearity/``. The figures are in LSB of 1.5625 mV, with the end
codes left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst DNL
     - Worst INL
     - Missing codes
   * - tt
     - +0.48
     - -1.20
     - 0
   * - ss_cold
     - +25.06 (code 504)
     - -21.39
     - 0
   * - ss_hot
     - -0.14
     - -1.00
     - 0
   * - ff_hot
     - +0.51
     - -1.38
     - 0

At tt, ss_hot and ff_hot the INL of about -1.0 LSB to -1.4 LSB comes from the positive gain
error that all seven stages share in the model. With a gain above two, the codes also
step back by one at some of the sub-ADC's transitions, which a ramp of the noiseless model
shows and the histogram averages out.

The ss_cold record fails. Its worst DNL and INL come from inputs beyond full scale. At ss_cold
the ramp is slowest (71 mV/ns) and the reset switch opens latest (1.26 ns after RST falls), so a
residue target above about 1.20 V is not reached before the ramp window ends, and the output is
sampled where the window cut it. A first-stage input far enough above full scale therefore
folds back to a code below 511, and the 40 mV overdrive of the record piles those samples into
code 504. Within full scale the ss_cold codes behave as at the other corners. The
specification's rows do not cover inputs beyond full scale, and no change has been made for it. A system that can overdrive the stage at the slow, cold
corner needs the input limited or a longer ramp window.
