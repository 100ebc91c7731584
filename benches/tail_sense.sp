* Ilirez tail-current check of the low-frequency term, code 8, tune 0.8 V

* The core here has a 0 V source in place of rwire_tail and a 1 ohm CCVS on
* its current, net tail_current, both made by make once.
.include $ROOT/build/once/fixture_sense.spice
xline tank_p tank_n ilirez_line

.param kick_sigma=0
ven en_drive 0 {vdd}

* probe current, and the seeded start-up kick
iprobe tank_n tank_p dc 0 ac 1
ikick tank_p tank_n dc 0 trrandom(2 20p 0 {kick_sigma} 0)

.options sparse

.control
set num_threads=1

* size the kick from the tank's equivalent noise current
noise v(tank_p,tank_n) iprobe lin 1 2.44e9 2.44e9
let sigma = inoise_spectrum/sqrt(2*20e-12)
alterparam kick_sigma = $&sigma

* Frequency at the tune ends and at the reference current steps, each from
* its own enabled balanced point, as in the noise bench
foreach point tune_low tune_high bias_low bias_high
  alterparam tune = 0.8
  alterparam ibias_ref = 100u
  strcmp match $point tune_low
  if $match = 0
    alterparam tune = 0.7
  end
  strcmp match $point tune_high
  if $match = 0
    alterparam tune = 0.9
  end
  strcmp match $point bias_low
  if $match = 0
    alterparam ibias_ref = 95u
  end
  strcmp match $point bias_high
  if $match = 0
    alterparam ibias_ref = 105u
  end

  * record the tail net, tail current and vref at the balanced point
  reset
  save v(xdut.tail) v(xdut.tail_current) v(xdut.vref)
  op
  let vt_op = v(xdut.tail)
  let it_op = v(xdut.tail_current)
  let vref_op = v(xdut.vref)
  set vt_$point = $&vt_op
  set it_$point = $&it_op
  set vref_$point = $&vref_op
  destroy all

  * measure 40 cycles after 220 ns, with sentinels for failed measures
  reset
  save v(tank_p) v(tank_n)
  tran 5p 240n 0 20p
  let vtank = v(tank_p) - v(tank_n)
  let first_edge = -1
  let last_edge = -1
  let swing = -1
  meas tran first_edge when vtank=0 rise=1 from=220n
  meas tran last_edge when vtank=0 rise=41 from=220n
  meas tran swing pp vtank from=220n to=240n
  if first_edge < 0
    echo "error: $point: no first rising crossing after 220 ns"
    quit 1
  end
  if last_edge < 0
    echo "error: $point: fewer than 41 rising crossings after 220 ns"
    quit 1
  end
  if swing < 0.2
    echo "error: $point: swing of $&swing V after 220 ns, so the VCO is not oscillating"
    quit 1
  end
  let f_point = 40/(last_edge - first_edge)
  set f_$point = $&f_point
  destroy all
end

* signed tuning gain, and the pushing without the vref share
let kv = ($f_tune_high - $f_tune_low)/0.2
if kv <= 0
  echo "error: tuning gain of $&kv Hz/V, expected positive"
  quit 1
end
let dvt = $vt_bias_high - $vt_bias_low
let dit = $it_bias_high - $it_bias_low
if abs(dvt) < 1e-6
  echo "error: tail net moved by $&dvt V between 95 and 105 uA"
  quit 1
end
if abs(dit) < 1e-9
  echo "error: tail current moved by $&dit A between 95 and 105 uA"
  quit 1
end
let df_raw = $f_bias_high - $f_bias_low
let df_vref = kv*($vref_bias_high - $vref_bias_low)
let df_tail = df_raw + df_vref
let kt = df_tail/dvt
let ki = df_tail/dit
let z_static_ohm = dvt/dit
set kv = $&kv
set kt = $&kt
set ki = $&ki
set z_static_ohm = $&z_static_ohm
echo "pushing: frequency change $&df_raw Hz, vref correction $&df_vref Hz, tail net change $&dvt V, tail current change $&dit A"

* noise of the tail net and of the tail current at 1 MHz
alterparam tune = 0.8
alterparam ibias_ref = 100u
reset
noise v(xdut.tail) iprobe lin 1 1e6 1e6
let svt = onoise_spectrum^2
set svt = $&svt
destroy all
reset
noise v(xdut.tail_current) iprobe lin 1 1e6 1e6
let sit = onoise_spectrum^2
set sit = $&sit
destroy all
if $svt <= 0
  echo "error: no noise at the tail net"
  quit 1
end
if $sit <= 0
  echo "error: no noise in the tail current"
  quit 1
end

* The two ways agree when the tail noise is a current, and the ratio of the
* noises is then the impedance that the tail current sees at the net.
let kv = $kv
let kt = $kt
let ki = $ki
let svt = $svt
let sit = $sit
let z_static_ohm = $z_static_ohm
let z_noise_ohm = sqrt(svt/sit)
let lf_net_dbc_hz = 10*log10(svt*kt^2/(2*1e6^2))
let lf_current_dbc_hz = 10*log10(sit*ki^2/(2*1e6^2))
let lf_gap_db = lf_net_dbc_hz - lf_current_dbc_hz
print kv kt ki svt sit z_static_ohm z_noise_ohm
print lf_net_dbc_hz lf_current_dbc_hz lf_gap_db
.endc
