* Ilirez model fit, the core driven at its tank ports

.include fixture.spice

* enabled, at code 0 and the reference tune voltage
ven en_drive 0 {vdd}
.param drive_amp=0.8
.csparam amp1={drive_amp1}
.csparam amp2={drive_amp2}
.csparam drive_f={drive_freq}

* A differential source in place of the line. At DC it ties the ports, as the
* line's 2.7 ohm does, so the operating point is the one negres reads.
vdrive tank_p tank_n dc 0 ac 1 sin(0 {drive_amp} {drive_freq})

* Copies of the drawn pair feed and tail wire, read with 1 A, so the pair's AC
* current and its DC current are known at the corner and temperature of the run
rfeed_copy feed_copy 0 sky130_fd_pr__res_generic_m5 w=10 l=23.7
ifeed_copy 0 feed_copy dc 0 ac 1
rtail_copy tail_copy 0 sky130_fd_pr__res_generic_m4 w=6.3 l=341.17
itail_copy 0 tail_copy dc 1

* as in negres, whose comment gives the reason
.options klu gminsteps=0

* A loose truncation tolerance keeps every step at the 20 ps maximum, which
* the reading needs.
.options trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam code = 0
alterparam tune = 0.8
reset

* operating point
save v(tank_p) v(xdut.vref) v(xdut.tail_pair) v(xdut.tail) v(tail_copy)
op
let tank_cm = v(tank_p)
let vref = v(xdut.vref)
let pair_current = (v(xdut.tail_pair) - v(xdut.tail))/v(tail_copy)
echo "tank_cm $&tank_cm" > core_op.txt
echo "vref $&vref" >> core_op.txt
echo "pair_current $&pair_current" >> core_op.txt
destroy all

* Small-signal loss at the drive frequency: the core's net conductance with
* the pair's own, read across its feed resistors, taken out
save v(tank_p) v(tank_n) v(feed_copy) v(xdut.tp_pair) v(xdut.tn_pair) i(vdrive)
ac lin 1 $&drive_f $&drive_f
let y_core = -i(vdrive)
let i_pair = ((v(tank_p) - v(xdut.tp_pair)) - (v(tank_n) - v(xdut.tn_pair)))/(2*v(feed_copy))
let core_loss = real(y_core) - real(i_pair)
let core_cap_0 = imag(y_core)/(2*pi*drive_f)
echo "core_loss $&core_loss" >> core_op.txt
echo "core_cap_0 $&core_cap_0" >> core_op.txt
destroy all

* Small-signal capacitance with bits 0 to 2 on, seven units of the drawn
* bank; b3 stays low, so the varactor is as at code 0
alterparam code = 7
reset
save i(vdrive)
ac lin 1 $&drive_f $&drive_f
let core_cap_7 = imag(-i(vdrive))/(2*pi*drive_f)
echo "core_cap_7 $&core_cap_7" >> core_op.txt
destroy all
alterparam code = 0

* Large-signal drives at the two amplitudes, each from the operating point.
* The run folder's drive_levels.txt gives them.
foreach level 1 2
  if $level = 1
    alterparam drive_amp = $&amp1
  else
    alterparam drive_amp = $&amp2
  end
  reset
  save v(tank_p) v(tank_n) i(vdrive)
  tran 20p 160n 110n 20p
  let vdrive = v(tank_p) - v(tank_n)
  let idrive = -i(vdrive)
  wrdata core_drive_{$level}.dat vdrive idrive
  echo core drive $level written
  destroy all
end
.endc
