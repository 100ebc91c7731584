* Divider clock input load

.subckt divider_load in_p in_n vdd vss

* input wire, 150 um of met2 to each clock gate
rwire_p in_p ck_p sky130_fd_pr__res_generic_m2 w=0.5 l=150
rwire_n in_n ck_n sky130_fd_pr__res_generic_m2 w=0.5 l=150
cwire_p ck_p vss 25f
cwire_n ck_n vss 25f

* clock pair of the master and slave latches
xclk_p latch_m ck_p ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xclk_n latch_s ck_n ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* latch pairs, seen from the clock drains as their loads
xload_m vdd latch_m vss sky130_fd_pr__res_high_po w=2.85 l=4
xload_s vdd latch_s vss sky130_fd_pr__res_high_po w=2.85 l=4

* tail, 0.5 mA from a local mirror
xtail ctail cbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdiode cbias cbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vdd cbias vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends divider_load
