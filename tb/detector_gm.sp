Frolt detector input-pair transconductance at the trip point, on the schematic
.include $ROOT/tb/frolt_detector_op.spice

.control
set num_threads=1
dc VIN 0.6 0.8 0.0002
meas dc trip when v(stop)=v(half)
alter VIN dc=$&trip
op
let gm1_us = 1e6*@m.xzcd.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let id1_ua = 1e6*@m.xzcd.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
print gm1_us id1_ua
.endc
.end
