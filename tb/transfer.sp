Frolt transfer at 20 MS/s
.param tick=2.5n iref_bench=20u vct_pin={vct_20msps}
.include $ROOT/tb/frolt_testbench.spice

* power-down off
VPD pd 0 0

* input: one value per conversion, changed at tick 12 of the frame before
* The first conversion is below range and must clip low; the second settles the stage.
.param f=33.5 e=0.5n
VIN vin_source 0 PWL(0 0.20
+ {(f+0)*tick} 0.20 {(f+0)*tick+e} 0.75
+ {(f+20)*tick} 0.75 {(f+20)*tick+e} 0.37
+ {(f+40)*tick} 0.37 {(f+40)*tick+e} 0.45
+ {(f+60)*tick} 0.45 {(f+60)*tick+e} 0.53
+ {(f+80)*tick} 0.53 {(f+80)*tick+e} 0.61
+ {(f+100)*tick} 0.61 {(f+100)*tick+e} 0.69
+ {(f+120)*tick} 0.69 {(f+120)*tick+e} 0.75
+ {(f+140)*tick} 0.75 {(f+140)*tick+e} 0.81
+ {(f+160)*tick} 0.81 {(f+160)*tick+e} 0.89
+ {(f+180)*tick} 0.89 {(f+180)*tick+e} 0.97
+ {(f+200)*tick} 0.97 {(f+200)*tick+e} 1.05
+ {(f+220)*tick} 1.05 {(f+220)*tick+e} 1.13)
RIN vin_source vin 200

.control
set num_threads=1
save vin phi1e phi2e d1 d0 ramp_en xdut.xramp.run load_b1 load_b2 load_vx latch2 load_d1 load_d0
tran 25p 710n
let run = v(xdut.xramp.run)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vin phi1e phi2e d1 d0 ramp_en run load_b1 load_b2 load_vx latch2 load_d1 load_d0
.endc
.end
