* Frolt noise testbench
.include $ROOT/cells/frolt_sampling_network.spice
.include $ROOT/cells/frolt_sub_adc.spice
.include $ROOT/tb/frolt_load_stage.spice
.include $ROOT/tb/frolt_trim.spice

* supplies and references
VDD vdd 0 {vdd}
VREFP vrefp 0 1.15
VREFN vrefn 0 0.35
VCM vcm 0 0.75

* threshold pin network, as in the stage testbench
VCT vct_source 0 {vct_20msps}
RCT vct_source vct 1k
CCT vct 0 2p

* logic levels of the charge-transfer phase, D = 0
VHI hi 0 {vdd}
VLO lo 0 0
VHALF half 0 {vdd/2}
VEN2 en2 0 PWL(0 0 3n 0 3.1n {vdd})

* reference currents, drawn by kit NMOS mirrors
IBIAS vdd ibias 20u
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS iref ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS2 iref2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ramp source running into a held output
* Its STOP input is held low so that the current flows to OUT at the operating point.
XRAMP vdd 0 iref vout hi lo lo ibz lo frolt_ramp_source
VHOLD vout 0 DC 0.75 AC 1 PWL(0 0.75 1n 0.55 5n 0.55 11n 1.15)
HSENSE sense 0 VHOLD 1

* switched-capacitor network in the charge-transfer phase
XSN vdd 0 vcm vx b1 b2 vout vcm vrefp vrefn lo lo hi lo hi lo frolt_sampling_network
XCP vx b1 b2 frolt_cap_pair
XZCD vdd 0 vx vct stop ibz lo frolt_zcd
RBIAS vx vxbias 1e9 noisy=0
VXB vxbias 0 DC 0.7 AC 1

* second ramp source: only its run logic is timed, driven by the detector
XLOGIC vdd 0 iref2 vout2 en2 lo stop ibz2 lo frolt_ramp_source
VHOLD2 vout2 0 0.75
XLB ibz2 ibz2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* loading stage tracking the output
XLOAD vdd 0 vout vrefp vrefn vcm hi hi lo lo lo load_b1 load_b2 load_vx load_d1 load_d0 frolt_load_stage

* sampling capacitance, measured alone
XCM vxm b1m b1m frolt_cap_pair
VCM1 b1m 0 DC 0.75 AC 1
VXM vxm 0 0.75

.nodeset v(xramp.held)=0 v(xramp.run)={vdd}
