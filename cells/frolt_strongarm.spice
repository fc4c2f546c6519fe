* StrongARM comparator
.subckt frolt_strongarm VDD VSS INP INN CLK OUTP OUTN

* Tail
XM0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair
XM1 SP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ lvt for headroom at 0.65 V; 3.6 um2 for 3.8 mV offset sigma, so 3 sigma fits inside the next stage's 20 mV code margin
XM2 SN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Kickback cancellation
* Native devices stay inverted over the whole input range while the strobe is low, so the input
* capacitance hardly follows the residue. As the strobe rises their channels empty against the
* charge that the input pair draws as its channels form.
XKP CLK INP CLK VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ sized against the precharged tail: inputs 4 mV from a threshold decide right at every corner
XKN CLK INN CLK VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Latch
XM3 LP LN SP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 LN LP SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Precharge
* The tail is precharged with the drains, so the input pair stays off between strobes. A floating tail
* was charged to the last input less a threshold, and the input capacitance that VOUT saw during the
* next ramp then depended on the last residue and, after power-down, on the taps' level there.
XM7 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 SP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 SN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 TAIL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverters
XIPN XP LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ threshold skewed low: ignores the losing node's dip
XIPP XP LP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINN XN LN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINP XN LN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Set-reset latch
* NOR gates behind inverters keep the load on LP and LN independent of the held state, which would otherwise favour the last decision.
XNP1 NP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 OUTP OUTN NP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN1 OUTP XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP3 NN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP4 OUTN OUTP NN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN3 OUTN XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN4 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
