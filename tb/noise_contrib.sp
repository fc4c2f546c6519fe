Frolt detector noise by device
.include $ROOT/tb/frolt_noise_testbench.spice

* held output and ramp enable
VHOLD vout 0 DC 0.75 AC 1 PWL(0 0.75 1n 0.55 5n 0.55 11n 1.15)
VEN2 en2 0 PWL(0 0 3n 0 3.1n {vdd})

.control
set num_threads=1
dc VXB 0.5 0.9 0.0005
meas dc trip when v(stop)=v(half)
let gain1 = deriv(v(xzcd.o1b) - v(xzcd.o1a))
meas dc a1 find gain1 at=$&trip
set trip_v = $&trip
alter VXB dc=$trip_v
alter VHOLD ac=0
alter VCM1 ac=0
alter VXB ac=1
* detector noise at its first-stage output, with each device's part
noise v(xzcd.o1b, xzcd.o1a) VXB dec 20 1e3 1e11 1
setplot noise2
print all
.endc
.end
