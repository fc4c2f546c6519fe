* Sub-ADC
.subckt frolt_sub_adc VDD VSS VIN VREFP VREFN LATCH PHI2 PD D1 D0 SELP SELZ SELN

* Ladder, opened at the bottom in power-down
XPDI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDS LB PDB VREFN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 130 ohm: moves the taps by under 1 mV
XR1 LB N1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7   $ 6.25 kohm units, 16 uA: with 400 fF on each tap, settled within the 71 ns before the first decision after release
XR2 N1 N2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 N2 TAPL VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 TAPL N4 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 N4 TAPH VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR6 TAPH N6 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 N6 N7 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 N7 VREFP VSS sky130_fd_pr__res_high_po_0p69 l=12.7

* Tap decoupling
XCL TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 400 fF, near the input side of each comparator, so the kickback of a decision reaches both inputs alike
XCH TAPH VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Comparators
XCMPL VDD VSS VIN TAPL LATCH AL ALB frolt_strongarm
XCMPH VDD VSS VIN TAPH LATCH AH AHB frolt_strongarm

* Code
XD1N D1 AHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1P D1 AHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0AN1 D0B AL D0M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0AN2 D0M AHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0AP1 D0B AL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0AP2 D0B AHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD0N D0 D0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0P D0 D0B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Select P, phi2 and B
XSPA1 SPB PHI2 SPM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA2 SPM AH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP1 SPB PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP2 SPB AH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPN SELP SPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPD SELP SPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the select inverter of the VREFP switch

* Select Z, phi2 and A and not B
XSZA1 SZB PHI2 SZM1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three in series
XSZA2 SZM1 AL SZM2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSZA3 SZM2 AHB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSZP1 SZB PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZP2 SZB AL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZP3 SZB AHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZN SELZ SZB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSZD SELZ SZB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives the VCM switch's boot circuit and its select inverter

* Select N, phi2 and not A
XSNA1 SNB PHI2 SNM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNA2 SNM ALB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP1 SNB PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP2 SNB ALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN SELN SNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSND SELN SNB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ drives the 6.4 um VREFN NMOS directly

* Wire estimates
CVINW VIN VSS 3f     $ wire estimate
CSPW SELP VSS 5f     $ wire estimate
CSZW SELZ VSS 5f     $ wire estimate
CSNW SELN VSS 5f     $ wire estimate
.ends
