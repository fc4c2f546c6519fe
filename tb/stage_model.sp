Frolt stage model parameters
.include $ROOT/tb/frolt_noise_testbench.spice

* held output: a conversion as the stage's VOUT runs in phi2, reset one tick, then ramped
.param phase_low=0 t_release=0.9n slope=80e6 v_init=0.75 v_flat=0.76
.param t_ramp={t_phi2 + tick + t_release}
VHOLD vout 0 DC 0.75 AC 1 PWL(0 {v_init} {t_phi2} {v_init} {t_phi2 + 0.2n} 0 {t_ramp} 0 {t_ramp + v_flat/slope} {v_flat})
VEN2 en2 0 PWL(0 0 {t_phi2 + tick} 0 {t_phi2 + tick + 0.1n} {vdd})

* stage parts on VOUT and VX that the testbench leaves out: reset switch and wiring estimates
XRSW vdd 0 vout lo lo frolt_reset_switch
CWVOUT vout 0 8f
CWVX vx 0 2f

* capacitor pair alone, each capacitor read at its top plate
XCQ vxq b1q b2q frolt_cap_pair
VB1Q b1q 0 DC 0.75 AC 1
VB2Q b2q 0 DC 0.75 AC 0
VXQ vxq 0 0.75

* reset switch alone, with the next stage's plates as its load
VRSTQ rstq_source 0 PWL(0 0 1n 0 1.1n {vdd} 3.6n {vdd} 3.7n 0)
RRSTQ rstq_source rstq 50
XRSQ vdd 0 outq rstq lo frolt_reset_switch
XCOQ outq 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trip point and first-stage gain
dc VXB 0.66 0.72 0.0005
meas dc trip when v(stop)=v(half)
let gain1 = deriv(v(xzcd.o1b) - v(xzcd.o1a))
meas dc a1 find gain1 at=$&trip
set trip_v = $&trip
set a1_v = $&a1
let vct_dc = v(vct)[0]
set vct_v = $&vct_dc
alter VXB dc=$trip_v

* ramp current against the output
dc VHOLD 0.2 1.3 0.05
let ramp_current = i(VHOLD)
wrdata stage_ramp_current.dat ramp_current
let current_mid = ramp_current[11]
set current_v = $&current_mid

* C1 and C2 of the pair
alter VXB ac=0
alter VCM1 ac=0
alter VHOLD ac=0
ac lin 1 10e6 10e6
let c1 = abs(i(VXQ))/(2*pi*10e6)
set c1_v = $&c1
alter VB1Q ac=0
alter VB2Q ac=1
ac lin 1 10e6 10e6
let c2 = abs(i(VXQ))/(2*pi*10e6)
set c2_v = $&c2

* detector noise at its first-stage output, and the ramp source's output noise
alter VB2Q ac=0
alter VXB ac=1
noise v(xzcd.o1b, xzcd.o1a) VXB dec 10 1e3 1e11
setplot previous
wrdata stage_noise_detector.dat onoise_spectrum
noise v(sense) VXB dec 10 1e3 1e11
setplot previous
wrdata stage_noise_ramp.dat onoise_spectrum

* reset switch opening after RST falls
tran 10p 6n
meas tran rst_fall when v(rstq)=v(half) fall=1
meas tran gate_fall when v(xrsq.gate)=v(half) fall=1
let release = gate_fall - rst_fall
set release_v = $&release

* output capacitance and feedback factor along a ramp of the held output that never crosses
* The phases run as in a conversion, so that the boot switches carry their boosted gates. With
* 0.35 V sampled, VX stays above VCT. The held source takes the ramp source's current less the
* charge that the output draws, so Co = (I(Vo) - I(VHOLD)) / slope.
set ramp_slope = 80e6
alterparam t_release = $release_v
alterparam slope = $ramp_slope
alterparam v_sample = 0.35
alterparam v_init = 0.35
alterparam v_flat = 1.25
reset
alter VXB dc=0.75
save v(vx) v(vout) i(VHOLD)
tran 10p 32n
meas tran ramp_mid find i(VHOLD) when v(vout)=0.75 rise=1
let co_mid = ($current_v - ramp_mid)/$ramp_slope
set co_v = $&co_mid
let slope_mid = $current_v/co_mid
set slope_v = $&slope_mid
let held_current = i(VHOLD)
wrdata stage_ramp v(vout) v(vx) held_current

echo "trip $trip_v" > stage_parameters.dat
echo "a1 $a1_v" >> stage_parameters.dat
echo "vct $vct_v" >> stage_parameters.dat
echo "c1 $c1_v" >> stage_parameters.dat
echo "c2 $c2_v" >> stage_parameters.dat
echo "co $co_v" >> stage_parameters.dat
echo "release $release_v" >> stage_parameters.dat
echo "slope $slope_v" >> stage_parameters.dat

* held conversions from the bottom to the top of the residue range
alterparam slope = $slope_v
foreach target 0.40 0.62 0.85 1.12
  let sampled = ($target + 0.75)/2
  alterparam v_sample = $&sampled
  alterparam v_init = $target
  alterparam v_flat = $target
  reset
  alter VXB dc=0.75
  alter VHOLD2 dc=$target
  save v(vx) v(vct) v(stop) v(xlogic.steerb) i(VHOLD2) v(vout) v(half)
  tran 10p 33n
  let stopped_current = i(VHOLD2)
  wrdata stage_conversion_$target v(vx) v(vct) v(stop) v(xlogic.steerb) stopped_current v(vout)
end
.endc
.end
