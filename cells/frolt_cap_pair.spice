* Sampling capacitor pair
.subckt frolt_cap_pair TOP B1 B2

* C1, TOP to B1
XC1A TOP B1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ 50 fF: (w + 0.15 um)^2 at 2 fF/um2
XC1B TOP B1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1C TOP B1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1D TOP B1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* C2, TOP to B2
XC2A TOP B2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2B TOP B2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2C TOP B2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2D TOP B2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Plate and wiring capacitance to the substrate comes from the extracted layout
.ends
