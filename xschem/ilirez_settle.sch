v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up settle control} -160 -460 0 0 0.4 0.4 {}
T {byp holds the tail gate line on its diode, and the vref filter on its source, while en is low and for a time T after the oscillation starts.} -160 -410 0 0 0.25 0.25 {}
T {When the tank starts, the tail node rises by about 0.2 V and would pump the 2 Mohm gate line through the mirror overlap capacitance. With byp high} -160 -390 0 0 0.25 0.25 {}
T {the diode takes that charge; once the amplitude has settled the line is left filtered at the running bias.} -160 -370 0 0 0.25 0.25 {}
T {The detector is biased from vdd through poly, never from the tail's mirrors, so that no DC loop runs from byp back to det} -160 -350 0 0 0.25 0.25 {}
T {(such a loop made the operating point hard to find)} -160 -330 0 0 0.25 0.25 {}
T {Detector: MDA and MDB, biased at the replica MDR, pull det low once the tank swings, against the pull-up RPU} -160 -310 0 0 0.25 0.25 {}
T {While en is low, and for about 170 ns after it rises (REL, MCEL), enbd holds det and dsl low, which keeps byp high across the enable step} -160 -290 0 0 0.25 0.25 {}
T {byp = NOR(det, dsl), where dsl follows osc = NOT det through RDL and MCDL (T about 130 ns at tt and ss_cold)} -160 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CDP W=3 L=3 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gdp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=tank_p}
T {CDP, CDN: 18 fF each, a small load} -40 50 0 0 0.2 0.2 {}
T {on the tank} -40 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CDN W=3 L=3 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=gdn}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=tank_n}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RBA W=0.35 L=500 model=res_high_po}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=vb}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=gdp}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {RBA, RBB: 0.5 Mohm, detector gate bias} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RBB W=0.35 L=500 model=res_high_po}
C {lab_pin.sym} 600 -30 0 1 {name=l8 lab=vb}
C {lab_pin.sym} 600 30 0 1 {name=l9 lab=gdn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MDA L=0.15 W=0.42 nf=1 model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=det}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=gdp}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=vss}
T {MDA, MDB: detector, minimum size} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MDB L=0.15 W=0.42 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=det}
C {lab_pin.sym} 1020 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=gdn}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDR L=0.15 W=0.42 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vb}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vb}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vss}
T {MDR: replica diode at 1 uA} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -250 0 0 {name=RPR W=0.35 L=1200 model=res_high_po}
C {lab_pin.sym} 1200 -280 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1200 -220 0 1 {name=l24 lab=vb}
C {lab_pin.sym} 1180 -250 0 0 {name=l25 lab=vss}
T {RPR: 1.2 Mohm, about 1 uA into MDR} 1160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -250 0 0 {name=RPU W=0.35 L=250 model=res_high_po}
C {lab_pin.sym} 1400 -280 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1400 -220 0 1 {name=l27 lab=det}
C {lab_pin.sym} 1380 -250 0 0 {name=l28 lab=vss}
T {RPU: 250 kohm pull-up; a still tank draws} 1360 -200 0 0 0.2 0.2 {}
T {about 2 uA through MDA and MDB, leaving det high} 1360 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MCT L=2 W=2 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=det}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
T {MCT: filters the RF ripple on det} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MEP L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1620 -280 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1620 -220 0 1 {name=l34 lab=enb}
C {lab_pin.sym} 1580 -250 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1620 -250 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MEN L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 lab=enb}
C {lab_pin.sym} 1620 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1620 0 0 1 {name=l40 lab=vss}
T {MEP, MEN: en inverter} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=REL W=0.35 L=1000 model=res_high_po}
C {lab_pin.sym} 1800 -30 0 1 {name=l41 lab=enb}
C {lab_pin.sym} 1800 30 0 1 {name=l42 lab=enbd}
C {lab_pin.sym} 1780 0 0 0 {name=l43 lab=vss}
T {REL, MCEL: 1 Mohm and 0.16 pF, release} 1760 50 0 0 0.2 0.2 {}
T {about 170 ns after en rises} 1760 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MCEL L=4 W=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2020 -30 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l46 lab=enbd}
C {lab_pin.sym} 2020 0 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MDH L=0.15 W=1 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2220 -30 0 1 {name=l48 lab=det}
C {lab_pin.sym} 2220 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l50 lab=enbd}
C {lab_pin.sym} 2220 0 0 1 {name=l51 lab=vss}
T {MDH, MSH: hold det and dsl low} 2160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MSH L=0.15 W=1 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2420 -30 0 1 {name=l52 lab=dsl}
C {lab_pin.sym} 2420 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l54 lab=enbd}
C {lab_pin.sym} 2420 0 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -250 0 0 {name=MI1P L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2620 -280 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2620 -220 0 1 {name=l57 lab=osc}
C {lab_pin.sym} 2580 -250 0 0 {name=l58 lab=det}
C {lab_pin.sym} 2620 -250 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MI1N L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2620 -30 0 1 {name=l60 lab=osc}
C {lab_pin.sym} 2620 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2580 0 0 0 {name=l62 lab=det}
C {lab_pin.sym} 2620 0 0 1 {name=l63 lab=vss}
T {MI1P, MI1N: osc = NOT det} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RDL W=0.35 L=1000 model=res_high_po}
C {lab_pin.sym} 2800 -30 0 1 {name=l64 lab=osc}
C {lab_pin.sym} 2800 30 0 1 {name=l65 lab=dsl}
C {lab_pin.sym} 2780 0 0 0 {name=l66 lab=vss}
T {RDL, MCDL: 1 Mohm into the gate of MCDL,} 2760 50 0 0 0.2 0.2 {}
T {the pulse length T} 2760 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MCDL L=5.25 W=5.25 nf=1 model=nfet_01v8}
C {lab_pin.sym} 3020 -30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3020 30 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l69 lab=dsl}
C {lab_pin.sym} 3020 0 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -250 0 0 {name=MN1P L=0.15 W=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 3220 -280 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3220 -220 0 1 {name=l72 lab=nor1}
C {lab_pin.sym} 3180 -250 0 0 {name=l73 lab=det}
C {lab_pin.sym} 3220 -250 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -100 0 0 {name=MN2P L=0.15 W=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 3220 -130 0 1 {name=l75 lab=nor1}
C {lab_pin.sym} 3220 -70 0 1 {name=l76 lab=byp}
C {lab_pin.sym} 3180 -100 0 0 {name=l77 lab=dsl}
C {lab_pin.sym} 3220 -100 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=MN1N L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 3220 70 0 1 {name=l79 lab=byp}
C {lab_pin.sym} 3220 130 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3180 100 0 0 {name=l81 lab=det}
C {lab_pin.sym} 3220 100 0 1 {name=l82 lab=vss}
T {MN1P to MN2N: byp = NOR(det, dsl)} 3160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MN2N L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 3420 70 0 1 {name=l83 lab=byp}
C {lab_pin.sym} 3420 130 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3380 100 0 0 {name=l85 lab=dsl}
C {lab_pin.sym} 3420 100 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -250 0 0 {name=MI2P L=16 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 3620 -280 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3620 -220 0 1 {name=l88 lab=bypb}
C {lab_pin.sym} 3580 -250 0 0 {name=l89 lab=byp}
C {lab_pin.sym} 3620 -250 0 1 {name=l90 lab=vdd}
T {MI2P: long, so bypb rises slowly and} 3560 -200 0 0 0.2 0.2 {}
T {MBYD takes charge back gently} 3560 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MI2N L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 3620 -30 0 1 {name=l91 lab=bypb}
C {lab_pin.sym} 3620 30 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l93 lab=byp}
C {lab_pin.sym} 3620 0 0 1 {name=l94 lab=vss}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -300 0 0 0 {name=p3 lab=en}
C {iopin.sym} -300 20 0 0 {name=p4 lab=byp}
C {iopin.sym} -300 40 0 0 {name=p5 lab=bypb}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
