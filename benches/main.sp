* Ilirez main bench, whole VCO from the enable edge

.include fixture.spice
xline tank_p tank_n ilirez_line

* enable after 10 ns, at the fixture's code 8 and tune 0.8 V
.param t_enable=10n kick_sigma=0 en_idle=0
ven en_drive 0 pwl(0 {en_idle*vdd} {t_enable} {en_idle*vdd} {t_enable+0.2n} {vdd})

* Seeded white current across the tank. Its value is set below from the
* tank's equivalent noise current, so start-up grows from a realistic level.
ikick tank_p tank_n dc 0 ac 1 trrandom(2 10p 0 {kick_sigma} 0)

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the kick from .noise at the enabled balanced point
alterparam en_idle = 1
reset
noise v(tank_p,tank_n) ikick lin 1 2.44e9 2.44e9
let kick_density = inoise_spectrum
let sigma = kick_density/sqrt(2*10e-12)
echo kick noise density $&kick_density A/rtHz, step sigma $&sigma A
alterparam kick_sigma = $&sigma
alterparam en_idle = 0
reset

* run 300 ns from enable
save v(tank_p) v(tank_n) v(out_p) v(out_n) v(en) i(vdd) v(vdd)
tran 5p 310n 0 10p

* power over the last 20 ns
let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=290n to=310n
let power_mw = power_w*1e3
print power_mw

* buffer swing at the divider input
let vout = v(out_p) - v(out_n)
meas tran buffer_vpp pp vout from=290n to=310n

* write the record for the settling and frequency measurement
let vtank = v(tank_p) - v(tank_n)
let en = v(en)
linearize vtank vout en
wrdata main.dat vtank vout en
.endc
