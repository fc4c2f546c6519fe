Frolt detector input-pair transconductance at the trip point, on the schematic
.include $ROOT/tb/frolt_trim.spice

* supplies, threshold and bias current into the detector's diode
VDDZ vddz 0 {vdd}
VHALF half 0 {vdd/2}
VCT vct 0 {vct_20msps}
IBZ ibz 0 20u
VPD pd 0 0

* input at the trip point
VIN vx 0 DC {vct_20msps}
XZCD vddz 0 vx vct stop ibz pd frolt_zcd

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
