Core layout
===========

.. image:: layout.png

The core is drawn by Magic Tcl scripts, run by ``make layout``. Each leaf is
drawn by a script of its own under ``layout/`` (``layout/ilirez_pair.tcl``,
``layout/ilirez_tail.tcl`` and so on), which ``layout/ilirez_core.tcl``
sources. That script holds the shared procedures and the assembly of the core.
Every device comes from the kit's own generators (``sky130::<device>_draw``),
each in a cell of its own, and the scripts add only straight wires, vias and
labels. Each leaf of the schematic is a Magic cell of the same name placed
once in ``ilirez_core`` under its schematic instance name (``xpair``, ``xvar``
and so on). The GDS and the .mag files are written to ``build/layout`` and
never committed. ``make layout_picture`` draws the picture above from the
built GDS.

The core is 204 um wide and 555 um tall (0.113 mm2). It is mirror-symmetric
about its vertical centre line: every tank device of the P side lies left of
the line and its N twin is its mirror image.

Floorplan
---------

From the top edge down:

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Row
     - Size (um)
     - Contents
   * - attach
     - 30 x 13
     - The two load MIMs side by side, the left one with its top plate on
       tank_p, the right one mirrored with its top plate on tank_n, so each
       tank node has one top and one bottom plate. Below them the met5
       attach plates, which are the tank_p and tank_n pins.
   * - buffer
     - 33 x 17
     - One row of four 3-finger units (ABBA) with a shorted dummy at each
       end, the load resistors mirrored at the row ends.
   * - pair
     - 104 x 27
     - PMOS row above NMOS row, each in 8-finger groups, every group in a
       guard ring of its own. The NMOS row is ABBAABBA BAABBAAB and the
       PMOS row BABAAA BBBABA, both common-centroid and mapped onto
       themselves with A and B swapped under the mirror. Every gate finger
       is contacted at both ends and both gate straps of every group reach
       the gate net on metal. Shorted dummies end each row.
   * - varactor
     - 140 x 60
     - Four coupling MIMs a side in a 2 by 2 block at the outer edge, the
       base varactor (108 stripes of 4 by 0.18 um a side, 18 by 6) and the
       b3 segment (30, 5 by 6) toward the centre on one shared well, gate
       lines on met3, two bias resistors a side under the arrays, the b3
       switch on the centre line. The rows form two sections a side, rows
       0 to 2 with the lower pair of MIMs and rows 3 to 5 with the upper
       pair, each with its own gate net (gp_lo, gp_hi, gn_lo, gn_hi) and
       bias resistor. The rows either side of the section boundary take
       their gates from their far ends only; the upper resistor reaches its
       section on met2 under the lower section's gate strap.
   * - bank
     - 76 x 162
     - 15 identical units stacked at a 9.6 um pitch, each a P MIM left, an
       N MIM right (top plates on the tank bus) and the switch on the centre
       line. Rows from the bottom hold bits 3, 3, 3, 3, 2, 2, 1, 0, 1, 2, 2,
       3, 3, 3, 3, so every bit is split evenly about the middle row.
   * - settle
     - 79 x 94
     - The detector MIMs and devices mirrored about the centre line, the
       six long resistors as one block of 89 segments of 50 um.
   * - tail and bias
     - 137 x 130
     - The 24 tail units and the mirror diode (in the centre) in one array
       of 5 rows of 7 with dummies in the outer columns, the buffer-tail
       array with a dummy at each end, the switches, the PMOS mirror and
       the follower in its own well on vref, and the 2 Mohm and 1 Mohm
       resistors as chains of 31.25 um segments.

Every dummy has gate, source and drain on its own rail and LVS drops it as
shorted.

Wiring
------

The tank feeds run from the attach plates to each leaf's met4 pads as
met5 straps, one a leaf and a side. Each is drawn as the kit's met5
resistor, so LVS matches it to the netlist's ``rwire_*`` line and the
extraction keeps it at its drawn size. The settle detector's feeds are plain
met5, because the netlist has no resistor there.

.. list-table::
   :header-rows: 1

   * - Branch
     - Class
     - w (um)
     - l (um)
     - R at typical (ohm)
     - via4 cuts at the pad
   * - pair (rwire_pp, rwire_pn)
     - res_generic_m5
     - 10
     - 23.7
     - 0.07
     - 18
   * - varactor (rwire_vp, rwire_vn)
     - res_generic_m5
     - 10
     - 57.5
     - 0.17
     - 12
   * - bank (rwire_bp, rwire_bn)
     - res_generic_m5
     - 10
     - 123.3
     - 0.36
     - 10
   * - buffer (rwire_op, rwire_on)
     - res_generic_m5
     - 2
     - 2
     - 0.03
     - 2
   * - tail strap (rwire_tail)
     - res_generic_m4
     - 6.3
     - 341.2
     - 2.5
     - 

The resistance is 0.029 ohm/sq for met5 and 0.047 ohm/sq for met4, the
kit's typical values. Each via4 field adds at most 0.19 ohm (the buffer's
two cuts, in series with about 23 fF of buffer gate). Inside the leaves,
every tank-current path has via arrays: the bank's switch straps add 0.25 to
0.38 ohm, the varactor pads 0.04 ohm and the pair's tank paths 0.14 to
0.35 ohm.

The tail strap runs from the pair's sources down the centre line through the
varactor and bank channels and over the settle block to the tail switch. vref
runs beside it on met4 from the follower up to the varactor. btail rises from
the tail to the buffer on an 8 um met4 riser along the right edge (about
4 ohm, 4.8 mV at 1.2 mA). vdd and vss are 10 um met4 trunks on both outer
edges, joined to every leaf's met2 rails; the vdd pin is beside the pair and
the vss pin beside the tail. The control pins (ibias, en, b0 to b3, vtune)
and the outputs are met2 and met3 pins on the core's left and right edges.

Gate resistance
---------------

Neither the kit's MOS model nor the extraction holds gate resistance. Each
pair finger is 5 um wide, L = 0.35 um, fed from both ends through one licon
and one mcon, so its gate resistance is Rc/2 + Rsh W / (12 L) with the
kit's 145.3 ohm licon, 9.3 ohm mcon and 48.2 ohm/sq poly.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Typical (ohm)
     - High resistor corner (ohm)
   * - xmp1, xmp2
     - 48
     - 2.81
     - 4.15
   * - xmn1, xmn2
     - 64
     - 2.10
     - 3.12

The metal from the gate trunks adds about 0.07 ohm a device. ``make once``
runs negres at ss_cold on a copy of the extracted core that has the
high-corner figures plus 10% for 85 C in series with the gate of each of the
four merged pair devices (4.6 and 3.4 ohm), with its own row
``startup_gm_gate`` (``benches/gate_resistance.toml``). On 2026-12-24
(commit 477628a) that run read startup_gm 2.41 at its worst point (ss,
85 C, 1.62 V), against 2.49 for the same extraction without them in the same
``make once``. Before, this check put the resistors into a copy of the
pair's schematic, which the sign-off no longer simulates once the library
holds the drawn core alone, so its runs of that day read the extraction
without them; the copy is now made from the extraction. The buffer's
0.15 um gates are contacted at one end (the generator allows no more), about
97 ohm a device, in series with about 23 fF.

Extraction
----------

signoff extracts the layout itself for LVS: every finger and every varactor
stripe is a device of its own, about 1450 in all, which makes each
simulation several times slower. The simulated netlist is therefore the
project's own, made by ``make extract``: ``layout/extract.tcl`` flattens the
core in Magic and extracts it with signoff's settings (capacitance only, no
threshold), and ``layout/merge.tcl`` merges the parallel fingers of each MOS
into one instance with w summed, nf the finger count and the junction areas
and perimeters summed. That is the form of the schematic, so the kit's
mismatch, which scales with an instance's whole width, draws the same
spread. Parallel varactor stripes (same gate, well and substrate nets) become
one kit instance with m equal to their count, because LVS multiplies only by
m and the kit's varactor model with its width summed is another model. m
copies give the capacitance and Q of the separate stripes but share one
mismatch draw, so each section of the varactor moves whole from sample to
sample. The result is 69 MOS, 8 varactor instances (276 stripes) and the
passives.
signoff checks that this netlist matches the schematic and holds at least
half of its own extraction's capacitance (``pex``).

Magic gives a metal resistor's body a node of its own, and signoff's own
extraction ties each body to ground through 1e15 ohm, so the body's
capacitance leaves the circuit. The merge splits each capacitor on a body
in halves onto the resistor's two ends, which puts about 36 fF back on
each tank node and 43 fF on each end of the tail strap.

Extracted wiring capacitance of the main nets, from the project's
extraction of the present core (``make extract`` of 2026-12-24), in fF
(totals of every coupling to the net):

.. list-table::
   :header-rows: 1

   * - Net
     - P side
     - N side
   * - tank (attach plates, MIM load wiring, feed halves)
     - 113.7
     - 112.2
   * - pair drains (tp_pair, tn_pair)
     - 328.0
     - 326.7
   * - varactor feed end (tp_var, tn_var)
     - 157.4
     - 157.9
   * - bank feed end (tp_bank, tn_bank)
     - 148.0
     - 147.2
   * - varactor gates, lower section (xvar_gp_lo, xvar_gn_lo)
     - 98.1
     - 98.2
   * - varactor gates, upper section (xvar_gp_hi, xvar_gn_hi)
     - 99.7
     - 99.8

The extraction holds no inductance. The feeds' partial inductance, from
0.2 l (ln(2 l / (w + t)) + 0.5) nH with l and w in mm, is about 0.01 nH for
the pair feeds, 0.03 nH for the varactor feeds and 0.09 nH for the bank
feeds. In series with the bank's 0.9 pF a side at code 15, the bank feed
makes that capacitance look about 1.7% larger, which lowers the frequency
at code 15 by about 3 MHz and at code 8 by about 1 MHz. This is not in any
simulated figure.

The tail strap, 341 um of 6.3 um met4 (t = 0.845 um), has about 0.35 nH by
the same formula. ``strap_2f0`` of ``make once`` puts that inductance in
series with the strap on the schematic (with the extracted wire loads) and
reads the impedance that the pair's common-source node sees at twice the
oscillation frequency, 4.83 GHz, from the balanced point at tt, code 8: in
its run of 2026-12-24 it read 9.87 ohm at -56.7 degrees with the inductance
against 12.38 ohm at -61.0 degrees without it. The strap lowers that
impedance by about a fifth and stays far from resonance there, so the
second-harmonic current the tail carries changes little.

Checks
------

``signoff run signoff/ilirez_core.toml`` runs the kit's KLayout DRC deck,
Magic's full rules, LVS with netgen, the extraction check and the
startup_gm row on the project's extraction. The KLayout deck finds no
error. Magic's full rules find 276 licon.16 markers, one on every varactor
stripe's gate, and nothing else. The kit generator's own default
cap_var_lvt, drawn alone, gets the same marker in this Magic version, so the
item stays open in signoff/pending as a tool row while the KLayout deck
stands in. LVS matches 214 devices and the 13 ports. The planted layout
fault ``tests/faults/mimload_reversed.patch`` lands the right load MIM with
its plates reversed, so that both MIMs have their top plate on tank_p; LVS
fails on it.
