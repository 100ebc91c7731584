* Ilirez tuning bench, every code at both tune ends

.include fixture.spice
xline tank_p tank_n ilirez_line

* the loop below sets code and tune
.param kick_sigma=0
ven en_drive 0 {vdd}

* seeded white current across the tank, sized below from .noise
ikick tank_p tank_n dc 0 ac 1 trrandom(2 20p 0 {kick_sigma} 0)

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the kick from .noise at code 8, tune 0.8 V
noise v(tank_p,tank_n) ikick lin 1 2.44e9 2.44e9
let sigma = inoise_spectrum/sqrt(2*20e-12)
alterparam kick_sigma = $&sigma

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
    save v(tank_p) v(tank_n) v(out_p) v(out_n) v(xdut.vref)
    tran 5p 240n 0 20p

    * keep the last 20 ns at a 5 ps step
    let vtank = v(tank_p) - v(tank_n)
    let vout = v(out_p) - v(out_n)
    let vref = v(xdut.vref)
    linearize vtank vout vref
    set run = $curplot
    setplot new
    let time = {$run}.time[44000,48000]
    let vtank = {$run}.vtank[44000,48000]
    let vout = {$run}.vout[44000,48000]
    let vref = {$run}.vref[44000,48000]
    setscale time
    wrdata tuning_c{$code}_{$end}.dat vtank vout vref
    echo code $code tune end $end written
    destroy all
  end
end
.endc
