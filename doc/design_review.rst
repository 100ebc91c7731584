Design review findings
======================

The architecture plan was reviewed before design, and a second reading of the
plan against the specification followed. This table keeps each finding with
the test or run that now covers it. Findings R1 to R9 come from the first
review, S1 to S5 from the second, G1 to G5 from the review of the revised
plan, the L rows from the review of the drawn
layout, H1 to H6 from the review of the drawn core and J1 to J5 from the
review of the plan for the VCO on its extraction. Where the built circuit departs from the
plan's fix, the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank common mode is vdd minus the PMOS gate drop (about 0.85 V
       slow-cold to 1.6 V fast-hot) and the varactor step moves the same
       way, so a varactor on the tank leaves most of its swing outside the
       tune range at the fast corner.
     - serious
     - Varactor gates are coupled to the tank by MIMs (2.5 pF a side) and
       biased at vref through 10 kohm. The coupling is about four times the
       mean varactor capacitance, not the six times of the plan; the lost
       swing is made up by more fingers, and fine_tune holds at every
       corner. vref is an internal reference, a
       current into poly behind a PMOS follower, so it tracks the varactor
       step with the resistor and threshold corners.
     - negres prints ``tank_cm`` and ``vref_op`` at every corner; fine_tune
       and coverage at every corner.
   * - R2
     - With the first sizes, the code step exceeded the fine range at four
       code boundaries at slow-cold.
     - serious
     - LSB and varactor swing are sized as a capacitance ratio; the b3
       segment is parked at vdd while b3 is clear, near its capacitance at
       1.3 V.
     - tuning prints ``step_range_ratio`` at every code boundary; coverage
       and coverage_mismatch.
   * - R3
     - A pair sized for slow-cold headroom brings about 0.7 pF, against
       0.35 pF in the first frequency plan.
     - serious
     - Core MOS capacitance budgeted at 1.0 pF, line at 1.6 nH; the MIM load
       takes the rest.
     - negres prints ``core_cap_pf``, the whole core capacitance at the
       tank ports, for every code.
   * - R4
     - The PMOS threshold near 0.70 V at slow-cold and the body effect of
       the NMOS pair left the stack 30 mV short at 1.62 V.
     - serious
     - Pair widths set from simulated gate drops at 1 mA, slow and -40 C:
       NMOS 320 um and PMOS 240 um at 0.35 um, leaving the tail about 0.2 V.
       The tail was later raised to 2.4 mA for start-up at the crossings;
       the tail stays within 5% down to 1.54 V at ss_cold.
     - headroom (``negres.vdd_min_v``) at every corner.
   * - R5
     - A 30 ns tuning run ends while the amplitude still grows.
     - moderate
     - One ngspice run loops the codes. The plan started every code from
       enable with two tune plateaus; the built bench starts each tune end
       and half of the band from its own enabled balanced point, because a
       tune step couples into the AC-coupled varactor gates, and then steps
       the code one bit every 50 ns. Readings are the last 20 ns of each
       plateau.
     - tcltest: a growing sine and a drifting frequency must fail the
       settling check.
   * - R6
     - The kit varactor's Q near its step is about 3 for a default unit.
     - moderate
     - Fingers of 2/0.18 um, the best Q found near the step (13 at
       2.44 GHz).
     - negres prints ``varactor_q`` at tune 0.3, 0.8 and 1.3 V.
   * - R7
     - A long shorted line lowers the tuning sensitivity.
     - moderate
     - Line kept at 25 degrees. Note that the tuning factor against a
       lumped inductor is 2/(1 + s), where s is the reactance-slope factor
       (w/X) dX/dw. A uniform line has s = 2 theta / sin 2 theta, which
       gives 0.935 at 25 degrees. The taper has s = 1.069, which gives
       0.967. The plan's expression lacks the 2.
     - tcltest of the generator against the closed form of a uniform line
       and against the tuning step of the written ladder.
   * - R8
     - The MIM edge term widens the spread of a bank unit to +14.7% and
       -13.5%.
     - moderate
     - Coverage judged at the cap corners of the kit.
     - coverage at ss_cold and ff_hot.
   * - R9
     - The first CPU estimate missed the mismatch samples.
     - moderate
     - Codes looped in one run for each corner and sample.
     - The README lists the run time of each bench.
   * - S1
     - Capacitance-only extraction hides wiring resistance in a tank whose
       whole series loss is about 2 ohm.
     - serious
     - The schematic core carries estimated met4 wiring resistance on every
       tank branch (kit metal resistor model). The extraction of the drawn
       core must carry resistance on the tank, bank and varactor nets.
     - Listed in signoff/pending with the core layout.
   * - S2
     - The only sign-off table is of kind models, so nothing requires DRC,
       LVS or the extracted core.
     - serious
     - A configuration of kind analog for ilirez_core is planned.
     - Listed in signoff/pending until the layout exists.
   * - S3
     - vref could not settle within a tuning plateau, so a reading could
       be taken early.
     - moderate
     - vref is never switched and is buffered. Tuning readings start from
       the enabled balanced point, and a reading fails when its frequency
       moves by more than 0.5 MHz between the last two 10 ns windows.
     - tcltest of the settling check; the tuning bench at every corner.
   * - S4
     - Loss taken with enable low removes the pair's own loss and the
       varactor's lossy bias state, which inflates the start-up ratio.
     - moderate
     - The loss is the net conductance at the small-signal resonance plus
       the pair's negative conductance, read from the AC current through
       its feed resistors in the same enabled operating point and AC run.
     - startup_gm and startup_gm_mismatch.
   * - S5
     - One fine-tune figure for 16 codes leaves one side of a two-sided
       limit untested.
     - moderate
     - The bench prints the gain of every code; each is held to both
       limits.
     - fine_tune and fine_tune_mismatch.
   * - F1
     - The estimate left out the tail and bias low-frequency noise. Counted
       as the tail net's ``.noise`` at 1 MHz times the static pushing against
       that net, with the vref path taken out, it gives -98.2 dBc/Hz at
       code 8 and -95.3 dBc/Hz at code 0 at tt.
     - serious
     - The noise bench prints the tank, varactor-bias and tail terms for
       every code. ilirez_tail now has 80/2 um mirror units behind a 2 Mohm
       gate filter near 3 kHz, and ilirez_settle bypasses the filter at
       start-up. The tail current noise at 1 MHz fell from 323 to about
       45 pA/rtHz, and the estimate reads -111.1 dBc/Hz at worst (ff_hot,
       code 0) in the sign-off run of 2026-12-23.
     - phase_noise in every sign-off run; ``make once`` compares the term
       with a direct tail-current sense (0.67 dB apart) and a 1 MHz
       modulation run (dynamic over static pushing 0.88).
   * - F2
     - Gate resistance of the pair fingers is in neither the model nor the
       extraction.
     - serious
     - doc/layout.rst gives each pair device's gate resistance from its
       drawn fingers (2.81 ohm PMOS, 2.10 ohm NMOS at typical). ``make
       once`` runs negres at ss_cold on a copy of the extraction with that
       resistance in series with each merged pair gate, and read a start-up
       ratio of 2.41 at the worst point, against 2.49 without it.
     - ``make once`` (the gate-resistance run of negres).
   * - F3
     - The frequency drifts after enable with a time constant near 2 us.
     - moderate
     - vref is now the source of a follower, with its filter at the
       follower's gate, and byp ties both slow filters to their sources while
       en is low and at start-up. main compares its enable reading with a
       run from the enabled operating point and fails beyond 1 MHz.
     - function_typical, function, startup_settle and power in every
       sign-off run (0.85 MHz at ss_cold at worst); the settling bench of
       ``make once``.
   * - F4
     - Bias and vref draw 0.4 mA and the tail 2.4 mA against 0.1 mA and
       about 2 mA.
     - moderate
     - The bias draws about 0.3 mA and the tail stays at 2.4 mA for start-up
       margin. The datasheet's Bias section gives the departure and its
       reason.
     - power
   * - F5
     - negres and noise read gm and id by device name.
     - moderate
     - Both benches read the pair's current across rwire_pp and rwire_pn,
       with the feed resistance from a bench copy of the same kit resistor,
       and the tail current across rwire_tail.
     - ``make once`` prints the device-probe and port ratios side by side.
   * - F6
     - The line's 0.935 was named a dispersion factor.
     - minor
     - The generator prints uniform_q_ratio, slope_factor and
       uniform_slope_factor, each defined in line/README.md.
     - tests/line.test

Review of the revised plan
--------------------------

The revised plan and the locked limits were read again by one reviewer who
had no part in them, against the specification and the sign-off tool's
manual. Findings G1 to G5 follow, with what the built design does about
each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A slope rule between two 10 ns windows cannot see a drift with a
       2.2 us time constant.
     - serious
     - The main bench judges the reading from enable against a run of the
       same code and tune from the enabled operating point, within 1 MHz;
       ilirez_settle holds the slow filters at their sources through the
       enable edge and the onset.
     - main (function_typical, function); settling of ``make once``.
   * - G2
     - Input-referred ``.noise`` divides by the 1 MHz transfer while the
       pushing is a DC one.
     - serious
     - The noise is read at the tail net and the pushing against that net.
     - noise (phase_noise); tail_sense and pushing_fm of ``make once``.
   * - G3
     - One operating point at the tank ports gives loss less negative
       conductance, one equation with two unknowns.
     - serious
     - The pair's AC current is read across its drawn feed resistors
       ``rwire_pp`` and ``rwire_pn``, against a bench copy of the same
       kit resistor.
     - negres (startup_gm) and noise.
   * - G4
     - One extracted device a finger would make a tuning run 30 to 40
       minutes long.
     - serious
     - The project's extraction merges parallel fingers and varactor
       stripes (layout/merge.tcl) and is checked against the tool's by
       LVS; bench times are in the README.
     - signoff/ilirez_core.toml (lvs, pex); the CI run's time budget.
   * - G5
     - On the extraction a slip in the SPICE level above changes nothing
       simulated, and swaps among b0 to b2 leave codes 0, 8 and 15
       unchanged.
     - serious
     - The model bench compares the model with the extracted VCO at codes
       0, 1, 2, 4, 8 and 15 and tunes 0.3, 0.8 and 1.3 V. Its planted
       fault swaps bits 0 and 3 of the bank in the drawing and the
       schematic: the fit reads a unit step twice too large from the drawn
       core at codes 0 and 7, and the extracted VCO moves at codes 1 and 8.
     - model (model_agreement); tests/faults/bank_bits_swapped.patch.

Review of the core layout plan
------------------------------

Before the core was drawn, its placement plan, wiring plan and extraction
choice were read by one reviewer who had no part in them, against the core
and leaf netlists, the specification, the architecture plan and the tool
notes, by hand calculation only. Findings L1 to L15 follow, with what the
drawn core does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The feeds and the tail strap were planned on other layers and sizes
       than the core netlist's rwire lines, so LVS would fail on class.
     - serious
     - Every rwire line carries the drawn class, w and l (met5 feeds, a
       met4 tail strap), and the benches' copies follow.
     - LVS of ilirez_core in every sign-off run.
   * - L2
     - Magic gives a metal resistor's body a node of its own, so its
       capacitance leaves the tank.
     - serious
     - The project's own extraction (layout/merge.tcl) moves half of each
       resistor body's capacitance to each of its ends, 163 body
       capacitors in the present core, and the buffer now sits between
       the attach plates and the pair, so the feeds are short.
     - pex of signoff/ilirez_core.toml; every row of signoff/ilirez.toml
       on that extraction.
   * - L3
     - Series resistance that is not a drawn resistor is lost, for example
       single vias at a bank unit.
     - serious
     - Every tank-current path has via arrays: 10 to 18 via2 and via1 cuts
       at each bank switch (0.25 to 0.38 ohm), 88 via3 cuts under each
       varactor pad, via4 fields of 10 to 18 cuts at every feed landing.
       No resistance extraction of the tank nets has been run.
     - The via counts in doc/layout.rst.
   * - L4
     - A bench that divides by a metal resistor's nominal value misreads
       the current by its temperature coefficient.
     - serious
     - Already met: negres, noise and pushing_fm read a copy of the same
       kit resistor at the run's corner and temperature.
     - startup_gm, phase_noise.
   * - L5
     - The varactor's 462 stripes are neither merged nor matched by LVS
       against W=2 VM=176.
     - moderate
     - The LVS netlist is written by xschem with lvs_netlist set, which
       gives the varactor as m=176, and LVS matches. The project's own
       extraction merges the stripes of each varactor section into one kit
       instance with m equal to its count (276 stripes into 8 instances).
     - LVS of ilirez_core; the extraction's merge report.
   * - L6
     - The gate-resistance formula left out the poly contact.
     - moderate
     - Both gate straps of every pair group are tied by metal at both row
       ends. With the contact counted the pair devices have 2.8 ohm (PMOS)
       and 2.1 ohm (NMOS) at typical, 4.2 and 3.1 ohm at the high resistor
       corner.
     - ``make once`` runs negres at ss_cold with these in series with the
       gates: startup_gm 2.44 against 2.52 without.
   * - L7
     - Dummies not in the schematic would be counted by LVS.
     - moderate
     - Every dummy has all its terminals on one rail in a ring of its own,
       and LVS drops them as shorted (pair, buffer, tail arrays). The bank
       has no dummy unit.
     - LVS of ilirez_core.
   * - L8
     - Capacitance on gp and gn costs varactor swing.
     - moderate
     - Gate lines on met3 over the arrays, MIM blocks abutting them. The
       wiring adds about 33 fF a side over the bare arrays, not the 10 fF
       aimed at, plus about 20 fF of feed coupling.
     - Extraction print in doc/layout.rst; fine_tune on the extracted core
       once it is simulated.
   * - L9
     - btail carries 1.2 mA across the core.
     - moderate
     - btail is a met3 riser 4 um wide or more along the core's edge.
     - buffer_swing on the extracted core once it is simulated.
   * - L10
     - The settle detector's tap did not match the netlist.
     - minor
     - The detector has its own plain met5 feeds from the attach plates, as
       in the netlist.
     - LVS of ilirez_core.
   * - L11
     - No bit of the bank was common-centroid.
     - minor
     - Rows from the bottom hold bits 3, 3, 3, 3, 2, 2, 1, 0, 1, 2, 2, 3, 3,
       3, 3, with every unit the same mirrored cell.
     - coverage_mismatch once simulated extracted.
   * - L12
     - The tail array's slot count did not add up.
     - minor
     - 5 rows of 7 units: dummies in the outer columns, the diode in the
       centre, the 24 tail units in the other slots.
     - power, headroom.
   * - L13
     - The pair's drain buses were on different layers.
     - minor
     - Both drain buses are mirror images on the same layers; each lands
       only on the pair's own met4 pads. C(tp_pair) and C(tn_pair) agree
       within 0.5%.
     - Extraction print in doc/layout.rst.
   * - L14
     - A merge step could drop parasitics unseen.
     - minor
     - tests/merge.test checks that every net keeps its capacitance and the
       summed width of each class, length and terminal set.
     - tests/merge.test
   * - L15
     - MIM plate orientation was not stated and a reversed plate was not
       shown to be caught.
     - minor
     - doc/layout.rst states each MIM's plates. The planted layout fault
       reverses one load MIM.
     - The fault of signoff/ilirez_core.toml, caught by LVS.
   * - H1
     - The extraction adds about 0.47 pF at the tank ports, and main at tt
       on it read 2247.2 MHz at code 8, so the whole band sat below
       2380 MHz; the schematic's wire estimate was about a tenth of what
       was drawn.
     - serious
     - The MIM load is trimmed (16.0 um to 12.2 um, then 12.25 um with the
       sectioned varactor of J4), and the schematic's wire loads are set
       from the extraction, feed by feed.
     - Every row of signoff/ilirez.toml on the extraction; ``make
       crossings`` on the extraction.
   * - H2
     - The extraction kept 462 single-stripe varactors: 351 s for a 20 ns
       transient against 1.7 s merged. Merged with m, a group shares one
       mismatch draw.
     - serious
     - ``make extract`` writes each group as one kit instance with m equal
       to its count; the mismatch rows stay judged on that form (J4).
     - tests/merge.test; pex; the CI times; coverage_mismatch and
       fine_tune_mismatch.
   * - H3
     - The ff_hot runs at -40 C ended with "out of range for cosh" in the
       varactor, so startup_gm had no value there.
     - serious
     - The node that ran away is the varactor gate xvar_gp, in ngspice's
       dynamic gmin stepping, which starts every node at 0 V; it has a DC
       path (its bias resistor to vref). negres searches with gmin
       stepping off, so source stepping finds each point, and the fixture
       starts w3 right for each code. At the crossing corners source
       stepping still failed until the fixture also started the bias chain
       (ibias, ng, pbias, vrr, vrf, nb), where vref had run to kilovolts
       (doc/failures.rst).
     - startup_gm in both configurations, every run with a value;
       benches/powerup_op.sp.
   * - H4
     - The feeds' inductance is in no simulated figure; the bank feed alone
       lowers code 15 by about 3 MHz.
     - moderate
     - The coverage margin stays above the estimate at every corner; the
       datasheet's tuning table gives the margin less the estimate, and
       the tail strap's inductance is estimated there.
     - coverage at every corner; the datasheet's tuning table.
   * - H5
     - A schematic-only fault changes nothing simulated once the benches
       run the extraction.
     - moderate
     - tests/faults/tail_ratio.patch sizes the tail mirror at 12 units in
       the schematic and in the drawing (J1).
     - The fault of signoff/ilirez.toml.
   * - H6
     - CI took about 56 minutes on 8 cores, mostly the core's -40 C runs.
     - moderate
     - Merged varactors and the -40 C fix (the core's runs take about 20 s
       each); ``make check`` prints each bench's CPU time, the minutes in
       series and the 2-core budget (J3).
     - The README's bench-time table, from the CI run.
   * - J1
     - A tail fault drawn only in the layout makes the extraction differ
       from its schematic, which signoff reports as an error, not a catch.
     - serious
     - One patch changes the unit count in xschem/ilirez_tail.sch and in
       the tail's drawing procedure (``set units``), built by ``make all
       extract``.
     - The fault of signoff/ilirez.toml, expected to fail spec:startup_gm.
   * - J2
     - The MIM-load fault patch stops applying once the layout is split and
       the load trimmed.
     - moderate
     - The layout split landed alone, shown unchanged by a KLayout XOR and
       LVS; the patch is written again against layout/ilirez_mimload.tcl.
     - ``signoff run signoff/ilirez_core.toml --only faults`` (LVS catches
       it).
   * - J3
     - 30 minutes of wall time was not shown to close, and no CPU ceiling
       was set.
     - moderate
     - ``make check`` notes each ngspice run's CPU time (doc/cpu_watch.tcl)
       and holds the total against 2 x (120 minutes less the minutes in
       series) (doc/ci_budget.tcl), and fails past it.
     - The CI run's time budget lines.
   * - J4
     - A mismatch row sent to pending because of the shared draw would
       leave CI green for any later miss.
     - moderate
     - fine_tune_mismatch missed on the m form with one draw for each half
       of the varactor. Each half is now two sections with their own gate
       nets, MIMs and bias resistors, of 4 um stripes, whose draw is
       smaller (doc/failures.rst); the row is met at every corner and
       sample. The datasheet gives the VM form's spread at the same seeds
       from ``make once``.
     - fine_tune_mismatch and coverage_mismatch.
   * - J5
     - A bench resistor on a core net, a start that lands on another
       solution, and a w3 start of vdd for every code.
     - moderate
     - Benches give starts only, w3 right for each code; no bench element
       ties a core net. benches/powerup_op.sp compares each -40 C point
       with the end of a 3 ms power-up transient from the all-zero state,
       every node, the transient solved with ngspice's sparse solver
       (doc/failures.rst). At tt, ss_cold and ff_hot, 1.62 V and 1.98 V,
       the largest difference was 0.55 mV (tt, 1.98 V), against a 1 mV
       limit, in runs of 2026-12-25.
     - ``make once`` (powerup_op at tt, ss_cold and ff_hot).
