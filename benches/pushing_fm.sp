* Ilirez dynamic tail pushing at 1 MHz, code 8, tune 0.8 V

.include fixture.spice
xline tank_p tank_n ilirez_line

.param kick_sigma=0 modulation=0
ven en_drive 0 {vdd}

* probe current, and the seeded start-up kick
iprobe tank_n tank_p dc 0 ac 1
ikick tank_p tank_n dc 0 trrandom(2 20p 0 {kick_sigma} 0)

* 1 MHz current into the tail net, sized below from the tail current
imodulation 0 xdut.tail dc 0 sin(0 {modulation} 1meg)

* Reference copy of the tail wire, read for its resistance at the corner. It
* must keep the drawn size of rwire_tail in the core.
itail_ref 0 tail_ref dc 1m
rtail_ref tail_ref 0 sky130_fd_pr__res_generic_m4 w=6.3 l=341.17

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the kick from the tank's equivalent noise current
noise v(tank_p,tank_n) iprobe lin 1 2.44e9 2.44e9
let sigma = inoise_spectrum/sqrt(2*20e-12)
alterparam kick_sigma = $&sigma

* Static pushing from the tune ends and the reference current steps, each
* from its own enabled balanced point, as in the noise bench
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

  * record the tail net, vref and the pair's tail current at the balanced point
  reset
  save v(xdut.tail) v(xdut.vref) v(xdut.tail_pair) v(tail_ref)
  op
  let vt_op = v(xdut.tail)
  let vref_op = v(xdut.vref)
  let it_op = (v(xdut.tail_pair) - v(xdut.tail))/(v(tail_ref)/1m)
  set vt_$point = $&vt_op
  set vref_$point = $&vref_op
  set it_$point = $&it_op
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

* signed tuning gain, and the static pushing without the vref share
let kv = ($f_tune_high - $f_tune_low)/0.2
if kv <= 0
  echo "error: tuning gain of $&kv Hz/V, expected positive"
  quit 1
end
let dvt = $vt_bias_high - $vt_bias_low
if abs(dvt) < 1e-6
  echo "error: tail net moved by $&dvt V between 95 and 105 uA"
  quit 1
end
let dit = $it_bias_high - $it_bias_low
if abs(dit) < 1e-9
  echo "error: tail current moved by $&dit A between 95 and 105 uA"
  quit 1
end
let df_tail = $f_bias_high - $f_bias_low + kv*($vref_bias_high - $vref_bias_low)
let kt = df_tail/dvt
let ki = df_tail/dit
echo "kt $&kt" > pushing_static.txt
echo "ki $&ki" >> pushing_static.txt
echo "kv $&kv" >> pushing_static.txt
echo "fm 1e6" >> pushing_static.txt
echo "settle 300e-9" >> pushing_static.txt

* size the modulation at 2% of the tail current
alterparam tune = 0.8
alterparam ibias_ref = 100u
reset
save v(xdut.tail_pair) v(xdut.tail) v(tail_ref)
op
let tail_current = (v(xdut.tail_pair) - v(xdut.tail))/(v(tail_ref)/1m)
if tail_current <= 0
  echo "error: tail current of $&tail_current A"
  quit 1
end
let amplitude = 0.02*tail_current
echo "tail current $&tail_current A, modulation amplitude $&amplitude A"
set amplitude = $&amplitude
alterparam modulation = $amplitude
destroy all

* Two modulation periods after 300 ns of settling, kept at a 5 ps step from
* there on, with the injected current as the change of the pair's current
* (ipair). This transient takes about 7 minutes on one thread.
reset
save v(tank_p) v(tank_n) v(xdut.tail)
tran 5p 2.3u 0 20p
let vtank = v(tank_p) - v(tank_n)
let vtail = v(xdut.tail)
linearize vtank vtail
set run = $curplot
setplot new
let time = {$run}.time[60000,460000]
let vtank = {$run}.vtank[60000,460000]
let vtail = {$run}.vtail[60000,460000]
let ipair = -$amplitude*sin(2*pi*1e6*time)
setscale time
wrdata pushing_fm.dat vtank vtail ipair
echo modulated record written
.endc
