* Ilirez VCO core

.subckt ilirez_core vdd vss ibias en b3 b2 b1 b0 vtune tank_p tank_n out_p out_n

* leaf cells
xload tank_p tank_n ilirez_mimload
xpair tp_pair tn_pair tail_pair vdd vss ilirez_pair
xvar tp_var tn_var vtune vref b3 vdd vss ilirez_varactor
xbank tp_bank tn_bank b0 b1 b2 b3 vdd vss ilirez_bank
xbuf tp_buf tn_buf out_p out_n btail vdd vss ilirez_buffer
xtail ibias en byp bypb tail btail vref vdd vss ilirez_tail
xsettle tank_p tank_n en byp bypb vdd vss ilirez_settle

* Tank feeds as drawn: met5 straps from the attach plates, where the line and
* the MIM load sit, to each leaf's pads. LVS matches them to these lines.
rwire_pp tank_p tp_pair sky130_fd_pr__res_generic_m5 w=10 l=23.7
rwire_pn tank_n tn_pair sky130_fd_pr__res_generic_m5 w=10 l=23.7
rwire_vp tank_p tp_var sky130_fd_pr__res_generic_m5 w=10 l=57.5
rwire_vn tank_n tn_var sky130_fd_pr__res_generic_m5 w=10 l=57.5
rwire_bp tank_p tp_bank sky130_fd_pr__res_generic_m5 w=10 l=123.29
rwire_bn tank_n tn_bank sky130_fd_pr__res_generic_m5 w=10 l=123.29
rwire_op tank_p tp_buf sky130_fd_pr__res_generic_m5 w=2 l=2
rwire_on tank_n tn_buf sky130_fd_pr__res_generic_m5 w=2 l=2

* Tail strap from the pair sources to the tail switch, met4 on the centre line.
* Benches read the tail current as the voltage across it.
rwire_tail tail_pair tail sky130_fd_pr__res_generic_m4 w=6.3 l=341.17

* Wire capacitance of the drawn core, in fF, rounded from its extraction
* (build/extracted_own/ilirez_core.spice of the varactor of 4 um stripes in
* two sections a side and the 12.25 um MIM load, summed over each net's
* coupling capacitors): each tank feed's part to the substrate and the nets
* off the tank is put to vss, its part to the other tank side across the
* pair; its part to the other feeds of its own side is left out. Together they
* add 0.45 pF across the tank. For the schematic only: the drawn core's LVS
* netlist and extraction leave these lines out.
cwire_tp tank_p vss 63f
cwire_tn tank_n vss 62f
cwire_pp tp_pair vss 202f
cwire_pn tn_pair vss 201f
cwire_vp tp_var vss 154f
cwire_vn tn_var vss 155f
cwire_bp tp_bank vss 138f
cwire_bn tn_bank vss 137f
cwire_obp tp_buf vss 13f
cwire_obn tn_buf vss 13f
cwire_tx tank_p tank_n 39f
cwire_px tp_pair tn_pair 115f
cwire_vx tp_var tn_var 2f
cwire_bx tp_bank tn_bank 2f
cwire_ox tp_buf tn_buf 6f
cwire_op out_p vss 31f
cwire_on out_n vss 31f
cwire_tail tail vss 89f
cwire_tailp tail_pair vss 243f
cwire_btail btail vss 173f
cwire_vref vref vss 183f
cwire_ibias ibias vss 77f

.ends ilirez_core
