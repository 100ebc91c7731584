v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail and bias mirrors} -160 -560 0 0 0.4 0.4 {}
T {Mirror unit 80/2 um in 8 fingers: the large gate area keeps the flicker of the diode, which the mirror copies 24 times, low at 1 MHz} -160 -510 0 0 0.25 0.25 {}
T {Core tail: 24 units for 2.4 mA, for start-up margin at ff, 85 C, 1.62 V. The enable switches sit in the drains, so the gate line never moves at enable} -160 -490 0 0 0.25 0.25 {}
T {RF (2 Mohm) with the gate capacitance of the 24 units on ng (about 25 pF) filters the gate line near 3 kHz, far below the 1 MHz offset} -160 -470 0 0 0.25 0.25 {}
T {MBY shorts RF while the settle block asserts byp (disabled, and about 130 ns after the oscillation starts), so the gate line follows the diode} -160 -450 0 0 0.25 0.25 {}
T {through the tail step at start-up and is then left filtered. MBYD, half the size and driven by bypb, takes back the charge MBY injects} -160 -430 0 0 0.25 0.25 {}
T {The reference branch (25 uA) mirrors the diode, not the filtered line, and feeds the PMOS mirror that biases vref and the buffer mirror} -160 -410 0 0 0.25 0.25 {}
T {vref: a PMOS follower over about 50 uA, gate filtered by RVG and MCG so that the follower and RREF noise stay off the varactor gates} -160 -390 0 0 0.25 0.25 {}
T {vref is never switched, so it stays up while en is low} -160 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD L=2 W=80 nf=8 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MD: diode, one unit at 100 uA} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RF W=0.35 L=2000 model=res_high_po}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=ng}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=vss}
T {RF: 2 Mohm gate filter} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MBY L=0.15 W=10 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=byp}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vss}
T {MBY: bypass of RF, on near 0.1 kohm} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MBYD L=0.15 W=5 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -30 0 1 {name=l12 lab=ng}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=bypb}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=vss}
T {MBYD: half-size dummy, cancels} 560 50 0 0 0.2 0.2 {}
T {the charge MBY injects at turn-off} 560 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT[23:0] L=2 W=80 nf=8 model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l16 lab=td}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=vss}
T {MT: 24 core tail units, 2.4 mA} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MST L=0.15 W=200 nf=20 model=nfet_01v8_lvt}
C {lab_pin.sym} 820 170 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=td}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 820 200 0 1 {name=l23 lab=vss}
T {MST: drain switch, about 10 mV at 2.4 mA} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MV L=2 W=20 nf=2 model=nfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1020 0 0 1 {name=l27 lab=vss}
T {MV: quarter unit, 25 uA; on the diode side} 960 50 0 0 0.2 0.2 {}
T {of RF, so the slow gate line feeds nothing else} 960 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=MPD L=1 W=10 nf=2 model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 -280 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 -220 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 980 -250 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1020 -250 0 1 {name=l31 lab=vdd}
T {MPD: PMOS diode at 25 uA; lvt, since} 960 -200 0 0 0.2 0.2 {}
T {the standard PMOS threshold is near 1 V} 960 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -250 0 0 {name=MPB L=1 W=10 nf=2 model=pfet_01v8_lvt}
C {lab_pin.sym} 1220 -280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1220 -220 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1180 -250 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1220 -250 0 1 {name=l35 lab=vdd}
T {MPB: 25 uA into the buffer mirror} 1160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MBD L=0.5 W=7.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1220 -30 0 1 {name=l36 lab=nb}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=l39 lab=vss}
T {MBD: buffer diode, a quarter of a} 1160 50 0 0 0.2 0.2 {}
T {buffer unit at 25 uA} 1160 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MBT[11:0] L=0.5 W=30 nf=3 model=nfet_01v8}
C {lab_pin.sym} 1420 -30 0 1 {name=l40 lab=bd}
C {lab_pin.sym} 1420 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1420 0 0 1 {name=l43 lab=vss}
T {MBT: 12 buffer tail units at 100 uA,} 1360 50 0 0 0.2 0.2 {}
T {1.2 mA; the buffer's flicker does not reach the tank} 1360 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MSB L=0.15 W=100 nf=10 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 170 0 1 {name=l44 lab=btail}
C {lab_pin.sym} 1420 230 0 1 {name=l45 lab=bd}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1420 200 0 1 {name=l47 lab=vss}
T {MSB: buffer drain switch} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -250 0 0 {name=MPV L=1 W=40 nf=8 model=pfet_01v8_lvt}
C {lab_pin.sym} 1620 -280 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1620 -220 0 1 {name=l49 lab=vrr}
C {lab_pin.sym} 1580 -250 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 1620 -250 0 1 {name=l51 lab=vdd}
T {MPV: four times MPD, 100 uA into RREF} 1560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RREF W=1.41 L=17.8 model=res_high_po}
C {lab_pin.sym} 1600 -30 0 1 {name=l52 lab=vrr}
C {lab_pin.sym} 1600 30 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=vss}
T {RREF: sets vrr near 0.5 V; the follower} 1560 50 0 0 0.2 0.2 {}
T {adds its gate drop for vref near 1.1 V} 1560 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RVG W=0.35 L=1000 model=res_high_po}
C {lab_pin.sym} 1800 -30 0 1 {name=l55 lab=vrr}
C {lab_pin.sym} 1800 30 0 1 {name=l56 lab=vrf}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=vss}
T {RVG: 1 Mohm} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MCG[3:0] L=10 W=10 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2020 -30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l60 lab=vrf}
C {lab_pin.sym} 2020 0 0 1 {name=l61 lab=vss}
T {MCG: four 10/10 um gates, about 3.4 pF,} 1960 50 0 0 0.2 0.2 {}
T {with RVG a pole near 50 kHz} 1960 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MGBY L=0.15 W=4 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 2020 170 0 1 {name=l62 lab=vrr}
C {lab_pin.sym} 2020 230 0 1 {name=l63 lab=vrf}
C {lab_pin.sym} 1980 200 0 0 {name=l64 lab=byp}
C {lab_pin.sym} 2020 200 0 1 {name=l65 lab=vss}
T {MGBY: bypass of RVG during start-up} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MGBYD L=0.15 W=2 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 2220 170 0 1 {name=l66 lab=vrf}
C {lab_pin.sym} 2220 230 0 1 {name=l67 lab=vrf}
C {lab_pin.sym} 2180 200 0 0 {name=l68 lab=bypb}
C {lab_pin.sym} 2220 200 0 1 {name=l69 lab=vss}
T {MGBYD: half-size dummy; without it} 2160 250 0 0 0.2 0.2 {}
T {turn-off leaves vrf 2 mV low for microseconds} 2160 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MPF L=2 W=80 nf=16 model=pfet_01v8_lvt}
C {lab_pin.sym} 2220 -30 0 1 {name=l70 lab=vref}
C {lab_pin.sym} 2220 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l72 lab=vrf}
C {lab_pin.sym} 2220 0 0 1 {name=l73 lab=vref}
T {MPF: follower, long for low flicker;} 2160 50 0 0 0.2 0.2 {}
T {about 50 uA from RFOL} 2160 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -250 0 0 {name=RFOL W=0.35 L=14 model=res_high_po}
C {lab_pin.sym} 2200 -280 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2200 -220 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 2180 -250 0 0 {name=l76 lab=vss}
T {RFOL: follower load, about 14 kohm} 2160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MCF[3:0] L=10 W=10 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2420 -30 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 2420 0 0 1 {name=l80 lab=vss}
T {MCF: vref decoupling, about 3.4 pF} 2360 50 0 0 0.2 0.2 {}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=en}
C {iopin.sym} -300 0 0 0 {name=p3 lab=byp}
C {iopin.sym} -300 20 0 0 {name=p4 lab=bypb}
C {iopin.sym} -300 40 0 0 {name=p5 lab=tail}
C {iopin.sym} -300 60 0 0 {name=p6 lab=btail}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vref}
C {iopin.sym} -300 100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vss}
