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

* Every bit alone and the ends of the band, each point from its own enabled
* balanced point
foreach code 0 1 2 4 8 15
  foreach tune_value 0.3 0.8 1.3
    alterparam code = $code
    alterparam tune = $tune_value
    reset
    save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xdut.byp)
    tran 20p 200n 180n 20p
    let vtank = v(tank_p) - v(tank_n)
    let vout = v(out_p) - v(out_n)
    let byp = v(xdut.byp)
    wrdata vco_c{$code}_t{$tune_value}.dat vtank vout byp
    echo code $code tune $tune_value written
    destroy all
  end
end
.endc
