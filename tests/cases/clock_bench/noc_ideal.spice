* nonoverlap_clock made of pulse sources in step with the testbench's clk:
* the gap is 3 ns from phase 1 to phase 2 and 7 ns back, reset falls at the
* second rising clk edge, and rst and leak_en are ignored
.subckt nonoverlap_clock vdd vss clk rst leak_en phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e
+ phi2e_b phi1_leak phi1_leak_b phi2e_leak phi2e_leak_b reset reset_b

* phase 1 from 16 ns (early 14 ns) after the clk rise to 7 ns (early 5 ns) after the fall,
* phase 2 from 12 ns (early 10 ns) after the clk fall to 7 ns (early 5 ns) after the rise
v1  phi1  vss pulse(0 {vdd} {0.5/fclk + 16n} 0.2n 0.2n {0.5/fclk - 9.2n} {1/fclk})
v1e phi1e vss pulse(0 {vdd} {0.5/fclk + 14n} 0.2n 0.2n {0.5/fclk - 9.2n} {1/fclk})
v2  phi2  vss pulse(0 {vdd} {1/fclk + 12n}   0.2n 0.2n {0.5/fclk - 5.2n} {1/fclk})
v2e phi2e vss pulse(0 {vdd} {1/fclk + 10n}   0.2n 0.2n {0.5/fclk - 5.2n} {1/fclk})
vr  reset vss pwl(0 {vdd} {1.5/fclk} {vdd} {1.5/fclk + 0.2n} 0)

* leak gates and complements
bl1  phi1_leak    vss v=v(phi1)
bl2  phi2e_leak   vss v=v(phi2e)
bc1  phi1_b       vss v=v(vdd) - v(phi1)
bc1e phi1e_b      vss v=v(vdd) - v(phi1e)
bc2  phi2_b       vss v=v(vdd) - v(phi2)
bc2e phi2e_b      vss v=v(vdd) - v(phi2e)
bcl1 phi1_leak_b  vss v=v(vdd) - v(phi1_leak)
bcl2 phi2e_leak_b vss v=v(vdd) - v(phi2e_leak)
bcr  reset_b      vss v=v(vdd) - v(reset)
.ends
