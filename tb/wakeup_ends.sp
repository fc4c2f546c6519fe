Frolt wake-up from a full power-down at the ends of the input range
.param tick=2.5n iref_bench=20u vct_pin={vct_20msps} vin_wake=0.36
.include $ROOT/tb/frolt_testbench.spice

* one release from an operating point taken in power-down, over six residues
* The sequencer's outputs are all low in the operating point, which would leave the stage powered
* up, so PD_BIAS and its driver are held at their power-down levels there.
VPD pd 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
.ic v(pd_bias)={vdd} v(xseq.xd9.mid)=0

VIN vin_source 0 {vin_wake}
RIN vin_source vin 200

* 10 ps steps: 50 ps moved the first residue by up to 0.2 mV
.control
set num_threads=1
save vin phi1e phi2e d1 d0 ramp_en xdut.xramp.run load_b1 load_b2 load_vx latch2 load_d1 load_d0 pd
tran 10p 460n
let run = v(xdut.xramp.run)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vin phi1e phi2e d1 d0 ramp_en run load_b1 load_b2 load_vx latch2 load_d1 load_d0 pd
.endc
.end
