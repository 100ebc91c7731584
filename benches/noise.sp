* Ilirez phase-noise bench, codes 0, 8 and 15

.include fixture.spice

* The line hangs on a noiseless series resistor, and a noiseless shunt sits
* across the tank. Normally the first is a short and the second open; for the
* core's short-circuit noise current they swap.
.param r_series=1e-3 r_shunt=1e12
rline tank_p line_p {r_series} noisy=0
xline line_p tank_n ilirez_line
vshort tank_p short_mid 0
rshort short_mid tank_n {r_shunt} noisy=0
hsense short_out 0 vshort 1

* Mean of the four varactor section gates. A section moves a quarter of the
* tuning capacitance against its gate as the whole varactor does against
* vtune, so the frequency noise from the gates is the tuning gain times the
* noise of this mean, whatever the correlation of the gates (their own
* resistors, or vref that they share). The source only senses.
egates gate_mean 0 vol='(v(xdut.xvar.gp_lo)+v(xdut.xvar.gp_hi)+v(xdut.xvar.gn_lo)+v(xdut.xvar.gn_hi))/4'

ven en_drive 0 {vdd}

* probe current, and a 1 ns pulse that starts the oscillation. A noise
* source would add a breakpoint every few ps and take away the fixed step.
iprobe tank_n tank_p dc 0 ac 1
ikick tank_p tank_n pwl(0 0 0.1n 20u 1.1n 20u 1.2n 0)

* Reference copy of the pair's feed wire, driven alone so that the AC run
* reads its resistance at the corner and temperature. It must keep the drawn
* size of rwire_pp in the core.
ifeed 0 feed_ref dc 0 ac 1
rfeed_ref feed_ref 0 sky130_fd_pr__res_generic_m5 w=10 l=23.7

* A loose truncation tolerance keeps every transient step at 20 ps, and the
* frequencies below undo the trapezoidal rule's warping at that step.
.options sparse trtol=50

.control
set num_threads=1

foreach code 0 8 15
  alterparam code = $code
  alterparam tune = 0.8
  alterparam ibias_ref = 100u
  alterparam r_series = 1e-3
  alterparam r_shunt = 1e12

  * Run every point from its own enabled balanced point with the same kick:
  * the nominal one, the tune ends of the local gain and the reference
  * current steps of the tail pushing.
  foreach point nominal tune_low tune_high bias_low bias_high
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

    * record the tail and vref voltages at the balanced point
    reset
    save v(xdut.tail) v(xdut.vref)
    op
    let vt_op = v(xdut.tail)
    let vref_op = v(xdut.vref)
    set vt_$point = $&vt_op
    set vref_$point = $&vref_op
    destroy all

    * Measure 40 cycles after 180 ns, once the settle pulse has ended (see
    * the tuning bench). The sentinels catch a measure that finds no event,
    * because a failed meas keeps its old value.
    reset
    save v(tank_p) v(tank_n) v(xdut.byp)
    tran 20p 200n 160n 20p
    let vtank = v(tank_p) - v(tank_n)

    * every step but the last, which ends on the stop time, must be 20 ps
    let count = length(time)
    let steps = time[1,count-2] - time[0,count-3]
    if (vecmax(steps) > 20.2e-12) | (vecmin(steps) < 19.8e-12)
      echo "error: code $code, $point: the time step left 20 ps after 160 ns"
      quit 1
    end
    let first_edge = -1
    let last_edge = -1
    let swing = -1
    * The settle pulse must have ended: below 0.3 V of byp both bypass
    * switches are off (see the tuning post script)
    let byp_peak = -10
    meas tran byp_peak max v(xdut.byp) from=180n to=200n
    if byp_peak < -1
      echo "error: code $code, $point: no reading of byp after 180 ns"
      quit 1
    end
    if byp_peak > 0.3
      echo "error: code $code, $point: settle pulse still on, byp at $&byp_peak V after 180 ns"
      quit 1
    end
    meas tran first_edge when vtank=0 rise=1 from=180n
    meas tran last_edge when vtank=0 rise=41 from=180n
    * The extreme samples of a 20 ps record lie up to 1.2% inside the peaks,
    * so v0 may read low and the tank term up to 0.1 dB high.
    meas tran swing pp vtank from=180n to=200n
    if first_edge < 0
      echo "error: code $code, $point: no first rising crossing after 180 ns"
      quit 1
    end
    if last_edge < 0
      echo "error: code $code, $point: fewer than 41 rising crossings after 180 ns"
      quit 1
    end
    if swing < 0.2
      echo "error: code $code, $point: swing of $&swing V after 180 ns, so the VCO is not oscillating"
      quit 1
    end
    let f_warped = 40/(last_edge - first_edge)
    let f_point = tan(pi*f_warped*20e-12)/(pi*20e-12)
    set f_$point = $&f_point
    strcmp match $point nominal
    if $match = 0
      let v0 = swing/2
      set f0 = $&f_point
      set v0 = $&v0
    end
    destroy all
  end

  * Signed local tuning gain. It must be positive, because the vref
  * correction below depends on its sign.
  let kv = ($f_tune_high - $f_tune_low)/0.2
  if kv <= 0
    echo "error: code $code: tuning gain of $&kv Hz/V, expected positive"
    quit 1
  end
  set kv = $&kv

  * The reference current also moves vref, and the varactor sees vref less
  * vtune, so its share -kv dvref is taken out of the tail pushing.
  let dvt = $vt_bias_high - $vt_bias_low
  if abs(dvt) < 1e-6
    echo "error: code $code: tail net moved by $&dvt V between 95 and 105 uA"
    quit 1
  end
  let df_raw = $f_bias_high - $f_bias_low
  let df_vref = kv*($vref_bias_high - $vref_bias_low)
  let kt = (df_raw + df_vref)/dvt
  echo "code $code pushing: frequency change $&df_raw Hz, vref correction $&df_vref Hz, tail net change $&dvt V, kt $&kt Hz/V"
  if abs(df_raw) > 0
    let vref_share = df_vref/df_raw
    echo "code $code pushing: the vref correction is $&vref_share of the raw frequency change"
  end
  set kt = $&kt
  alterparam tune = 0.8
  alterparam ibias_ref = 100u

  * Tank loss and Q at the balanced point. The pair's admittance is its
  * differential current through the feed wires over the tank voltage, and
  * its negative conductance is taken out of the net conductance.
  reset
  save v(tank_p) v(tank_n) v(xdut.tp_pair) v(xdut.tn_pair) v(feed_ref)
  ac lin 1401 1.8e9 3.2e9
  let v_tank = v(tank_p) - v(tank_n)
  let y_tank = 1/v_tank
  let b_tank = imag(y_tank)
  let g_tank = real(y_tank)
  let slope = deriv(b_tank)
  let r_wire = real(v(feed_ref))
  let f_small = -1
  meas ac f_small when b_tank=0 cross=1
  if f_small < 0
    echo "error: code $code: no small-signal resonance between 1.8 and 3.2 GHz"
    quit 1
  end
  let i_pair = ((v(tank_p) - v(xdut.tp_pair)) - (v(tank_n) - v(xdut.tn_pair)))/(2*r_wire)
  let g_pair = real(i_pair/v_tank)

  * read them at the resonance, with sentinels as above
  let g_net = 1e30
  let b_slope = 1e30
  let r_feed = 1e30
  let g_pair_res = 1e30
  meas ac g_net find g_tank at=f_small
  meas ac b_slope find slope at=f_small
  meas ac r_feed find r_wire at=f_small
  meas ac g_pair_res find g_pair at=f_small
  let unfound = (g_net >= 1e30) + (b_slope >= 1e30) + (r_feed >= 1e30) + (g_pair_res >= 1e30)
  if unfound > 0
    echo "error: code $code: a reading at the small-signal resonance failed"
    quit 1
  end
  if r_feed <= 0
    echo "error: code $code: feed wire resistance of $&r_feed ohm"
    quit 1
  end
  let negative_g = -g_pair_res
  let g_loss = g_net + negative_g
  if negative_g <= 0
    echo "error: code $code: the pair gives no negative conductance ($&negative_g S)"
    quit 1
  end
  if g_loss <= 0
    echo "error: code $code: tank loss of $&g_loss S without the pair"
    quit 1
  end
  let rp = 1/g_loss
  let q = f_small*b_slope/(2*g_loss)
  echo "code $code tank: feed wire $&r_feed ohm, pair $&negative_g S, net $&g_net S, rp $&rp ohm, q $&q"
  set rp = $&rp
  set q = $&q
  destroy all

  * varactor gate noise at 1 MHz offset, of the mean of the section gates
  reset
  noise v(gate_mean) iprobe lin 1 1e6 1e6
  let svn = onoise_spectrum^2
  set svn = $&svn
  destroy all

  * Tail net noise at 1 MHz, at the net, because the pushing above is a DC
  * transfer and input-referred noise would divide by the 1 MHz one.
  reset
  noise v(xdut.tail) iprobe lin 1 1e6 1e6
  let svt = onoise_spectrum^2
  if svt <= 0
    echo "error: code $code: no noise at the tail net"
    quit 1
  end
  set svt = $&svt
  destroy all

  * Both spectra from 10 kHz to 10 MHz, for the datasheet's terms against
  * offset. A swept .noise leaves its integrated noise as the current plot,
  * so the densities are read from noise1, the first plot after destroy.
  set wr_vecnames
  set wr_singlescale
  reset
  noise v(gate_mean) iprobe dec 10 1e4 1e7
  setplot noise1
  let svn_spectrum = onoise_spectrum^2
  wrdata noise_gate_c{$code}.txt svn_spectrum
  destroy all
  reset
  noise v(xdut.tail) iprobe dec 10 1e4 1e7
  setplot noise1
  let svt_spectrum = onoise_spectrum^2
  wrdata noise_tail_c{$code}.txt svt_spectrum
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
  echo "svt $svt" >> noise_c{$code}.txt
  echo "kt $kt" >> noise_c{$code}.txt
  echo code $code written
end
.endc
