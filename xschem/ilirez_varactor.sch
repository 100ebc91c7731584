v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM-coupled MOS varactor} -160 -460 0 0 0.4 0.4 {}
T {Stripes of 4/0.18 um: Q near 12 at 2.4 GHz at the C-V step (15 with 2 um), and a mismatch draw about 30% smaller than that of a 2 um stripe, which the extraction's m form gives a whole section} -160 -420 0 0 0.25 0.25 {}
T {Base: 108 stripes a side (18 by 6) in two sections of 54 (rows 0 to 2 and 3 to 5), each with its own gate net, coupling MIMs and bias resistor, so that the sections draw their mismatch apart (see doc/failures.rst)} -160 -400 0 0 0.25 0.25 {}
T {b3 segment: 30 stripes a side (5 by 6), 15 in each section; while b3 is clear its wells are parked at vdd, near its capacitance at 1.3 V} -160 -380 0 0 0.25 0.25 {}
T {Coupling MIMs: four 17.5 um units a side (2.5 pF), two a section, about four times the mean varactor capacitance (0.5 to 0.7 pF a side)} -160 -360 0 0 0.25 0.25 {}
T {Bottom plates face the tank, so their parasitic adds to the fixed tank capacitance only} -160 -340 0 0 0.25 0.25 {}
T {The kit symbol writes both VM and m, which squares the finger count in ngspice, so VM alone is written here} -160 -300 0 0 0.25 0.25 {}
T {Gate bias: 10 kohm from vref to each section gate, far above the tank resistance and fast enough for the enable step; each section's resistor moves only its own quarter of the varactor, so the four add in power, not in amplitude} -160 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCPL[1:0] W=17.5 L=17.5 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp_lo}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=tank_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=CCNL[1:0] W=17.5 L=17.5 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 -30 0 1 {name=l3 lab=gn_lo}
C {lab_pin.sym} 150 30 0 1 {name=l4 lab=tank_n}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RBPL W=0.35 L=10 model=res_high_po}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=gp_lo}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=vref}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RBNL W=0.35 L=10 model=res_high_po}
C {lab_pin.sym} 450 -30 0 1 {name=l8 lab=gn_lo}
C {lab_pin.sym} 450 30 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 430 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 0 200 0 0 {name=VBPL W=4 L=0.18 VM=54 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 0 170 0 1 {name=l11 lab=gp_lo}
C {lab_pin.sym} 0 230 0 1 {name=l12 lab=vtune}
C {lab_pin.sym} -40 220 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 150 200 0 0 {name=VBNL W=4 L=0.18 VM=54 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 150 170 0 1 {name=l14 lab=gn_lo}
C {lab_pin.sym} 150 230 0 1 {name=l15 lab=vtune}
C {lab_pin.sym} 110 220 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 300 200 0 0 {name=V3PL W=4 L=0.18 VM=15 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 300 170 0 1 {name=l17 lab=gp_lo}
C {lab_pin.sym} 300 230 0 1 {name=l18 lab=w3}
C {lab_pin.sym} 260 220 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 450 200 0 0 {name=V3NL W=4 L=0.18 VM=15 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 450 170 0 1 {name=l20 lab=gn_lo}
C {lab_pin.sym} 450 230 0 1 {name=l21 lab=w3}
C {lab_pin.sym} 410 220 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 200 0 0 {name=MTN L=0.15 W=2 nf=1 model=nfet_01v8}
C {lab_pin.sym} 670 170 0 1 {name=l23 lab=vtune}
C {lab_pin.sym} 630 200 0 0 {name=l24 lab=b3}
C {lab_pin.sym} 670 230 0 1 {name=l25 lab=w3}
C {lab_pin.sym} 670 200 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MTP L=0.15 W=4 nf=1 model=pfet_01v8}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=b3b}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=w3}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 950 200 0 0 {name=MK L=0.15 W=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 970 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 930 200 0 0 {name=l32 lab=b3}
C {lab_pin.sym} 970 230 0 1 {name=l33 lab=w3}
C {lab_pin.sym} 970 200 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=MPI L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1120 110 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1080 140 0 0 {name=l36 lab=b3}
C {lab_pin.sym} 1120 170 0 1 {name=l37 lab=b3b}
C {lab_pin.sym} 1120 140 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MNI L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1120 230 0 1 {name=l39 lab=b3b}
C {lab_pin.sym} 1080 260 0 0 {name=l40 lab=b3}
C {lab_pin.sym} 1120 290 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CCPH[1:0] W=17.5 L=17.5 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 370 0 1 {name=l101 lab=gp_hi}
C {lab_pin.sym} 0 430 0 1 {name=l102 lab=tank_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 400 0 0 {name=CCNH[1:0] W=17.5 L=17.5 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 370 0 1 {name=l103 lab=gn_hi}
C {lab_pin.sym} 150 430 0 1 {name=l104 lab=tank_n}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RBPH W=0.35 L=10 model=res_high_po}
C {lab_pin.sym} 300 370 0 1 {name=l105 lab=gp_hi}
C {lab_pin.sym} 300 430 0 1 {name=l106 lab=vref}
C {lab_pin.sym} 280 400 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 400 0 0 {name=RBNH W=0.35 L=10 model=res_high_po}
C {lab_pin.sym} 450 370 0 1 {name=l108 lab=gn_hi}
C {lab_pin.sym} 450 430 0 1 {name=l109 lab=vref}
C {lab_pin.sym} 430 400 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 0 600 0 0 {name=VBPH W=4 L=0.18 VM=54 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 0 570 0 1 {name=l111 lab=gp_hi}
C {lab_pin.sym} 0 630 0 1 {name=l112 lab=vtune}
C {lab_pin.sym} -40 620 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 150 600 0 0 {name=VBNH W=4 L=0.18 VM=54 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 150 570 0 1 {name=l114 lab=gn_hi}
C {lab_pin.sym} 150 630 0 1 {name=l115 lab=vtune}
C {lab_pin.sym} 110 620 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 300 600 0 0 {name=V3PH W=4 L=0.18 VM=15 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 300 570 0 1 {name=l117 lab=gp_hi}
C {lab_pin.sym} 300 630 0 1 {name=l118 lab=w3}
C {lab_pin.sym} 260 620 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 450 600 0 0 {name=V3NH W=4 L=0.18 VM=15 model=cap_var_lvt format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {lab_pin.sym} 450 570 0 1 {name=l120 lab=gn_hi}
C {lab_pin.sym} 450 630 0 1 {name=l121 lab=w3}
C {lab_pin.sym} 410 620 0 0 {name=l122 lab=vss}
T {MTN, MTP, MK and the inverter are small: the b3 wells are a DC node for the differential signal} 650 270 0 0 0.2 0.2 {}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -300 0 0 0 {name=p3 lab=vtune}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vref}
C {ipin.sym} -300 40 0 0 {name=p5 lab=b3}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
