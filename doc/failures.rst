Design failures
===============

Each failure below was met in simulation. The runs named are ``signoff sim`` runs at the typical
corner unless another corner is given. Under each heading stand the commits at which the note's
figures were written down, with their dates; each figure comes from a run of the design as it
stood when it was written down.

Low-threshold mirror with no output resistance
----------------------------------------------

Figures recorded at commit 5aa5e99 on 2026-12-20.

The first ramp source used pfet_01v8_lvt for the mirror and the main device. Its output
resistance came out at 0.5 Mohm to 0.8 Mohm (the ramp-source bench of the time), and the stage's gain error
in a first charge-transfer loop was -0.21 %. A sweep of the drain voltage showed an output
resistance of only 20 kohm to 46 kohm for the LVT device at 0.2 V to 0.3 V across it, which is
drain-induced barrier lowering rather than saturation. The mirror and the main device now use
the standard-threshold pfet_01v8, whose output resistance at the same bias is about ten times
higher, and the cascodes are standard-threshold too.

Cascode source left floating after the stop
-------------------------------------------

Figures recorded at commit 5aa5e99 on 2026-12-20.

With the steering switch open after the stop, the node between the switch and the output
cascode kept feeding VOUT in subthreshold until the residue was sampled. The charge it gave up
depended on the time between the stop and the sample, so on the residue, and the first loop
showed 1.5 % gain error with a large cascode. A PMOS switch now ties that node to the cascode
gate once the ramp is stopped, which cuts the cascode off at once, and a 200 fF capacitor holds
the cascode gate against the charge that arrives there.

Cascode gate bias slow to wake
------------------------------

Figures recorded at commit 5aa5e99 on 2026-12-20.

Pulling the cascode gate to VDD in power-down left its 300 fF, charged by 10 uA, about 45 ns
from its bias after release, before any settling. The gate is now pulled to ground in
power-down and the bias diode's source is opened, so on release the diode recharges the node
with its full strength. The wake-up bench then gave a first residue within 0.1 mV of its settled
value, at 96.4 ns.

Detector noise
--------------

Figures recorded at commit 5aa5e99 on 2026-12-20.

The first detector had diode loads with a first-stage gain near 2 and a delay of 0.84 ns, and
its input-referred noise estimate was about 775 uV. Noise of this detector goes as
2 gamma kT / (A1 C1), so the first stage now keeps only 10 uA in each diode load (NMOS sinks
take the rest of the pair's current), giving a gain near 9, with 18 fF on each output. The
detector delay grew to about 1.4 ns, and the estimate is still above the specification's
250 uV (see ``signoff/pending``).

Below-range conversion not held at reset
----------------------------------------

Figures recorded at commit 5aa5e99 on 2026-12-20.

A conversion whose residue target is below range must leave VOUT at reset. With a 2 um reset
switch, VOUT and the next stage's plates had not settled when the ramp window opened, and the
output read 61 mV. The reset switch is now 6 um with its own driver, so the node settles within
the 2.5 ns reset tick.

Transmission gates change the output capacitance
------------------------------------------------

Figures recorded at commits 5aa5e99, e2ac235 and 4e89695 on 2026-12-20.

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

Figures recorded at commits e2ac235 and 4e89695 on 2026-12-20.

At ss_cold every residue fell by about 300 mV after the stop. The top-plate switch of the
loading stage, 1.5 um of NMOS beside a small PMOS at VCM, had 7 kohm at ss_cold and 2 kohm at tt.
It carries the ramp current of both of the next stage's plates, so the top plate rose by about
0.3 V during the ramp and pulled VOUT down through the plates as it settled back after the stop.
At tt the same lag left about 2 mV on the latest residues. The switch is now 6 um of NMOS,
about 460 ohm at tt and 1.4 kohm at ss_cold (``switch_resistance``). The stage still misses
at ss_cold, and that corner stands in ``signoff/pending``.

Cascode gate tie too weak at ss_cold
------------------------------------

Figures recorded at commit e2ac235 on 2026-12-20.

The switch that ties the stopped output cascode's gate to its source was a standard-VT PMOS.
The source sits near 1.4 V, about one standard threshold above its gate drive, so at ss_cold
the tie did not close and the gate was left near ground. The switch is now an LVT PMOS.

Detector bias late after wake-up
--------------------------------

Figures recorded at commit dec51d0 on 2026-12-20.

At ss_hot the first residue after release sat 2.3 mV above its settled value, so the wake-up
took 146 ns against 100 ns. The NMOS mirror in the ramp source, which sinks the detector's bias
current, had about 350 fF of gate on a 6.7 uA branch and came up 40 ns after release, and the
detector's own NMOS bias followed another 30 ns later. The branch now carries 20 uA and the
mirror uses L = 1 um, which brings its gate capacitance near 120 fF.

The same run showed the sub-ADC taps still settling 200 ns after release: the ladder is opened
in power-down, and each tap has 1 pF of decoupling behind about 25 kohm. At ss_hot the upper tap
was 80 mV high at the first decision after wake-up. The redundancy of +-100 mV absorbs it, and
it is listed in ``signoff/pending``.

Top-plate switch that left its charge on the summing node
---------------------------------------------------------

Figures recorded at commit 7df0adb on 2026-12-21.

The next stage's top-plate switch carries the ramp current of both of its plates, and its drop is
an offset that follows the switch's resistance over corners. The standard-VT switch, 6 um of NMOS
beside a 2 um PMOS, measured 462 ohm at tt, 1429 ohm at ss_cold, 1071 ohm at ss_hot and 294 ohm
at ff_hot. A 16 um low-threshold NMOS brought the spread down to 130 ohm, but its channel charge
and gate feedthrough at the fall of the top-plate phase moved the loading stage's top plate by
-51 mV and VOUT by -30 mV (``signoff sim signoff/frolt.toml transfer --corner tt``). The loading
stage then read code 01 for a residue 32 mV above 0.85 V, and the run failed its code check. A
slower gate fall did not help, because the feedthrough after the channel has gone dominates. The
switch is now 12 um of low-threshold NMOS with a half-size dummy on VX that the complementary phase
turns on: 151, 266, 301 and 121 ohm at the four corners, and a step on VX of +0.1 mV to +2.4 mV at
the fall of the phase (``signoff sim signoff/design_checks.toml top_plate_injection``).

Sub-ADC taps still settling after release
-----------------------------------------

Figures recorded at commit 7df0adb on 2026-12-21.

The ladder is opened in power-down, so both taps rise to VREFP. With 12.5 kohm units and 1 pF on
each tap, the low tap at ss_hot settled with a time constant near 19 ns and was 13 mV high at the
first decision after release, 71 ns later. An input 15 mV above 0.65 V then took D = -1, and its
residue landed 0.4 V from its settled value. The units are now 6.25 kohm (16 uA) and the tap
capacitors 400 fF, near the capacitance on each comparator's input side, so the kickback of a
decision reaches both inputs alike. The low tap is within 0.3 mV of its final value at the first
decision at ss_hot, and the wake-up bench, which now releases the stage three times with inputs
just above each threshold and near the top, gives 96.45 ns for all three
(``signoff sim signoff/frolt.toml wakeup --corner ss_hot``).

Comparator offset against the code check
----------------------------------------

Figures recorded at commit 7df0adb on 2026-12-21.

The loading stage's code check trusts its comparators to 20 mV. The input pair of 1 um2 gave
7.5 mV of offset sigma over 30 mismatch samples (``signoff sim signoff/design_checks.toml
comparator_offset``), so 3 sigma alone exceeded the margin. The pair is now 6/0.6 um (3.6 um2),
with the kickback devices scaled with it: 3.9 mV sigma and a mean of +4.6 mV with the stage's source
impedances on both inputs. The larger pair kicks harder, so the tap capacitors stay near the input
side's capacitance rather than far below it.

Kickback against the next stage's code check
--------------------------------------------

Figures recorded at commit 1949e88 on 2026-12-21.

The loading stage decides on VOUT half a tick after its top plate has opened, when VOUT keeps only
about 230 fF, while each tap has 400 fF. The first cut's kickback devices, NMOS capacitors from each
input to the strobe, sit in depletion at the bottom of the residue range and in inversion above
about 0.45 V, so with the 3.6 um2 input pair they loaded VOUT with 35.5 fF at 0.35 V and 46.0 fF at
1.15 V, five times the 2 fF that the gain budget allows (``signoff sim signoff/design_checks.toml
sub_adc_input_cap``). Without them the strobe pulled VOUT down by 35 mV and the tap by 10 mV, and
the loading stage read code 00 for a residue 20.4 mV above 0.65 V (``transfer`` at tt). Three other
cures failed: a MIM capacitor from the strobe (far too much charge), a divider of MIM capacitors
(the difference fell only to 16 mV), and switches that hold each input on its own gate during the
decision (the tail's kick pulled both gates down by 0.21 V, below the point where the latch could
regenerate). The kickback devices are now native 3.3 V NMOS, which stay inverted over the whole
input range: the input capacitance changes by 0.5 fF to 1.0 fF over the range at the four corners,
the difference between the kicks on VOUT and on the tap is -2.9 mV at 0.66 V, and the offset over
30 mismatch samples with VOUT's capacitance on the input is 3.8 mV sigma, from -7.9 mV to +7.7 mV
(``comparator_offset --samples 30``).

Bootstrap devices over-stressed at their edges
----------------------------------------------

Figures recorded at commit e13a801 on 2026-12-21.

The stress bench runs the stage at ff_hot with a 1.15 V input and prints, for each bootstrap
device, the largest voltage between any two of drain, gate and source. Gate to bulk is left out,
because once the channel is inverted the oxide sees the gate against the channel. With 1.8 V
devices throughout, the worst was 2.30 V, on the turn-on device of the input boot, whose bottom
plate undershot to -0.4 V while the top plate shared its charge with the switch gates; the
keepers saw 2.10 V to 2.13 V (``signoff sim signoff/design_checks.toml boot_stress --corner
ff_hot``). Three changes within the 1.8 V devices failed: a slower gate discharge with a stronger
cascode (2.34 V, the undershoot grew), a later release of the bottom plate through a weak pull-down
(2.50 V, the weakly driven release node was lifted through the switch's overlap capacitance), and a
switch that holds the bottom plate on the signal at turn-on (2.60 V, the top plate rose with the
bottom plate before the gate followed). Every device of the three boot circuits apart from the
bottom-plate switch is now the kit's thick-oxide g5v0d10v5, rated for 5 V: the 1.8 V devices see
at most 1.91 V and the thick-oxide ones 2.31 V. The boot still drives each switch gate to within
1.51 V to 1.55 V above its source at ss_cold, and the capacitance that VOUT sees changes by 1.4 fF
over the range at tt (``switch_resistance``).

Detector second stage starved by the saturated first stage
----------------------------------------------------------

Figures recorded at commit facc02f on 2026-12-21.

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

Figures recorded at commit facc02f on 2026-12-21.

With the LVT input pair at L = 0.5 um and the cross-coupled loads at 0.85 of the diode width,
the first-stage gain was 9.6 at ss_cold but 6.1 at ff_hot (``detector`` at ff_hot), because the
input pair's output conductance, which adds to the loads' difference conductance, grows at the
fast, hot corner. The input pair now has L = 0.6 um and the cross-coupled loads 0.9 of the
diode width, which gives 8.5 at ff_hot and 12.8 at ss_cold. A longer input pair (0.75 um) gave
more gain but added about 0.3 ns of delay at ss_cold.

Detector leakage in power-down
------------------------------

Figures recorded at commit facc02f on 2026-12-21.

The detector drew 116 nA in power-down at ff_hot (``detector`` at ff_hot). The leakage came from
minimum-length PMOS that are off with their gates at VDD: the power-down inverter, the output
inverter and the replica pair, 13 nA to 45 nA each. These now have L = 0.18 um to 0.25 um,
and the detector draws 2.9 nA at ff_hot with no change in delay.

Ramp source out of headroom at 1.7 V
------------------------------------

Figures recorded at commits 44b9b27 and 5dfce73 on 2026-12-21.

The first ramp source ran its cascode bias diode at a high current density and its output
cascode at about 0.28 V of overdrive, so the stack needed about 0.65 V where 0.5 V is left at
1.7 V with VOUT at 1.2 V. Its output resistance from 0.75 V to 1.2 V was 1.3 Mohm at ss_hot, and
the stage's gain error there was -0.715 %. The main device is now 104/1 at 0.6 uA/um, the output
cascode 64/0.5 at 1 uA/um, and the cascode gate comes from a diode of the cascode's density
stacked on a triode device whose gate is on the same node, so that VDD - nco follows the
overdrive over process and temperature. On the extraction the smallest output resistance over
0.3 V to 1.2 V is now 8.5 Mohm at tt, 6.2 Mohm at ss_cold, 5.3 Mohm at ss_hot and 10.4 Mohm at
ff_hot (``signoff run signoff/frolt_ramp_source.toml``), and the stage's gain error at ss_hot is
-0.062 % (``signoff sim signoff/frolt.toml transfer --corner ss_hot``).

The wider cascode costs output capacitance that changes with VOUT. From 0.35 V to 1.15 V it grows
by 6.9 fF at tt and 13.4 fF at ss_hot (the same run), mostly the intrinsic drain charge of the
cascode as its drain-source voltage shrinks, against the plan's 2 fF. A shorter
cascode halves it but loses the output resistance at ss_hot.

Cascode gate kicked at every start
----------------------------------

Figures recorded at commit 44b9b27 on 2026-12-21.

With the cascode bias cut to a few microamps for power, the charge that the output cascode's gate
brings back from its tie at each start lifted vbc by tens of millivolts, and vbc was still
relaxing during the ramp. The node's charge then flowed into VOUT by an amount that grew with the
stop time, and in the steady state vbc sat higher than after a wake-up, so the first conversion
differed from the later ones. A 19 fF capacitor from the inverted steer signal to vbc now takes
out about the same charge on the same edge, and the bias carries 8.7 uA.

Weak tie on the stopped cascode
-------------------------------

Figures recorded at commit 44b9b27 on 2026-12-21.

The single LVT PMOS that ties the stopped cascode's gate to its source is weak once the tied
node falls below 1 V. While the gate caught up, the source went on discharging into VOUT, and
less so near the top of the range, where the drain-source voltage was small, so the charge after
the stop fell with the output level. The tie is now a transmission gate.

Ramp source leaking in power-down
---------------------------------

Figures recorded at commits 44b9b27 (2026-12-21) and f9a08e9 (2026-12-22).

The mirror gate is pulled to ground in power-down so that the diode recharges it at full strength
on release, which leaves the main device on. With only the off dump switch between it and ground,
and minimum-length logic, the block drew 507 nA at ff_hot in power-down
(``signoff sim signoff/frolt_ramp_source.toml ramp_source --corner ff_hot``). An NMOS switch now
opens the dump in power-down, and the gates off the stop edge use L = 0.25. The drawn block then
drew 274 nA at ff_hot (``signoff run signoff/frolt_ramp_source.toml``), and the stage 1.18 uA
(``signoff sim signoff/frolt.toml powerdown --corner ff_hot``). The hold of the output cascode at
VCM in power-down (below) raised the block's figure to 397 nA.

Mirror noise in the ramp
------------------------

Figures recorded at commit 44b9b27 on 2026-12-21.

The ramp source's noise over the detector delay was 176 uV at the input, mostly the diode's and
the IREF sink's noise multiplied by the mirror ratio of about 3. A 1 pF capacitor on the mirror
gate puts its pole near 20 MHz, and the term is now 117 uV
(``signoff sim signoff/frolt.toml noise --corner tt``, at 85 C with the detector delay of 1.24 ns).
The main device's own noise sets most of what remains, and a larger capacitor would slow the
mirror past the 75 ns that the wake-up allows.

Upper comparator near its threshold at ff_hot
---------------------------------------------

Figures recorded at commit 5a4c6c0 on 2026-12-21.

The wake-up bench first used 0.865 V for the input above the upper threshold. At ff_hot every
conversion of that input, not only the first after release, took D = 0
(``signoff sim signoff/frolt.toml wakeup --corner ff_hot``). The strobe kicks the input node, which
both comparators load while its 200 ohm source recovers, by +38 mV and then -8 mV during the
decision, so the upper comparator decided against an input only 15 mV above its tap. The sub-ADC's
redundancy of +-100 mV absorbs such an error, and the transfer bench keeps its inputs 40 mV from the
thresholds for that reason. The wake-up bench now uses 0.895 V above the upper threshold, the input
of the first cut's failing wake-up, and gives 96.4 ns at ff_hot.

Detector first stage saturating on the ramp
-------------------------------------------

Figures recorded at commit 2c773c5 on 2026-12-21.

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

Figures recorded at commit 2c773c5 on 2026-12-21.

The schematic detector reached OUT 1.05 ns after the crossing at tt, but the first drawn block
took 2.25 ns (``detector`` at tt on the extracted block). Extraction put 33 fF on each
first-stage output and 15 fF to 23 fF on each second-stage node, against 2 fF estimated, and the
second-stage devices of 0.6 um to 1.6 um could not drive it. The tracks now run only as far as
the nearest metal3 trunk, signal trunks sit 1.4 um apart, and the second stage, replica and
output inverters were widened about threefold. The extracted delay came to 1.35 ns at tt and
1.26 ns to 1.57 ns over the corners, which still misses the 1.4 ns limit at ss_cold and ss_hot.

Detector delay over the limit at the slow corners
-------------------------------------------------

Figures recorded at commit a75cc96 on 2026-12-21.

The drawn detector of the previous note took 1.40 ns at tt, 1.54 ns at ss_cold and 1.57 ns at
ss_hot (``signoff sim signoff/frolt_zcd.toml detector``), and the stage's gain error at ss_cold
was +0.51 % against 0.4 % (``signoff sim signoff/design_checks.toml transfer --corner ss_cold``).
Timing each node on the extracted block at tt split the delay into 0.71 ns for the first-stage
outputs to cross, 0.37 ns for o2 to come down from the rail to ma, 0.21 ns for the replica output
and 0.11 ns for the two inverters. Copies of the extracted netlist with one change each showed
what each part buys: the second stage at twice the width 0.10 ns, the replica at twice the width
0.04 ns, 180 uA in the tail with the loads scaled to keep a1 0.06 ns, the first-stage wiring
halved 0.13 ns, and a tighter output clamp 0.18 ns at the cost of a1 (8.7 at tt, so below 8 at
ff_hot), so the clamp stayed. The second stage and replica are now twice as wide, the tail
carries 180 uA with the loads at 2.6 um and 2.34 um, and the o1b tracks no longer run out to the
length of the o1a tracks. The extracted delay is 1.21 ns at tt, 1.31 ns at ss_cold, 1.35 ns at
ss_hot and 1.15 ns at ff_hot, and the detector draws 383 uA at tt against 249 uA before.

Delayed reset too slow once drawn
---------------------------------

Figures recorded at commit 5dfce73 on 2026-12-21.

The current was steered to VOUT by a copy of RST delayed through four inverters, which also held
it there until run was up. With the wiring of the drawn block the chain took about 2 ns, so the
switch-over and its kick on the cascode gate fell at the start of the ramp, and the lowest residue
of the block testbench at tt came out 52 mV below the schematic's
(``signoff sim signoff/frolt_ramp_source.toml ramp_source --corner tt`` on both). RST now steers
the current at once through an OR with the delayed copy. That copy kept steering into VOUT after
the reset switch had opened whenever STOP was still high, and the stage's conversion below range
left reset at 0.28 V (``signoff sim signoff/frolt.toml transfer --corner ss_hot`` on the
extraction), so STOP now cuts it.

Detector bias kicked through the wiring
---------------------------------------

Figures recorded at commit 5dfce73 on 2026-12-21.

In the first drawing the NMOS mirror gate that sets the detector's bias ran on the track beside the
stop latch's output. The latch switches during the reset tick, and a femtofarad of coupling moved
the bias by several percent for a few nanoseconds into the ramp, so the detector's delay depended
on the crossing time. The stage's gain error on the extraction was +0.66 % at tt
(``signoff sim signoff/frolt.toml transfer --corner tt``). The bias nets now take the tracks next
to the supplies, with quiet nets between them and any net that switches, and the same run gives
+0.30 %.

Mirror fingers narrower in the drawing
--------------------------------------

Figures recorded at commit 5dfce73 on 2026-12-21.

The mirror diode and the main device are drawn as 4 um fingers in pairs around each drain, while
the schematic had 8 um fingers. The narrower fingers raise the mirror gate, so the 4 um copy that
feeds the NMOS mirror carried less current on the extraction than on the schematic, and with it
the detector's bias and the cascode bias. The schematic now has the drawn fingers, and the NMOS
mirror and the cascode bias are sized from them.

Reset switch opening before the ramp was steered away
-----------------------------------------------------

Figures recorded at commit a75cc96 on 2026-12-21.

With the faster detector, the below-range conversion of the transfer bench (VIN 0.2 V) left
reset at ss_hot: VRES came to 0.116 V against the bench's 0.1 V
(``signoff sim signoff/design_checks.toml transfer --corner ss_hot``), and 8 of the 30 mismatch
samples at ss_cold failed the same way (``offset --corner ss_cold``). STOP stayed high throughout,
but the ramp source steers its current to OUT from the reset tick on, and its logic took 0.82 ns
at ss_hot (0.64 ns at tt, 0.88 ns at ss_cold) to steer it back to the dump after RST fell, while
the reset switch opened 0.13 ns after RST fell. For those 0.7 ns the 61 uA ran into VOUT. The
reset switch's driver now ORs RST with a copy delayed through two L = 0.5 um inverters, so the
switch opens 0.91 ns after RST falls at tt, 1.21 ns at ss_hot, 1.23 ns at ss_cold and 0.72 ns at
ff_hot, and still closes within 0.16 ns of RST's rise. The same conversion at ss_hot now ends
at 4 mV. The ramp loses up to 1.2 ns of its 17.5 ns window, where about 3 ns were spare.

Noise out of reach within the delay and power limits
----------------------------------------------------

Figures recorded at commits 56b2418 and fcf74f1 on 2026-12-21.

The input-referred noise estimate has missed the specification's 250 uV at tt and 85 C in every
version of the detector:

#. The first cut, with current-starved diode loads and a first-stage gain of 3.6, gave 477 uV,
   of which the detector gave 430 uV.
#. Diode and cross-coupled loads at a 0.9 width ratio raised the gain to 8 to 12, and the
   estimate came to about 370 uV on the schematic (``noise`` at tt with ``--schematic``, before
   any block was drawn).
#. The drawn detector, with a 1 pF capacitor on the ramp source's mirror gate, gave 342 uV
   (detector 304 uV, ramp source 117 uV, kT/C 103 uV).
#. With 180 uA in the tail, the loads scaled to keep the gain and the second stage doubled for
   the delay, the detector's term stayed at 304 uV (``signoff sim signoff/design_checks.toml noise
   --corner tt``), since the loads were scaled with the pair.

Split by device on the schematic at 85 C (``signoff sim signoff/design_checks.toml noise_contrib
--corner tt --at temp=85 --schematic``), the four load devices give 59 % of
the detector's noise power at its first-stage output, two thirds of it thermal and a third of it
flicker, and the input pair 25 %. To bring the total within 250 uV with the sampled and ramp
terms as they are, the detector's term must fall to about 190 uV, a factor of 2.5 in noise power.
Raising a1 times the first-stage load by that factor at the same gm1 stretches the first stage's
share of the delay from 0.7 ns to about 1.8 ns, past the locked 1.4 ns. Raising gm1 by that
factor at the same time constant needs more than twice the tail current, past the 0.8 mW stage
limit. Loads at a lower gm/Id would cut their share, but their larger gate-source voltage takes
the input pair out of saturation at ss_cold with VCT at 0.72 V, and even halving the loads'
noise power would leave the detector's term near 255 uV. The row stays in ``signoff/pending``
with its best figure.

First residue after a full power-down
-------------------------------------

Figures recorded at commit f9a08e9 on 2026-12-22.

A wake-up bench that releases the stage once from an operating point taken in power-down, with VIN
at 0.36 V or 1.14 V (``wakeup_ends``), gave a first residue 0.871 mV above its settled value at
ss_hot with 1.14 V, so the wake-up took 146.4 ns, and 0.797 mV above it at ff_hot
(``signoff sim signoff/frolt.toml wakeup_ends``). The wake-up bench had missed it for two reasons.
Its operating point was not in power-down: the sequencer's outputs are all low in ngspice's
operating point, so PD_BIAS was low there, and VOUT entered the 100 ns of power-down at 0.18 V
instead of the 1.54 V that it floats up to at ss_hot. Both wake-up decks now hold PD_BIAS and its
driver at their power-down levels in the operating point. Its one release from a full power-down
also had an input near the middle of the range.

Runs that saved the first frame's internal nodes beside the later frames' found three differences:

#. VOUT floated up to 1.54 V at ss_hot on the leakage of the steering switch through the output
   cascode, which power-down held on. The first reset tick pulled the next stage's plates up to
   1.39 V and dumped their charge through the reset switch, the summing node dipped 32 mV less,
   and at 0.36 V the detector reported the dip about 0.2 ns later than in the later frames, so the
   ramp started late (-0.49 mV at ss_hot).
#. The next stage's comparators left their tails floating between strobes. In steady operation
   with 1.14 V the tails sat at 0.67 V to 0.77 V, the last residue less a threshold, and the input
   pairs came into conduction near the end of each long ramp, which loaded VOUT. After power-down,
   where the taps rise to VREFP, the tails sat at 0.91 V to 0.93 V and the pairs stayed off, so the
   first ramp ran 0.3 % to 0.6 % faster over the last nanoseconds before its crossing while the
   ramp source's own current was 0.09 % lower (a schematic run at ss_hot).
#. The output cascode's gate and source start each ramp from the level that the previous stop
   leaves on them, 0.65 V at ss_hot and 0.84 V at ff_hot, but the first ramp after a release from
   whatever power-down left there.

The reset switch now also closes in power-down and holds VOUT at ground. With that alone the
cascode's gate and source were held at ground as well, and the first residue at 0.36 V came out
0.54 mV low at tt and 0.59 mV low at ff_hot (``wakeup_ends``, with the comparators below). In
power-down the ramp source now keeps the output cascode tied off, as after a stop, and holds its
gate and source at VCM through a new pin, at the cost of 123 nA more leakage at ff_hot (274 nA to
397 nA for the block).

The StrongARM now precharges its tail with its drains, so the input pair is off between strobes
whatever the last input was. A precharged tail kicks harder at the strobe: with the 4 um kickback
devices, and with 5 um, inputs 4 mV above a threshold were taken as below it at every corner
(``sub_adc_check``). With 6 um the decisions are right and the comparator's offset stays within
1.3 mV at the four corners, as before (``comparator_offset``). The kicks grew from 57 mV to 66 mV
on the input and 29 mV to 34 mV on the taps to 66 mV to 85 mV and 38 mV to 42 mV, and the sub-ADC's
input capacitance from 33 fF to 41 fF, with a change over the range of under 1.5 fF, within the
2 fF that the gain budget allows (``sub_adc_input_cap``).

The range-end bench now gives first residues within 0.17 mV of their settled values at tt,
ss_cold and ff_hot, and at ss_hot within 0.06 mV with 1.14 V and 0.52 mV with 0.36 V
(``signoff sim signoff/frolt.toml wakeup_ends``). At 0.36 V the next stage has made no decision
yet in the first frame, so its bottom plates bring more charge onto VOUT in the reset tick than in
the later frames, and the delayed reset's race with STOP (review row E5) starts the first ramp
0.16 ns late. The transfer bench's gain error at ff_hot rose from +0.338 % to +0.361 % with the
tails precharged, against +0.344 % with the other changes alone, most likely because the floating
tails had loaded the end of each longer ramp in the bench's ascending steps, where the input came
close to the previous residue.
