* cap_array_ideal.spice  Array of ideal capacitors, no strays
.subckt cap_array vg vout a b l vcm vss
Cc   vg vout {c}
Cc1  b a {c1}
Ccl  l vcm {cl}
.ends cap_array
