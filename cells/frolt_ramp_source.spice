* Ramp source
.subckt frolt_ramp_source VDD VSS IREF OUT RAMP_EN RST STOP IBZ PD VCM

* power-down inverter
XIPDP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* The mirror gate is pulled to ground in power-down with the diode opened at its drain, so on release
* the diode recharges the gate at full strength instead of the 20 uA that IREF leaves for it.
XMD  nd bp VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 8 fingers of 4/1 at 20 uA, 0.6 uA/um for a low saturation voltage
XSDG nd pdb bp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ closes the diode; carries no current once settled
XSI  nd pdb IREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ opens the IREF pin in power-down
XPDB bp PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBP bp VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF: puts the mirror pole near 20 MHz, below the 1/Td that sets the ramp noise; the wake-up allows no more

* main device
XMO  nm bp VDD VDD sky130_fd_pr__pfet_01v8 w=104 l=1 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12   $ 26 fingers: 61 uA reaches 1.25 V in 12.6 ns into 615 fF; L = 1 for its output resistance at 0.2 V

* steering pair at the main drain
* The current is steered to OUT from the reset tick on, while the reset switch still holds OUT,
* so that the kick of the switch-over on the cascode gate has settled before the first crossing.
XSO  nco steerb nm VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ about 16 mV at 62 uA
XSD  ncd steer nm VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ same as XSO, so nm does not move on a switch-over

* cascodes, output and dump
XCO  OUT gco nco VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   $ only drain on OUT; 1 uA/um for a low saturation voltage
XCD  ndd vbc ncd VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XSDN ndd pdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ opens the dump in power-down: XSD alone leaked 0.5 uA at ff_hot with the main device on

* output cascode gate
* Once stopped, the output cascode's gate is tied to its source through a transmission gate. Left on
* vbc, the floating source kept feeding OUT in subthreshold by an amount that depended on the stop
* time. A weak tie let the source discharge into OUT while the gate caught up, less so near the top.
XGON gco steer vbc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ vbc sits below 0.6 V, so NMOS
XGOF gco steer nco VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ LVT: nco sits near 1.4 V, one standard VT above ground at ss_cold
XGOFN gco tien nco VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ takes over as the tied node falls below 1 V
XTIP tien steer VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIN tien steer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS mirror
XMB  nbp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one finger of the diode: 2.5 uA
XSB  nb PD nbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ opens the branch in power-down, since XMB is then fully on
XNB  nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one 1/1 unit; thirteen units on nb keep it near 100 fF for wake-up
XNZ  IBZ nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ 8 units: 20 uA to the detector's bias diode
XNC  vbc nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 4 units: 10 uA through the cascode bias
XPDN nb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode bias
* XBA runs in triode with its gate on vbc, so the drop across it follows the overdrive of XBB, and
* with it the saturation voltage of the main device over process and temperature. VDD - nco comes to
* about 0.24 V at ss_cold and 0.29 V at ss_hot.
XSBC vbh PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cuts the bias in power-down
XBA  vbs vbc vbh VDD sky130_fd_pr__pfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ sets VDD - nco
XBB  vbc vbc vbs VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ same current density and L as XCO
XPDC vbc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ vbc to ground in power-down: the bias recharges it at full strength on release
XCDEC vbc VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 200 fF: holds vbc against the charge of each start and stop
XCC  vbc tien sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2   $ 22 fF with its wiring: takes out of vbc the charge that the output cascode's gate brings at each start

* run logic
* The stop latch is cleared while RAMP_EN is low and set by STOP while it is high, so a
* detector that never reports below threshold keeps the ramp off and VOUT at reset.
* Gates off the stop edge use L = 0.25, which cuts their leakage at ff_hot by two thirds.
XIEP enb RAMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN enb RAMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL1P1 l1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1P2 held l2 l1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1N1 held enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL1N2 held l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2P1 l3 STOP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2P2 l2 held l3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2N1 l2 STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2N2 l2 held VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run = RAMP_EN and not STOP and not held
XRP1 r1 STOP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ STOP at the top of the stack: it switches last and fastest
XRP2 r2 enb r1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRP3 run held r2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRN1 run STOP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the stop edge
XRN2 run enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN3 run held VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset delayed past the rise of run
* RST falls on the edge where RAMP_EN rises; the delayed copy keeps hold high until run is up.
XD1P rd1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N rd1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2P rd2 rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N rd2 rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3P rd3 rd2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N rd3 rd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rstd = delayed RST, cut by STOP
* With STOP still high when RAMP_EN rises, the delayed reset must not keep steering into OUT once
* the reset switch has opened, or a conversion below range leaves reset by the current times the delay.
XD4P1 d4 STOP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4P2 rstd rd3 d4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4N1 rstd rd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4N2 rstd STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold = RST or delayed RST
* RST steers the current to OUT at once, and its delayed copy holds it there until run is up.
XHP1 h1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP2 holdb rstd h1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN1 holdb RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN2 holdb rstd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIP hold holdb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the start must be steered well inside the 2.5 ns reset tick
XHIN hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steerb = not (run or hold)
XSP2 s1 hold VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP1 steerb run s1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ run next to the output: s1 stays precharged during the ramp, so the stop edge is fast
XSN1 steerb run VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 steerb hold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steer = not steerb, held low in power-down
* In power-down the output cascode stays tied off as after a stop, with its gate and source held at
* VCM, near the 0.65 V to 0.84 V that a stop leaves on them, so that the first ramp after release
* starts as the later ones do.
XIRP2 sx PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ in series with XIRP1 at twice its width
XIRP1 steer steerb sx VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIRN1 steer steerb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ steer runs to both cascode gate switches and the dump: its fall closes the tie after the stop
XIRN2 steer PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPVC gco PD VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ L = 0.5 for low leakage while off

.ends
