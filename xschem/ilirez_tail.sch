v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail and bias mirrors} -160 -460 0 0 0.4 0.4 {}
T {One mirror unit is 30/0.5 um, sized by hand for about 0.12 V of saturation voltage at 100 uA} -160 -420 0 0 0.25 0.25 {}
T {Core tail: 24 units for 2.4 mA, for a start-up margin at ff, 85 C, 1.62 V. Buffer tail: 12 units for 1.2 mA. vref sink: one unit} -160 -400 0 0 0.25 0.25 {}
T {Enable switches sit under the mirror sources, so the gate line never recharges at enable} -160 -380 0 0 0.25 0.25 {}
T {The diode and the vref sink have always-on switches of the same density, to keep the ratio} -160 -360 0 0 0.25 0.25 {}
T {RF (about 500 ohm) with the gate capacitance of 37 units (about 4.5 pF) filters the gate line near 50 MHz;} -160 -340 0 0 0.25 0.25 {}
T {a slower filter lets the tail ripple pump the gate line at start-up and the tail current settle for 100 ns} -160 -335 0 0 0.25 0.25 {}
T {vref: a PMOS follower over 100 uA into 4.3 kohm of poly, about 1.1 V, stiff enough for the varactor gate charge} -160 -320 0 0 0.25 0.25 {}
T {The vref branches are never switched, so vref stays up while en is low} -160 -300 0 0 0.25 0.25 {}
T {RVF and MCF (about 100 kohm and 10 pF, 160 kHz) keep the mirror and follower noise off the varactor gates} -160 -280 0 0 0.25 0.25 {}
T {at 1 MHz offset, where it would turn into frequency noise; the gates still settle through their own 10 kohm} -160 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD L=0.5 W=30 nf=3 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MSD L=0.15 W=5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=sd}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 0 0 0 {name=RF W=1.41 L=1 model=res_high_po}
C {lab_pin.sym} 150 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 150 30 0 1 {name=l10 lab=ng}
C {lab_pin.sym} 130 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT[23:0] L=0.5 W=30 nf=3 model=nfet_01v8}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=st}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MST L=0.15 W=100 nf=10 model=nfet_01v8}
C {lab_pin.sym} 320 90 0 1 {name=l16 lab=st}
C {lab_pin.sym} 280 120 0 0 {name=l17 lab=en}
C {lab_pin.sym} 320 150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MBT[11:0] L=0.5 W=30 nf=3 model=nfet_01v8}
C {lab_pin.sym} 520 -30 0 1 {name=l20 lab=btail}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 520 0 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MSB L=0.15 W=60 nf=6 model=nfet_01v8}
C {lab_pin.sym} 520 90 0 1 {name=l24 lab=sb}
C {lab_pin.sym} 480 120 0 0 {name=l25 lab=en}
C {lab_pin.sym} 520 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 120 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MV L=0.5 W=30 nf=3 model=nfet_01v8}
C {lab_pin.sym} 720 -30 0 1 {name=l28 lab=vp}
C {lab_pin.sym} 680 0 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 720 30 0 1 {name=l30 lab=sv}
C {lab_pin.sym} 720 0 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MSV L=0.15 W=5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 720 90 0 1 {name=l32 lab=sv}
C {lab_pin.sym} 680 120 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 720 150 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MPD L=0.5 W=20 nf=4 model=pfet_01v8_lvt}
C {lab_pin.sym} 720 -230 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l37 lab=vp}
C {lab_pin.sym} 720 -170 0 1 {name=l38 lab=vp}
C {lab_pin.sym} 720 -200 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MPV L=0.5 W=20 nf=4 model=pfet_01v8_lvt}
C {lab_pin.sym} 920 -230 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l41 lab=vp}
C {lab_pin.sym} 920 -170 0 1 {name=l42 lab=vrr}
C {lab_pin.sym} 920 -200 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RREF W=1.41 L=17.8 model=res_high_po}
C {lab_pin.sym} 900 -30 0 1 {name=l44 lab=vrr}
C {lab_pin.sym} 900 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=CREF W=20 L=20 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1050 -30 0 1 {name=l47 lab=vrr}
C {lab_pin.sym} 1050 30 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MPB L=0.5 W=20 nf=4 model=pfet_01v8_lvt}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=vp}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=vbuf}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPF L=0.5 W=40 nf=8 model=pfet_01v8_lvt}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=vbuf}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=vrr}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=vbuf}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RVF W=0.35 L=108 model=res_high_po}
C {lab_pin.sym} 1400 -30 0 1 {name=l57 lab=vbuf}
C {lab_pin.sym} 1400 30 0 1 {name=l58 lab=vref}
C {lab_pin.sym} 1380 0 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MCF[11:0] L=10 W=10 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1620 -30 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l61 lab=vref}
C {lab_pin.sym} 1620 30 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l63 lab=vss}
T {MST, MSB: wide enough to drop about 10 mV at full tail current} 300 170 0 0 0.2 0.2 {}
T {MPD, MPV, MPB: lvt, since the kit's standard PMOS at 0.5 um has a threshold near 1 V} 700 -290 0 0 0.2 0.2 {}
T {MPF: 40/0.5 um gives about 0.6 V of gate drop at 100 uA, so vrr sits near 0.5 V} 1200 60 0 0 0.2 0.2 {}
T {CREF: 0.8 pF on vrr, the follower gate} 1050 60 0 0 0.2 0.2 {}
T {MCF: twelve 10/10 um gates, about 10 pF} 1600 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=en}
C {iopin.sym} -300 0 0 0 {name=p3 lab=tail}
C {iopin.sym} -300 20 0 0 {name=p4 lab=btail}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vref}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
