# ==============================================================================
# limits_2g3.toml  a 2.300 to 2.3835 GHz band for the sizing test
# ==============================================================================
# The corners and binding rows of signoff/vco2g44.limits.toml with the band
# moved down by 100 MHz.

kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.0
temp    = 27

[[corner]]
name    = "tt_cold"
process = "tt"
vdd     = 1.0
temp    = -40

[[corner]]
name    = "tt_hot"
process = "tt"
vdd     = 1.0
temp    = 85

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.0
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.0
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.0
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.0
temp    = 85
res     = "low"
cap     = "low"

# ------------------------------------------------------------------------------
# Binding rows
# ------------------------------------------------------------------------------

[[spec]]
name   = "coverage_low"
figure = "tune.f_low_ghz"
max    = 2.300
unit   = "GHz"
about  = "lowest frequency of the one bank code that covers the band, Vtune 0 to 1.0 V"

[[spec]]
name   = "coverage_high"
figure = "tune.f_high_ghz"
min    = 2.3835
unit   = "GHz"
about  = "highest frequency of the same code, Vtune 0 to 1.0 V"

[[spec]]
name   = "core_current"
figure = "amp.core_ma"
max    = 1.5
unit   = "mA"
about  = "mean VDD current plus the bias reference in steady oscillation, worst of the band edges"

[[spec]]
name   = "phase_noise"
figure = "pn.pn_1m_dbc"
max    = -106
unit   = "dBc/Hz"
about  = "at 1 MHz offset, worst of the two band edges"

[[spec]]
name   = "startup"
figure = "op.gneg_ratio"
min    = 2
unit   = "ratio"
about  = "small-signal negative conductance over tank loss at the oscillation frequency, worst of the band edges"

[[spec]]
name   = "swing"
figure = "amp.swing_vpp"
min    = 0.6
unit   = "V"
about  = "differential peak-to-peak swing in steady oscillation, worst of the band edges"

[[spec]]
name   = "area"
figure = "vco2g44.area_um2"
max    = 250000
unit   = "um2"
about  = "core area, spiral included"
