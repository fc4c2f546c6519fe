Ramp source output resistance, current, stop path, wake-up and power-down
.include $ROOT/cells/frolt_zcd.spice
.include $ROOT/cells/frolt_reset_switch.spice
.options klu
.param tick=2.5n iref_bench=20u
VHALF half 0 {vdd/2}
VDDB vddb 0 {vdd}
VCMB vcmb 0 0.75

* logic driver with a real edge, sized like the detector's output inverter
.subckt bench_driver VDD IN OUT
XP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid IN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 OUT mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* reference current drawn out of IREF by a kit NMOS mirror, as in the stage testbench
.subckt bench_iref VDDB IREF
IBIAS VDDB ibias {iref_bench}
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS IREF ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends

* the detector that IBZ biases, its inputs parked near the trip point
VX vx 0 0.75
VCT vct 0 0.70
VDDZ vddz 0 {vdd}

* output resistance and capacitance: steered to the forced output as in the reset tick
* RST high steers the current to OUT through the delayed reset, whatever the stop latch holds,
* so the DC solution has no latch to settle.
VDDR vddr 0 {vdd}
VONR onr 0 {vdd}
VOUTR outr 0 DC 0.75 AC 1
XIR vddb irefr bench_iref
VIBZR ibzr ibzr_d 0
XZR vddz 0 vx vct zoutr ibzr_d 0 frolt_zcd
XRS vddr 0 irefr outr 0 onr 0 ibzr 0 vcmb frolt_ramp_source

* conversions after a release from power-down at 20 ns
* Frames of 20 ticks start at 20 ns, so that the first RAMP_EN rises 77.5 ns after the release, as in the
* stage. STOP falls during RST and rises at a chosen time after RAMP_EN. The first and the last conversion
* stop at the same time, for the wake-up error, and the second and third stop low and high in the range.
VDDF vddf 0 {vdd}
VPDS pds 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VRSTS rsts 0 PULSE(0 {vdd} {20n+31*tick} 100p 100p {tick-100p} {20*tick})
VENS ens 0 PULSE(0 {vdd} {20n+32*tick} 100p 100p {7*tick-100p} {20*tick})
.param t1={20n+32*tick} tw=6.2n tl=3.2n th=9.4n
VSTOPS stops 0 PWL(0 {vdd}
+ {t1-1.5n} {vdd} {t1-1.4n} 0 {t1+tw} 0 {t1+tw+0.1n} {vdd}
+ {t1+50n-1.5n} {vdd} {t1+50n-1.4n} 0 {t1+50n+tl} 0 {t1+50n+tl+0.1n} {vdd}
+ {t1+100n-1.5n} {vdd} {t1+100n-1.4n} 0 {t1+100n+th} 0 {t1+100n+th+0.1n} {vdd}
+ {t1+150n-1.5n} {vdd} {t1+150n-1.4n} 0 {t1+150n+tw} 0 {t1+150n+tw+0.1n} {vdd})
XDRP vddb pds pdf bench_driver
XDRR vddb rsts rstf bench_driver
XDRE vddb ens enf bench_driver
XDRS vddb stops stopf bench_driver
XIF vddb ireff bench_iref
VIBZF ibzf ibzf_d 0
XZF vddz 0 vx vct zoutf ibzf_d pdf frolt_zcd
XLOAD outf 0 sky130_fd_pr__cap_mim_m3_1 w=16.37 l=16.37
XRST vddb 0 outf rstf pdf frolt_reset_switch
XRF vddf 0 ireff outf enf rstf stopf ibzf pdf vcmb frolt_ramp_source

* power-down: held throughout
VDDP vddp 0 {vdd}
VPDP pdp 0 {vdd}
XIP vddb irefp_s bench_iref
VIREFP irefp irefp_s 0
VIBZP ibzp ibzp_d 0
XZP vddz 0 vx vct zoutp ibzp_d pdp frolt_zcd
VCMP vcmp 0 0.75
XRP vddp 0 irefp 0 0 0 0 ibzp pdp vcmp frolt_ramp_source

.control
set num_threads=1

* output resistance over the range, from 100 mV chords
dc VOUTR 0.2 1.3 0.01
let iout = i(VOUTR)
let vout = v(outr)
meas dc steerlevel find v(xrs.steer) at=0.75
meas dc half find v(half) at=0.75
meas dc i03 find iout when vout=0.3
meas dc i075 find iout when vout=0.75
meas dc i12 find iout when vout=1.2
let ramp_ua = i075*1e6
let ro_low = 0.45/(i03-i075)/1e6
let ro_high = 0.45/(i075-i12)/1e6
let ro_min = 1e9
let v = 0.3
while v < 1.15
  meas dc ia find iout when vout=$&v
  let vb = v + 0.1
  meas dc ib find iout when vout=$&vb
  let r = 0.1/(ia-ib)/1e6
  if r < ro_min
    let ro_min = r
  end
  let v = v + 0.05
end
if steerlevel > half
  echo "output_resistance_mohm = $&ro_min"
  echo "ro_low_mohm = $&ro_low"
  echo "ro_high_mohm = $&ro_high"
  echo "ramp_current_ua = $&ramp_ua"
else
  echo "error: the output-resistance instance is not steered to its output"
end

* output capacitance at the ends of the residue range
alter VOUTR dc=0.35
ac lin 1 10e6 10e6
let cl = -imag(i(VOUTR))/(2*pi*10e6)
set cl_v = $&cl
alter VOUTR dc=1.15
ac lin 1 10e6 10e6
let ch = -imag(i(VOUTR))/(2*pi*10e6)
let ch_ff = ch*1e15
let cl_ff = $cl_v*1e15
let dc_ff = ch_ff - cl_ff
echo "output_capacitance_ff = $&cl_ff"
echo "output_capacitance_change_ff = $&dc_ff"

* conversions, wake-up and power-down in one run
save half outf stopf enf xrf.steerb xrf.vbc xrf.bp xrf.nb xrf.nco xrf.gco i(VDDF) i(VIBZF) i(VDDP) i(VIREFP) i(VIBZP) i(VCMP)
tran 20p 300n
meas tran ts0 when v(stopf)=v(half) rise=1
meas tran tb0 when v(xrf.steerb)=v(half) rise=1 from=$&ts0
meas tran ts1 when v(stopf)=v(half) rise=2
meas tran tb1 when v(xrf.steerb)=v(half) rise=1 from=$&ts1
meas tran ts2 when v(stopf)=v(half) rise=3
meas tran tb2 when v(xrf.steerb)=v(half) rise=1 from=$&ts2
meas tran ts3 when v(stopf)=v(half) rise=4
meas tran tb3 when v(xrf.steerb)=v(half) rise=1 from=$&ts3
meas tran te0 when v(enf)=v(half) fall=1
meas tran te1 when v(enf)=v(half) fall=2
meas tran te2 when v(enf)=v(half) fall=3
meas tran te3 when v(enf)=v(half) fall=4
meas tran vs1 find v(outf) at=$&ts1
meas tran ve1 find v(outf) at=$&te1
meas tran vs2 find v(outf) at=$&ts2
meas tran ve2 find v(outf) at=$&te2
meas tran ve0 find v(outf) at=$&te0
meas tran ve3 find v(outf) at=$&te3
let stop_delay = (tb0 - ts0 + tb1 - ts1 + tb2 - ts2 + tb3 - ts3)/4*1e9
let after_low = (ve1 - vs1)*1e3
let after_high = (ve2 - vs2)*1e3
let after_spread = after_high - after_low
echo "stop_delay_ns = $&stop_delay"
echo "residue_low_v = $&ve1"
echo "residue_high_v = $&ve2"
echo "after_stop_low_mv = $&after_low"
echo "after_stop_high_mv = $&after_high"
echo "after_stop_spread_mv = $&after_spread"
meas tran iddf avg i(VDDF) from=200n to=250n
let supply_ua = -iddf*1e6
echo "supply_current_ua = $&supply_ua"

* wake-up: the first conversion against the last, and the biases just before the first RST
meas tran tr0 when v(enf)=v(half) rise=1
meas tran tr3 when v(enf)=v(half) rise=4
let ta0 = tr0 + 1.5e-9
let tz0 = tr0 + 5.5e-9
let ta3 = tr3 + 1.5e-9
let tz3 = tr3 + 5.5e-9
meas tran va0 find v(outf) at=$&ta0
meas tran vz0 find v(outf) at=$&tz0
meas tran va3 find v(outf) at=$&ta3
meas tran vz3 find v(outf) at=$&tz3
meas tran vs0 find v(outf) at=$&ts0
meas tran vs3 find v(outf) at=$&ts3
let wake_ramp = abs((vz0 - va0)/(vz3 - va3) - 1)*100
let wake_after = abs((ve0 - vs0) - (ve3 - vs3))*1e3
echo "wake_ramp_error_pct = $&wake_ramp"
echo "wake_after_stop_error_mv = $&wake_after"
meas tran vc0 find v(xrf.vbc) at=94.9n
meas tran vc3 find v(xrf.vbc) at=244.9n
let wake_cascode = abs(vc0 - vc3)*1e3
echo "wake_cascode_error_mv = $&wake_cascode"
meas tran z0 find i(VIBZF) at=95n
meas tran z3 find i(VIBZF) at=245n
let wake_ibz = abs(z0/z3 - 1)*100
echo "wake_ibz_error_pct = $&wake_ibz"

* power-down current into VDD, IREF, IBZ and VCM
meas tran ipd avg i(VDDP) from=250n to=300n
meas tran ipr avg i(VIREFP) from=250n to=300n
meas tran ipz avg i(VIBZP) from=250n to=300n
meas tran ipc avg i(VCMP) from=250n to=300n
let pd_na = (abs(ipd) + abs(ipr) + abs(ipz) + abs(ipc))*1e9
echo "powerdown_current_na = $&pd_na"
.endc
.end
