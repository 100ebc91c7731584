Ilirez VCO model example
* ilirez_vco.osdi and the fitted card are read from the folder ngspice runs in.
.include ilirez_vco_fit.model

vdd vdd 0 1.8
vtune vtune 0 0.8
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
ven en 0 1.8

nvco out_p out_n vtune b3 b2 b1 b0 en vdd 0 fmon amon ilirez_vco_fit

* Divider input
cload_p out_p 0 20f
cload_n out_n 0 20f

.control
* Load the model before the netlist is parsed; a plain osdi command here comes too late.
pre_osdi ilirez_vco.osdi
set num_threads=1

* Tighten the relative tolerance: at the default 1e-3 a dc sweep stops with
* fmon up to 0.06% from the value that op gives at the same point
option reltol=1e-6
save v(out_p) v(out_n) v(fmon) v(amon)

* Sweep the tune voltage at four band codes
foreach code 0 5 10 15
  let code = $code
  let level3 = 1.8 * floor(code / 8)
  let level2 = 1.8 * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = 1.8 * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = 1.8 * (code - 2 * floor(code / 2))
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  echo
  echo code $code: fmon in GHz and amon in V peak differential
  dc vtune 0.3 1.3 0.1
  print v(fmon) v(amon)
end

* Run code 8 at 0.8 V for 20 ns
alter vb3 dc = 1.8
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vtune dc = 0.8
tran 10p 20n
let vdiff = v(out_p) - v(out_n)
meas tran swing pp vdiff from=1n to=20n

* Time 28 cycles between rising zero crossings
* A failed measure keeps the old value, so each starts from -1 and is checked.
let first = -1
let last = -1
meas tran first when vdiff=0 rise=2
meas tran last when vdiff=0 rise=30
if first < 0 or last < 0
  echo error: fewer than 30 rising zero crossings in 20 ns
  quit 1
end
let fzero = 28 / (last - first) / 1e9
meas tran fmonitor avg v(fmon) from=$&first to=$&last
let deviation = 100 * (fzero - fmonitor) / fmonitor
let amplitude = mean(v(amon))
echo
echo swing of out_p - out_n: $&swing Vpp
echo amon: $&amplitude V peak
echo frequency from zero crossings: $&fzero GHz
echo fmon: $&fmonitor GHz
echo deviation: $&deviation %
wrdata example_tran.txt v(out_p) v(out_n) v(fmon)
quit
.endc

.end
