* Boot network for the stress tests
.subckt frolt_sampling_network VDD VSS VIN B1 PHI1
XCBI TOP_IN BOTTOM_IN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5   $ boot capacitor
XBCI TOP_IN GATE_IN VDD TOP_IN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 VIN GATE_IN B1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.15 ad=0.87 as=0.87 pd=6.56 ps=6.56
XINV PHI1B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
