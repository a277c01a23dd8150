* ota_tanh.spice  Behavioural OTA with a tanh transfer curve
.subckt ota vdd vss ibias inp inn out
Bout out vss V = v(inp) + {dc_span} * tanh(-{dc_gain} * (v(inn) - v(inp)) / {dc_span})
Rload vdd vss {dc_load}
Rb   ibias vss 100k
.ends ota
