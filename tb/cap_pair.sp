Frolt capacitor pair charge ratio
.include $ROOT/cells/frolt_zcd.spice

* The pair has no supply; VDD feeds only the detector that loads TOP
VDD vdd 0 {vdd}

* detector bias, 20 uA drawn out of IBZ by a kit NMOS mirror
IBIAS vdd ibias 20u
XBD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBS ibz ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
VPD pd 0 0

* threshold pin near its trimmed value
VCT vct_source 0 0.70
RCT vct_source vct 1k
CCT vct 0 2p

* top plate stepped from VCM by 0.4 V through the top-plate switch's resistance
VTOP top_source 0 PWL(0 0.75 1n 0.75 1.1n 0.35)
RTOP top_source top 500

* bottom plates, each returned to its own reference through its own probe
VREF1 ref1_source 0 0.75
RREF1 ref1_source ref1 50
CREF1 ref1 0 10p
VPROBE1 b1 ref1 0
VREF2 ref2_source 0 0.75
RREF2 ref2_source ref2 50
CREF2 ref2 0 10p
VPROBE2 b2 ref2 0

XDUT top b1 b2 frolt_cap_pair
XZCD vdd 0 top vct stop ibz pd frolt_zcd

* Tight tolerances: the ratio must resolve 0.001 %
.options reltol=1e-6 abstol=1e-15 chgtol=1e-18

.control
set num_threads=1
save top b1 b2 vprobe1#branch vprobe2#branch
tran 2p 25n

* Measure the charge through each probe once everything has settled
meas tran q1 integ i(vprobe1) from=0 to=25n
meas tran q2 integ i(vprobe2) from=0 to=25n
meas tran top_end find v(top) at=25n
meas tran b1_end find v(b1) at=25n
meas tran b2_end find v(b2) at=25n
let settled = abs(top_end - 0.35) lt 1e-5 and abs(b1_end - 0.75) lt 1e-6 and abs(b2_end - 0.75) lt 1e-6
if settled
  let ratio_error = (q1 / q2 - 1) * 100
  let c1 = -q1 / 0.4 * 1e15
  let c2 = -q2 / 0.4 * 1e15
  echo "ratio_error_pct = $&ratio_error"
  echo "c1_ff = $&c1"
  echo "c2_ff = $&c2"
else
  echo "cap_pair: the plates did not settle by 25 ns, so no ratio is printed"
end
.endc
.end
