Design failures
===============

Each failure below was met in simulation while the first cut of the stage was built. The runs
named are ``signoff sim`` runs at the typical corner unless another corner is given.

Low-threshold mirror with no output resistance
----------------------------------------------

The first ramp source used pfet_01v8_lvt for the mirror and the main device. Its output
resistance came out at 0.5 Mohm to 0.8 Mohm (``ramp_source_check``), and the stage's gain error
in a first charge-transfer loop was -0.21 %. A sweep of the drain voltage showed an output
resistance of only 20 kohm to 46 kohm for the LVT device at 0.2 V to 0.3 V across it, which is
drain-induced barrier lowering rather than saturation. The mirror and the main device now use
the standard-threshold pfet_01v8, whose output resistance at the same bias is about ten times
higher, and the cascodes are standard-threshold too.

Cascode source left floating after the stop
-------------------------------------------

With the steering switch open after the stop, the node between the switch and the output
cascode kept feeding VOUT in subthreshold until the residue was sampled. The charge it gave up
depended on the time between the stop and the sample, so on the residue, and the first loop
showed 1.5 % gain error with a large cascode. A PMOS switch now ties that node to the cascode
gate once the ramp is stopped, which cuts the cascode off at once, and a 200 fF capacitor holds
the cascode gate against the charge that arrives there.

Cascode gate bias slow to wake
------------------------------

Pulling the cascode gate to VDD in power-down left its 300 fF, charged by 10 uA, about 45 ns
from its bias after release, before any settling. The gate is now pulled to ground in
power-down and the bias diode's source is opened, so on release the diode recharges the node
with its full strength. The wake-up bench then gave a first residue within 0.1 mV of its settled
value, at 96.4 ns.

Detector noise
--------------

The first detector had diode loads with a first-stage gain near 2 and a delay of 0.84 ns, and
its input-referred noise estimate was about 775 uV. Noise of this detector goes as
2 gamma kT / (A1 C1), so the first stage now keeps only 10 uA in each diode load (NMOS sinks
take the rest of the pair's current), giving a gain near 9, with 18 fF on each output. The
detector delay grew to about 1.4 ns, and the estimate is still above the specification's
250 uV (see ``signoff/pending``).

Below-range conversion not held at reset
----------------------------------------

A conversion whose residue target is below range must leave VOUT at reset. With a 2 um reset
switch, VOUT and the next stage's plates had not settled when the ramp window opened, and the
output read 61 mV. The reset switch is now 6 um with its own driver, so the node settles within
the 2.5 ns reset tick.

Transmission gates change the output capacitance
------------------------------------------------

The next stage's input transmission gates present their PMOS channel to VOUT only above about
0.45 V, so the capacitance seen from VOUT changes by about 60 fF across the residue range, and
the feedback gate adds about 15 fF more. The overshoot goes as the ramp slope, which goes as
1 / Co, so the stage showed +0.87 % gain error at tt against the plan's allowance of about 2 fF
(0.05 %). No transmission gate with a resistance in the needed range holds 2 fF. The input and feedback
switches, and the DAC switch to VCM, are now bootstrapped NMOS switches, whose gate-source
voltage and channel charge do not follow the signal. ``tb/switch_resistance.sp`` shows the
capacitance seen from VOUT changing by about 1.7 fF to 2.6 fF over the corners, and the stage's
gain error at tt came to +0.17 % (``signoff run``, ``transfer`` at tt).

Next stage's top plate left behind the ramp
--------------------------------------------

At ss_cold every residue fell by about 300 mV after the stop. The top-plate switch of the
loading stage, 1.5 um of NMOS beside a small PMOS at VCM, had 7 kohm at ss_cold and 2 kohm at tt.
It carries the ramp current of both of the next stage's plates, so the top plate rose by about
0.3 V during the ramp and pulled VOUT down through the plates as it settled back after the stop.
At tt the same lag left about 2 mV on the latest residues. The switch is now 6 um of NMOS,
about 460 ohm at tt and 1.4 kohm at ss_cold (``switch_resistance``). The stage still misses
at ss_cold, and that corner stands in ``signoff/pending``.

Cascode gate tie too weak at ss_cold
------------------------------------

The switch that ties the stopped output cascode's gate to its source was a standard-VT PMOS.
The source sits near 1.4 V, about one standard threshold above its gate drive, so at ss_cold
the tie did not close and the gate was left near ground. The switch is now an LVT PMOS.

Detector bias late after wake-up
--------------------------------

At ss_hot the first residue after release sat 2.3 mV above its settled value, so the wake-up
took 146 ns against 100 ns. The NMOS mirror in the ramp source, which sinks the detector's bias
current, had about 350 fF of gate on a 6.7 uA branch and came up 40 ns after release, and the
detector's own NMOS bias followed another 30 ns later. The branch now carries 20 uA and the
mirror uses L = 1 um, which brings its gate capacitance near 120 fF.

The same run showed the sub-ADC taps still settling 200 ns after release: the ladder is opened
in power-down, and each tap has 1 pF of decoupling behind about 25 kohm. At ss_hot the upper tap
was 80 mV high at the first decision after wake-up. The redundancy of +-100 mV absorbs it, and
it is listed in ``signoff/pending``.

Detector second stage starved by the saturated first stage
----------------------------------------------------------

The first redesign of the detector gave its first stage a diode load with a cross-coupled
pair beside it, and fed the second stage from copies of the load currents through PMOS mirrors
of L = 0.5 um. With the ramp starting at 0.2 V, the cross-coupled device on the idle side pulled
that output to ground, so its copy in the second stage was off and the PMOS mirror diode floated
up towards VDD. Recovering from there took the second stage about 0.9 ns after the first-stage
outputs had crossed, and the delay was 1.53 ns at tt (``detector`` at tt). The copies and
mirrors now have L = 0.15 um to 0.2 um, because they only need to match each other, and two
minimum NMOS between the first-stage outputs hold the idle side within a threshold of the busy
one. The second stage now takes about 0.3 ns, and the delay is 1.05 ns at tt.

Detector gain low at ff_hot
---------------------------

With the LVT input pair at L = 0.5 um and the cross-coupled loads at 0.85 of the diode width,
the first-stage gain was 9.6 at ss_cold but 6.1 at ff_hot (``detector`` at ff_hot), because the
input pair's output conductance, which adds to the loads' difference conductance, grows at the
fast, hot corner. The input pair now has L = 0.6 um and the cross-coupled loads 0.9 of the
diode width, which gives 8.5 at ff_hot and 12.8 at ss_cold. A longer input pair (0.75 um) gave
more gain but added about 0.3 ns of delay at ss_cold.

Detector leakage in power-down
------------------------------

The detector drew 116 nA in power-down at ff_hot (``detector`` at ff_hot). The leakage came from
minimum-length PMOS that are off with their gates at VDD: the power-down inverter, the output
inverter and the replica pair, 13 nA to 45 nA each. These now have L = 0.18 um to 0.25 um,
and the detector draws 2.9 nA at ff_hot with no change in delay.

Detector first stage saturating on the ramp
-------------------------------------------

With the cross-coupled loads at 0.9 of the diode width, the first stage is linear only while
the two load currents are within about 10 % of each other, a few millivolts at the input. On a
ramp from 0.2 V the idle output sat about 0.9 V below the busy one and had to climb back at the
crossing, which took about 0.9 ns at tt once the drawn wiring was added (``detector`` at tt on
the extracted block). A replica-biased NMOS between the two outputs now turns on once the lower
one drops about 0.1 V below its balance level, so the outputs stay within about 0.35 V of each
other. Its bias replica uses a device of the clamp's own size, because a 0.5 um replica let
mismatch move a1 from 7.2 to 12.4 across 16 samples.

Detector slowed by its own wiring
---------------------------------

The schematic detector reached OUT 1.05 ns after the crossing at tt, but the first drawn block
took 2.25 ns (``detector`` at tt on the extracted block). Extraction put 33 fF on each
first-stage output and 15 fF to 23 fF on each second-stage node, against 2 fF estimated, and the
second-stage devices of 0.6 um to 1.6 um could not drive it. The tracks now run only as far as
the nearest metal3 trunk, signal trunks sit 1.4 um apart, and the second stage, replica and
output inverters were widened about threefold. The extracted delay came to 1.35 ns at tt and
1.26 ns to 1.57 ns over the corners, which still misses the 1.4 ns limit at ss_cold and ss_hot.
