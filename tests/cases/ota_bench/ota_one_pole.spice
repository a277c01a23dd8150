* ota_one_pole.spice  Behavioural OTA with one pole
.subckt ota vdd vss ibias inp inn out
Gm   vss out inp inn {gm}
Ro   out inp {ro}
Co   out vss {co}
Cin  inn vss {cin}
Rb   ibias vss 100k
.ends ota
