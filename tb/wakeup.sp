Frolt wake-up from power-down
.param tick=2.5n iref_bench=20u vct_pin={vct_20msps}
.include $ROOT/tb/frolt_testbench.spice

* power-down released three times, once for each input
* The operating point is taken in power-down. Each release lasts 360 ns, which takes six residues,
* and each later power-down 150 ns, over ten time constants of the slowest node that it moves (a tap).
VPD pd 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 460n 0 460.1n {vdd}
+ 610n {vdd} 610.1n 0 970n 0 970.1n {vdd} 1120n {vdd} 1120.1n 0)

* hold PD_BIAS and its driver at their power-down levels in the operating point
* The sequencer's outputs are all low there, which would leave the stage powered up.
.ic v(pd_bias)={vdd} v(xseq.xd9.mid)=0

* inputs just above each sub-ADC threshold, as in the wake-up failures of the first cut, then near the
* top, each changed in power-down
VIN vin_source 0 PWL(0 0.665 500n 0.665 501n 0.895 1010n 0.895 1011n 1.10)
RIN vin_source vin 200

.control
set num_threads=1
save vin phi1e phi2e d1 d0 ramp_en xdut.xramp.run load_b1 load_b2 load_vx latch2 load_d1 load_d0 pd
tran 50p 1480n
let run = v(xdut.xramp.run)
set wr_singlescale
set wr_vecnames
wrdata stage.dat vin phi1e phi2e d1 d0 ramp_en run load_b1 load_b2 load_vx latch2 load_d1 load_d0 pd
.endc
.end
