Frolt input-referred noise estimate
.include $ROOT/tb/frolt_noise_testbench.spice

* held output and ramp enable
VHOLD vout 0 DC 0.75 AC 1 PWL(0 0.75 1n 0.55 5n 0.55 11n 1.15)
VEN2 en2 0 PWL(0 0 3n 0 3.1n {vdd})

.control
set num_threads=1

* trip point of the detector
dc VXB 0.5 0.9 0.0005
meas dc trip when v(stop)=v(half)
let gain1 = deriv(v(xzcd.o1b) - v(xzcd.o1a))
meas dc a1 find gain1 at=$&trip
set trip_v = $&trip
set a1_v = $&a1
alter VXB dc=$trip_v

* output capacitance, feedback factor and sampling capacitance at 10 MHz
alter VXB ac=0
ac lin 1 10e6 10e6
let co = abs(i(VHOLD))/(2*pi*10e6)
let beta = abs(v(vx))
let cs = abs(i(VCM1))/(2*pi*10e6)
set co_v = $&co
set beta_v = $&beta
set cs_v = $&cs

* ramp current
op
let i0 = -i(VHOLD)
set i0_v = $&i0

* detector noise at its first-stage output
alter VHOLD ac=0
alter VCM1 ac=0
alter VXB ac=1
noise v(xzcd.o1b, xzcd.o1a) VXB dec 40 1e3 1e11
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_detector.dat onoise_spectrum

* ramp source, mirror and sink noise as output current
noise v(sense) VXB dec 40 1e3 1e11
setplot noise3
wrdata noise_ramp.dat onoise_spectrum

* detector and stop-logic delay on a ramp through the trip point
tran 5p 12n
meas tran tcross when v(vx)=$trip_v rise=1 from=5n
meas tran tstop when v(xlogic.steerb)=v(half) rise=1 from=5n
let td = tstop - tcross
set td_v = $&td

echo "a1 $a1_v" > noise_params.dat
echo "beta $beta_v" >> noise_params.dat
echo "co $co_v" >> noise_params.dat
echo "cs $cs_v" >> noise_params.dat
echo "i0 $i0_v" >> noise_params.dat
echo "td $td_v" >> noise_params.dat
echo "trip $trip_v" >> noise_params.dat
.endc
.end
