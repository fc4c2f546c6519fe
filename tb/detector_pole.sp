Frolt detector first-stage gain and pole at the trip point
* The first stage's gain a1 and its pole give a1 times the first-stage load as gm1 / (2 pi f_pole);
* gm1 of the input pair comes from tb/detector_gm.sp on the schematic, since extraction renames the devices.
.include $ROOT/tb/frolt_detector_op.spice

.control
set num_threads=1
dc VIN 0.6 0.8 0.0002
meas dc trip when v(stop)=v(half)
alter VIN dc=$&trip
ac dec 50 1e5 1e11
let gain_db = vdb(xzcd.o1b, xzcd.o1a)
let a1 = mag(v(xzcd.o1b) - v(xzcd.o1a))[0]
let edge_db = gain_db[0] - 3
meas ac pole when gain_db=$&edge_db fall=1
let first_stage_pole_mhz = pole/1e6
print a1 first_stage_pole_mhz
.endc
.end
