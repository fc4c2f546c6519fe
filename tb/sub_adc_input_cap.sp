Sub-ADC input capacitance against VIN
.include $ROOT/cells/frolt_sub_adc.spice

* supplies and references
VDD VDD 0 {vdd}
VRPS VREFP 0 1.15
VRNS VREFN 0 0.35

* input held in the precharge state, as VOUT sees the next stage's sub-ADC during the ramp
VIN VIN 0 DC 0.35 AC 1
XDUT VDD 0 VIN VREFP VREFN 0 0 0 D1 D0 SELP SELZ SELN frolt_sub_adc

.control
set num_threads=1

* capacitance at 10 MHz from 0.35 V to 1.15 V
let levels = 9
let cin = vector(levels)
let k = 0
while k < levels
  let level = 0.35 + 0.1*k
  alter VIN dc = $&level
  ac lin 1 10e6 10e6
  let cin[k] = 1e15*abs(imag(i(VIN)))/(2*pi*10e6)
  destroy
  let k = k + 1
end
let input_cap_ff_0v35 = cin[0]
let input_cap_ff_1v15 = cin[8]
let input_cap_span_ff = vecmax(cin) - vecmin(cin)
print input_cap_ff_0v35 input_cap_ff_1v15 input_cap_span_ff
.endc
.end
