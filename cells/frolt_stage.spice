* Frolt pipeline stage
.subckt frolt_stage VDD VSS VIN VOUT VREFP VREFN VCM VCT IREF PHI1 PHI1E PHI2 LATCH RST RAMP_EN PD D1 D0

* switched-capacitor network
XSN VDD VSS VIN VX B1 B2 VOUT VCM VREFP VREFN PHI1 PHI1E PHI2 SELP SELZ SELN frolt_sampling_network
XCP VX B1 B2 frolt_cap_pair

* sub-ADC and DAC selects
XSA VDD VSS VIN VREFP VREFN LATCH PHI2 PD D1 D0 SELP SELZ SELN frolt_sub_adc

* charge transfer
XRAMP VDD VSS IREF VOUT RAMP_EN RST STOP IBZ PD VCM frolt_ramp_source
XZCD VDD VSS VX VCT STOP IBZ PD frolt_zcd
XRST VDD VSS VOUT RST PD frolt_reset_switch

* routing estimates between blocks
CWVOUT VOUT VSS 8f
CWVX VX VSS 2f
.ends
