Sampling network switch resistance

* cells
.include $ROOT/cells/frolt_sampling_network.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* references
VCMS VCM 0 0.75
VRPS VREFP 0 1.15
VRNS VREFN 0 0.35

* phases, off for 27.5 ns and on for 22.5 ns in each 50 ns period
* The boot capacitors hold their charge only across one phase, so every level is measured in a phase of
* its own after a full recharge, 20 ns after the switches close, where phi1e would sample.
VCLK PHI 0 PULSE(0 {vdd} 27.5n 100p 100p 22.4n 50n)

* steady windows for the oxide check, late in each open and each closed phase
VWO WINDOW WINDOWC PULSE(0 1 20n 10p 10p 7n 50n)
VWC WINDOWC 0 PULSE(0 1 36n 10p 10p 11.5n 50n)

* levels 0.35 V to 1.15 V in 50 mV steps, one a period
VS VSWEEP 0 PWL(
+ 0n 0.350 55n 0.350 56n 0.400 105n 0.400 106n 0.450 155n 0.450
+ 156n 0.500 205n 0.500 206n 0.550 255n 0.550 256n 0.600 305n 0.600
+ 306n 0.650 355n 0.650 356n 0.700 405n 0.700 406n 0.750 455n 0.750
+ 456n 0.800 505n 0.800 506n 0.850 555n 0.850 556n 0.900 605n 0.900
+ 606n 0.950 655n 0.950 656n 1.000 705n 1.000 706n 1.050 755n 1.050
+ 756n 1.100 805n 1.100 806n 1.150 )

* input switch and top-plate gate, phi1 closed
VIB1 B1I VSWEEP 1m
XIN VDD VSS VSWEEP VXI B1I VSWEEP VOUTI VCM VREFP VREFN PHI PHI 0 0 0 0 frolt_sampling_network
VXI VXI VCM 1m
VOI VOUTI 0 0.75

* feedback switch, phi2 closed
VFB2 B2F VSWEEP 1m
XFB VDD VSS VINF VXF B1F B2F VSWEEP VCM VREFP VREFN 0 0 PHI 0 0 VDD frolt_sampling_network
VINF VINF 0 0.75
VXF VXF 0 0.75

* DAC paths, each with its own reference wire
RWN VREFN VREFNW 20   $ wire estimate
RWZ VCM VCMW 20       $ wire estimate
RWP VREFP VREFPW 20   $ wire estimate
VDNB B1N VREFN 1m
XDN VDD VSS VIND VXD B1N B2D VOUTD VCM VREFP VREFNW 0 0 PHI 0 0 PHI frolt_sampling_network
VDZB B1Z VCM 1m
XDZ VDD VSS VIND VXD B1Z B2D VOUTD VCMW VREFP VREFN 0 0 PHI 0 PHI 0 frolt_sampling_network
VDPB B1P VREFP 1m
XDP VDD VSS VIND VXD B1P B2D VOUTD VCM VREFPW VREFN 0 0 PHI PHI 0 0 frolt_sampling_network
VIND VIND 0 0.75
VXD VXD 0 0.75
VB2D B2D 0 0.75
VOD VOUTD 0 0.75

* capacitance, input side in phi1 and output side in phi2
* Each level steps up by 20 mV and back while the switches are closed, and the charge drawn over the two
* steps gives the capacitance, boot circuit included. Taking the down step from the up step cancels the
* slow currents that are not capacitance: leakage of the open switches when hot, and the boot cascode's
* subthreshold settling, which draws a few nA through the bottom plate.
VCI CIN 0 PWL(
+ 0n 0.340 37.5n 0.340 38n 0.360 43n 0.360 43.5n 0.340 55n 0.340
+ 56n 0.390 87.5n 0.390 88n 0.410 93n 0.410 93.5n 0.390 105n 0.390
+ 106n 0.440 137.5n 0.440 138n 0.460 143n 0.460 143.5n 0.440 155n 0.440
+ 156n 0.490 187.5n 0.490 188n 0.510 193n 0.510 193.5n 0.490 205n 0.490
+ 206n 0.540 237.5n 0.540 238n 0.560 243n 0.560 243.5n 0.540 255n 0.540
+ 256n 0.590 287.5n 0.590 288n 0.610 293n 0.610 293.5n 0.590 305n 0.590
+ 306n 0.640 337.5n 0.640 338n 0.660 343n 0.660 343.5n 0.640 355n 0.640
+ 356n 0.690 387.5n 0.690 388n 0.710 393n 0.710 393.5n 0.690 405n 0.690
+ 406n 0.740 437.5n 0.740 438n 0.760 443n 0.760 443.5n 0.740 455n 0.740
+ 456n 0.790 487.5n 0.790 488n 0.810 493n 0.810 493.5n 0.790 505n 0.790
+ 506n 0.840 537.5n 0.840 538n 0.860 543n 0.860 543.5n 0.840 555n 0.840
+ 556n 0.890 587.5n 0.890 588n 0.910 593n 0.910 593.5n 0.890 605n 0.890
+ 606n 0.940 637.5n 0.940 638n 0.960 643n 0.960 643.5n 0.940 655n 0.940
+ 656n 0.990 687.5n 0.990 688n 1.010 693n 1.010 693.5n 0.990 705n 0.990
+ 706n 1.040 737.5n 1.040 738n 1.060 743n 1.060 743.5n 1.040 755n 1.040
+ 756n 1.090 787.5n 1.090 788n 1.110 793n 1.110 793.5n 1.090 805n 1.090
+ 806n 1.140 837.5n 1.140 838n 1.160 843n 1.160 843.5n 1.140 )
XCI VDD VSS CIN VXC CIN CIN VOUTC VCM VREFP VREFN PHI PHI 0 0 0 0 frolt_sampling_network
XCO VDD VSS VINC VXC B1C COUT COUT VCM VREFP VREFN 0 0 PHI 0 0 VDD frolt_sampling_network
VCO COUT CIN 0
VXC VXC 0 0.75
VOC VOUTC 0 0.75
VINC VINC 0 0.75
VB1C B1C 0 0.75

* charge meters, 1 V per fC
FQI 0 QIN VCI 1
CQI QIN 0 1f
RQI QIN 0 1t
FQO 0 QOUT VCO 1
CQO QOUT 0 1f
RQO QOUT 0 1t

* tracking, a 0.8 V step into 200 fF on each bottom plate at every phi1
VTR VINT 0 PWL(
+ 0n 1.150 55n 1.150 56n 0.350 105n 0.350 106n 1.150 155n 1.150
+ 156n 0.350 205n 0.350 206n 1.150 255n 1.150 256n 0.350 305n 0.350
+ 306n 1.150 355n 1.150 356n 0.350 405n 0.350 406n 1.150 455n 1.150
+ 456n 0.350 505n 0.350 506n 1.150 555n 1.150 556n 0.350 605n 0.350
+ 606n 1.150 655n 1.150 656n 0.350 705n 0.350 706n 1.150 755n 1.150
+ 756n 0.350 805n 0.350 806n 1.150 )
XTR VDD VSS VINT VCM B1T B2T VOUTT VCM VREFP VREFN PHI PHI 0 0 0 0 frolt_sampling_network
CB1T B1T 0 200f
CB2T B2T 0 200f
VOT VOUTT 0 0.75

* turn-off step on VOUT, held only by its own capacitance once the switches open
* This stage's feedback switch and a loading stage's input switches share VOUT; a reset and a 10 ns ramp
* in one phi2 bring it near 1 V, and the step is read from just before phi2 falls to 1 ns after.
VPE PHIE 0 PULSE(0 {vdd} 27.5n 100p 100p 19.9n 50n)
XKA VDD VSS VCM VXK B1K B2K VOK VCM VREFP VREFN 0 0 PHI 0 PHI 0 frolt_sampling_network
C1K VXK B1K 200f
C2K VXK B2K 200f
CXK VXK 0 25f
XKB VDD VSS VOK VXL B1L B2L VCM VCM VREFP VREFN PHI PHIE 0 0 0 0 frolt_sampling_network
C1L VXL B1L 200f
C2L VXL B2L 200f
CXL VXL 0 25f
COK VOK 0 30f   $ ramp and reset drains, comparator inputs, wiring
IRK 0 VOK PWL(0 0 430n 0 430.05n 55u 440n 55u 440.05n 0)
XRK VOK RESET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRK RESET 0 PWL(0 0 427.5n 0 427.6n {vdd} 429.9n {vdd} 430n 0)

.control
set num_threads=1
save v(VDD) i(VIB1) i(VXI) i(VFB2) i(VDNB) i(VDZB) i(VDPB) v(QIN) v(QOUT) v(VSWEEP) v(CIN) v(WINDOW) v(VINT) v(B1T) v(B2T) v(B1I) v(PHI) v(VOK)
save v(xin.gate_in) v(xin.top_in) v(xin.bottom_in) v(xin.pass_in) v(xin.mid_in) v(xin.phi1b) v(xin.phi1l) v(xin.phi1down)
save v(xdz.gate_cm) v(xdz.top_cm) v(xdz.bottom_cm) v(xdz.pass_cm) v(xdz.mid_cm) v(xdz.selzb) v(xdz.selzl) v(xdz.selzdown) v(B1Z)
save v(xfb.gate_fb) v(xfb.top_fb) v(xfb.bottom_fb) v(xfb.pass_fb) v(xfb.mid_fb) v(xfb.phi2b) v(xfb.phi2l) v(xfb.phi2down) v(B2F)

* phased sweep
echo "stepping 17 levels from 0.35 V to 1.15 V, one phase each"
tran 100p 850n
linearize
let grid = 100p
let levels = 17
let rin = vector(levels)
let rfb = vector(levels)
let input_cap = vector(levels)
let output_cap = vector(levels)
let input_drive = vector(levels)
let feedback_drive = vector(levels)
let input_boot = vector(levels - 1)
let feedback_boot = vector(levels - 1)
let qin = v(QOUT) - v(QIN)
let qout = -v(QOUT)

* sample each phase
let k = 0
while k < levels
  let closed = floor((50n*k + 47.5n)/grid)
  let rin[k] = -1m/i(VIB1)[closed]
  let rfb[k] = -1m/i(VFB2)[closed]
  let before = floor((50n*k + 36.5n)/grid)
  let middle = floor((50n*k + 42n)/grid)
  let input_cap[k] = (2*qin[middle] - qin[before] - qin[closed])/40m
  let output_cap[k] = (2*qout[middle] - qout[before] - qout[closed])/40m
  let input_drive[k] = v(xin.gate_in)[closed] - v(VSWEEP)[closed]
  let feedback_drive[k] = v(xfb.gate_fb)[closed] - v(VSWEEP)[closed]
  if k > 0
    let charged = floor((50n*k + 27.4n)/grid)
    let input_boot[k-1] = v(xin.top_in)[charged] - v(xin.bottom_in)[charged]
    let feedback_boot[k-1] = v(xfb.top_fb)[charged] - v(xfb.bottom_fb)[charged]
  end
  let k = k + 1
end

* resistance
let ratio = rfb/rin
let input_gate_ohm_min = vecmin(rin)
let input_gate_ohm_max = vecmax(rin)
let feedback_gate_ohm_min = vecmin(rfb)
let feedback_gate_ohm_max = vecmax(rfb)
let feedback_to_input_ratio_min = vecmin(ratio)
let feedback_to_input_ratio_max = vecmax(ratio)
let feedback_to_input_ratio_0v35 = ratio[0]
let feedback_to_input_ratio_0v75 = ratio[8]
let feedback_to_input_ratio_1v15 = ratio[16]
let top_plate_gate_ohm = -1m/i(VXI)[floor(447.5n/grid)]
let input_gate_ohm_0v35 = rin[0]
let input_gate_ohm_0v75 = rin[8]
let input_gate_ohm_1v15 = rin[16]
let feedback_gate_ohm_0v35 = rfb[0]
let feedback_gate_ohm_0v75 = rfb[8]
let feedback_gate_ohm_1v15 = rfb[16]
print input_gate_ohm_min input_gate_ohm_max feedback_gate_ohm_min feedback_gate_ohm_max
print feedback_to_input_ratio_min feedback_to_input_ratio_max
print feedback_to_input_ratio_0v35 feedback_to_input_ratio_0v75 feedback_to_input_ratio_1v15 top_plate_gate_ohm
print input_gate_ohm_0v35 input_gate_ohm_0v75 input_gate_ohm_1v15
print feedback_gate_ohm_0v35 feedback_gate_ohm_0v75 feedback_gate_ohm_1v15

* DAC paths
let sample = floor(447.5n/grid)
let dac_path_ohm_n = -1m/i(VDNB)[sample]
let dac_path_ohm_z = -1m/i(VDZB)[sample]
let dac_path_ohm_p = -1m/i(VDPB)[sample]
let dac_path_spread_ohm = max(max(dac_path_ohm_n, dac_path_ohm_z), dac_path_ohm_p) - min(min(dac_path_ohm_n, dac_path_ohm_z), dac_path_ohm_p)
print dac_path_ohm_n dac_path_ohm_z dac_path_ohm_p dac_path_spread_ohm

* capacitance against level
let input_side_cap_ff_0v35 = input_cap[0]
let input_side_cap_ff_1v15 = input_cap[16]
let output_side_cap_ff_0v35 = output_cap[0]
let output_side_cap_ff_1v15 = output_cap[16]
let input_side_cap_change_ff = input_cap[16] - input_cap[0]
let output_side_cap_change_ff = output_cap[16] - output_cap[0]
let vout_cap = input_cap + output_cap
let vout_cap_change_ff = vout_cap[16] - vout_cap[0]
let vout_cap_span_ff = vecmax(vout_cap) - vecmin(vout_cap)
print input_side_cap_ff_0v35 input_side_cap_ff_1v15 output_side_cap_ff_0v35 output_side_cap_ff_1v15
print input_side_cap_change_ff output_side_cap_change_ff vout_cap_change_ff vout_cap_span_ff

* boot circuits
let input_gate_drive_v_min = vecmin(input_drive)
let input_gate_drive_v_max = vecmax(input_drive)
let feedback_gate_drive_v_min = vecmin(feedback_drive)
let feedback_gate_drive_v_max = vecmax(feedback_drive)
let boot_recharge_shortfall_mv = 1000*(v(VDD)[0] - min(vecmin(input_boot), vecmin(feedback_boot)))
print input_gate_drive_v_min input_gate_drive_v_max feedback_gate_drive_v_min feedback_gate_drive_v_max
print boot_recharge_shortfall_mv

* tracking to half an LSB of 9 bits over 0.8 V, from the phi1 edge
let since = time - 50n*floor(time/50n) - 27.5n
let track = max(abs(v(B1T) - v(VINT)), abs(v(B2T) - v(VINT)))
let late = (track gt 0.78m)*(since gt 0)*(since lt 20n)*since
let track_settle_ns = 1e9*vecmax(late)
print track_settle_ns

* turn-off step on VOUT
let before_fall = floor(449.9n/grid)
let after_fall = floor(451n/grid)
let vout_before_turn_off_v = v(VOK)[before_fall]
let vout_turn_off_step_mv = 1000*(v(VOK)[after_fall] - v(VOK)[before_fall])
print vout_before_turn_off_v vout_turn_off_step_mv

* oxide, gate to source and drain in the steady windows
let gi = v(xin.gate_in)
let ti = v(xin.top_in)
let bi = v(xin.bottom_in)
let pi = v(xin.pass_in)
let mi = v(xin.mid_in)
let vi = v(VSWEEP)
let vb = v(B1I)
let input_oxide = max(abs(gi - vi), abs(gi - vb))
let input_oxide = max(input_oxide, max(abs(gi - ti), abs(gi - v(VDD))))
let input_oxide = max(input_oxide, max(abs(pi - gi), abs(pi - ti)))
let input_oxide = max(input_oxide, max(abs(v(VDD) - gi), abs(v(VDD) - mi)))
let input_oxide = max(input_oxide, max(abs(gi - bi), abs(v(xin.phi1down) - bi)))
let input_oxide = max(input_oxide, max(abs(v(xin.phi1l) - pi), abs(v(xin.phi1l) - bi)))
let input_oxide = max(input_oxide, max(abs(v(xin.phi1l) - v(VDD)), abs(v(xin.phi1b) - mi)))
let gf = v(xfb.gate_fb)
let tf = v(xfb.top_fb)
let bf = v(xfb.bottom_fb)
let pf = v(xfb.pass_fb)
let mf = v(xfb.mid_fb)
let vf = v(B2F)
let feedback_oxide = max(abs(gf - vi), abs(gf - vf))
let feedback_oxide = max(feedback_oxide, max(abs(gf - tf), abs(gf - v(VDD))))
let feedback_oxide = max(feedback_oxide, max(abs(pf - gf), abs(pf - tf)))
let feedback_oxide = max(feedback_oxide, max(abs(v(VDD) - gf), abs(v(VDD) - mf)))
let feedback_oxide = max(feedback_oxide, max(abs(gf - bf), abs(v(xfb.phi2down) - bf)))
let feedback_oxide = max(feedback_oxide, max(abs(v(xfb.phi2l) - pf), abs(v(xfb.phi2l) - bf)))
let feedback_oxide = max(feedback_oxide, max(abs(v(xfb.phi2l) - v(VDD)), abs(v(xfb.phi2b) - mf)))
let gz = v(xdz.gate_cm)
let tz = v(xdz.top_cm)
let bz = v(xdz.bottom_cm)
let pz = v(xdz.pass_cm)
let mz = v(xdz.mid_cm)
let vz = v(B1Z)
let vcm_oxide = max(abs(gz - 0.75), abs(gz - vz))
let vcm_oxide = max(vcm_oxide, max(abs(gz - tz), abs(gz - v(VDD))))
let vcm_oxide = max(vcm_oxide, max(abs(pz - gz), abs(pz - tz)))
let vcm_oxide = max(vcm_oxide, max(abs(v(VDD) - gz), abs(v(VDD) - mz)))
let vcm_oxide = max(vcm_oxide, max(abs(gz - bz), abs(v(xdz.selzdown) - bz)))
let vcm_oxide = max(vcm_oxide, max(abs(v(xdz.selzl) - pz), abs(v(xdz.selzl) - bz)))
let vcm_oxide = max(vcm_oxide, max(abs(v(xdz.selzl) - v(VDD)), abs(v(xdz.selzb) - mz)))
let boot_oxide_v_max = vecmax(max(max(input_oxide, feedback_oxide), vcm_oxide)*v(WINDOW))
print boot_oxide_v_max
.endc
.end
