Sub-ADC comparator offset
* supplies
VDD VDD 0 {vdd}

* inputs: the tap through its ladder resistance and capacitor, and the input ramped by 1 mV a
* strobe into about the capacitance that the stage's VOUT keeps when the next stage decides
VREF REFS 0 0.65
RREF REFS INN 12k
CREF INN 0 400f
VRAMP INS 0 PWL(0 0.625 5n 0.625 1005n 0.675)
RIN INS INP 20k
CIN INP 0 230f

* strobe, 20 ns a decision
VCLK CLKS 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK CLKS CLK 200

XCMP VDD 0 INP INN CLK OUTP OUTN frolt_strongarm

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(clk) v(outp) v(outn)
tran 20p 1010n
let half = v(vdd)[0]/2
meas tran first_high when v(outp)=$&half rise=1 from=15n
meas tran vin_trip find v(inp) at=first_high
let offset_mv = 1000*(vin_trip - 0.65)
print offset_mv
.endc
.end
