Frolt power-down current
.param tick=2.5n iref_bench=20u vct_pin={vct_20msps}
.include $ROOT/tb/frolt_testbench.spice

* power-down held
VPD pd 0 {vdd}

* input
VIN vin_source 0 0.75
RIN vin_source vin 200

.control
set num_threads=1
save i(VDD) i(VMIREF) i(VREFP) i(VREFN) i(VCM) i(VCT)
tran 200p 1000n
let i_vdd = -i(VDD)
let i_iref = i(VMIREF)
let i_vrefp = -i(VREFP)
let i_vrefn = -i(VREFN)
let i_vcm = -i(VCM)
let i_vct = -i(VCT)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat i_vdd i_iref i_vrefp i_vrefn i_vcm i_vct
.endc
.end
