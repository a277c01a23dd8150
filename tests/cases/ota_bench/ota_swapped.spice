* ota_swapped.spice  Behavioural OTA with one pole and its inputs swapped
.subckt ota vdd vss ibias inp inn out
Gm   vss out inn inp {gm}
Ro   out inp {ro}
Co   out vss {co}
Cin  inn vss {cin}
Rb   ibias vss 100k
.ends ota
