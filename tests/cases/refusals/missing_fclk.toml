# ----------------------------------------------------------------------
# missing_fclk.toml  Refused: design.fclk left out of specs/membrane.toml
# ----------------------------------------------------------------------

[design]
name    = "membrane"
limits  = "signoff/membrane.limits.toml"
weight  = 0.125          # C1/C
leak    = 0.125          # CL/C
vcm     = 0.9            # V

[input]
vin_min = 0.5            # V, vcm - 0.4 V
vin_max = 1.3            # V, vcm + 0.4 V

[output]
vout_min = 0.4           # V
vout_max = 1.4           # V
cload    = 100e-15       # F

[bias]
ibias = 1.0e-6           # A, into the pin

[supply]
vdd_min = 1.71           # V
vdd_nom = 1.80           # V
vdd_max = 1.89           # V

[temperature]
min = -40                # C
nom = 27                 # C
max = 85                 # C

[budget]
supply_current = 40e-6   # A, reference included
area           = 20000   # um2

# ----------------------------------------------------------------------
# Unit capacitor
# ----------------------------------------------------------------------

[capacitor]
weight_tolerance = 0.01     # relative, three sigma
matching_margin  = 3        # on the three-sigma weight error
noise_max        = 100e-6   # V rms a cycle at vout, kT/C of C1 and CL
injection_max    = 2e-3     # V a cycle, the injection row's limit
injection_left   = 0.25     # channel charge left after half-size dummies
switch_width     = 0.84     # um, least width of S3, S4 and S6
switch_length    = 0.15     # um
aspect           = 1.0      # unit W/L
grid             = 0.05     # um, unit side rounded up to this

# ----------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------

[ota]
settling_error   = 5e-4     # relative, a quarter of the settling row
input_gm_id_max  = 16       # 1/V at ss
input_width_min  = 1.68     # um, four times the kit's least width
output_gm_id     = 18.3     # 1/V at ss, the four devices at the output, 18 or more
tail_gm_id       = 16       # 1/V at ss, the tail and its mirrors
gain_min_db      = 60       # dB over the output range
phase_margin_min = 50       # deg, in both phases at every corner
gain_margin_db   = 2        # dB kept above gain_min_db by the prediction
cascode_margin   = 0.10     # V of drain-source voltage above saturation
finger_width     = 2.0      # um, aimed finger width (the count is the nearest whole number), near the tables' width
