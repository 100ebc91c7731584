* Ilirez tuning bench, every code at both tune ends

.include fixture.spice
xline tank_p tank_n ilirez_line

* the loop below sets code and tune
ven en_drive 0 {vdd}

* A 1 ns current pulse starts the oscillation. A noise source would add a
* breakpoint every few ps and take away the fixed step that the reading
* needs.
ikick tank_p tank_n pwl(0 0 0.1n 20u 1.1n 20u 1.2n 0)

* A loose truncation tolerance keeps every step at the 20 ps maximum. The
* warping of a fixed step is undone in the measurement, and what is left
* (harmonics warped more than the fundamental) put the reading of code 0 at
* 1.3 V 0.9 MHz above a 2.5 ps run, and code 8 at 0.8 V within 0.02 MHz.
.options sparse trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "vtune_lo 0.3" > tuning_levels.txt
echo "vtune_hi 1.3" >> tuning_levels.txt
echo "codes 16" >> tuning_levels.txt

* Each code and tune end starts from its own enabled balanced point. A tune
* step inside one run would couple through the varactor into its AC-coupled
* gates and take the gate bias time constant to settle.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach end lo hi
    strcmp low $end lo
    if $low = 0
      alterparam tune = 0.3
    else
      alterparam tune = 1.3
    end
    alterparam code = $code
    reset
    save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xdut.vref) v(xdut.byp)

    * Keep the last 20 ns. The settle pulse has ended by 180 ns (byp below
    * 0.17 V in runs at tt, ss_cold and ff_hot), and the post script fails a
    * record in which byp passes 0.3 V. After the kick the step stays at
    * 20 ps, and the measurement undoes the trapezoidal rule's frequency
    * warping there.
    tran 20p 200n 180n 20p
    let vtank = v(tank_p) - v(tank_n)
    let vout = v(out_p) - v(out_n)
    let vref = v(xdut.vref)
    let byp = v(xdut.byp)
    wrdata tuning_c{$code}_{$end}.dat vtank vout vref byp
    echo code $code tune end $end written
    destroy all
  end
end
.endc
