# ==============================================================================
# plan_tolerance.toml  plan of vco2g44 with its sizes held
# ==============================================================================
# The plan of plans/vco2g44.toml with every size held by [ranges], at a bank
# that reaches the upper band edge only at the model's capacitance.

name   = "vco2g44"
limits = "../../signoff/vco2g44.limits.toml"
design = "../../build/cases/plan_tolerance/design.toml"
parasitics = "../../designs/vco2g44/parasitics.toml"

# ------------------------------------------------------------------------------
# Operating conditions
# ------------------------------------------------------------------------------

[conditions]
vdd_v          = 1.0
load_ff        = 20.0      # per side, the divider input
ibias_ua       = 25.0
vb_min_v       = 0.0
vb_max_v       = 0.4
offset_hz      = 1.0e6     # phase-noise offset
vtune_min_v    = 0.0
vtune_max_v    = 1.0
frequency_ghz  = 2.44      # frequency of the tank-element tables

# ------------------------------------------------------------------------------
# Model margins
# ------------------------------------------------------------------------------

[margins]
startup_ratio      = 2.2
band_edge_mhz      = 40.0
current_ma         = 1.35
phase_noise_dbc    = -109.0
swing_vpp          = 0.7
area_um2           = 220000.0
tail_saturation_mv = 50.0
vibias_headroom_v  = 0.25  # V(IBIAS) at most VDD minus this
capacitance_tolerance = 0.05

# ------------------------------------------------------------------------------
# Allowances for what is not drawn yet
# ------------------------------------------------------------------------------
# Each stands in the sizing model until the cell's own fit replaces it. They
# are left out of the model's bench figures (f0_small_ghz), which are taken
# as the op bench sees the design.

[allowances]
tank_us          = 50.0    # vco2g44_tank wiring loss, which its capacitance-only extraction lacks, about 2 ohm in series
pin_ff_per_side  = 25.0    # top-cell pin routes of OUTP and OUTN, second review case 4
lead_um          = 100.0   # each met5 lead from spiral to core at the spiral's width, second review case 4

# ------------------------------------------------------------------------------
# Fixed choices
# ------------------------------------------------------------------------------

[fixed]
cross_l_um        = 0.15
aux_l_um          = 0.5
finger_um         = 5.0
tail_l_um         = 0.5
tail_unit_fingers = 4       # MN0; MN1 repeats these fingers once per 25 uA of tail
bias_filter_mohm  = 2.0     # p-poly resistor from NBIAS to the gate of MN1
bias_decap_pf     = 10.0    # XD1 on the gate of MN1
core_height_um    = 80.0    # the core and its spacing below the spiral, until the core is drawn
noise_gamma       = 1.0     # channel thermal-noise factor, short channel

# ------------------------------------------------------------------------------
# Sizes held by the plan
# ------------------------------------------------------------------------------
# The design of plans/vco2g44.toml with 29 varactor fingers and MIM units of
# 4.25 um, whose top code reaches the upper band edge at ff_hot only with the
# model's capacitance.

[ranges]
outer_um       = [367.685, 367.685]
width_um       = [9.23, 9.23]
spacing_um     = [4, 4]
turns          = [4, 4]
cross_fingers  = [16, 16]
aux_fingers    = [8, 8]
varactor_w_um  = [3, 3]
varactor_l_um  = [0.35, 0.35]
varactor_count = [29, 29]
mim_um         = [4.25, 4.25]
switch_um      = [8, 8]
vb_v           = [0.02, 0.02]
