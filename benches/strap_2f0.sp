* Ilirez tail strap at twice the oscillation frequency, code 8, tune 0.8 V

* The core here has an inductor lstrap in series with rwire_tail, made by
* make once. The strap is 341 um of 6.3 um met4; its partial inductance,
* 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l, w and t in mm (t = 0.845 um), is
* 0.345 nH. No extraction holds it. The deck reads the impedance that the
* pair's common-source node sees at 2 f0 from the balanced operating point,
* with the strap as extracted (lstrap near 0) and with its inductance.
.include $ROOT/build/once/fixture_strap.spice
xline tank_p tank_n ilirez_line
ven en_drive 0 {vdd}
iz 0 xdut.tail_pair dc 0 ac 1

.control
set num_threads=1
* 2 f0 from main at tt, code 8, tune 0.8 V
let f2 = 2*2416e6
set f2 = $&f2
foreach l_value 1e-15 0.345e-9
  alterparam lstrap = $l_value
  reset
  op
  ac lin 1 $f2 $f2
  let z_mag = mag(v(xdut.tail_pair))
  let z_deg = ph(v(xdut.tail_pair))*180/pi
  set z_$l_value = $&z_mag
  set p_$l_value = $&z_deg
  destroy all
end
let z_tail_2f0_ohm = $z_1e-15
let z_tail_2f0_deg = $p_1e-15
let z_strap_2f0_ohm = $z_0.345e-9
let z_strap_2f0_deg = $p_0.345e-9
print z_tail_2f0_ohm z_tail_2f0_deg z_strap_2f0_ohm z_strap_2f0_deg
.endc
