* tb_delay: delay elements of the non-overlapping clock generator
* ----------------------------------------------------------------------
* tb_delay.spice  Delay, levels and current of the delay elements
* ----------------------------------------------------------------------

* corner.spice is written into the run folder by haus.studies.delay_element.
* It holds the kit's models of the corner, .temp and .param vdd.
.include corner.spice

* ----------------------------------------------------------------------
* Gates, sized as the design's cells
* ----------------------------------------------------------------------

.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* nfet and pfet swapped, so the output swing is short of each rail by a
* threshold
.subckt iinv a y vdd vss
xn vdd a y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp vss a y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

.subckt invl a y vdd vss
xp  y   a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
xn  y   a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xcn vss y vss vss sky130_fd_pr__nfet_01v8 w=1    l=1
xcp vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1
.ends

.subckt nor2 a b y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp2 y b m   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt nor3 a b c y vdd vss
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp2 m2 b m1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xp3 y  c m2  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xn1 y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3 y  c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* ----------------------------------------------------------------------
* Delay elements, each two stages and non-inverting
* ----------------------------------------------------------------------

.subckt inverter_pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends

.subckt inverted_inverter a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss iinv
.ends

.subckt long_inverter a y vdd vss
x1 a m vdd vss invl
x2 m y vdd vss invl
.ends

* the same with 10 fF added on each of its two nodes, for the slope of
* its delay against wiring
.subckt long_inverter_loaded a y vdd vss
x1 a m vdd vss invl
x2 m y vdd vss invl
cm m vss 10f
cy y vss 10f
.ends

* ----------------------------------------------------------------------
* Clock and input drivers
* ----------------------------------------------------------------------

* 1 MHz, 50 % at the 50 % points, 0.2 ns edges. Each chain is driven by
* a minimum inverter of its own on vdrv, so the chain supplies carry the
* chains' current alone.
vdrv drv 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 499.8n 1u)

* ----------------------------------------------------------------------
* Chains of five elements, each on a supply of its own
* ----------------------------------------------------------------------

vpair  sup_pair 0 {vdd}
xpair0 clk    pair0 drv      0 inv
xpair1 pair0  pair1 sup_pair 0 inverter_pair
xpair2 pair1  pair2 sup_pair 0 inverter_pair
xpair3 pair2  pair3 sup_pair 0 inverter_pair
xpair4 pair3  pair4 sup_pair 0 inverter_pair
xpair5 pair4  pair5 sup_pair 0 inverter_pair

vinvd  sup_invd 0 {vdd}
xinvd0 clk    invd0 drv      0 inv
xinvd1 invd0  invd1 sup_invd 0 inverted_inverter
xinvd2 invd1  invd2 sup_invd 0 inverted_inverter
xinvd3 invd2  invd3 sup_invd 0 inverted_inverter
xinvd4 invd3  invd4 sup_invd 0 inverted_inverter
xinvd5 invd4  invd5 sup_invd 0 inverted_inverter

vlong  sup_long 0 {vdd}
xlong0 clk    long0 drv      0 inv
xlong1 long0  long1 sup_long 0 long_inverter
xlong2 long1  long2 sup_long 0 long_inverter
xlong3 long2  long3 sup_long 0 long_inverter
xlong4 long3  long4 sup_long 0 long_inverter
xlong5 long4  long5 sup_long 0 long_inverter

* the third element loaded
vlload  sup_lload 0 {vdd}
xlload0 clk     lload0 drv       0 inv
xlload1 lload0  lload1 sup_lload 0 long_inverter
xlload2 lload1  lload2 sup_lload 0 long_inverter
xlload3 lload2  lload3 sup_lload 0 long_inverter_loaded
xlload4 lload3  lload4 sup_lload 0 long_inverter
xlload5 lload4  lload5 sup_lload 0 long_inverter

* ----------------------------------------------------------------------
* NOR gates: one input from a long element, the others low, one long
* element as load, and each again with 10 fF more on its output
* ----------------------------------------------------------------------

vnor2  sup_nor2 0 {vdd}
xnor2d clk    nor2d drv      0 inv
xnor2e nor2d  nor2a drv      0 long_inverter
xnor2  0      nor2a nor2y    sup_nor2 0 nor2
xnor2l nor2y  nor2l drv      0 long_inverter

vnor3  sup_nor3 0 {vdd}
xnor3d clk    nor3d drv      0 inv
xnor3e nor3d  nor3a drv      0 long_inverter
xnor3  0      nor3a 0        nor3y    sup_nor3 0 nor3
xnor3l nor3y  nor3l drv      0 long_inverter

vn2ld  sup_n2ld 0 {vdd}
xn2ldd clk    n2ldd drv      0 inv
xn2lde n2ldd  n2lda drv      0 long_inverter
xn2ld  0      n2lda n2ldy    sup_n2ld 0 nor2
xn2ldl n2ldy  n2ldl drv      0 long_inverter
cn2ld  n2ldy  0     10f

vn3ld  sup_n3ld 0 {vdd}
xn3ldd clk    n3ldd drv      0 inv
xn3lde n3ldd  n3lda drv      0 long_inverter
xn3ld  0      n3lda 0        n3ldy    sup_n3ld 0 nor3
xn3ldl n3ldy  n3ldl drv      0 long_inverter
cn3ld  n3ldy  0     10f

* An inverter pair switches in about 45 ps. With the default tolerances
* and a 20 ps maximum step its delay read 9 % long, so the step control
* is tightened. These tolerances agree with a 5 ps maximum step within
* 0.2 % in under a third of its run time.
.options reltol=1e-4 trtol=1

.control
* The chain inputs fall at the clock's rising edge (10.1 ns) and rise at
* its falling edge (510.1 ns), so the first crossing of each direction is
* the one measured. Levels are read 400 ns after each clock edge and the
* current over one whole period from 5 ns.
tran 10p 1010n 0 20p
let half = v(drv)[0] / 2
let supply_v = v(drv)[0]
echo haus: vdd $&supply_v

* ----------------------------------------------------------------------
* Delay of element 3, named after its input edge
* ----------------------------------------------------------------------

foreach chain pair long lload
  meas tran rise_{$chain} trig v({$chain}2) val=$&half rise=1 targ v({$chain}3) val=$&half rise=1
  meas tran fall_{$chain} trig v({$chain}2) val=$&half fall=1 targ v({$chain}3) val=$&half fall=1
end

* the inverted inverter follows an inverter, so this element inverts
meas tran rise_invd trig v(invd2) val=$&half rise=1 targ v(invd3) val=$&half fall=1
meas tran fall_invd trig v(invd2) val=$&half fall=1 targ v(invd3) val=$&half rise=1

foreach gate nor2 nor3 n2ld n3ld
  meas tran rise_{$gate} trig v({$gate}a) val=$&half fall=1 targ v({$gate}y) val=$&half rise=1
  meas tran fall_{$gate} trig v({$gate}a) val=$&half rise=1 targ v({$gate}y) val=$&half fall=1
end

* ----------------------------------------------------------------------
* Supply current and settled levels
* ----------------------------------------------------------------------

foreach chain pair invd long lload nor2 nor3 n2ld n3ld
  meas tran supply_{$chain} avg i(v{$chain}) from=5n to=1005n
end

foreach node pair1 pair2 pair3 pair4 pair5 invd1 invd2 invd3 invd4 invd5 long1 long2 long3 long4 long5 lload1 lload2 lload3 lload4 lload5 nor2y nor3y n2ldy n3ldy
  meas tran after_rise_{$node} find v({$node}) at=410.1n
  meas tran after_fall_{$node} find v({$node}) at=910.1n
end

* ----------------------------------------------------------------------
* Results, one line each, read by haus.studies.delay_element
* ----------------------------------------------------------------------

foreach chain pair invd long lload nor2 nor3 n2ld n3ld
  foreach quantity rise fall supply
    let value = {$quantity}_{$chain}
    echo haus: {$chain} {$quantity} $&value
  end
end

foreach chain pair invd long lload
  foreach element 1 2 3 4 5
    let value = after_rise_{$chain}{$element}
    echo haus: {$chain} after_rise{$element} $&value
    let value = after_fall_{$chain}{$element}
    echo haus: {$chain} after_fall{$element} $&value
  end
end

foreach gate nor2 nor3 n2ld n3ld
  let value = after_rise_{$gate}y
  echo haus: {$gate} after_rise1 $&value
  let value = after_fall_{$gate}y
  echo haus: {$gate} after_fall1 $&value
end

echo haus: end
.endc

.end
