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

* a varactor alone, at the core's vref, for its Q
xvaractor var_p var_n var_tune var_ref var_b3 vdd 0 ilirez_varactor
vvar_ref var_ref 0 {vref_probe}
vvar_tune var_tune 0 {tune_probe}
vvar_b3 var_b3 0 {vdd}
vvar_cm var_cm 0 1.3
rvar_p var_p var_cm 1meg
rvar_n var_n var_cm 1meg
ivar var_n var_p dc 0 ac 1
.nodeset v(xvaractor.gp)=1.1 v(xvaractor.gn)=1.1 v(xvaractor.w3)={vdd}

.options sparse

.control
set num_threads=1

* Per code: the tank's net conductance at its small-signal resonance, and the
* pair's negative conductance (gm_n + gm_p)/2 from the same operating point.
* The loss is their sum, so nothing is taken with the core switched off.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let gm_n = @m.xdut.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_p = @m.xdut.xpair.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let negative_g = (gm_n + gm_p)/2
  set negative_g = $&negative_g
  let tank_cm = v(tank_p)
  let vref_op = v(xdut.vref)
  print tank_cm vref_op

  ac lin 561 1.8e9 3.2e9
  let y_tank = 1/(v(tank_p) - v(tank_n))
  let y_line = 1/(v(line_p) - v(line_n))
  let b_tank = imag(y_tank)
  let g_tank = real(y_tank)
  let b_core = imag(y_tank) - imag(y_line)
  meas ac f_small when b_tank=0 cross=1
  meas ac g_net find g_tank at=f_small
  meas ac b_core_res find b_core at=f_small
  let gm_ratio = $negative_g/(g_net + $negative_g)
  let core_cap_pf = b_core_res/(2*pi*f_small)*1e12
  let f_small_mhz = f_small/1e6
  print gm_ratio core_cap_pf f_small_mhz
  destroy all
end

* varactor Q at three tune voltages, with vref as the core sets it
alterparam code = 8
reset
op
let vref_value = v(xdut.vref)
alterparam vref_probe = $&vref_value
foreach tune_value 0.3 0.8 1.3
  alterparam tune_probe = $tune_value
  reset
  ac lin 1 2.44e9 2.44e9
  let y_var = 1/(v(var_p) - v(var_n))
  let varactor_q = imag(y_var)/real(y_var)
  print varactor_q
  destroy all
end

* tail current against supply, at the balanced point
alterparam code = 8
reset
save @m.xdut.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xpair.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
dc vdd 2.0 0.9 -0.005
let tail_current = @m.xdut.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpair.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
meas dc tail_at_nominal find tail_current at=1.8
let tail_ratio = tail_current/tail_at_nominal
meas dc vdd_min_v when tail_ratio=0.95 fall=1
.endc
