Design failures
===============

Each entry gives what failed, its cause and the fix. They are in the order
they were met while the first transistor circuit was brought up.

Varactor copies made the transient 10 times slower
--------------------------------------------------

The varactor was first drawn as 316 repeated one-finger instances. A 150 ns
transient had not finished after 12 minutes of CPU. The kit's varactor is a
behavioural model with a nonlinear charge and a voltage-dependent resistor,
and its evaluation dominated the matrix load time (13 s of 17 s in an 8 ns
run). The fix is one instance a side and segment, with the finger count in
``VM``. The whole 150 ns run then takes about 20 s.

Kit varactor symbol squares the finger count
--------------------------------------------

The kit's xschem symbol for ``cap_var_lvt`` writes both ``VM=`` and ``m=``.
The model already multiplies by ``VM``, so ngspice gives ``VM`` squared: an
instance with ``VM=20`` gave 1.49 pF in place of 75 fF. The varactor
instances override the symbol's format and write ``VM`` alone.

Tank frequency 6% high at the first run
---------------------------------------

The first oscillation at code 8 and 0.8 V was at 2.586 GHz. The pair, sized
for slow-cold headroom, brings less capacitance than the 1.0 pF budget once
the buffer and wires are counted. The MIM load was enlarged from 15 um to
16.8 um units, and the varactor from 120 to 160 fingers a side for the
fine-tune gain.

Standard PMOS too slow for the vref branch
------------------------------------------

The vref mirror left its PMOS diode at 1.38 V of gate drop. The kit's
``pfet_01v8`` model has a threshold near 0.99 V at L = 0.5 um, against
0.58 V at 0.15 um. The vref branch uses ``pfet_01v8_lvt`` at 0.5 um.

Varactor gates drifted for 100 ns after start-up
-------------------------------------------------

The tuning bench rejected its first readings: the frequency still moved by
1 MHz between the last two 10 ns windows at 50 to 70 ns. Two slow nodes were
found. vref was a poly resistor fed by a current, so the charge that the
varactor gates exchange at start-up moved it by 45 mV with a time constant
near 100 ns. vref is now the output of a PMOS follower behind a 320 kHz
filter. The tail gate line had a 5 kohm filter, so the tail ripple pumped it
by 14 mV at start-up and the tail current took 100 ns to come back. That
resistor is now 500 ohm. After both fixes the frequency is within 0.3 MHz
from 25 ns on.

Tune step in one run disturbed the readings
-------------------------------------------

A step of vtune from 0.3 V to 1.3 V inside one transient couples through the
varactor into its AC-coupled gates, about 0.15 V, which then settles with the
gate bias time constant. Each code and tune end now starts from its own
enabled balanced point, so no reading follows a step.

Varactor model overflowed in the operating point
------------------------------------------------

The negative-resistance bench stopped with "out of range for cosh" in the
kit varactor during Newton iterations from an all-zero guess. The benches
now set the varactor gate and well nodes and vref near their bias with
``.nodeset``, and the supply sweep runs downwards from 2.0 V.

Two rows missed at the passive crossings
----------------------------------------

The crossing run, outside CI, put the transistor corners against the
opposite passive corners. At ss, -40 C, 1.62 V with the passives low, the
band started at 2395 MHz, so coverage missed by 15 MHz. At ff, 85 C,
1.62 V with the passives high, the start-up ratio fell to 1.98. The bank
unit and the varactor were both made 10% larger, which widens the band
without changing the step-to-range ratio, the MIM load was trimmed to
re-centre it, and the tail was raised from 20 to 24 mirror units (2.4 mA).

Stretch phase noise missed by 0.3 dB
------------------------------------

With the vref filter at 320 kHz the estimate at tt was -114.7 dBc/Hz against
the stretch figure of -115 dBc/Hz, and its frequency-noise term, from the
varactor gate bias, was 9 dB above the tank term. The filter resistor was
doubled to 100 kohm, so the corner is 160 kHz. The cost is a slower frequency
settling after enable, which the synthesizer's loop tracks.

Tail flicker put the phase noise 13 dB over the limit
-----------------------------------------------------

The phase-noise estimate first left out the low-frequency noise of the tail
and its bias. Once it was counted, as the ``.noise`` voltage at the tail net
times the static pushing against that net, the estimate at tt rose from
-117.2 to -98.2 dBc/Hz at code 8, and to -95.3 dBc/Hz at code 0, against the
specification's -108 dBc/Hz. The tail-current check and the dynamic pushing
at 1 MHz confirm the term within 1 dB. The pushing is 490 to 983 MHz/V over the codes
once the vref share is taken out. The noise is the flicker of the reference
diode XMD in ilirez_tail, which the 24-unit mirror copies to the tail. The
gate resistor was cut from 5 kohm to 500 ohm for start-up (see above), so it
filters nothing near 1 MHz. The tail was redesigned with long mirror units
behind a 2 Mohm gate filter (next note), and the estimate then read
-111.1 dBc/Hz at worst in the sign-off run of 2026-12-23.

Enable reading far from the settled frequency
---------------------------------------------

The main bench compares the frequency at the end of its enable run with a
second run started from the enabled balanced point. At tt the enable run
read 2409.5 MHz over 290 to 310 ns and the settled run 2393.8 MHz, so the
post script fails the run. When en rises, the tank common mode falls from
1.80 V to about 1.26 V. The step reaches the varactor gates through their
coupling MIMs and pulls vref from 1.127 V to 0.958 V by 100 ns. vref then
recovers through its filter with a time constant near 1.7 us (0.974 V at
300 ns, 1.072 V at 2 us). Started from the balanced point, vref stays within
7 mV of 1.127 V over 1.5 us. The fix belongs to the circuit, because an
enable run would have to last about 5 us to come within 1 MHz. vref is now
the source of a PMOS follower whose gate carries the filter, and the settle
block ties that filter to its source while en is low. In the sign-off run of
2026-12-23 the two readings of main agreed within 0.85 MHz at every corner.

A filtered tail gate line is pumped by the tail node
----------------------------------------------------

The fix for the tail flicker was tried on a netlist of the tail outside the
sign-off flow, at tt, ss_cold and ff_hot, code 8 and tune 0.8 V. Mirror units
of 80/2 um in place of 30/0.5 um, a 2 Mohm poly resistor into the gate line
and a separate small mirror for the buffer bring the tail current noise at
1 MHz from 323 pA/rtHz to 44.6 pA/rtHz in ``.noise`` at tt. Two effects of the
slow gate line then appear. At enable the drain step of the mirror lifts the
gate line by about 35 mV, so the tail current overshoots. When the
oscillation starts, the mean of the tail node rises by about 0.18 V and its
overlap capacitance pumps the floating gate line by 4.3 mV at tt and 8 mV at
ss_cold, which the 70 us filter keeps for tens of microseconds. A run started
from the balanced point then reads another tail current than a run from
enable, by about 4%.

A start-up bypass removes both. A small detector on the tank ports drives a
pulse of about 130 ns that connects the gate line to the reference diode and
the vref filter to its source, from the oscillation's onset, and en holds it
on for about 170 ns after it rises. The tail and the bypass are now the
leaves ilirez_tail and ilirez_settle. A reading from the balanced point needs
about 200 ns before it is settled, so the tuning and noise transients grew
from 70 and 80 ns to 240 ns, and tuning takes about four times as long.

Operating point lost in a loop through the settle block
-------------------------------------------------------

The first drawn settle block biased its detector from the tail's PMOS
reference (pbias). In the negres bench, ngspice then needed gmin stepping for
most operating points and for every point of the supply sweep, and printed
"out of range for cosh" from the kit varactor during the search, so 19 of 25
runs failed at tt. The reason is a loop that exists only while Newton
iterates: byp drives the bypass of the gate resistor, the gate line sets
pbias through the reference branch, and pbias sets the detector's pull-up,
which drives byp again. Tying the bypass gate to ground removed every error.
The detector is now biased from vdd through poly (1.2 Mohm into its replica,
250 kohm pull-up), which opens the loop. All 25 runs of the negres bench
then converge without gmin stepping or error.

Onset disturbs vref through the bypassed reference
--------------------------------------------------

At onset the tail pump lifts the gate line by about 9 mV at ss_cold. While
byp is high the diode carries that disturbance, and the reference branch,
whose gate sat on the filtered line, copied it into vrr and, through the
bypassed vref filter, into vref (+45 mV). vref took over 200 ns to return,
so a reading from the balanced point at ss_cold was still 0.9 MHz from the
enable run. The reference branch now mirrors the diode node ibias, so the
gate line feeds nothing but the tail units once the pulse ends, and the vref
bypass switch has a half-size dummy driven by bypb, as the gate-line bypass
has, because its charge injection at turn-off left the follower gate 2 mV
low with a 4 us time constant. During the pulse ibias is still tied to the
gate line, so vrr and vref still rise at onset (about +30 mV at ss_cold) and
vref returns over about 200 ns at ss_cold. Runs outside the sign-off flow at
ss_cold, code 8, tune 0.8 V put the remaining difference between the enable
run and a run from the balanced point at about 0.3 MHz when both are read
late (500 and 400 ns).

AC matrix found singular in one mismatch sample
-----------------------------------------------

With the new tail, the negres bench's AC run at code 6 of tt sample 16
stopped with "matrix is singular" under the sparse solver, after an
operating point that had converged, so startup_gm_mismatch had no value.
The same deck ran through with KLU, and with the sparse solver at smaller
pivot tolerances, giving the same ratios to the printed digits. negres runs
no ``.noise``, so it now uses KLU.

Poly resistors lost their implant in the core's GDS
---------------------------------------------------

The first GDS of the assembled core failed LVS: every high-resistance poly
resistor came out as generic poly. Magic 8.3.629 drops the RPM layer (86/20)
of a cell that it has already written to GDS in the same session, and the
script wrote each leaf before the core. The script now reads every cell
back from disk (``flush``) before it writes the core.

Varactor units against LVS
--------------------------

LVS compared the drawn varactor, 176 stripes of 2 by 0.18 um, with the
schematic's single instance W=2 VM=176, and failed on its width, because
LVS multiplies only by m. The kit's symbol writes the varactor as m=176
when xschem netlists for LVS, so the drawn core is compared with a netlist
written that way (``make lvs_netlist``), while the simulated schematic keeps
VM. The project's extraction keeps each stripe as an instance of its own,
because the kit's varactor with its width summed is another model.

A tank feed that ran the whole core
-----------------------------------

With the buffer below the tail, its two 2 um met5 feeds ran 528 um and put
about 80 fF on each tank node, more than half of all the feed capacitance.
The buffer now sits between the attach plates and the pair, with feeds of
2 um, and the feed bodies carry about 72 fF a side in all.

Resistor bodies extracted as nodes of their own
-----------------------------------------------

Magic extracts a metal resistor's body as a node of its own. signoff's
extraction ties each body to ground through 1e15 ohm, so the capacitance of
the feeds and the tail strap leaves the circuit (about 72 fF a side and
86 fF on the strap). The project's extraction splits each capacitor on a
body in halves onto the resistor's ends (tests/merge.test).

Operating points at -40 C on the extracted core
-----------------------------------------------

The negres bench's operating points at -40 C need gmin stepping, on the
schematic too (166 steps in a run), and on signoff's own extraction of the
core, with one device a finger, each of them took about 13 s: the -40 C runs
did not finish within 30 minutes. With the fingers merged the runs finished,
but the two ff_hot runs at -40 C printed "out of range for cosh" from the
kit varactor and were void.

Cause: at -40 C on the ff models Newton does not converge from the
fixture's start at any code, and ngspice's dynamic gmin stepping, which
sets every node to 0 V before it starts, drove the varactor gate node
xvar_gp to about 1e13 V, out of the range of the varactor model's cosh().
A copy of the kit model with a cosh() probe on each terminal named the gate
node; its well and internal nodes stayed in range. The node is not short of
a DC path: at the operating point every node of the extraction reaches a
port through a resistor or a conducting channel (xvar_gp through its 10 um
bias resistor to vref). Starts do not cure it either: no single node's
start let Newton converge, only starts on every named node together with
the switched-on bank plates did, and a different handful fails.

Fix: the negres bench runs with gmin stepping off, so that ngspice goes from
Newton to source stepping, which finds every point with no error; the
fixture also starts xvar.w3 at vtune for codes 8 to 15 (b3 ties it there)
and at vdd below, where it had been vdd for every code.
benches/powerup_op.sp (``make once``) shows that the point found is the
state a power-up reaches: at codes 0 and 15 it ramps every source from 0
over 1 us with the tank damped by 20 ohm across its ports (no DC current
flows in it), runs 3 ms, because the tail mirror's gate filter settles over
about a millisecond, and compares all 357 node voltages with the operating
point. At ff_hot, -40 C, 1.62 V and 1.98 V the largest difference is
0.21 mV, at the tail node td (``signoff sim benches/once.toml powerup_op
--corner ff_hot --samples 0``). The core's -40 C negres runs now take about
20 s each instead of up to 41 minutes.

That was not enough at the crossing corner ff, passives high, -40 C: in
``make crossings`` of 2026-12-24 the run at 1.62 V still printed "out of
range for cosh" during source stepping, and once the varactor was split into
sections (below) source stepping failed at both supplies and ngspice fell
back to its transient operating point, which had not finished after
15 minutes and, tried with a short run, left vref at 0.30 V. A copy of the
run that printed the failing iterate showed vref at 4210 V: the bias chain
(the reference diode and the tail's gate line ng, the PMOS mirror pbias, RREF
vrr and the follower's filtered gate vrf) starts in weak inversion at
-40 C on the ff models, its nodes see little more than gmin while source
stepping starts, and vref, which feeds the varactor gates through their bias
resistors, runs away. Fix: the fixture starts those nodes near their
operating point too (ibias and ng at 0.7 V, pbias at vdd - 0.77 V, vrr and
vrf at 0.52 V, nb at 0.73 V). With that start, negres at the three crossing corners gave a value at every
code, temperature and supply (192 values; ``signoff sim
benches/crossings.toml negres``, 2026-12-24, on the build with two sections
of 2 um stripes), and ``make crossings`` on the final build did so too. Starts on the bank's bias nodes as well made it worse: the same
copy then failed at code 0 too.

Varactor stripes made the extracted VCO 200 times slower
--------------------------------------------------------

Magic extracts each varactor stripe as an instance of its own, 462 of them
then. A 20 ns transient of the whole VCO at tt, code 8, on that netlist took
351 s of analysis against 1.7 s with the stripes merged and 1.2 s on the
schematic, so a tuning run would have taken about a day and a half. The
cause is the same as the first entry: the kit varactor is a behavioural
model, and its evaluation dominates the load. ``make extract`` now writes
each group of parallel stripes as one kit instance with ``m`` equal to its
count (tests/merge.test), which gives the same AC capacitance and Q to ten
digits. ``VM`` would drop 175 of every 176 of the model's 0.15 fF terminal
capacitors, and signoff refuses to simulate it. The m copies share one
mismatch draw, so the varactor's spread on this netlist is overstated (see
the next entry).

The band fell 165 MHz on the extraction
---------------------------------------

On the extraction, main at tt read 2247.2 MHz at code 8 and 0.8 V against
2412.7 MHz on the schematic, below 2380 MHz, and negres at ss_cold read
2.90 to 3.88 pF of core capacitance at the tank ports against 2.43 to
3.46 pF. The wiring the extraction adds is about 0.45 pF across the tank
(0.16 pF of it between the two sides, most of it on the pair feeds), where
the schematic's estimate had put 40 fF on each tank node. The MIM load,
the fixed capacitance, gave it back: 16.0 um plates became 12.2 um, and
main at tt read 2414.0 MHz. The schematic's wire loads in
spice/ilirez_core.spice are now the extracted capacitance of each feed.

Fine-tune gain under the shared varactor draw
---------------------------------------------

With the varactor merged, tuning at ss_cold missed fine_tune_mismatch:
25.27 MHz/V at code 7 of mismatch sample 4, where the nominal is
43.7 MHz/V. One draw moves all 176 stripes of a half together, so a sample
moves the varactor by tens of percent, where 176 separate stripes would
average out. The fine-tune gain spans 70/25.27 = 2.77 from ff_hot to this
sample, against 90/30 = 3 allowed, so there is room for about 8% only. The
base varactor grew from 16 by 11 stripes a side to 18 by 12 (216), with the
b3 segment at 5 by 12 (60), and the MIM load shrank to 11.75 um: that gave
29.79 MHz/V, still 0.21 short, as the gain grows slower than the stripe
count (about as its 0.8th power). The base varactor is now 19 by 12 (228)
and the MIM load 11.65 um (main at tt: 2415.9 MHz at code 8). In signoff sim
tuning runs of 2026-12-24 ss_cold now reads 30.49 MHz/V at worst, but the
samples' draws moved with the netlist, and sample 2 reads 96.83 MHz/V at tt
and 101.61 MHz/V at ff_hot, over the 90 limit.

Cause, from the kit's model: the varactor's mismatch terms divide by the
square root of its own area and VM, so an m copy carries the draw of one
2 by 0.18 um stripe, about 35% (sigma) of its capacitance swing over 16
seeds (a scratch AC run of one kit varactor at tt, not kept in the
project), and the whole varactor then had four draws (base
and b3 segment, each side). The ss to ff spread of the swing itself is
1.40 (the model's oxide and depletion corners, the whole C-V step lying
inside the tune range), and the gain falls by 1.16 from code 0 to code 7 as
the frequency does, so the samples left less than the 3 to 1 window.

Fix, in two steps that also suit the silicon. First, each side's varactor
became two sections (rows 0 to 5 and 6 to 11), each with its own gate net,
pair of coupling MIMs and 10 kohm bias resistor, so that the four base
sections draw apart; the gate noise that reaches the tank also falls, since
the sections' resistors are independent. The gain's sigma over the samples
fell from 15.8 to 11.6 MHz/V at tt, and the extremes became 33.92 MHz/V
(ss_cold sample 1) and 95.94 MHz/V (ff_hot sample 2). Second, the stripes
became 4 um wide, whose draw is about 25% of the swing (the same scratch
run, same seeds), at a Q of about 12 instead of 15 at the C-V step (negres
reads 11.7 at tt, tune 0.8 V, in the CI run), in 6
rows of 18 a side (108, b3 segment 30), with the MIM load at 12.25 um. In
``signoff sim signoff/ilirez.toml tuning`` at tt, ss_cold and ff_hot of
2026-12-24, fine_tune_mismatch read 46.33 to 87.45 MHz/V (sigma 5.3 to
6.0) and coverage_mismatch 10.45 MHz at worst (ss_cold sample 1); main at
tt read 2414.8 MHz at code 8 and 0.8 V.

Once-only checks that no longer reached the circuit
---------------------------------------------------

When signoff/ilirez.toml moved to the extraction, its library came to hold
the drawn core alone. Three once-only checks still worked on schematic
copies. ``strap_2f0``, on its first run, stopped with "unknown subckt",
because the leaf cells were no longer supplied; ``tail_sense`` makes its copy
the same way and had not been run since. The gate-resistance
check, which replaced the pair's schematic, ran and printed a start-up
ratio, but on the plain extraction, without its resistors (2.49, the same
as without them). Fix: the core copies of ``tail_sense`` and ``strap_2f0``
include the leaf netlists themselves, and the gate-resistance copy is made
from the extraction, with a resistor in series with each of the four merged
pair devices; ``make`` fails when it finds other than four. On 2026-12-24
it read 2.41 at its worst point, ss_cold, 85 C, 1.62 V.

A power-up check that did not start from zero
---------------------------------------------

benches/powerup_op.sp ramps every source from 0 over 1 us with PWL
waveforms, but ngspice starts a transient from the operating point of the
sources' DC values, not from the waveforms at time 0. Its runs therefore
started from the operating point they were meant to check, stepped every
source to 0 at time 0 and ramped back. In ``make once`` of 2026-12-24 on the
sectioned varactor, that form agreed within 0.23 mV (tt) and 0.24 mV
(ss_cold) at 1.62 V, while two runs at 1.98 V stopped with "out of range
for cosh" and two ran past 30 minutes. Fix, in part: the deck now sets each
source's DC value to 0 before the transient, so that it starts from the
all-zero state. Not fixed: at tt, 1.98 V, that run stopped with a time step
too small at node ibias near 45 us, then the same cosh error. A copy of
that run held to 10 ns steps passed 46 us smoothly, with the tail's gate
line still charging through its 2 Mohm filter, so the deck now holds the
step to 0.2 us. With gear integration it had not finished code 0 after
25 minutes, and with the 0.2 us step five of the six runs had not finished
code 0 after 20 minutes. The check stays open in signoff/pending.
