# ==============================================================================
# plan_0p3ma.toml  the 2.44 GHz plan with a 0.3 mA current margin
# ==============================================================================
# The plan of plans/vco2g44.toml with its current margin cut to 0.3 mA, which
# no tail of the search can meet; the sizing must fail and name the current.

name   = "vco2g44"
limits = "../../signoff/vco2g44.limits.toml"
design = "../../build/cases/plan_0p3ma/design.toml"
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
current_ma         = 0.3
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
# Search ranges, those of the drawn tank cell
# ------------------------------------------------------------------------------

[ranges]
varactor_w_um = [3.0, 3.0]
varactor_l_um = [0.35, 0.35]
switch_um     = [8.0, 8.0]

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
