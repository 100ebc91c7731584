* Ilirez main bench, whole VCO from the enable edge

.include fixture.spice
xline tank_p tank_n ilirez_line

* enable after 10 ns, at the fixture's code 8 and tune 0.8 V
.param t_enable=10n kick_sigma=0 en_idle=0
ven en_drive 0 pwl(0 {en_idle*vdd} {t_enable} {en_idle*vdd} {t_enable+0.2n} {vdd})

* Length of the enable run and of the window read at its end. The post
* script reads the window from main_timing.txt.
.param t_stop=510n t_window=20n
.csparam t_stop={t_stop}
.csparam t_window={t_window}
.csparam t_from={t_stop-t_window}

* Seeded white current across the tank. Its value is set below from the
* tank's equivalent noise current, so start-up grows from a realistic level.
* Each 50 ps sample is a breakpoint. Held samples of 50 ps keep the noise
* white to 10 GHz and its density at 2.44 GHz within 5% of flat; 10 ps
* samples cut the steps to about 2 ps and took 3.6 times as long.
ikick tank_p tank_n dc 0 ac 1 trrandom(2 50p 0 {kick_sigma} 0)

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
let sigma = kick_density/sqrt(2*50e-12)
echo kick noise density $&kick_density A/rtHz, step sigma $&sigma A
alterparam kick_sigma = $&sigma
echo "window $&t_window" > main_timing.txt
echo "stop $&t_stop" >> main_timing.txt

* run from enable
alterparam en_idle = 0
reset
save v(tank_p) v(tank_n) v(out_p) v(out_n) v(en) i(vdd) v(vdd)
tran 5p $&t_stop 0 10p

* power over the reading window
let supply_power = -v(vdd)*i(vdd)
let power_w = -1
meas tran power_w avg supply_power from=$&t_from to=$&t_stop
if power_w <= 0
  echo "error: no supply power over the reading window"
  quit 1
end
let power_mw = power_w*1e3
print power_mw

* buffer swing at the divider input
let vout = v(out_p) - v(out_n)
let buffer_vpp = -1
meas tran buffer_vpp pp vout from=$&t_from to=$&t_stop
if buffer_vpp <= 0
  echo "error: no buffer swing over the reading window"
  quit 1
end

* Effective step over the reading window, sqrt(sum h^3 / sum h). The
* trapezoidal rule reads a frequency low by (pi f h)^2 / 3 at a step h, about
* 3 MHz at the 10 ps steps between breakpoints; over steps of several sizes
* h^2 averages with weight h, and the post script undoes that warping.
let step_end = time[1,length(time)-1]
let step_size = step_end - time[0,length(time)-2]
let step_in = step_end ge $&t_from
let step_enable = sqrt(mean(step_size*step_size*step_size*step_in)/mean(step_size*step_in))
echo "step_enable $&step_enable" >> main_timing.txt

* write the record of the enable run
let vtank = v(tank_p) - v(tank_n)
let en = v(en)
linearize vtank vout en
wrdata main.dat vtank vout en
destroy all

* Run again from the enabled balanced point, with the same kick, for a reading
* that has had no enable edge to recover from. The post script compares the
* two frequencies and takes this amplitude as the final one.
alterparam en_idle = 1
reset
save v(tank_p) v(tank_n) v(out_p) v(out_n)
tran 5p 250n 0 10p

* effective step over the last 20 ns, which the post script reads
let step_end = time[1,length(time)-1]
let step_size = step_end - time[0,length(time)-2]
let step_in = step_end ge 230n
let step_settled = sqrt(mean(step_size*step_size*step_size*step_in)/mean(step_size*step_in))
echo "step_settled $&step_settled" >> main_timing.txt

* write the record of the settled run
let vtank = v(tank_p) - v(tank_n)
let vout = v(out_p) - v(out_n)
linearize vtank vout
wrdata main_settled.dat vtank vout
.endc
