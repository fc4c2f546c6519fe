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

* phases of the charge-transfer network, D = 0
* They sit at their phi2 levels for the operating point and, by default, for a transient too. A
* bench that runs a conversion sets phase_low to 0: the phases then start open, phi1 and phi1e
* sample v_sample from t_phi1, and phi2 and the reset tick of the timed ramp source start at
* t_phi2. A boot switch closed from the operating point has no boosted gate and opens above
* mid-range, the more so at ss_cold.
.param phase_low={vdd} t_phi1=3n t_phi2=12n tick=2.5n v_sample=0.75
VPH1 ph1 0 DC 0 PWL(0 0 {t_phi1} 0 {t_phi1 + 0.1n} {vdd - phase_low}
+ {t_phi2 - tick} {vdd - phase_low} {t_phi2 - tick + 0.1n} 0)
VPH1E ph1e 0 DC 0 PWL(0 0 {t_phi1} 0 {t_phi1 + 0.1n} {vdd - phase_low}
+ {t_phi2 - 2*tick} {vdd - phase_low} {t_phi2 - 2*tick + 0.1n} 0)
VPH2 ph2 0 DC {vdd} PWL(0 {phase_low} {t_phi2} {phase_low} {t_phi2 + 0.1n} {vdd})
VPH2E ph2e 0 DC {vdd} PWL(0 {phase_low} {t_phi2} {phase_low} {t_phi2 + 0.1n} {vdd}
+ {t_phi2 + 8*tick} {vdd} {t_phi2 + 8*tick + 0.1n} {phase_low})
VSAMPLE vin 0 {v_sample}
VRST2 rst2 0 PWL(0 0 {t_phi2} 0 {t_phi2 + 0.1n} {vdd - phase_low} {t_phi2 + tick} {vdd - phase_low}
+ {t_phi2 + tick + 0.1n} 0)

* reference currents, drawn by kit NMOS mirrors
IBIAS vdd ibias 20u
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS iref ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS2 iref2 ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ramp source running into the output that the bench holds with VHOLD
* Its STOP input is held low so that the current flows to OUT at the operating point.
XRAMP vdd 0 iref vout hi lo lo ibz lo vcm frolt_ramp_source
HSENSE sense 0 VHOLD 1

* switched-capacitor network in the charge-transfer phase
XSN vdd 0 vin vx b1 b2 vout vcm vrefp vrefn ph1 ph1e ph2 lo ph2 lo frolt_sampling_network
XCP vx b1 b2 frolt_cap_pair
XZCD vdd 0 vx vct stop ibz lo frolt_zcd
RBIAS vx vxbias 1e9 noisy=0
VXB vxbias 0 DC 0.7 AC 1

* second ramp source: only its run logic is timed, driven by the detector, enabled by the bench's en2
XLOGIC vdd 0 iref2 vout2 en2 rst2 stop ibz2 lo vcm frolt_ramp_source
VHOLD2 vout2 0 0.75
XLB ibz2 ibz2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* loading stage tracking the output
XLOAD vdd 0 vout vrefp vrefn vcm ph2 ph2e ph1 lo lo load_b1 load_b2 load_vx load_d1 load_d0 frolt_load_stage

* sampling capacitance, measured alone
XCM vxm b1m b1m frolt_cap_pair
VCM1 b1m 0 DC 0.75 AC 1
VXM vxm 0 0.75

.nodeset v(xramp.held)=0 v(xramp.run)={vdd}
