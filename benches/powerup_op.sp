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
* switched out (1 Tohm, as negres sees the tank); in the transient 20 ohm
* keeps the pair, whose negative conductance is below 20 mS, from starting to
* oscillate, so the transient can settle to the balanced point. At DC the line
* ties the two ports, so no DC current flows in it.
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
  * noise filter settles over about a millisecond; with ngspice's default
  * current and charge tolerances the transient keeps 7 ns steps all the way,
  * so the transient alone runs with looser ones (the operating point above
  * keeps the defaults). Its step is held to 0.2 us: with the 1 us default, a
  * run at tt, -40 C, 1.98 V stopped near 45 us with a time step too small at
  * ibias, where a run held to 10 ns passed smoothly.
  option abstol=1e-10 chgtol=1e-12
  alter rdamp = 20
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
end
.endc
