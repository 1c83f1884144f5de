kind = "models"
kit  = "sky130"

[[spec]]
name   = "rx_gain"
figure = "rx_gain.gain_hg_db"
min    = 2.0
unit   = "dB"

[[spec]]
name   = "rx_gain_step"
figure = "rx_gain.step_db"
min    = 4.5
max    = 7.5
unit   = "dB"

[[spec]]
name    = "lo_rf_isolation"
figure  = "isolation.isolation_db"
min     = 35.0
unit    = "dB"
samples = 2

[[spec]]
name    = "supply_power"
figure  = "power.power_mw"
max     = 12.0
unit    = "mW"
corners = ["tt"]

[[spec]]
name    = "rx_noise_figure"
figure  = "noise.nf_db"
max     = 16.0
unit    = "dB"
stretch = true

[[spec]]
name   = "model_agreement"
figure = "model.rx_gain_error_db"
max    = 1.0
unit   = "dB"
