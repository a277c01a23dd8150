# ----------------------------------------------------------------------
# limits_no_ff.toml  Corners without an ff process
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 85
res     = "high"
cap     = "high"
