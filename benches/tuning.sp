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
echo "order_0 4" >> tuning_levels.txt
echo "order_1 5" >> tuning_levels.txt
echo "order_2 7" >> tuning_levels.txt
echo "order_3 6" >> tuning_levels.txt
echo "order_4 2" >> tuning_levels.txt
echo "order_5 3" >> tuning_levels.txt
echo "order_6 1" >> tuning_levels.txt
echo "order_7 0" >> tuning_levels.txt
echo "first_end 200e-9" >> tuning_levels.txt
echo "plateau 50e-9" >> tuning_levels.txt
let level = @vdd[dc]
echo "vdd $&level" >> tuning_levels.txt

* Each tune end and each half of the band is one run from enable. Its first
* code is read after the settle pulse, as in the main bench. b0 to b2 then
* step the code every 50 ns with 100 ps edges, one bit a step, and each code
* is read over the last 20 ns of its plateau. b2 is set in the first code and
* cleared once: at ss_cold the four units of b2 and any step of more than one
* bit had not settled 50 ns after they were switched on. A band step moves
* the tail gate line a little with the amplitude, and the line keeps that
* for microseconds, so the order starts in the middle of the half to keep
* each code near the first in amplitude. b3 stays fixed within a run: it also
* moves the parked varactor segment between vdd and vtune, which kicks vref
* by about 20 mV.
foreach end lo hi
  foreach first 4 12
    strcmp low $end lo
    if $low = 0
      alterparam tune = 0.3
    else
      alterparam tune = 1.3
    end
    alterparam code = $first
    reset
    let level = @vdd[dc]
    alter @vb0[pwl] = [ 0 0 200n 0 200.1n $&level 300n $&level 300.1n 0 400n 0 400.1n $&level 500n $&level 500.1n 0 ]
    alter @vb1[pwl] = [ 0 0 250n 0 250.1n $&level 450n $&level 450.1n 0 ]
    alter @vb2[pwl] = [ 0 $&level 350n $&level 350.1n 0 ]
    save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xdut.vref) v(xdut.byp)
    save v(b0) v(b1) v(b2) v(b3)

    * Keep the record from 179 ns on. The settle pulse has ended by 180 ns
    * (byp below 0.17 V in runs at tt, ss_cold and ff_hot), and the post
    * script fails a reading in which byp passes 0.3 V. After the kick the
    * step stays at 20 ps between the code edges, and the measurement undoes
    * the trapezoidal rule's frequency warping there.
    tran 20p 550n 179n 20p
    let vtank = v(tank_p) - v(tank_n)
    let vout = v(out_p) - v(out_n)
    let vref = v(xdut.vref)
    let byp = v(xdut.byp)
    let b0 = v(b0)
    let b1 = v(b1)
    let b2 = v(b2)
    let b3 = v(b3)
    wrdata tuning_{$end}_c{$first}.dat vtank vout vref byp b0 b1 b2 b3
    echo codes from $first, tune end $end written
    destroy all
  end
end
.endc
