* Ilirez phase-noise bench, codes 0, 8 and 15

.include fixture.spice

* The line hangs on a noiseless series resistor, and a noiseless shunt sits
* across the tank. Normally the first is a short and the second open; for the
* core's short-circuit noise current they swap.
.param kick_sigma=0 r_series=1e-3 r_shunt=1e12
rline tank_p line_p {r_series} noisy=0
xline line_p tank_n ilirez_line
vshort tank_p short_mid 0
rshort short_mid tank_n {r_shunt} noisy=0
hsense short_out 0 vshort 1

ven en_drive 0 {vdd}

* probe current, and the seeded start-up kick
iprobe tank_n tank_p dc 0 ac 1
ikick tank_p tank_n dc 0 trrandom(2 20p 0 {kick_sigma} 0)

.options sparse

.control
set num_threads=1

foreach code 0 8 15
  alterparam code = $code
  alterparam tune = 0.8
  alterparam r_series = 1e-3
  alterparam r_shunt = 1e12

  * kick size from the tank's equivalent noise current
  reset
  noise v(tank_p,tank_n) iprobe lin 1 2.44e9 2.44e9
  let sigma = inoise_spectrum/sqrt(2*20e-12)
  alterparam kick_sigma = $&sigma

  * oscillation frequency and peak differential amplitude
  reset
  save v(tank_p) v(tank_n)
  tran 5p 80n 0 20p
  let vtank = v(tank_p) - v(tank_n)
  meas tran first_edge when vtank=0 rise=1 from=60n
  meas tran last_edge when vtank=0 rise=41 from=60n
  meas tran swing pp vtank from=60n to=80n
  let f0 = 40/(last_edge - first_edge)
  let v0 = swing/2
  set f0 = $&f0
  set v0 = $&v0
  destroy all

  * tank loss and Q at the balanced point: net conductance plus (gm_n + gm_p)/2
  reset
  op
  let negative_g = (@m.xdut.xpair.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpair.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm])/2
  set negative_g = $&negative_g
  ac lin 1401 1.8e9 3.2e9
  let y_tank = 1/(v(tank_p) - v(tank_n))
  let b_tank = imag(y_tank)
  let g_tank = real(y_tank)
  let slope = deriv(b_tank)
  meas ac f_small when b_tank=0 cross=1
  meas ac g_net find g_tank at=f_small
  meas ac b_slope find slope at=f_small
  let g_loss = g_net + $negative_g
  let rp = 1/g_loss
  let q = f_small*b_slope/(2*g_loss)
  set rp = $&rp
  set q = $&q

  * local tuning gain, from oscillation at tune 0.7 and 0.9 V
  foreach tune_value 0.7 0.9
    alterparam tune = $tune_value
    reset
    save v(tank_p) v(tank_n)
    tran 5p 80n 0 20p
    let vtank = v(tank_p) - v(tank_n)
    meas tran first_edge when vtank=0 rise=1 from=60n
    meas tran last_edge when vtank=0 rise=41 from=60n
    let f_tune = 40/(last_edge - first_edge)
    strcmp low $tune_value 0.7
    if $low = 0
      set f_low = $&f_tune
    else
      set f_high = $&f_tune
    end
    destroy all
  end
  let kv = abs($f_high - $f_low)/0.2
  set kv = $&kv

  * varactor gate noise at 1 MHz offset
  alterparam tune = 0.8
  reset
  noise v(xdut.xvar.gp) iprobe lin 1 1e6 1e6
  let svn = onoise_spectrum^2
  set svn = $&svn
  destroy all

  * short-circuit noise current of the core at f0
  alterparam r_series = 1e12
  alterparam r_shunt = 1e-6
  reset
  noise v(short_out) iprobe lin 1 $f0 $f0
  let si_active = onoise_spectrum^2
  let kelvin = @rline[temp] + 273.15
  let si = si_active + 4*1.380649e-23*kelvin/$rp
  set si = $&si
  destroy all

  echo "si $si" > noise_c{$code}.txt
  echo "rp $rp" >> noise_c{$code}.txt
  echo "q $q" >> noise_c{$code}.txt
  echo "f0 $f0" >> noise_c{$code}.txt
  echo "v0 $v0" >> noise_c{$code}.txt
  echo "df 1e6" >> noise_c{$code}.txt
  echo "svn $svn" >> noise_c{$code}.txt
  echo "kv $kv" >> noise_c{$code}.txt
  echo code $code written
end
.endc
