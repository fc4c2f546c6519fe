# Datasheet test limits
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 85

[[spec]]
name = "error"
figure = "transfer.conversion_error_mv"
max = 30
unit = "mV"

[[spec]]
name = "gain"
figure = "transfer.gain_error_pct"
min = -0.4
max = 0.4
unit = "%"

[[spec]]
name = "offset_mismatch"
figure = "offset.offset_mv"
min = -50
max = 50
unit = "mV"
samples = 3

[[spec]]
name = "noise"
figure = "noise.input_noise_uv"
max = 250
unit = "uV"
corners = ["tt"]
at = { temp = 85 }

[[spec]]
name = "resistance"
figure = "ramp_source.output_resistance_mohm"
min = 3
unit = "Mohm"

[[spec]]
name = "sndr"
figure = "pipeline.sndr_db"
min = 50
unit = "dB"

[[spec]]
name = "sequencer_bench"
figure = "sequencer.failures"
max = 0
unit = "failures"
corners = ["tt"]

[[spec]]
name = "route"
figure = "sequencer_flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]

[[spec]]
name = "current_stretch"
figure = "powerdown.current_ua"
max = 0.2
unit = "uA"
corners = ["ff_hot"]
stretch = true
