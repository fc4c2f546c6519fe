Frolt power at 20 MS/s, residues near the top
.param tick=2.5n iref_bench=20u vct_pin={vct_20msps}
.include $ROOT/tb/frolt_testbench.spice

* power-down off
VPD pd 0 0

* input: residues near the top of the range in every conversion, all three codes
.param f=33.5 e=0.5n
VIN vin_source 0 PWL(0 0.75
+ {(f+0)*tick} 0.75 {(f+0)*tick+e} 1.12
+ {(f+20)*tick} 1.12 {(f+20)*tick+e} 0.82
+ {(f+40)*tick} 0.82 {(f+40)*tick+e} 0.62
+ {(f+60)*tick} 0.62 {(f+60)*tick+e} 1.13
+ {(f+80)*tick} 1.13 {(f+80)*tick+e} 0.82
+ {(f+100)*tick} 0.82 {(f+100)*tick+e} 0.62
+ {(f+120)*tick} 0.62 {(f+120)*tick+e} 1.12
+ {(f+140)*tick} 1.12 {(f+140)*tick+e} 0.82
+ {(f+160)*tick} 0.82 {(f+160)*tick+e} 0.62)
RIN vin_source vin 200

.control
set num_threads=1
save vdd vrefp vrefn vcm vct phi1e i(VDD) i(VREFP) i(VREFN) i(VCM) i(VCT)
tran 50p 560n
let p = -(v(vdd)*i(VDD) + v(vrefp)*i(VREFP) + v(vrefn)*i(VREFN) + v(vcm)*i(VCM) + v(vct)*i(VCT))
set wr_singlescale
set wr_vecnames
wrdata power.dat p phi1e
.endc
.end
