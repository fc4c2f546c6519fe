* Zero-crossing detector
.subckt frolt_zcd VDD VSS INP INN OUT IBZ PD

* power-down inverter
XIPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long enough to leak under 1 nA at ff_hot
XIPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias diode, fed from the ramp source
XPB  IBZ IBZ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 20 uA in two 4/1 units
XPUB IBZ pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPT  tail IBZ VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8   $ 18 units, 180 uA: gm1 sets the first stage's time constant, the largest part of the delay

* first stage
XP1  o1a INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.6 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22   $ LVT for headroom at ss_cold; 38 um2 for about 2.5 mV sigma across the pair; L = 0.6 keeps a1 above 8 at ff_hot
XP2  o1b INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.6 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* Diode and cross-coupled loads share one length and one bias, so the gain
* gm1 / (gd - gx + gds) follows their 10:9 width ratio over the corners.
XNDA o1a o1a VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ scaled with the tail current, so a1 stays at 8 to 11; small gate: the first-stage time constant sets most of the delay
XNDB o1b o1b VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XNXA o1a o1b VSS VSS sky130_fd_pr__nfet_01v8 w=2.34 l=0.5 ad=0.6786 as=0.6786 pd=5.26 ps=5.26   $ 0.9 of the diode: a1 of 8 (ff_hot) to 12.5 (ss_cold) with no hysteresis
XNXB o1b o1a VSS VSS sky130_fd_pr__nfet_01v8 w=2.34 l=0.5 ad=0.6786 as=0.6786 pd=5.26 ps=5.26

* output clamp
* With the ramp far from VCT the idle output of a cross-coupled load falls to
* ground, and climbing back took most of the delay. XCL joins the outputs once
* the lower one drops about 0.1 V below its balance level; XR1 copies the diode
* load at a lower current density and XR2 adds the clamp's own threshold, so
* XCL stays off near balance at every corner.
XPR  vg IBZ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half a bias unit: 5 uA
XR2  vg vg vr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same size as XCL, so its threshold and body effect track, and wide enough that mismatch moves a1 by under 1
XR1  vr vr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ diode length; 1 um leaves a1 at 8 at ff_hot
XPDG vg PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCL  o1a vg o1b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds the outputs within about 0.35 V of each other
XPDA o1a PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDB o1b PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage: the two load currents compared at o2
XN3  ma o1a VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.2 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ short copies of the diodes, about 60 uA each at balance: o2 leaves the rail at twice the rate that 1.6 um gave, 0.1 ns sooner; N3 and N4 match each other, not the diodes
XP3  ma ma VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.2 ad=1.856 as=1.856 pd=13.38 ps=13.38   $ short mirror for a fast pole at ma, scaled with N3
XP5  o2 ma VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.2 ad=1.856 as=1.856 pd=13.38 ps=13.38
XN4  o2 o1b VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.2 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPUA ma pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUO o2 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica comparison
* XP8 copies the balanced branch at ma, so o3 switches where o2 passes ma, the
* point at which the two load currents are equal, and not at a gate threshold.
XP8  r8 ma VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.2 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ about 35 uA of replica current: o3 reaches the buffer's threshold 0.05 ns sooner than with half the width
XN8  r8 r8 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XP7  o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.2 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ same as XP8
XN7  o3 r8 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ same as XN8
XPDR r8 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 o3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ OUT low in power-down

* output buffer
XOP1 ob o3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ weak against XON1, so ob falls once o3 is a third of the way up; L = 0.18 keeps the leakage at ff_hot to a few nA
XON1 ob o3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOP2 OUT ob VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ strong rise into the ramp source's stop gates
XON2 OUT ob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
