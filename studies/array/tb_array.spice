* tb_array: cap_array in an integrator with ideal switches and OTA
* ----------------------------------------------------------------------
* tb_array.spice  Weight and leak decay of the array, ideal integrator
* ----------------------------------------------------------------------

* haus.studies.array_study writes three files into the run folder:
* corner.spice (the kit's models at tt with the run's passives, .temp and
* vdd), clock.spice (fclk and vcm of the spec file) and cap_array.spice (the
* netlist under test).
.include corner.spice
.include clock.spice
.include cap_array.spice

* ----------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------

.param tclk   = {1/fclk}
.param gap    = {tclk/50}
.param early  = {tclk/100}
.param edge   = {tclk/1000}
.param width  = {tclk/2 - 2*gap - 2*edge}
.param step   = 0.2
.param leaks  = 10
.param cycles = 15

.csparam tclk   = {tclk}
.csparam cycles = {cycles}
.csparam tstop  = {cycles*tclk}
.csparam tmax   = {tclk/200}
.csparam tread  = {tclk/2 - 2*gap - early}
.csparam tvin   = {3*tclk/4}

* ----------------------------------------------------------------------
* Phases and reset
* ----------------------------------------------------------------------

* S7 closes C until the middle of the first phase 1, and the leak starts
* with the phase 1 of cycle leaks, so node l is first sampled from vout.
vphi1   phi1   0 pulse(0 1 {gap}                       {edge} {edge} {width}         {tclk})
vphi1e  phi1e  0 pulse(0 1 {gap}                       {edge} {edge} {width - early} {tclk})
vphi2   phi2   0 pulse(0 1 {tclk/2 + gap}              {edge} {edge} {width}         {tclk})
vphi2e  phi2e  0 pulse(0 1 {tclk/2 + gap}              {edge} {edge} {width - early} {tclk})
vphi1l  phi1l  0 pulse(0 1 {leaks*tclk + gap}          {edge} {edge} {width}         {tclk})
vphi2el phi2el 0 pulse(0 1 {leaks*tclk + tclk/2 + gap} {edge} {edge} {width - early} {tclk})
vrst    rst    0 pwl(0 1 {tclk/4} 1 {tclk/4 + edge} 0)

* ----------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------

* vin - vcm is +step in cycles 1 and 2 and -step in cycles 3 to 8. It
* changes in the middle of phase 1, while S1 is open.
vcm   vcm 0   {vcm}
vup   vin mid pulse(0 {step}  {1.25*tclk} {edge} {edge} {2*tclk - edge} {100*tclk})
vdown mid vcm pulse(0 {-step} {3.25*tclk} {edge} {edge} {6*tclk - edge} {100*tclk})

* ----------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------

* roff keeps the charge of the floating node l over the run
.model switch sw vt=0.5 vh=0 ron=1k roff=1e15

s1 vin a    phi2   0 switch
s2 a   vcm  phi1   0 switch
s3 b   vcm  phi1e  0 switch
s4 b   vg   phi2e  0 switch
s5 l   vout phi1l  0 switch
s6 l   vg   phi2el 0 switch
s7 vg  vout rst    0 switch

eota  vout vcm vcm vg 1e5
xdut  vg vout a b l vcm 0 cap_array

* meas keeps 7 digits, so vout and vin are measured less vcm
exout xout 0 vout vcm 1
exin  xin  0 vin  vcm 1

* With the default tolerances the weight of single steps scattered by
* 40 ppm, about one vntol (1 uV) on a step of 25 mV, so they are
* tightened. The scatter is then 4 ppm.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set numdgt=7
tran $&tmax $&tstop 0 $&tmax

let haus_fclk = 1/tclk
let haus_vcm = v(vcm)[0]
print haus_fclk haus_vcm

* ----------------------------------------------------------------------
* Each cycle: vin - vcm sampled in phase 2, leak and vout - vcm at the
* end of phase 1, one line each, read by haus.studies.array_study
* ----------------------------------------------------------------------

let cycle = 0
while cycle < cycles
  let at_read = cycle*tclk + tread
  let at_vin = cycle*tclk + tvin
  meas tran vin_$&cycle find v(xin) at=$&at_vin
  meas tran leak_$&cycle find v(phi1l) at=$&at_read
  meas tran x_$&cycle find v(xout) at=$&at_read
  let haus_vin_$&cycle = vin_$&cycle
  let haus_leak_$&cycle = leak_$&cycle
  let haus_x_$&cycle = x_$&cycle
  print haus_vin_$&cycle haus_leak_$&cycle haus_x_$&cycle
  let cycle = cycle + 1
end

echo haus: end
.endc

.end
