* Output reset switch
.subckt frolt_reset_switch VDD VSS OUT RST PD

* opening delay
* The switch opens after RST falls only once a delayed copy has fallen too. With STOP high the
* ramp source takes 0.5 ns to 0.9 ns to steer its current back to the dump, and OUT must stay held
* until then. The switch still closes with RST's rise.
XDA1P ra RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ L = 0.5 and a gate load on each node: 0.72 ns (ff_hot) to 1.23 ns (ss_cold), tracking the ramp source's logic
XDA1N ra RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2P rd ra VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2N rd ra VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA  VSS ra VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gate load, about 8 fF
XCB  VSS rd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver: gate = RST or its delayed copy or PD
* The switch holds OUT at ground in power-down. Left open, OUT floated up to 1.5 V on the ramp
* source's leakage, and the first reset after release dumped that charge through the next stage.
XDP0 r0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ wider than the two below, so the opening edge keeps its time
XDP1 r1 RST r0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3 rstb rd r1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN0 rstb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN1 rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDN3 rstb rd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2 gate rstb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 100 ps rise into the switch gate
XDN2 gate rstb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch
XMN OUT gate VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ 100 ohm: VOUT and the next stage's plates settle to 1 mV within the 2.5 ns tick; shared drain keeps OUT's junction small
.ends
