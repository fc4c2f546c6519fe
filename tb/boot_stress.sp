Frolt bootstrap device stress
.param tick=2.5n iref_bench=20u vct_pin={vct_20msps}
.include $ROOT/tb/frolt_testbench.spice

* power-down off
VPD pd 0 0

* input: a mid-scale conversion for the VCM boot, then the top of the range
.param f=33.5 e=0.5n
VIN vin_source 0 PWL(0 0.75
+ {(f+20)*tick} 0.75 {(f+20)*tick+e} 1.15)
RIN vin_source vin 200

.control
set num_threads=1
save vdd vin vout vcm phi1 phi2 xdut.b1 xdut.b2 xdut.selz
save xdut.xsn.top_in xdut.xsn.bottom_in xdut.xsn.gate_in xdut.xsn.pass_in xdut.xsn.mid_in
save xdut.xsn.phi1b xdut.xsn.phi1l xdut.xsn.phi1down
save xdut.xsn.top_fb xdut.xsn.bottom_fb xdut.xsn.gate_fb xdut.xsn.pass_fb xdut.xsn.mid_fb
save xdut.xsn.phi2b xdut.xsn.phi2l xdut.xsn.phi2down
save xdut.xsn.top_cm xdut.xsn.bottom_cm xdut.xsn.gate_cm xdut.xsn.pass_cm xdut.xsn.mid_cm
save xdut.xsn.selzb xdut.xsn.selzl xdut.xsn.selzdown
tran 10p 260n
set wr_singlescale
set wr_vecnames
wrdata boot.dat vdd vin vout vcm phi1 phi2 xdut.b1 xdut.b2 xdut.selz
+ xdut.xsn.top_in xdut.xsn.bottom_in xdut.xsn.gate_in xdut.xsn.pass_in xdut.xsn.mid_in
+ xdut.xsn.phi1b xdut.xsn.phi1l xdut.xsn.phi1down
+ xdut.xsn.top_fb xdut.xsn.bottom_fb xdut.xsn.gate_fb xdut.xsn.pass_fb xdut.xsn.mid_fb
+ xdut.xsn.phi2b xdut.xsn.phi2l xdut.xsn.phi2down
+ xdut.xsn.top_cm xdut.xsn.bottom_cm xdut.xsn.gate_cm xdut.xsn.pass_cm xdut.xsn.mid_cm
+ xdut.xsn.selzb xdut.xsn.selzl xdut.xsn.selzdown
.endc
.end
