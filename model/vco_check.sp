* Ilirez model check, the whole VCO at the comparison points

.include fixture.spice
.include line.spice
xline tank_p tank_n ilirez_line
ven en_drive 0 {vdd}

* The same 1 ns kick and fixed 20 ps step as the tuning bench, whose
* comments give the reasons
ikick tank_p tank_n pwl(0 0 0.1n 20u 1.1n 20u 1.2n 0)
.options sparse trtol=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every bit alone and the ends of the band, in three runs from enable at
* each tune: codes 4, 0 and 2, then 1, then 15, 11, 9 and 8, with 11 and 9
* only on the way. As in the tuning bench, the first code is read at 200 ns
* and each later one over the last 20 ns of a 50 ns plateau after a band
* step with a 100 ps edge. Only b1 is ever switched on: with bits 0 and 3
* of the bank swapped, b0 switched eight units on, which had not settled
* 50 ns later.
foreach tune_value 0.3 0.8 1.3
  foreach first 4 1 15
    alterparam code = $first
    alterparam tune = $tune_value
    reset
    let level = @vdd[dc]
    let t_stop = 200e-9
    if $first = 4
      alter @vb1[pwl] = [ 0 0 250n 0 250.1n $&level ]
      alter @vb2[pwl] = [ 0 $&level 200n $&level 200.1n 0 ]
      let t_stop = 300e-9
    end
    if $first = 15
      alter @vb0[pwl] = [ 0 $&level 300n $&level 300.1n 0 ]
      alter @vb1[pwl] = [ 0 $&level 250n $&level 250.1n 0 ]
      alter @vb2[pwl] = [ 0 $&level 200n $&level 200.1n 0 ]
      let t_stop = 350e-9
    end
    save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xdut.byp)
    save v(b0) v(b1) v(b2) v(b3)
    tran 20p $&t_stop 179n 20p
    let vtank = v(tank_p) - v(tank_n)
    let vout = v(out_p) - v(out_n)
    let byp = v(xdut.byp)
    let b0 = v(b0)
    let b1 = v(b1)
    let b2 = v(b2)
    let b3 = v(b3)
    wrdata vco_t{$tune_value}_c{$first}.dat vtank vout byp b0 b1 b2 b3
    echo codes from $first, tune $tune_value written
    destroy all
  end
end
.endc
