[library]
cells = ["tia_pair", "bias"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "tia_pair"
layout = "build/layout/tia_pair.gds"

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 66
unit = "dBohm"
about = "Differential transimpedance at 100 MHz"
at = {lbw = ["0.72n", "0.8n"]}

[[spec]]
name = "linearity"
figure = "pulse.gain_ratio_db"
min = -0.5
max = 0.5
unit = "dB"
about = "Gain for a 50 uA pulse against the gain for a 5 uA pulse"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 5
unit = "mV"
about = "Differential output offset"
samples = 2
corners = ["tt", "ss_cold"]

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 80
unit = "mW"
about = "Power from the supply after start-up"
corners = ["tt"]

[[spec]]
name = "vce_cold"
figure = "pulse.vce_max_v"
max = 2.0
unit = "V"
about = "Highest collector-emitter voltage, slow and cold"
corners = ["ss_cold"]

[[spec]]
name = "model_zt"
figure = "model.zt_dbohm"
min = 66
unit = "dBohm"
about = "Transimpedance of the fitted model at 100 MHz"
corners = ["tt", "ss_hot"]
at = {lbw = ["0.72n", "0.88n"]}
