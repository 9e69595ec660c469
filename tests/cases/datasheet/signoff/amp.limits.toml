# amp.limits.toml: rows and corners of the datasheet test case

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 2.375
temp    = -40

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 2.625
temp    = 105

[[spec]]
name    = "s21_mean_typ"
figure  = "sparam.s21_mean_db"
min     = 7
unit    = "dB"
about   = "Mean S21, 1 to 16 GHz, typical corner alone"
corners = ["tt"]

[[spec]]
name   = "s21_mean"
figure = "sparam.s21_mean_db"
min    = 7
unit   = "dB"
about  = "Mean S21, 1 to 16 GHz"

[[spec]]
name   = "s11_max"
figure = "sparam.s11_max_db"
max    = -8
unit   = "dB"
about  = "Worst S11, 1 to 16 GHz"

[[spec]]
name   = "s22_max"
figure = "sparam.s22_max_db"
max    = -8
unit   = "dB"
about  = "Worst S22, 1 to 16 GHz"

[[spec]]
name   = "mu_min"
figure = "sparam.mu_min"
min    = 1
about  = "Least stability factor mu, 0.1 to 60 GHz (above 1)"

[[spec]]
name   = "eye_height"
figure = "eye.height_mv"
min    = 250
unit   = "mV"
about  = "Output eye height, 10 Gb/s PRBS7"

[[spec]]
name   = "eye_width"
figure = "eye.width_ui"
min    = 0.7
unit   = "UI"
about  = "Output eye width, 10 Gb/s PRBS7"

[[spec]]
name   = "nf_8g"
figure = "noise.nf_8g_db"
max    = 7
unit   = "dB"
about  = "Noise figure at 8 GHz, from .noise"

[[spec]]
name    = "s21_mean_mc"
figure  = "sparam.s21_mean_db"
min     = 7
unit    = "dB"
about   = "Mean S21, 1 to 16 GHz, every mismatch sample"
samples = 2

[[spec]]
name   = "model_error"
figure = "model.s21_error_db"
max    = 0.7
unit   = "dB"
about  = "Model mean S21 against the transistors, 1 to 16 GHz"

[[spec]]
name    = "nf_8g_stretch"
figure  = "noise.nf_8g_db"
max     = 5
unit    = "dB"
about   = "Noise figure at 8 GHz, from .noise"
stretch = true
