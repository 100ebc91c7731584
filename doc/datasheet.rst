Ilirez datasheet
================

Ilirez is a 2.4 GHz ISM-band differential LC VCO in SKY130 for the
synthesizer of a low-power radio. Its resonator is a shorted, tapered
differential line loaded by a MIM capacitor. A complementary lvt
cross-coupled pair restores the tank loss, a mirrored tail sets its current
from a 100 uA reference, a MIM-coupled MOS varactor tunes finely and a 4-bit
binary MIM bank selects the band. A CML buffer drives the clock input of the
synthesizer's divide-by-2.

Every figure in this datasheet is simulated on the project's extraction of
the drawn core (``make extract``: capacitance of every wire, fingers and
varactor stripes merged) with the tapered line attached, unless it says
otherwise. The tables of rows come from the full sign-off run ``signoff run
signoff/ilirez.toml`` that ``.ci/run`` made on a clean clone of commit
5aefee3 on 2026-12-26 (the CI run; the README gives its time); the other
figures name the run that made them.
Figures marked "schematic" come from the leaf netlists of xschem with the
extracted wire loads of ``spice/ilirez_core.spice``, and figures marked
"model" from the Verilog-A model (see Model).

Results
-------

The table gives every row of the specification on the extracted core, worst
over the corners tt, ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot
(ff, 1.98 V, 85 C, passives low), and over the mismatch samples at tt where a
row has them. The start-up rows include runs at -40 C and 85 C and at 1.62 V
and 1.98 V of each corner. All figures are from the CI run (see above).

.. list-table::
   :header-rows: 1
   :widths: 40 16 20 10 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
   * - Frequency at code 8, tune 0.8 V, from enable
     - 2380 to 2500
     - 2414.8
     - MHz
     - tt
   * - Frequency at code 8, tune 0.8 V, over corners
     - 2240 to 2640
     - 2391.4 to 2438.8
     - MHz
     - ss_cold, ff_hot
   * - Coverage margin of 2380 to 2500 MHz
     - at least 0
     - 13.91
     - MHz
     - ss_cold
   * - Coverage margin, 5 mismatch samples
     - at least 0
     - 16.00
     - MHz
     - tt sample 1
   * - Fine-tune gain, every code
     - 30 to 90
     - 52.2 to 81.4
     - MHz/V
     - ss_cold, ff_hot
   * - Fine-tune gain, 5 mismatch samples
     - 30 to 90
     - 54.2 to 78.1
     - MHz/V
     - tt samples 1, 2
   * - Buffer swing into the divider input
     - at least 400
     - 1447
     - mVpp
     - ff_hot
   * - Pair conductance over the rest of the tank loss
     - at least 2
     - 2.49
     -
     - ss_cold, 85 C, 1.62 V
   * - Same, 20 mismatch samples
     - at least 2
     - 3.11
     -
     - tt sample 13
   * - Amplitude error 100 ns after enable
     - at most 10
     - 2.73
     - %
     - ss_cold
   * - Lowest supply keeping the tail within 5%
     - at most 1.62
     - 1.587
     - V
     - ss_cold
   * - Supply power of core, buffer and bias
     - at most 12
     - 7.25
     - mW
     - tt
   * - Phase noise at 1 MHz, estimate
     - at most -108
     - -111.65
     - dBc/Hz
     - tt
   * - Phase noise at 1 MHz, estimate, stretch
     - at most -115
     - -111.65 (missed)
     - dBc/Hz
     - tt
   * - Model frequency against the extracted VCO
     - at most 1
     - 0.411
     - %
     - ff_hot, code 0, 1.3 V

The stretch row gates nothing and is missed by 3.4 dB (see Phase noise
estimate). The pending list, signoff/pending, gives every row that is not
met with its reason.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - supply, vdd to vss
     - 1.62 to 1.98 V
     - one supply for core, buffer and bias
   * - temperature
     - -40 to 85 C
     -
   * - reference current into ibias
     - 100 uA
     - sets the 2.4 mA core tail and the 1.2 mA buffer tail
   * - tune voltage
     - 0.3 to 1.3 V
     - through about 1 kohm of source resistance in every bench
   * - band code b3 to b0
     - 0 to 15
     - static CMOS levels; code 0 is the highest band
   * - load on out_p, out_n
     - the clock input of a CML divide-by-2
     - the benches' divider_load, with its wire
   * - line at tank_p, tank_n
     - ilirez_line, 1.6 nH, Q 15 at 2.44 GHz
     - the bench model of the tapered line

The process corners of the sign-off are tt at 1.8 V and 27 C, ss at 1.62 V
and -40 C with the resistors and capacitors high, and ff at 1.98 V and 85 C
with them low. ``make crossings`` adds three corners where these ranges
cross (see Crossing corners).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - ibias
     - input
     - 100 uA sunk into the core
     - reference current
   * - en
     - input
     - CMOS
     - high runs the VCO; low cuts the core and buffer tails. Hold en low
       until vdd and ibias are up, then raise it.
   * - b3, b2, b1, b0
     - input
     - CMOS
     - band code, b3 the MSB; a set bit adds capacitance
   * - vtune
     - input
     - 0.3 to 1.3 V
     - fine tuning; a higher voltage gives a higher frequency
   * - tank_p, tank_n
     - inout
     - near vdd minus the PMOS gate drop
     - line attach points
   * - out_p, out_n
     - output
     - CML
     - to the divider input

Resonator
---------

The tank follows the capacitor-loaded tapered half-resonator of *60 GHz
Tapered Transmission Line Resonators* (Marcu and Niknejad, section 2.3.3).
At 60 GHz the line is a large part of a quarter wave and stores much of the
tank's electric energy. At 2.44 GHz a quarter wave in oxide is about 15 mm,
so only the inductive end of the line is kept, 25 degrees from the short,
and the MIM load, the bank, the varactor and the devices carry the
capacitance. The taper keeps the principle of section 2.1: wide conductors
with a wide gap where the current peaks (at the short), narrow ones with a
tight gap toward the tank, where the voltage peaks. Here the characteristic
impedance therefore rises from 25 ohm at the short to 101 ohm at the tank
end, the opposite of the 60 GHz optimum, because the line is only the
inductor and electric energy in it works against its Q.

The line is a bench model written by ``line/taper.tcl``: a 16-section RLGC
ladder whose loss is scaled to give Q = 15.0 at 2.44 GHz and whose impedance
is scaled to 1.6 nH there. Its values are the same at every corner. A uniform
line of the same length, inductance and loss model reaches Q = 14.3. The
line's reactance-slope factor (w/X) dX/dw is 1.069 at 2.44 GHz, against 1 for
a lumped inductor and 2 theta / sin 2 theta = 1.139 for a uniform line. Against
a lumped inductor of the same inductance the line therefore scales the
fine-tuning range by 2/(1 + 1.069) = 0.967, where a uniform line would give
0.935.

Changes from the 60 GHz design
------------------------------

The resonator comes from *60 GHz Tapered Transmission Line Resonators*
(Marcu and Niknejad). The table gives what changed on the way to this band
and process, and why.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 40

   * - Item
     - 60 GHz design
     - Ilirez
     - Reason
   * - Band and process
     - 60 GHz, digital 90 nm CMOS with no RF options, top metal only
       (section 2.3.1)
     - 2.44 GHz, SKY130
     - The ISM band of a low-power radio. At 2.44 GHz a quarter wave in
       oxide is about 15 mm, against about 0.6 mm at 60 GHz.
   * - Line length
     - a quarter wave, or its shorted half with the open half replaced by
       a MIM capacitor (section 2.3.3)
     - 25 degrees from the short, 1.6 nH at 2.44 GHz
     - A quarter wave would not fit. Only the inductive end is kept, and
       the MIM load, the bank, the varactor and the devices carry the
       tank's capacitance.
   * - Taper profile
     - wide conductors and gap at the short, narrow and tight toward the
       open end, from a numerical optimization of Q with Z0 left free
       (sections 2.1 and 2.3.2)
     - the same principle, with Z0 rising exponentially from 25 ohm at the
       short to 101 ohm at the tank end
     - The principle of section 2.1 holds. At 60 GHz the line's open half
       must store electric energy, so its Z0 is low there. Here the line is
       only the inductor, and electric energy and shunt loss near the tank
       work against its Q (section 2.2), so Z0 is high at the tank end.
   * - Load
     - a lumped MIM capacitor of Q 40 in place of the open half (sections
       2.3.3 and 2.4)
     - ilirez_mimload, two 12.25 um cap_mim_m3_1 anti-parallel across the
       tank, with the bank and the MIM-coupled varactor beside it
     - The load is the fixed capacitance that sets the band, so it was
       trimmed to re-centre the band on the extraction (doc/failures.rst).
       Anti-parallel plates give both tank nodes the same bottom-plate
       parasitic.
   * - Loss model
     - RLGC per width and gap from EM simulation of the 90 nm stack,
       tapered Q just over 15, more than 60% above the best uniform line
       (sections 2.3 and 2.4, Table 2.1)
     - series loss as Z0 and shunt loss as 1/Z0 per radian, scaled to give
       Q = 15.0 at 2.44 GHz, the same at every corner; a uniform line of
       the same length and loss model gives 14.3
     - The line is a bench model outside the layout, so its Q is the
       specification's, not an EM result. At 25 degrees the taper can win
       back only the uniform line's dispersion and shunt loss, about 5%,
       not the 60% of a quarter wave.
   * - Use in the VCO
     - resonator measured alone; the tapered half-resonator found no better
       than a single-turn octagonal inductor at 60 GHz (section 2.5)
     - the tank of a complementary cross-coupled VCO with a 4-bit bank and
       fine tuning
     - The line's reactance-slope factor, 1.069, narrows the fine-tune
       range by 3% against a lumped inductor of the same inductance
       (see Resonator).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ilirez_pair
     - NMOS 320/0.35 um and PMOS 240/0.35 um lvt cross-coupled pairs
   * - ilirez_tail
     - 80/2 um mirror units from the 100 uA reference diode: 24 for the
       2.4 mA core tail behind a 2 Mohm gate filter (about 3 kHz), with
       drain enable switches; a 25 uA reference branch into a PMOS mirror
       that feeds vref and a separate 1.2 mA buffer mirror of 30/0.5 um units;
       vref from 100 uA into poly behind a 1 Mohm, 3.4 pF filter and a PMOS
       follower at about 50 uA; bypass switches, with half-size dummies, across
       the gate filter and the vref filter
   * - ilirez_settle
     - a detector on the tank ports (two 18 fF MIMs into minimum NMOS biased
       from a replica), and an RC pulse that holds byp high while en is low,
       for about 170 ns after en rises and for about 130 ns after the
       oscillation starts
   * - ilirez_varactor
     - cap_var_lvt stripes of 4/0.18 um, 108 a side in the base and 30 in
       the b3 segment, in two sections a side; each section is coupled to
       the tank by 1.25 pF of MIM (2.5 pF a side, about four times the mean
       varactor capacitance) and biased at vref through its own 10 kohm;
       the b3 segment's wells go to vtune when b3 is set and to vdd when it
       is clear
   * - ilirez_bank
     - 15 units of two 7.85 um MIMs and a 22/0.15 um switch, grouped 1, 2, 4
       and 8, with 46 kohm bias resistors and a bit inverter per group
   * - ilirez_mimload
     - two 12.25 um MIMs anti-parallel across the tank
   * - ilirez_buffer
     - 24/0.15 um lvt NMOS pair with high-resistance poly loads

Bias
----

The core tail runs at 2.4 mA and the buffer tail at 1.2 mA. The bias draws
about 0.3 mA from the supply, including the 100 uA reference through the
diode: the 25 uA reference branch, 100 uA into RREF, which sets the vref
level, the vref follower at about 50 uA, 25 uA into the buffer mirror, and
about 3 uA in ilirez_settle. This departs from the planned 0.1 mA of bias and
about 2 mA of tail. The tail keeps 2.4 mA for start-up margin at ff, 85 C and
1.62 V with the passives high (see Crossing corners). Most of the extra bias
is the vref path, where the follower keeps vref stiff against the varactor
gates' rectified current. Running the RREF branch at 25 uA into a four times
larger RREF would save 75 uA; that has not been tried.

The tail's gate line is filtered near 3 kHz by 2 Mohm of poly and the gate
capacitance of the 24 mirror units of 80/2 um, so the tail carries the
units' own noise and little of the reference diode's. In ``.noise`` at tt,
code 8 and tune 0.8 V (a run of the noise deck's netlist outside the
sign-off flow, on the schematic of 2026-12-23), the tail net carried
3.54 nV/rtHz at 1 MHz; the CI run's noise bench reads 3.49 nV/rtHz on the
extraction. Of its power, the
24 tail units give 68% (44% thermal, 24% flicker), the 2 Mohm resistor 18%,
the PMOS pair 10% and the NMOS pair 4%. The reference diode gives less than
0.1%.

Operating point
---------------

Figures from the CI run, at the enabled balanced point (negres and noise
benches), extracted.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - tank common mode (V)
     - 1.232
     - 0.881
     - 1.566
   * - vref (V)
     - 1.143
     - 1.271
     - 1.023
   * - core capacitance at the tank ports, codes 0 to 15 (pF)
     - 2.34 to 3.21
     - 2.39 to 3.38
     - 2.28 to 3.03
   * - varactor Q at tune 0.3, 0.8, 1.3 V
     - 21.0, 11.7, 23.8
     - 21.4, 12.9, 22.9
     - 23.9, 12.0, 25.7
   * - tank Q at code 8, from the noise bench
     - 11.6
     - 11.5
     - 11.8
   * - tank parallel resistance at code 8 (ohm)
     - 270
     - 262
     - 281
   * - lowest supply for a tail within 5% (V)
     - 1.417
     - 1.587
     - 1.275

The headroom row at ss_cold, 1.587 V against the specification's 1.62 V, is
the thinnest margin of the sign-off corners. The 80/2 um tail units have a
lower W/L than the 30/0.5 um units they replaced (40 against 60), so they
need more drain voltage (1.542 V before).

The start-up ratio of the negres bench is G_pair / (G_pair + g_net). G_pair
is the pair's negative conductance, -Re(Y_pair), where Y_pair is the pair's
differential AC current over the tank voltage and the current is the voltage
across ``rwire_pp`` and ``rwire_pn`` over their resistance, read from a bench
copy of the same kit resistor. g_net is the net conductance at the tank
ports. Both are read at the small-signal resonance of the same enabled
operating point, so the denominator is the tank's loss without the pair.
The ``negres_probe`` run of ``make once`` of 2026-12-24 at tt, on the
schematic without wire loads (``--schematic``), read the ratio as 3.50 to
5.25 over the codes, and the earlier device-probe figure, (gm_n + gm_p)/2
over g_net plus that figure, as 3.14 to 4.37.

vref follows the varactor's C-V step, which the kit moves by 0.11 V at the
slow and fast corners, through the resistor corner and the follower's gate
drop. The core capacitance is the whole capacitance at the tank ports, MIM
load, bank, varactor and devices together.

Tuning
------

.. image:: tuning.png

The plot gives the frequency against the tune voltage at tt for every code,
as lines from the model and as points from the extracted VCO at the model
bench's comparison points (codes 0, 1, 2, 4, 8 and 15, at 0.3, 0.8 and
1.3 V). Both come from the model bench's run at tt in the clean-clone run
of ``.ci/run`` of e43be2a on 2026-12-26, whose sign-off table is that of
the CI run. The dashed lines mark 2380 and 2500 MHz.

.. image:: kvco.png

The local fine-tune gain of the same model run, between tune points 0.25 V
apart, peaks near 0.9 V, where the varactor's C-V step lies. The
specification holds the gain averaged over 0.3 to 1.3 V, which the table
below gives from the tuning bench.

The tuning bench reads, for every code, the frequency at vtune 0.3 V and
1.3 V, at every corner. Each tune end and each half of the band (b3 clear
or set) is one run from its enabled balanced point with a 1 ns current
pulse. Its first code (4 or 12) is read over 180 to 200 ns, after the
settle pulse has ended (its switch drive is below 0.17 V by 180 ns in
scratch runs of 2026-12-25: code 8 at tt, codes 0 and 15 at ss_cold and
ff_hot). b0 to b2 then step the code one bit every 50 ns with 100 ps
edges, in the order 4, 5, 7, 6, 2, 3, 1, 0 within the half, and each code
is read over the last 20 ns of its plateau. b2 is only cleared, because its
four units switched on at ss_cold had not settled 50 ns later, and b3 is
never switched inside a run, because it also moves the parked varactor
segment. A reading fails when the bits at the core's pins do not hold its
code, when byp passes 0.3 V (below that, both bypass switches see a
gate-source voltage of -0.14 V or less, since their sources sit at 0.446 V
or more at code 8, 0.8 V), and when its amplitude moves by more than 1% or
its frequency by more than 0.5 MHz between the last two 10 ns windows.

A band step moves the tail gate line a little with the amplitude, and the
line's 2 Mohm filter holds that for microseconds, so the readings carry a
small error that grows with the distance from the first code, and the
order starts in the middle of each half. Scratch runs of 2026-12-25 ran
codes 0 and 7 at 0.3 V and codes 8 and 15 at 1.3 V for 1 us from enable at
each corner, on copies of the tuning bench's deck. Against their frequency
at 1 us, the bench's readings of
the same points (``signoff sim signoff/ilirez.toml tuning``, commit
5deaefd) lay from 0.27 MHz below to 1.66 MHz above (code 0 at ss_cold, read
last in its run). The reading of each code from its own enabled point at
200 ns, as the bench read before, lay 0.36 to 1.13 MHz above.

The tuning and phase-noise transients run at a fixed 20 ps step. The
trapezoidal rule at a fixed step h turns an oscillation at f into one at fd
with tan(pi fd h) = pi f h, so the measurement reads fd and reports f. Runs
of the same code at 2.5, 5, 10 and 20 ps agreed within 0.02 MHz at code 8,
0.8 V (tt). At code 0, 1.3 V the 20 ps reading lies 0.9 MHz above a 2.5 ps
run, because the harmonics warp more than the fundamental; at 10 ps it lies
0.23 MHz above. Peaks are refined by a parabola through the highest sample
and its neighbours. A tuning run takes about a quarter of the time of the
earlier runs, whose noise kick forced steps of about 4.5 ps and whose
readings lay about 0.1 MHz low at code 8. In the CI run, the readings from
the enabled operating point lay within 0.23 MHz of those after enable at
every corner (see Start-up and power).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - code 0, 0.3 to 1.3 V (MHz)
     - 2583 to 2653
     - 2584 to 2644
     - 2584 to 2663
   * - code 15, 0.3 to 1.3 V (MHz)
     - 2249 to 2312
     - 2215 to 2271
     - 2283 to 2354
   * - fine-tune gain over the codes (MHz/V)
     - 60.0 to 72.5
     - 52.2 to 63.7
     - 68.2 to 81.4
   * - coverage margin of 2380 to 2500 MHz (MHz)
     - 19.0
     - 13.9
     - 24.1
   * - coverage margin less the feed-inductance estimate (MHz)
     - 16.0
     - 10.9
     - 21.1
   * - largest code step over fine range
     - 0.47
     - 0.58
     - 0.39
   * - buffer swing, differential (mVpp)
     - 1636 to 1665
     - 1743 to 1789
     - 1447 to 1494

The table comes from the CI run. The feed-inductance estimate is the 3 MHz
by which the bank feed's 0.09 nH lowers code 15 (doc/layout.rst); no
simulated figure holds it. The five mismatch samples at tt gave coverage
margins of 16.0 to 22.3 MHz and fine-tune gains of 54.2 to 78.1 MHz/V. In
``signoff sim signoff/ilirez.toml tuning`` runs of 2026-12-24 on the same
netlist, with every code then read from its own start, the samples at
ss_cold and ff_hot gave fine-tune gains of 46.3 to
87.4 MHz/V and coverage margins of 10.4 MHz at worst (ss_cold sample 1).
These spreads are pessimistic: on the extraction each varactor section is
one kit instance with m equal to its stripe count, so its stripes share one
mismatch draw, where the silicon's stripes vary apart. For information
only: ``tuning_vm`` of ``make once`` runs the same bench at the same five
seeds on a schematic copy of the core (the leaf netlists of xschem, where
each section is one VM instance whose mismatch the kit scales down with its
size, with the extracted wire loads). Its run of 2026-12-24 gave fine-tune
gains of 61.9 to 76.8 MHz/V (16 codes, 5 samples) and coverage margins of
18.8 to 19.9 MHz, against 54.2 to 78.1 MHz/V and 16.0 to 22.3 MHz on the
extraction (the CI run).

The gain steps up at code 8, where the b3 varactor segment joins the base.
The step between codes 7 and 8 is the largest against the fine range
because the segment is parked at vdd, slightly below its capacitance at
1.3 V under the large signal.

Start-up and power
------------------

.. image:: startup.png

The main bench enables the VCO at 10 ns, at code 8 and 0.8 V, with a seeded
white current across the tank sized from its equivalent noise current in
``.noise``. Each sample of that current is held for 50 ps, so the noise is
white to 10 GHz and its density at 2.44 GHz lies within 5% of flat. At tt
the oscillation is full about 20 ns after enable (plot, from the main
bench's run at tt in the clean-clone run of ``.ci/run`` of e43be2a).
It reads the frequency over the last 20 ns of a 510 ns run, and compares it
with a 250 ns run of the same code and tune started from the enabled
operating point, with the same kick. The bench fails when the two differ by
more than 1 MHz. The amplitude of that second run is the final amplitude
against which the amplitude 100 ns after enable is judged.

Both runs step at most 10 ps. Every sample edge of the kick is a breakpoint,
after which ngspice starts again from 1 ps, so the steps repeat a pattern
of 1 to 10 ps. The deck writes the effective step of each reading window,
the square root of the sum of h^3 over the sum of h (8.61 ps for both runs
at every corner in the CI run), and the post
script undoes the trapezoidal warping at that step, as the tuning bench does
at its fixed step. Uncorrected, the reading would lie about 3.4 MHz low. In
scratch runs of the 250 ns transient at tt on 2026-12-25, the corrected
reading was 2415.06 MHz, against 2414.62 MHz at a 2.5 ps maximum step
(corrected at its effective 2.42 ps), and the earlier kick of 10 ps samples,
read without a correction as the bench then did, gave 2415.05 MHz.

In the CI run the enable reading at code 8 and 0.8 V was 2414.8 MHz at tt,
2391.4 MHz at ss_cold and 2438.8 MHz at ff_hot, and it lay 0.23, 0.12 and
0.13 MHz from the reading from the enabled operating point. The amplitude
100 ns after enable was within 0.71%, 2.73% and 0.57% of the final
amplitude. The supply power of core, buffer and bias was 7.25 mW at tt
(6.16 mW at ss_cold, 8.36 mW at ff_hot).

Two slow filters sit in the bias (see Bias below): the 2 Mohm tail gate line
and the 1 Mohm vref filter. When en is low, and for about 170 ns after it
rises, ilirez_settle holds byp high, which ties each filter to its source,
so the enable step moves no charge onto them. When the oscillation starts,
the tail node rises by about 0.2 V and pumps the gate line through the
mirror's overlap capacitance. The detector sees the swing within a few
nanoseconds and holds byp high for about 130 ns more, in which the reference
diode restores the gate line. The filters are then left at their running
bias. vref is the source of a PMOS follower, so the enable step on the
varactor coupling MIMs no longer reaches a high-impedance node.

The bypass acts only on a rising en with vdd and ibias present. If en is
already high as the supply comes up, or rises before the reference current
arrives, the two filters charge through their resistors instead. The VCO
then does not start within 100 ns, and the start-up row fails in that case.

.. image:: settling.png

The ``settling`` bench of ``benches/once.toml`` (``make once``) runs 1.2 us
from enable and reads the frequency in 10 ns windows stepped by 5 ns against
a 250 ns run from the enabled operating point. Its kick still holds each
sample for 10 ps, which keeps its steps near 2 ps, so its readings are
taken without a warping correction (see the main bench above, where such a
reading lay within 0.01 MHz of the corrected one). In its run at tt on the
extracted core (``signoff sim benches/once.toml settling --corner tt`` of
2026-12-26 on commit e43be2a, the plot above), the frequency stays within 1
MHz of the reference, 2415.05 MHz, from 160 ns after enable on. It lies 2.7
MHz low at 100 ns, crosses the reference near 290 ns, peaks 0.28 MHz high
near 315 to 330 ns, and levels out at 2414.74 to 2414.79 MHz from 600 ns to
1.18 us, about 0.29 MHz below the reference: the two runs keep slightly
different charges on the slow filters, and the main bench's 1 MHz rule holds
them to that. The same bench at ss_cold was run on the schematic on
2026-12-23 (365 ns to 1 MHz) and has not been repeated on the extraction.

Supply pushing and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The main bench was run at tt, code 8 and tune 0.8 V, at the ends of the
supply and temperature ranges (``signoff sim signoff/ilirez.toml main
--corner tt --at vdd=1.62,1.98`` and ``--at temp=-40,85``, 2026-12-26,
on commit e43be2a's benches and extracted core). The frequency is read from
enable and from the enabled operating point, and the middle row is the tt
run of the CI run.

.. list-table::
   :header-rows: 1

   * - Supply (V), temperature (C)
     - from enable (MHz)
     - from the operating point (MHz)
     - amplitude (V peak)
     - buffer swing (mVpp)
     - power (mW)
   * - 1.62, 27
     - 2416.7
     - 2416.9
     - 0.906
     - 1587
     - 6.33
   * - 1.80, 27
     - 2414.8
     - 2415.1
     - 0.923
     - 1647
     - 7.25
   * - 1.98, 27
     - 2413.3
     - 2413.5
     - 0.938
     - 1700
     - 8.20
   * - 1.80, -40
     - 2425.5
     - 2425.7
     - 0.993
     - 1711
     - 7.18
   * - 1.80, 85
     - 2405.2
     - 2405.5
     - 0.859
     - 1592
     - 7.31

The supply pushing is -9.4 MHz/V over 1.62 to 1.98 V, so 1 mV of supply
ripple moves the carrier by about 9 kHz. The frequency falls by 0.16 MHz/K
(-67 ppm/K) from -40 to 85 C, 20 MHz in all, about 0.3 V of fine tune at
code 8, which the synthesizer's loop follows once a code is chosen.

Phase noise estimate
--------------------

The phase noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. It is the sum of a tank
term and two frequency-noise terms:

L(df) = 10 log10( S_i R_p^2 (f0 / (2 Q df))^2 / V0^2 + (S_fm,var + S_fm,lf) / (2 df^2) )

S_i is 4kT/R_p plus the short-circuit noise current of the core at its
balanced point from ``.noise`` at f0. R_p and Q come from the tank's AC
admittance at the small-signal resonance f_small of the balanced point. In
the same AC run the pair's admittance is read at the ports and inner nets,
as its differential current through the feed wires ``rwire_pp`` and
``rwire_pn`` over the tank voltage. The loss is the net conductance plus the
pair's negative conductance, so it holds everything but the pair, whose own
noise is already in S_i. The feed-wire resistance is read from a copy of the
same kit resistor in the bench, driven alone, so it follows the resistor
corner and the temperature. The bench copy must keep the drawn size of
``rwire_pp``. f0 and V0 come from a transient.

S_fm,var is the frequency noise of the varactor bias: the ``.noise`` voltage
at 1 MHz of the mean of the four section gates (gp_lo, gp_hi, gn_lo, gn_hi,
read by a sensing source) times the square of the local tuning gain kv,
taken between tune 0.7 and 0.9 V. Each section moves a quarter of the tuning
capacitance against its gate as the whole varactor does against vtune, so
this holds whatever the correlation of the gates: their own resistors are
independent, and vref is common to all. A kv that is not positive fails the
run.

S_fm,lf is the frequency noise from the low-frequency noise of the tail and
its bias: the ``.noise`` voltage S_vt of the tail net at 1 MHz times the
square of the static pushing K_tail against that net. The noise is taken at
the net and never referred to an input, because input-referred noise would
divide by the 1 MHz transfer while the pushing is a DC one. K_tail comes
from the operating point and a transient at reference currents of 95 and
105 uA. The reference also moves vref, which the varactor sees against
vtune, so that share is taken out with kv:

K_tail = (f_105 - f_95 + kv (vref_105 - vref_95)) / (vt_105 - vt_95)

Every transient is 200 ns from its own enabled balanced point with the same
1 ns kick, at a fixed 20 ps step with the warping undone (see Tuning), and
is read over 40 cycles after 180 ns. The extreme samples at that step lie
up to 1.2% inside the peaks, so V0 may read low and the tank term up to
0.1 dB high. A measure that finds no
crossing, a swing under 0.2 V, or byp above 0.3 V after 180 ns fails the
run. Taking the active noise at
the balanced point, where every device conducts, makes the estimate
pessimistic. Below code 8
the parked b3 varactor segment also sees vref, against vdd, and kv does not
include that part of the vref share.

At tt, from the CI run, extracted:

.. list-table::
   :header-rows: 1

   * - 1 MHz offset, tt
     - code 0
     - code 8
     - code 15
   * - tank term (dBc/Hz)
     - -124.0
     - -124.3
     - -124.5
   * - varactor bias term (dBc/Hz)
     - -121.1
     - -120.1
     - -120.7
   * - tail and bias low-frequency term (dBc/Hz)
     - -112.5
     - -115.1
     - -117.7
   * - total (dBc/Hz)
     - -111.6
     - -113.5
     - -115.4
   * - R_p (ohm) and Q
     - 336, 13.2
     - 270, 11.6
     - 236, 10.8
   * - K_tail (MHz/V)
     - 964
     - 715
     - 530
   * - frequency change from 95 to 105 uA (MHz)
     - -20.02
     - -16.22
     - -12.76
   * - vref share taken out, kv dvref (MHz)
     - 3.54
     - 3.99
     - 3.71

S_vt is 1.22e-17 V^2/Hz (3.49 nV/rtHz) at every code, and the tail net
moves by -17.1 mV from 95 to 105 uA. The feed wire reads 0.0658 ohm (0.0593
at ss_cold, 0.0621 at ff_hot) and the pair's negative conductance 13.4 mS.
The worst code is 0 at every corner: -111.6 dBc/Hz at tt, -112.6 dBc/Hz at
ss_cold and -111.7 dBc/Hz at ff_hot, so the specification's -108 dBc/Hz
holds with 3.6 dB to spare on the extraction. The stretch goal of
-115 dBc/Hz at tt is missed at codes 0 and 8.

The low-frequency term is still the largest at codes 0 and 8. It fell by
17 dB when the tail gate line was filtered (see Bias), and its largest part
is now the thermal and flicker noise of the 24 tail units themselves, which
no gate filter removes. The next steps would be tail units of lower
transconductance (longer, at some cost in headroom) or less AM-to-PM
conversion toward code 0, where K_tail is largest. The varactor-bias term
is next, at -117.6 dBc/Hz at ff_hot, code 8.

.. image:: noise.png

The plot gives the three terms and their sum against the offset at tt and
code 0, the worst code, from the noise bench's run at tt in the clean-clone
run of ``.ci/run`` of e43be2a (extracted). It is an estimate,
drawn from the ``.noise`` spectra of the mean varactor gate and of the tail
net with the same kv, K_tail, R_p, Q and amplitude as the 1 MHz figure, which
the plot script checks against the bench's own terms within 0.1 dB. The
tail and bias term sets the total at every offset of the plot, from 10 kHz
to 10 MHz. The frequency-noise terms use the static pushing at every offset;
``pushing_fm`` (see below) found the dynamic pushing at 1 MHz 0.87 of the
static against the tail current.

The estimate leaves out three sources. The reference current comes from an
ideal source in the benches; a real reference's noise reaches the tail
through the 3 kHz gate filter, about 50 dB down at 1 MHz, as the reference
diode's does (less than 0.1% of the tail net's noise, see Bias). The supply
is noiseless; through the pushing of -9.4 MHz/V (see Supply pushing and
temperature), a supply with 10 nV/rtHz at 1 MHz would add a term of about
-143 dBc/Hz. The buffer's and the divider's noise reaches the tank only
through the buffer's input devices, which are part of the core and so of
S_i.

Checks of the low-frequency term
--------------------------------

Two checks of the low-frequency term are kept outside CI, because one of
them runs for minutes. ``make once`` runs both at tt, at code 8 and tune
0.8 V, from ``benches/once.toml``, together with the settling bench (see
Start-up and power) and the device-probe comparison of the start-up ratio.

``tail_sense`` runs a copy of the core in which a 0 V source takes the place
of ``rwire_tail``. ``make once`` writes that copy, and a copy of the fixture
around it, from the current files. The deck reads the ``.noise`` of the tail
current at 1 MHz through a 1 ohm CCVS and the pushing against that current
with the same vref correction, and computes the term both ways. The two
agree if the noise at the tail net is a current, and the ratio of the two
noises is then the impedance that the tail current sees at the net.

``pushing_fm`` injects a 1 MHz current of 2% of the tail current (47.9 uA)
into the tail net from the enabled balanced point. After 300 ns of settling,
two modulation periods are read. The instantaneous frequency from the
zero crossings and the tail net are fitted to a 1 MHz sine with an offset
and a drift, and the dynamic pushing is the part of the frequency deviation
in phase with the modulation. The tail current is read from the drop across
``rwire_tail`` and a bench copy of that resistor.

The runs of ``make once`` of 2026-12-24 (commit 477628a) gave the figures
below. ``tail_sense`` runs its copy of the core on the schematic (the leaf
netlists with the extracted wire loads of ``spice/ilirez_core.spice``),
because the 0 V source must sit in the strap; ``pushing_fm`` runs the
extracted core.

.. list-table::
   :header-rows: 1

   * - Check, tt, code 8
     - tail net
     - tail current
   * - tail_sense: low-frequency term (dBc/Hz)
     - -115.31
     - -115.98
   * - tail_sense: static pushing
     - 700 MHz/V
     - -50.2 MHz/mA
   * - tail_sense: impedance at the tail net, static and from the noises (ohm)
     - 71.7
     - 77.4
   * - pushing_fm: static pushing
     - 706 MHz/V
     - -51.9 MHz/mA
   * - pushing_fm: dynamic pushing at 1 MHz
     - 433 MHz/V
     - -44.9 MHz/mA

The term read at the tail net is 0.67 dB above the one read from the tail
current. The two impedances differ by 8%, because part of the noise at the
net comes from the pair's own devices rather than from the mirror, and the
estimate at the net counts it as tail current. Against the tail current,
the dynamic pushing is 0.87 of the static one, and the frequency lags the
tail net by 2.3 degrees, so the estimate's tail term is about 1.3 dB
pessimistic there. Against the tail net the ratio is 0.61, because the
running VCO's tail net answers the current with more impedance than the
balanced point's. The estimate takes both the noise and the pushing at the
balanced point, where that impedance cancels. With other runs sharing the
machine, the ``pushing_fm`` transient took 1159 s and ``tail_sense`` 270 s
of wall time.

Crossing corners
----------------

The specification asks for each bench to be run once, outside CI, where its
ranges cross. ``make crossings`` runs the tuning and negative-resistance
benches at three such corners, defined in ``benches/crossings.toml``. Its
run of 2026-12-24 (commit 477628a), on the extracted core, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - coverage margin (MHz)
     - fine-tune gain (MHz/V)
     - start-up ratio, worst
     - tail within 5% down to (V)
   * - ff, 85 C, 1.62 V, passives low
     - 24.0
     - 68.2 to 81.3
     - 2.91
     - 1.27
   * - ss, -40 C, 1.62 V, passives low
     - 21.7
     - 56.9 to 68.7
     - 3.12
     - 1.59
   * - ff, 85 C, 1.98 V, passives high
     - 20.4
     - 63.1 to 75.5
     - 2.32
     - 1.28

The start-up ratio includes the bench's runs at -40 C and 85 C and at 1.62 V
and 1.98 V for each corner; all 192 readings (16 codes, 12 runs) gave a
value. Its worst, 2.32 at ff with the passives high, 85 C and 1.62 V, is the
thinnest start-up margin of the design. The first version of the circuit
missed coverage and start-up at these corners, and the -40 C runs once
failed to find their operating point (see doc/failures.rst).

Model
-----

``model/ilirez_vco.va`` is a Verilog-A model of the VCO for synthesizer
simulations. It gives the frequency and the tank amplitude against the band
code and the tune voltage, and drives a sine of that frequency and amplitude
on out_p and out_n. It is continuous-time only: the phase is a ``ddt``
state, and it uses none of ``cross``, ``timer``, ``transition``, ``idtmod``
or ``absdelay``.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - out_p, out_n
     - a differential sine about vdd/2 of peak-to-peak amplitude amon,
       through 50 ohm (``rout``)
   * - vtune
     - tune voltage
   * - b3, b2, b1, b0, en
     - band code and enable, high above vdd/2
   * - vdd, vss
     - supply, read for the logic threshold and the output level
   * - fmon
     - the frequency in GHz, as a voltage
   * - amon
     - the tank's peak differential amplitude in V, 0 when en is low

The model reads like the tank it stands for. At each of two drive
amplitudes A1 and A2 (0.8 and 1.1 V peak, differential) the tank
capacitance is

C_tank = C_fix + sum over the bits of (C_on or C_off) + C_var(vtune)

with C_var(v) = C_mid + C_span tanh((v - v0) / v_s) + k (v - v0), a set of
its own for b3 low and for b3 high (the b3 varactor segment). The frequency
is f = 1 / (2 pi sqrt(L (C_line + C_tank))), where L and C_line are the
line's inductance and the small shunt capacitance that gives its
reactance slope. The tank loss is the line's conductance, G_ref (f_ref /
f)^n, plus the core's fixed loss, the bank's on or off loss per bit and the
varactor's loss as a line in vtune, and R_p is its inverse. The pair's
fundamental current I(A) is a straight line through its values at A1 and
A2, and the amplitude is the A at which I(A) R_p = A. C_tank is
interpolated in A between A1 and A2, and four passes settle f and A
together.

Fit
~~~

Every parameter comes from block simulations at the same corner, in the
``model`` bench of signoff/ilirez.toml (``tclsh model/fit.tcl``). The bench
simulates through the corner's header and netlist that ``signoff`` gives
it:

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Gives
   * - AC of the line alone, 2.2 to 2.7 GHz
     - ilirez_line
     - L and C_line from the susceptance, G_ref and n from the conductance
   * - the core at its operating point, code 0, tune 0.8 V
     - extracted ilirez_core
     - tank common mode, vref and pair current; the core's small-signal
       loss without the pair (the pair's current read across its drawn feed
       resistors); the small-signal capacitance at codes 0 and 7
   * - the core driven across its tank ports at A1 and A2, 2.5 GHz
     - extracted ilirez_core
     - the core's large-signal capacitance and in-phase current at each
       amplitude
   * - the varactor driven at A1 and A2, vtune 0.3 to 1.3 V in 0.1 V
       steps, b3 low and high
     - ilirez_varactor, at the core's vref
     - C_var(v) and the varactor's loss
   * - the bank driven at A1 and A2, every bit off, then on
     - ilirez_bank
     - the off capacitance and the loss of a unit

Every driven run is read over whole periods at a fixed 20 ps step with the
step's warping undone, and fails when the last two spans of 25 (blocks) or
50 (core) periods differ by more than 0.1%. The unit step of the bank, the
capacitance that a unit adds when on, is taken from the drawn core between
codes 0 and 7, because the feeds of the drawn bank take some of it: at tt
the drawn core gives 55.6 fF a unit where the bank alone gives 58.4 fF.
C_fix is the core's large-signal capacitance at code 0 and 0.8 V less the
bank's off units and C_var there. The pair's current at each amplitude is
the part of the driven core's in-phase current that the core's loss does
not take. The bench then compiles the model with OpenVAF, runs it over
every code at vtune 0.3, 0.55, 0.8, 1.05 and 1.3 V, and runs the extracted
VCO with the line at codes 0, 1, 2, 4, 8 and 15 and vtune 0.3, 0.8 and
1.3 V. As in the tuning bench, each tune has runs from the enabled
operating point with a 1 ns kick, one bit a step every 50 ns: codes 4, 0
and 2, then 1 alone, then 15, 11, 9 and 8 (11 and 9 are passed through
unread). Only b1 is ever switched on, so that the bank fault, which puts
eight units on b0, is also read settled. Each code is read over the last
20 ns of its plateau once its frequency and amplitude have settled, and a
reading whose bits do not hold its code or in which byp passes 0.3 V fails
the run. It prints the worst frequency error, which the specification
holds to 1% at every corner, and the worst amplitude error beside it.

Agreement
~~~~~~~~~

The model bench in the CI run gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - worst frequency error (%)
     - worst amplitude error (%)
     - line inductance (nH)
     - pair current (mA)
   * - tt
     - 0.299 (code 1, 1.3 V)
     - 3.1 (code 15, 0.3 V)
     - 1.560
     - 2.40
   * - ss_cold
     - 0.165 (code 1, 1.3 V)
     - 4.2 (code 15, 0.3 V)
     - 1.560
     - 2.25
   * - ff_hot
     - 0.411 (code 0, 1.3 V)
     - 2.7 (code 2, 0.3 V)
     - 1.560
     - 2.46

Its bank fault (bits 0 and 3 swapped in the bank's schematic and drawing)
failed model_agreement at 11.5% to 14.3%. The tuning plot (see Tuning)
shows the model against the extracted VCO at tt.

The frequency error is largest at codes 0 and 1 and vtune 1.3 V, where the
model reads high, and mostly smallest at 0.8 V, where C_fix was fitted. The
varactor's block run drives it differentially with a sine about a fixed
common mode, while in the running VCO the tank also swings in common mode
at twice the frequency and carries harmonics. Which of these gives the rest
of the error has not been separated. The amplitude is a describing-function estimate from a
sine drive, so it reads within a few per cent, low at the high codes. Use
amon for level planning only.

What the model leaves out: phase noise, the start-up and settling after
enable (amon steps with en), supply pushing and temperature within a
corner (the card is fitted at one supply and temperature), mismatch, and the
buffer (out_p and out_n carry the tank's amplitude, not the buffer's
swing).

Example
~~~~~~~

``make model`` compiles the model with OpenVAF into build/model, copies the
card that the last sign-off run fitted at tt
(build/signoff/ilirez/spec/model/tt/ilirez_vco_fit.model, or the one that
``MODEL_CARD`` names) and runs ``model/example.sp`` there, as you would in
your own ngspice deck:

.. code-block:: spice

   .include ilirez_vco_fit.model
   nvco out_p out_n vtune b3 b2 b1 b0 en vdd 0 fmon amon ilirez_vco_fit
   .control
   pre_osdi ilirez_vco.osdi
   ...
   .endc

``pre_osdi`` must come before the netlist is parsed; a plain ``osdi``
command in the control block comes too late. The example sweeps vtune at
codes 0, 5, 10 and 15 with ``dc`` and prints fmon and amon, then runs code 8
at 0.8 V for 20 ns and compares the frequency from the zero crossings of
out_p - out_n with fmon. With the card of the tt run above, it printed
2589.3, 2619.1 and 2661.1 MHz at code 0 and 0.3, 0.8 and 1.3 V, 2414.1 MHz
at code 8 and 0.8 V from both the zero crossings and fmon, and a swing of
1.83 Vpp. The deck sets ``reltol`` to 1e-6, because at the default 1e-3 a
``dc`` sweep stops with fmon up to 0.06% from the value that ``op`` gives at
the same point.

Layout
------

.. image:: layout.png

The core is drawn by ``layout/ilirez_core.tcl`` and a script for each leaf
from the kit's device generators: 204 by 555 um (0.113 mm2), mirror-symmetric
about its vertical centre line, with the line's attach plates (tank_p, tank_n)
on met5 at the top edge. doc/layout.rst gives the floorplan, the matching
patterns, every wire of the tank and the extraction.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - tank feed resistance at typical, pair / varactor / bank / buffer branch
     - 0.07 / 0.17 / 0.36 / 0.03 ohm a side (met5), plus at most 0.19 ohm of via4
   * - tail strap, pair sources to tail switch
     - 2.5 ohm and about 0.35 nH (met4, 6.3 by 341 um)
   * - pair gate resistance, every finger contacted at both ends
     - 2.81 ohm (PMOS), 2.10 ohm (NMOS) a device at typical
   * - extracted wiring capacitance on each tank node, feeds included
     - 114 fF (attach side), 328 fF (pair drains)
   * - DRC, KLayout deck
     - no error
   * - DRC, Magic full rules
     - 276 licon.16 markers on the varactor gates, a tool row in signoff/pending
   * - LVS
     - 214 devices and 13 ports match

The start-up ratio of the drawn core, from signoff/ilirez_core.toml in the CI
run, is 2.49 at its worst point (ss_cold, 85 C, 1.62 V), and all twelve runs
(three corners, -40 C and 85 C, 1.62 V and 1.98 V) gave a value. With the
pair's drawn gate resistance added, ``make once`` read 2.41 at the same
point (doc/layout.rst). The tail strap's inductance lowers the impedance
that the pair's common-source node sees at twice the oscillation frequency
from 12.4 to 9.9 ohm (``strap_2f0`` of ``make once``, 2026-12-24, on the
schematic with the extracted wire loads), so the second-harmonic current in
the tail changes little.
