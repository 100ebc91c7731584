* Ilirez power-up check: the operating point that negres reads at -40 C is the state a transient from power-up reaches

* Same fixture, line, enable and solver options as the negres bench; the
* configuration runs it at the -40 C points of the start-up row. At codes 0
* and 15 the deck finds the enabled balanced point as negres does, then ramps
* every source from 0 over 1 us and runs on to 3 ms. The post script compares
* every node voltage of the transient's last 0.1 ms with the operating point.
.include fixture.spice
xline tank_p tank_n ilirez_line
ven en_drive 0 {vdd}

* Differential damping across the tank ports. At the operating point it is
* switched out (1 Tohm, as negres sees the tank). In the transient 1 ohm holds
* the tank's differential mode far below the pair's negative resistance, so
* the transient settles to the balanced point. With 20 ohm, near the line's
* 24 ohm of reactance, that mode stayed lightly damped and held the steps to
* a few ns, and a tt run at 1.98 V had not reached 0.1 ms after 20 minutes.
* At DC the line ties the two ports, so no DC current flows in either.
rdamp tank_p tank_n 1e12

.options klu gminsteps=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach code 0 15
  alterparam code = $code
  reset

  * the operating point, as negres finds it
  op
  wrdata powerup_op_{$code}.dat all
  destroy all

  * Power-up: every source from 0 to its value over 1 us. Each source's DC
  * value is set to 0 first, because ngspice starts a transient from the
  * operating point of the DC values, not from the waveforms at time 0; the
  * transient then starts from the all-zero state. The mirror gate's
  * noise filter settles over about a millisecond; with KLU and ngspice's
  * default current and charge tolerances the transient kept 7 ns steps,
  * so the transient alone runs with looser ones (the operating point above
  * keeps the defaults). Its step is held to 0.2 us; with the 1 us default
  * a run at tt, -40 C, 1.98 V stopped near 45 us with a time step too small
  * at ibias. The transient solves with ngspice's own sparse solver, not
  * KLU: with KLU, code 0 at ss_cold and ff_hot needed about 38 Newton
  * iterations a time point and held the step near 1.2 ns from 1 us on
  * (4 us of transient took 2133 time points at ff_hot, -40 C, 1.62 V,
  * against 36 with the sparse solver), and one run stopped with "out of
  * range for cosh" in the varactor. The operating point above is found
  * with KLU, as negres finds it.
  option abstol=1e-10 chgtol=1e-12
  option sparse
  alter rdamp = 1
  foreach source vdd vload vb3 vb2 vb1 vb0 vtune ven
    let level = @{$source}[dc]
    alter @{$source}[pwl] = [ 0 0 1e-6 $&level ]
    alter @{$source}[dc] = 0
  end
  let level = @iref[dc]
  alter @iref[pwl] = [ 0 0 1e-6 $&level ]
  alter @iref[dc] = 0
  tran 1u 3m 2.9m 0.2u
  wrdata powerup_tran_{$code}.dat all
  destroy all
  * back to KLU and ngspice's default tolerances for the next code's
  * operating point
  option klu abstol=1e-12 chgtol=1e-14
end
.endc
