Top-plate switch charge injection
.include $ROOT/cells/frolt_sampling_network.spice

* supplies
VDD VDD 0 {vdd}

* references through 50 ohm, decoupled at the pins
VCMS VCMP 0 0.75
RCM VCMP VCM 50
CCM VCM 0 10p
VRPS VREFP 0 1.15
VRNS VREFN 0 0.35
VCTS VCTP 0 0.68
RCT VCTP VCT 1k
CCT VCT 0 2p

* input
VINS VINP 0 0.8
RIN VINP VIN 200

* sampling phases with the sequencer's edges
VP1 P1 0 PWL(0 0 2n 0 2.1n {vdd} 22.5n {vdd} 22.6n 0)
RP1 P1 PHI1 50
VP1E P1E 0 PWL(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0)
RP1E P1E PHI1E 50

* network, capacitors and the detector on VX
XSN VDD 0 VIN VX B1 B2 VOUT VCM VREFP VREFN PHI1 PHI1E 0 0 0 0 frolt_sampling_network
XCP VX B1 B2 frolt_cap_pair
XZCD VDD 0 VX VCT STOP IBZ 0 frolt_zcd
IBIAS VDD IBG 20u
XBD IBG IBG 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS IBZ IBG 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
VOUTS VOUT 0 0.75

.control
set num_threads=1
save v(vx) v(vin) v(b1)
tran 10p 30n

* step on VX and dip on VIN at the fall of phi1e
meas tran vx_before find v(vx) at=19.9n
meas tran vx_after find v(vx) at=22n
meas tran vin_min min v(vin) from=19.9n to=22n
let top_plate_step_mv = 1000*(vx_after - vx_before)
let input_dip_mv = 1000*(vin_min - 0.8)
print top_plate_step_mv input_dip_mv
.endc
.end
