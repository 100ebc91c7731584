* Ilirez settling after enable, code 8 and tune 0.8 V

.include fixture.spice
xline tank_p tank_n ilirez_line

* enable after 10 ns
.param t_enable=10n kick_sigma=0 en_idle=0
ven en_drive 0 pwl(0 {en_idle*vdd} {t_enable} {en_idle*vdd} {t_enable+0.2n} {vdd})

* seeded white current across the tank, sized below from .noise
ikick tank_p tank_n dc 0 ac 1 trrandom(2 10p 0 {kick_sigma} 0)

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the kick as the main bench does
alterparam en_idle = 1
reset
noise v(tank_p,tank_n) ikick lin 1 2.44e9 2.44e9
let sigma = inoise_spectrum/sqrt(2*10e-12)
alterparam kick_sigma = $&sigma

* Run 1.2 us from enable with the main bench's steps. This transient takes
* about 8 minutes on one thread.
alterparam en_idle = 0
reset
save v(tank_p) v(tank_n) v(out_p) v(out_n) v(en)
tran 5p 1.2u 0 10p
let vtank = v(tank_p) - v(tank_n)
let vout = v(out_p) - v(out_n)
let en = v(en)
linearize vtank vout en
wrdata settling.dat vtank vout en
destroy all

* reference from the enabled balanced point, as in the main bench
alterparam en_idle = 1
reset
save v(tank_p) v(tank_n) v(out_p) v(out_n)
tran 5p 250n 0 10p
let vtank = v(tank_p) - v(tank_n)
let vout = v(out_p) - v(out_n)
linearize vtank vout
wrdata settling_reference.dat vtank vout
.endc
