* Frolt detector at its trip point
.include $ROOT/tb/frolt_trim.spice

* supplies, threshold and bias current into the detector's diode
VDDZ vddz 0 {vdd}
VHALF half 0 {vdd/2}
VCT vct 0 {vct_20msps}
IBZ ibz 0 20u
VPD pd 0 0

* input, moved to the trip point in the run
VIN vx 0 DC {vct_20msps} AC 1
XZCD vddz 0 vx vct stop ibz pd frolt_zcd
