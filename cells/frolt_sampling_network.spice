* Sampling network
.subckt frolt_sampling_network VDD VSS VIN VX B1 B2 VOUT VCM VREFP VREFN PHI1 PHI1E PHI2 SELP SELZ SELN

* Phase complements
XIN1 PHI1B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 PHI1B PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1E PHI1EB PHI1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1E PHI1EB PHI1E VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 PHI2B PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 PHI2B PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Select complements
XINZ SELZB SELZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPZ SELZB SELZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP SELPB SELP VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XIPP SELPB SELP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ drives 52 um of DAC PMOS

* Late phases for the boot pass gates
* Each pass gate opens one inverter after the pull-downs on the gate and bottom plate have let go, so the
* boosted gate never fights them at turn-on.
XIN1L PHI1L PHI1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1L PHI1L PHI1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2L PHI2L PHI2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2L PHI2L PHI2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINZL SELZL SELZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPZL SELZL SELZB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Late release of the bottom plates
* Each bottom plate is grounded only after its phase and late phase are both low, by when the boosted gate
* has fallen and the bottom-plate switch is open, so the plate never pulls charge out of the signal node.
XNR1A PHI1DOWN PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR1B PHI1DOWN PHI1L VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR1A PHI1STACK PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slow rise: the plate lets go of ground late, never early
XPR1B PHI1DOWN PHI1L PHI1STACK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR2A PHI2DOWN PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR2B PHI2DOWN PHI2L VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2A PHI2STACK PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR2B PHI2DOWN PHI2L PHI2STACK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNRZA SELZDOWN SELZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRZB SELZDOWN SELZL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRZA SELZSTACK SELZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRZB SELZDOWN SELZL SELZSTACK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input boot, phi1
* While phi1 is low the capacitor charges to VDD; while it is high it sits between VIN and the switch gates,
* which rise to about VIN + 0.9 VDD. The devices around the capacitor are thick-oxide, because at each edge
* the boosted top plate or gate meets a grounded node for a few hundred picoseconds (up to 2.3 V at ff_hot
* with a 1.15 V input); the switches and the bottom-plate switch see at most VDD.
XCBI TOP_IN BOTTOM_IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ 150 fF: nine times the gate-side load, VGS near 0.9 VDD
XBCI TOP_IN GATE_IN VDD TOP_IN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the top plate above VDD
XBTI GATE_IN PASS_IN TOP_IN TOP_IN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ gate rise under 0.2 ns
XBKI GATE_IN VDD MID_IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode: keeps XBDI off the boosted gate
XBDI MID_IN PHI1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ discharges the gate before the plate is released
XBBI BOTTOM_IN GATE_IN VIN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ lifts the bottom plate in 0.1 ns
XBZI BOTTOM_IN PHI1DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPNI PASS_IN PHI1L BOTTOM_IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ starts the turn-on
XBPGI PASS_IN GATE_IN BOTTOM_IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds PASS on the bottom plate above VDD - VT
XBPI PASS_IN PHI1L VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
CBPI BOTTOM_IN VSS 2.3f   $ plate estimate
CBTI TOP_IN VSS 1f        $ wire and well estimate
CBGI GATE_IN VSS 2f       $ wire estimate

* Input switches, phi1
XS1 VIN GATE_IN B1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.15 ad=0.87 as=0.87 pd=6.56 ps=6.56   $ flat 280 ohm: VGS held near 0.9 VDD
XS2 VIN GATE_IN B2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.15 ad=0.87 as=0.87 pd=6.56 ps=6.56

* Top plate to VCM, phi1e
XSXN VX PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7   $ low-threshold, so its resistance stays within 200 ohm over corners: it carries the next stage's ramp current
XSXD VX PHI1EB VX VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2   $ half-size dummy: takes back the channel charge and gate feedthrough that XSXN leaves on VX

* Feedback boot, phi2
* The same circuit as the input boot, lifted from VOUT, where the ramp drives it directly.
XCBF TOP_FB BOTTOM_FB sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4   $ 86 fF: the same VGS as the input boot with its smaller load
XBCF TOP_FB GATE_FB VDD TOP_FB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds the top plate above VDD
XBTF GATE_FB PASS_FB TOP_FB TOP_FB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBKF GATE_FB VDD MID_FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode: keeps XBDF below VDD
XBDF MID_FB PHI2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBBF BOTTOM_FB GATE_FB VOUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBZF BOTTOM_FB PHI2DOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPNF PASS_FB PHI2L BOTTOM_FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ starts the turn-on
XBPGF PASS_FB GATE_FB BOTTOM_FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ holds PASS on the bottom plate above VDD - VT
XBPF PASS_FB PHI2L VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
CBPF BOTTOM_FB VSS 1.6f   $ plate estimate
CBTF TOP_FB VSS 1f        $ wire and well estimate
CBGF GATE_FB VSS 1f       $ wire estimate

* Feedback switch, phi2
XSF B2 GATE_FB VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98   $ 1.8x the input switch's resistance, in the same model bin

* VCM boot, phi2 with D = 0
* The input boot circuit, lifted from VCM and switched by SELZ, which is high only within phi2, so the
* capacitor recharges in every phi1.
XCBZ TOP_CM BOTTOM_CM sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ the input boot again: its switch has the same gate area
XBCZ TOP_CM GATE_CM VDD TOP_CM sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBTZ GATE_CM PASS_CM TOP_CM TOP_CM sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBKZ GATE_CM VDD MID_CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBDZ MID_CM SELZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBBZ BOTTOM_CM GATE_CM VCM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBZZ BOTTOM_CM SELZDOWN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPNZ PASS_CM SELZL BOTTOM_CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPGZ PASS_CM GATE_CM BOTTOM_CM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPZ PASS_CM SELZL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
CBPZ BOTTOM_CM VSS 2.3f   $ plate estimate
CBTZ TOP_CM VSS 1f        $ wire and well estimate
CBGZ GATE_CM VSS 2f       $ wire estimate

* DAC switches
XDN B1 SELN VREFN VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38   $ 155 ohm: low, so that supply and temperature drift stay inside 70 ohm
XDZ B1 GATE_CM VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 140 ohm, bootstrapped: follows the other two paths over corners
XDP B1 SELPB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=13 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 155 ohm at 1.15 V

* Wire estimates
CVINW VIN VSS 2f    $ wire estimate
CVOUTW VOUT VSS 2f  $ wire estimate
.ends
