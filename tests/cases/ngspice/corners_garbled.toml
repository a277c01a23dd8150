kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
