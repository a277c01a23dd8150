# ----------------------------------------------------------------------
# limits_no_gap.toml  Corners without the gap rows
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name      = "gap_min"
figure    = "clock.gap_min_ns"
min       = 2
unit      = "ns"
