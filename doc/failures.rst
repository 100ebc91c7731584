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
gate bias time constant. Each tune end now starts from its own enabled
balanced point, so no reading follows a tune step. Band steps inside a run
came later (see "Thirty-two starts a tuning run").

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
state a power-up reaches: at codes 0 and 15 it starts from the all-zero
state, ramps every source from 0 over 1 us with the tank damped by 1 ohm
across its ports (no DC current flows in it), runs 3 ms, because the tail
mirror's gate filter settles over about a millisecond, and compares all 369
node voltages with the operating point. At every -40 C point of the
start-up row (tt, ss_cold and ff_hot, 1.62 V and 1.98 V) the largest
difference was 0.55 mV or less, at tt, 1.98 V, code 0 (``signoff sim
benches/once.toml powerup_op --corner C --samples 0 --at vdd=V``, runs of
2026-12-25; see the note on the power-up check below). The core's -40 C
negres runs now take about 20 s each instead of up to 41 minutes.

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
for cosh" and two ran past 30 minutes.

The deck now sets each source's DC value to 0 before the transient, so
that it starts from the all-zero state. That alone was not enough. At tt,
1.98 V, the run stopped with a time step too small at node ibias near 45 us,
then the same cosh error; the step was held to 0.2 us. With 20 ohm of
damping across the tank, near the line's 24 ohm of reactance, the
differential mode stayed lightly damped; 1 ohm holds it far below the
pair's negative resistance. Even so, code 0 at ss_cold, 1.98 V, stopped
near 55 us with a time step too small at ibias and the cosh error, and at
ff_hot, 1.62 V, code 0 had not finished after 95 minutes of CPU, when that
run was stopped.

Cause: the KLU solver. A copy of the ff_hot, 1.62 V run to 4 us showed no
node moving faster than the ramp, yet ngspice took 2133 time points with
81407 Newton iterations, about 38 a point, and held the step near 1.2 ns
from the end of the ramp on; the varactor sections' internal charge nodes
jittered within about 0.2 nV. Neither a larger truncation
tolerance (trtol 20), more iterations a step (itl4 50), a tighter reltol
(1e-4), gear integration, a tenfold gmin nor 5 ohm of damping changed
that: each such copy took 2100 to 4900 time points for the same 4 us. With
ngspice's own sparse solver the same 4 us took 36 time points and 134
iterations, and the whole 3 ms of code 0, 47 s.

Fix: the transient solves with the sparse solver, while the operating
point is still found with KLU, as negres finds it. All six -40 C points
then ran in about 2 minutes each and met the check, the largest difference
0.55 mV (tt, 1.98 V, code 0), with the nodes moving by less than
0.001 mV over the last 0.1 ms (``make once`` benches, runs of 2026-12-25).

Model fitted from small-signal block runs
-----------------------------------------

The first fit of the Verilog-A model took each block's capacitance from an
AC run at its operating point, and the model's frequency lay about 2% from
the extracted VCO's. The tank swings about 1 V peak, differential, and the
core's capacitance rises with the amplitude, as the devices' and the
varactor's capacitance averages over the swing. Fix: every block is driven
with a sine at two amplitudes about the tank's (0.8 and 1.1 V peak) and
read over whole periods of its settled part, and the model interpolates in
its own amplitude between the two. The unit step of the bank is taken from
the drawn core between codes 0 and 7, because the bank alone gives 58.4 fF a
unit where the drawn core gives 55.6 fF (model bench at tt, 2026-12-24).

Model fit read the varactor at the wrong vref
---------------------------------------------

The model bench's first runs on 2026-12-24 met model_agreement with 0.151%
at tt, 0.644% at ss_cold and 0.763% at ff_hot, but the error changed sign
from ss_cold (model low at both tune ends) to ff_hot (high at both ends).
Driving the extracted core at its ports at 0.3, 0.8 and 1.3 V at ss_cold
(a scratch run of the bench's core deck) gave a varactor step of +53 and
-89 fF from 0.8 V, where the varactor block gave +95 and -52 fF, the same
span shifted along the tune axis. Cause: the block deck's own default
``.param tank_cm=0.9 vref_value=1.1`` came after the line with the core's
values that the fit writes, and ngspice keeps the last definition, so the
varactor was biased at 1.1 V at every corner instead of the core's vref
(1.27 V at ss_cold, 1.02 V at ff_hot). Fix: the template has no default,
and the fit refuses a template that sets one of its parameters again
(tests/fit.test). The same day's runs then gave 0.326%, 0.197% and 0.433%.
The varactor block at ss_cold also had not settled to 0.1% by 60 ns, since
its gates charge through 10 kohm, so it now runs 100 ns.

A dc sweep of the model stopped short of its operating point
-------------------------------------------------------------

The example deck's ``dc`` sweep of vtune printed fmon 0.03% to 0.06% away
from ``op`` at the same point (2618.3 against 2619.1 MHz at code 0 and
0.8 V with the tt card). ngspice's convergence test at its default relative
tolerance of 1e-3 passed before the model's outputs had followed the new
tune voltage. Fix: the example sets ``reltol`` to 1e-6, which gives the
``op`` values, and the model bench reads every point with ``op``.

A time limit that a slower day passed
-------------------------------------

The main bench ran 543 s a run in the clean-clone run of ``.ci/run`` of
1816b32 on 2026-12-24 and had signoff's default limit of 30 minutes, about
three times that. On 2026-12-25 the same machine kind, with nothing else
running, took 2.3 to 3.5 times the CPU for every bench, and each main run,
with its two transients, passed 30 minutes, so four rows gave no value and
the run of 0ca3feb ended with SIGNOFF FAIL. Its CPU time, 568.5 minutes,
also passed CI's 2-core budget. Fix, in part: main has a 60-minute limit,
as tuning and the model bench have. Not fixed: the CPU budget, which the
benches must meet on a slow day too; it stays in signoff/pending.

The CPU budget on a slower machine
----------------------------------

On 2026-12-25 the machine ran every bench 2.3 to 3.5 times as slowly as on
2026-12-24 (the clean-clone runs of 0ca3feb and 1816b32). Even
``signoff sim signoff/ilirez.toml tuning --corner tt``, with at most four
other runs beside it, took 1241 s of CPU against 745 s a run with eight runs
sharing the machine in the CI run of 1816b32. No change of the benches
that keeps their readings recovers a factor of three: the transient costs
are in the kit's device models (a varactor swapped for a linear capacitor
in a scratch copy cut a 30 ns run from 5.6 s to 4.3 s), ngspice's sparse and
KLU solvers took 72 s and 68 s for the same 240 ns run side by side, a
reltol of 5e-3 took 3% fewer Newton iterations over 30 ns and no less time,
and a 30 ps step, which took 38 s for 240 ns against about 44 s at 20 ps
(each beside two to four other runs), read code 0 at 1.3 V 1.6 MHz above a
5 ps run where 20 ps reads 0.8 MHz above it. Fix, in part:
the settle pulse ends before 180 ns at the three corners (its switch drive below
0.17 V in scratch runs of codes 0 and 15 at ss_cold and ff_hot), so the
tuning and noise transients stop at 200 ns, as the model bench's already
did, and read their last 20 ns; both fail a record in which byp passes
0.3 V, so a record taken while the pulse still holds the switches fails.
``signoff sim signoff/ilirez.toml tuning``
at ss_cold and ff_hot on 2026-12-25 then read every frequency 0.08 to
0.33 MHz above the 240 ns runs of the CI run of 0ca3feb, every gain within
0.05 MHz/V and both coverage margins within 0.03 MHz (13.599 MHz at
ss_cold, 23.790 MHz at ff_hot), and cut tuning and noise by a sixth.

Not fixed. The clean-clone run of ``.ci/run`` of 835164d on 2026-12-25 met
every row and caught every fault, but took 498.8 minutes of CPU against a
budget of 2 x (120 - 18.7) = 202.6; its tuning bench alone took
235.7 minutes. Two further cuts were tried in scratch copies and not taken.
A settle pulse of half the length (the delay capacitor of ilirez_settle at
half its area, in a copy of the extraction) ends by 110 ns, but it releases
the tail gate line before the reference diode has restored it from the pump
at onset, 2.6 mV high at 230 ns at ss_cold, code 15, 0.3 V, where vref
follows the same course in both runs. The frequency then levels out about
1 MHz from where the full pulse leaves it (2213.8 against 2214.9 MHz), and
the gate line's 2 Mohm filter keeps that error; a reading at 120 ns would
hold it. main's kick with a 20 ps instead of a 10 ps noise step ran 150 ns
of the enable run in 140 s against 184 s, a quarter less, for a changed
start-up record. The tuning bench's floor is then its 256 transients of
200 ns, which alone took more than the budget in that run. A second
clean-clone run, of 0b8aacf later that day, took 411.3 minutes against
208.7, its tuning bench 186.8 minutes. The budget stays in signoff/pending
with the better of the two figures.

Fix, in part, a third time: main's kick (see "The main bench's kick set its
step"). The clean-clone run of 078abd5 on 2026-12-25 took 317.7 minutes
against 2 x (120 - 13.5) = 212.9, with the same sign-off table and every
fault caught; its tuning bench took 162.5 minutes. Two further attempts, in
scratch copies of the extraction on 2026-12-25, looked for a shorter wait
at onset and were not taken. With the vref filter left unbypassed at onset
(its switch held off, so that vrf keeps its operating-point charge), the
frequency in every 10 ns window from 20 to 200 ns stayed within 0.09 MHz of
the full design's at tt and ss_cold (code 15) and ff_hot (code 0), all at
0.3 V. The approach is set by the varactor gates, which sit 26 mV above
vref 20 ns into the run and return through their bias resistors with a time
constant near 58 ns (1.7 mV at 180 ns, ss_cold), and by the tail gate
line, which the reference diode restores with a time constant near 26 ns
at ss_cold. Reading both tune ends in one transient, with the tune stepped
at 200 ns, would have saved a quarter to a third of the tuning time, but
the step moved vref by up to 65 mV through the varactor and the gates' bias resistors, and
100 ns later the frequency still moved by 0.1 MHz in 10 ns at ss_cold and
ff_hot. Halving the wait would need both time constants halved: the diode's
transconductance is set by its 100 uA reference, and lower gate bias
resistors would load the tank. Fixed by reading the codes after band steps inside a run (see
"Thirty-two starts a tuning run").

The main bench's kick set its step
----------------------------------

The main bench's seeded noise kick held each sample for 10 ps. ngspice
takes every sample edge as a breakpoint and starts again from a tenth of
the step after it, so both of main's transients stepped about 2.2 ps on
average, and main was the second largest bench in CI (4657 s of CPU in the
clean-clone run of 835164d). With samples of 50 ps, white to 10 GHz and
within 5% of flat at 2.44 GHz, a 60 ns scratch run of the enable transient
at tt took 25 s against 90 s and gave the same envelope within 2% over its
first 50 ns. Its steps of up to 10 ps between breakpoints, though, read the
frequency 3.4 MHz low (2411.63 MHz in a scratch run of the 250 ns transient
at tt). Fix: the kick holds each sample for 50 ps, the deck writes the
effective step of each reading window, the square root of the sum of h^3
over the sum of h (8.61 ps), and the post script undoes the trapezoidal
warping at that step, as the tuning bench does at its fixed step. The
corrected scratch reading was 2415.06 MHz, 0.44 MHz above a run at a
2.5 ps maximum step (2414.62 MHz, corrected at its effective 2.42 ps). The
10 ps kick, read without a correction as the bench then did, gave
2415.05 MHz in the same test, so the bench reads as before at 0.4 times the
time (117 s against 292 s, each beside two other runs). In the clean-clone
run of 078abd5, main took 1223 s of CPU in all, against 4657 s and 3330 s
in the runs of 835164d and 0b8aacf, and read 2414.8, 2391.4 and 2438.8 MHz
at tt, ss_cold and ff_hot, against 2414.8, 2391.7 and 2438.7 MHz in the run
of 835164d.

Thirty-two starts a tuning run
------------------------------

Every tuning reading started from its own enabled balanced point, so a
tuning run simulated 32 start-ups of 200 ns at a 20 ps step, and the bench
took half of CI's CPU time (162.5 of 317.7 minutes in the clean-clone run
of 078abd5). Fix: each tune end and half of the band is one run from
enable. Its first code is read at 180 to 200 ns as before, and b0 to b2
then step the code one bit every 50 ns with 100 ps edges, each code read
over the last 20 ns of its plateau, so a tuning run is four transients of
550 ns. The model bench runs its 18 comparison points the same way, in
nine runs of 200 to 350 ns a corner. Both post scripts check, over every
reading, that the bits at the core's pins hold its code.

Two orders failed first, in ``signoff sim signoff/ilirez.toml tuning`` runs
at each corner on 2026-12-25. Codes 0 to 7 in turn read code 7 at 0.3 V
1.19 MHz below a 1 us scratch run from enable at ss_cold (0.97 MHz at tt).
A band step moves the tail gate line a little with the amplitude, and the
line's 2 Mohm filter keeps that for microseconds, so the error grows with
the distance from the first code. Starting in the middle of the half
(3, 4, 5, 6, 7, 2, 1, 0) cut that error to 0.46 MHz, but at ss_cold the
step from 3 to 4, three bits at once, had not settled 50 ns later: the
frequency moved by 1.05 MHz between the last two 10 ns windows. A Gray
order from 3 failed at its step from 2 to 6 (0.70 MHz). b2's four units
take about 10 ns to switch on at ss_cold, the amplitude dips to 0.82 V and
recovers over tens of ns, while a bit that switches off acts at once.
The order 4, 5, 7, 6, 2, 3, 1, 0 sets b2 in the first code and only clears
it. In its runs (commit 5deaefd), every reading's frequency moved by at
most 0.24 MHz and its amplitude by at most 0.12% between the last two
windows, at every corner and mismatch sample, and against the 1 us runs
(codes 0 and 7 at 0.3 V, 8 and 15 at 1.3 V, each corner) the readings lay
from 0.27 MHz below to 1.66 MHz above, where each code's own start had read
0.36 to 1.13 MHz above.

The model bench's first order (codes 2, 3, 1, 0, 4, then 8, 9, 11, 15)
switched b2 on at ss_cold and failed there as the tuning bench had. Its
second (4, 0, 1, 3, 2, then 15, 11, 9, 8) met the row, but in the
clean-clone run of ``.ci/run`` of 5deaefd the bank fault, which swaps bits
0 and 3, put eight units on b0, and its step from 0 to 1 had not settled
50 ns later at tt (0.75 MHz between the windows). Two of the fault's three
runs gave no value, so the fault was not caught and the run ended with
SIGNOFF FAIL. The check now switches only b1 on: codes 4, 0 and 2, then 1
alone, then 15, 11, 9 and 8. With it, the clean-clone run of 5aefee3 on
2026-12-26 met every row, caught both faults (the bank fault at 11.5% to
14.3%), and took 101.2 minutes of CPU against 2 x (120 - 6.9) = 226.3,
its tuning bench 1563 s and the model bench 1004 s.

Power-up order left unstated
----------------------------

The datasheet gave no order for vdd, ibias and en. ilirez_settle bypasses
the tail gate line and the vref filter only while en is low and for a short
time after it rises, so with en tied high, or raised before the reference
current is present, en makes no rising edge with the bias up, the starved
tail starts no oscillation for the detector to see, and both filters charge
through their 2 Mohm and 1 Mohm resistors. The start-up row then fails.
The benches start from an operating point with vdd and ibias present, and
the power-up check, which ramps en with the supply, compares node voltages
only after 3 ms, so none of them judged this case. Fix: the datasheet's Ports table and its start-up section state
the order, en low until vdd and ibias are up.
