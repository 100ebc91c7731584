* Ilirez negative-resistance bench, every code at the enabled balanced point

.include fixture.spice
xline tank_p tank_n ilirez_line

* the loop below sets code and tune
.param vref_probe=1.1 tune_probe=0.8
ven en_drive 0 {vdd}

* differential probe current into the tank
iprobe tank_n tank_p dc 0 ac 1

* a second line alone, to split the tank admittance into line and core
xline_alone line_p line_n ilirez_line
iline line_n line_p dc 0 ac 1

* Copy of the pair's feed resistor, read with 1 A of AC current, so the pair
* current is known at the corner and temperature of the run. It must keep the
* drawn size of rwire_pp in the core.
rfeed_copy feed_copy 0 sky130_fd_pr__res_generic_m5 w=10 l=23.7
ifeed_copy 0 feed_copy dc 0 ac 1

* A varactor alone, at the core's vref, for its Q. Its schematic is included
* for the configuration of the drawn core, which lists the core alone.
.include ../build/xschem/ilirez_varactor.spice
xvaractor var_p var_n var_tune var_ref var_b3 vdd 0 ilirez_varactor
vvar_ref var_ref 0 {vref_probe}
vvar_tune var_tune 0 {tune_probe}
vvar_b3 var_b3 0 {vdd}
vvar_cm var_cm 0 1.3
rvar_p var_p var_cm 1meg
rvar_n var_n var_cm 1meg
ivar var_n var_p dc 0 ac 1
.nodeset v(xvaractor.gp_lo)=1.1 v(xvaractor.gn_lo)=1.1 v(xvaractor.gp_hi)=1.1 v(xvaractor.gn_hi)=1.1
.nodeset v(xvaractor.w3)={tune_probe}

* KLU, since this deck runs no .noise; the sparse solver found the AC matrix
* of one mismatch sample singular.
* At -40 C on the ff models, Newton does not converge from the fixture's start
* on the extracted core, and ngspice's dynamic gmin stepping, which restarts
* every node from 0 V, drove the varactor gate node xvar_gp to about 1e13 V,
* where the kit varactor's cosh() is out of range and the run is void. With
* gmin stepping off, source stepping finds the point at every corner of the
* sign-off; benches/powerup_op.sp shows that it is the state a transient from
* power-up reaches. At the crossing corner ff, passives high, -40 C, 1.62 V
* source stepping still takes cosh() out of range (signoff/pending).
.options klu gminsteps=0

.control
set num_threads=1

* Per code: the tank's net conductance at its small-signal resonance, and the
* pair's negative conductance from the AC current through its feed resistors,
* both from the same operating point and AC run. The rest of the tank loses
* their sum, so nothing is taken with the core switched off.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  save v(tank_p) v(tank_n) v(line_p) v(line_n) v(feed_copy) v(xdut.tp_pair) v(xdut.tn_pair) v(xdut.vref)
  op
  let tank_cm = v(tank_p)
  let vref_op = v(xdut.vref)
  print tank_cm vref_op

  ac lin 561 1.8e9 3.2e9

  * tank, line and pair admittances
  let y_tank = 1/(v(tank_p) - v(tank_n))
  let y_line = 1/(v(line_p) - v(line_n))
  let i_pair = ((v(tank_p) - v(xdut.tp_pair)) - (v(tank_n) - v(xdut.tn_pair)))/(2*v(feed_copy))
  let y_pair = i_pair/(v(tank_p) - v(tank_n))
  let b_tank = imag(y_tank)
  let g_tank = real(y_tank)
  let g_pair = -real(y_pair)
  let b_core = imag(y_tank) - imag(y_line)
  let r_copy = real(v(feed_copy))

  * read them at the small-signal resonance
  let f_small = -1
  meas ac f_small when b_tank=0 cross=1
  if f_small < 0
    echo "error: code $code has no small-signal resonance from 1.8 to 3.2 GHz"
    quit 1
  end
  let g_net = 1e30
  let g_neg = 1e30
  let b_core_res = 1e30
  let r_feed = 1e30
  meas ac g_net find g_tank at=f_small
  meas ac g_neg find g_pair at=f_small
  meas ac b_core_res find b_core at=f_small
  meas ac r_feed find r_copy at=f_small
  if g_net > 1e29 | g_neg > 1e29 | b_core_res > 1e29 | r_feed > 1e29
    echo "error: code $code, a reading at the small-signal resonance failed"
    quit 1
  end

  let g_loss = g_net + g_neg
  let gm_ratio = g_neg/g_loss
  let core_cap_pf = b_core_res/(2*pi*f_small)*1e12
  let f_small_mhz = f_small/1e6
  print g_loss gm_ratio core_cap_pf f_small_mhz
  destroy all
end

* varactor Q at three tune voltages, with vref as the core sets it
alterparam code = 8
reset
save v(xdut.vref) v(var_p) v(var_n)
op
let vref_value = v(xdut.vref)
alterparam vref_probe = $&vref_value
foreach tune_value 0.3 0.8 1.3
  alterparam tune_probe = $tune_value
  reset
  save v(var_p) v(var_n)
  ac lin 1 2.44e9 2.44e9
  let y_var = 1/(v(var_p) - v(var_n))
  let varactor_q = imag(y_var)/real(y_var)
  print varactor_q
  destroy all
end

* Tail current against supply, at the balanced point, as the drop across the
* tail wire. Only its ratio to the drop at 1.8 V is used, so the wire
* resistance drops out.
alterparam code = 8
reset
save v(xdut.tail_pair) v(xdut.tail)
dc vdd 2.0 1.1 -0.01
let tail_drop = v(xdut.tail_pair) - v(xdut.tail)
let tail_drop_nominal = -1
meas dc tail_drop_nominal find tail_drop at=1.8
if tail_drop_nominal <= 0
  echo "error: no positive tail wire drop at 1.8 V"
  quit 1
end
let tail_ratio = tail_drop/tail_drop_nominal
let vdd_min_v = -1
meas dc vdd_min_v when tail_ratio=0.95 fall=1
if vdd_min_v < 0
  echo "error: the tail current stays within 5% down to 0.9 V, so the sweep found no headroom limit"
  quit 1
end
.endc
