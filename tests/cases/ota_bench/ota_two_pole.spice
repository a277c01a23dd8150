* ota_two_pole.spice  Behavioural OTA with two poles
.subckt ota vdd vss ibias inp inn out
Gm   vss x inp inn {gm}
Rx   x vss {rx}
Cx   x vss {cx}
Gm2  vss out x vss {gm2}
Ro   out inp {ro}
Co   out vss {co}
Cin  inn vss {cin}
Rb   ibias vss 100k
.ends ota
