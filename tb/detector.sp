Frolt zero-crossing detector delay, gain and trip point
.include $ROOT/cells/frolt_cap_pair.spice
.include $ROOT/cells/frolt_ramp_source.spice
.include $ROOT/cells/frolt_reset_switch.spice
.include $ROOT/tb/frolt_trim.spice

* ramp at VX and its timing
* The B2 ramp is scaled in the run so that VX rises at 50 mV/ns, the slope of the detector's delay row.
* The stage itself ramps VX at about 35 mV/ns to 42 mV/ns, on which the delay is longer.
.param slope=50e6 ratio=2.4 vstart=0.2 vtop=0.1
.param tfall=4n tstep=5n trise=8n pdon=0 tpd=1n
.param tramp={trise + (vct_20msps + vtop - vstart)/slope}

* supplies: detector alone, neighbours
VDDZ vddz 0 {vdd}
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* threshold pin through 1 kohm, 2 pF at the pin
VCT vct_source 0 {vct_20msps}
RCT vct_source vct 1k
CCT vct 0 2p

* reference current, drawn out of IREF by a kit NMOS mirror
IBIAS vdd ibias 20u
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS iref ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* summing node: C1 to the DAC level, C2 ramped through the feedback switch resistance
XCP vx b1 b2 frolt_cap_pair
VB1 b1_source 0 0.75
RB1 b1_source b1 500
VB2 b2_source 0 PWL(0 {0.75 + (0.75 - vstart)*ratio}
+ {tstep} {0.75 + (0.75 - vstart)*ratio} {tstep + 0.2n} 0.75
+ {trise} 0.75 {tramp} {0.75 + (vct_20msps + vtop - vstart)*ratio})
RB2 b2_source b2 500

* VX held at VCM until the fall of phi1e
VSET vset 0 0.75
VPHI phi1e_source 0 PWL(0 {vdd} {tfall} {vdd} {tfall + 100p} 0)
RPHI phi1e_source phi1e 50
XSW vx phi1e vset 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector
XZCD vddz 0 vx vct stop ibz pd frolt_zcd

* ramp source stopped by the detector, into its reset switch and a 460 fF load
* Its steer node shows when the ramp current leaves the output, for the whole stop path.
VPD pd_source 0 PWL(0 {pdon*vdd} {tpd} {pdon*vdd} {tpd + 100p} 0)
RPD pd_source pd 50
VRST rst_source 0 PWL(0 0 {tstep} 0 {tstep + 100p} {vdd} {trise - 0.5n} {vdd} {trise - 0.4n} 0)
RRST rst_source rst 50
VEN en_source 0 PWL(0 0 {trise - 0.5n} 0 {trise - 0.4n} {vdd})
REN en_source en 50
XRAMP vdd 0 iref vout en rst stop ibz pd vset frolt_ramp_source
XRSW vdd 0 vout rst pd frolt_reset_switch
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.control
set num_threads=1

* sweep VX through the phi1e switch for the trip point and the first-stage gain
save v(stop) v(half) v(vct) v(xzcd.o1a) v(xzcd.o1b)
dc VSET 0.6 0.8 0.0002
meas dc trip when v(stop)=v(half)
let gain1 = deriv(v(xzcd.o1b) - v(xzcd.o1a))
meas dc a1 find gain1 at=$&trip
let vct_nominal = v(vct)[0]
set vct_v = $&vct_nominal
let trip_offset_mv = (trip - vct_nominal)*1e3
print trip_offset_mv

* repeat at both ends of the threshold range
alter VCT dc=0.65
dc VSET 0.6 0.7 0.0002
meas dc trip_low when v(stop)=v(half)
let trip_offset_low_mv = (trip_low - v(vct)[0])*1e3
print trip_offset_low_mv
alter VCT dc=0.72
dc VSET 0.67 0.77 0.0002
meas dc trip_high when v(stop)=v(half)
let trip_offset_high_mv = (trip_high - v(vct)[0])*1e3
print trip_offset_high_mv
alter VCT dc=$vct_v

* measure the slope at VX on a first ramp, then scale the B2 ramp to 50 mV/ns
save v(vx) v(vct) v(stop) v(half) v(xramp.steer) i(VDDZ)
tran 5p 24n
meas tran tslope1 when v(vx)=0.5 rise=1 from=8n
meas tran tslope2 when v(vx)=0.6 rise=1 from=8n
let ratio_new = 2.4*50e6*(tslope2 - tslope1)/0.1
alterparam ratio = $&ratio_new
reset

* time OUT at half the supply from VX crossing VCT
tran 5p 24n
meas tran cross_main when v(vx)=v(vct) rise=1 from=8n
meas tran out_main when v(stop)=v(half) rise=1 from=8n
meas tran steer_main when v(xramp.steer)=v(half) fall=1 from=8n
meas tran ts1 when v(vx)=0.5 rise=1 from=8n
meas tran ts2 when v(vx)=0.6 rise=1 from=8n
meas tran idd avg i(VDDZ) from=1n to=24n
let delay_ns = (out_main - cross_main)*1e9
let stop_path_ns = (steer_main - cross_main)*1e9
let slope_mv_ns = 0.1/(ts2 - ts1)/1e6
let supply_current_ua = -idd*1e6
print delay_ns stop_path_ns slope_mv_ns supply_current_ua
set delay_v = $&delay_ns

* start the ramp just below the threshold
alterparam vstart = 0.6
reset
tran 5p 20n
meas tran cross_near when v(vx)=v(vct) rise=1 from=8n
meas tran out_near when v(stop)=v(half) rise=1 from=8n
let delay_near_start_ns = (out_near - cross_near)*1e9
let start_shift_ps = (delay_near_start_ns - $delay_v)*1e3
print delay_near_start_ns start_shift_ps

* repeat on the slowest and fastest ramps of the corners
alterparam vstart = 0.2
alterparam slope = 35e6
reset
tran 5p 28n
meas tran cross_slow when v(vx)=v(vct) rise=1 from=8n
meas tran out_slow when v(stop)=v(half) rise=1 from=8n
let delay_slow_ramp_ns = (out_slow - cross_slow)*1e9
print delay_slow_ramp_ns
alterparam slope = 60e6
reset
tran 5p 24n
meas tran cross_fast when v(vx)=v(vct) rise=1 from=8n
meas tran out_fast when v(stop)=v(half) rise=1 from=8n
let delay_fast_ramp_ns = (out_fast - cross_fast)*1e9
print delay_fast_ramp_ns

* hold power-down, release it, and cross VCT 60 ns later
alterparam slope = 50e6
alterparam pdon = 1
alterparam tpd = 10n
alterparam tfall = 56.5n
alterparam tstep = 57.5n
alterparam trise = 60.48n
reset
tran 10p 76n
meas tran ipd avg i(VDDZ) from=5n to=9.9n
meas tran out_pd find v(stop) at=9.9n
meas tran cross_wake when v(vx)=v(vct) rise=1 from=60n
meas tran out_wake when v(stop)=v(half) rise=1 from=60n
let powerdown_current_na = -ipd*1e9
let powerdown_out_v = out_pd
let wake_cross_ns = (cross_wake - 10.05n)*1e9
let wake_delay_shift_ps = ((out_wake - cross_wake)*1e9 - $delay_v)*1e3
print powerdown_current_na powerdown_out_v wake_cross_ns wake_delay_shift_ps
.endc
.end
