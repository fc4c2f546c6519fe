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

Ramp source out of headroom at 1.7 V
------------------------------------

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

With the cascode bias cut to a few microamps for power, the charge that the output cascode's gate
brings back from its tie at each start lifted vbc by tens of millivolts, and vbc was still
relaxing during the ramp. The node's charge then flowed into VOUT by an amount that grew with the
stop time, and in the steady state vbc sat higher than after a wake-up, so the first conversion
differed from the later ones. A 19 fF capacitor from the inverted steer signal to vbc now takes
out about the same charge on the same edge, and the bias carries 8.7 uA.

Weak tie on the stopped cascode
-------------------------------

The single LVT PMOS that ties the stopped cascode's gate to its source is weak once the tied
node falls below 1 V. While the gate caught up, the source went on discharging into VOUT, and
less so near the top of the range, where the drain-source voltage was small, so the charge after
the stop fell with the output level. The tie is now a transmission gate.

Ramp source leaking in power-down
---------------------------------

The mirror gate is pulled to ground in power-down so that the diode recharges it at full strength
on release, which leaves the main device on. With only the off dump switch between it and ground,
and minimum-length logic, the block drew 507 nA at ff_hot in power-down
(``signoff sim signoff/frolt_ramp_source.toml ramp_source --corner ff_hot``). An NMOS switch now
opens the dump in power-down, and the gates off the stop edge use L = 0.25. The drawn block draws
274 nA at ff_hot (``signoff run signoff/frolt_ramp_source.toml``), and the stage 1.18 uA
(``signoff sim signoff/frolt.toml powerdown --corner ff_hot``).

Mirror noise in the ramp
------------------------

The ramp source's noise over the detector delay was 176 uV at the input, mostly the diode's and
the IREF sink's noise multiplied by the mirror ratio of about 3. A 1 pF capacitor on the mirror
gate puts its pole near 20 MHz, and the term is now 118 uV on the schematic
(``signoff sim signoff/frolt.toml noise --corner tt --schematic``, at 85 C with a delay of
1.23 ns). The main device's own noise sets most of what remains, and a larger capacitor would slow
the mirror past the 75 ns that the wake-up allows. On the extraction the bench's delay, which runs
to the fall of steer, grows to 1.64 ns with the wiring of the steering nets, and the term to 138 uV.

Delayed reset too slow once drawn
---------------------------------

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

In the first drawing the NMOS mirror gate that sets the detector's bias ran on the track beside the
stop latch's output. The latch switches during the reset tick, and a femtofarad of coupling moved
the bias by several percent for a few nanoseconds into the ramp, so the detector's delay depended
on the crossing time. The stage's gain error on the extraction was +0.66 % at tt
(``signoff sim signoff/frolt.toml transfer --corner tt``). The bias nets now take the tracks next
to the supplies, with quiet nets between them and any net that switches, and the same run gives
+0.30 %.

Mirror fingers narrower in the drawing
--------------------------------------

The mirror diode and the main device are drawn as 4 um fingers in pairs around each drain, while
the schematic had 8 um fingers. The narrower fingers raise the mirror gate, so the 4 um copy that
feeds the NMOS mirror carried less current on the extraction than on the schematic, and with it
the detector's bias and the cascode bias. The schematic now has the drawn fingers, and the NMOS
mirror and the cascode bias are sized from them.
