kind = "analog"
[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 85
res     = "high"
cap     = "low"
