v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML output buffer} -160 -260 0 0 0.4 0.4 {}
T {Pair: switches fully on the 0.8 to 0.9 V peak tank swing; L 0.15 um keeps its load on the tank small} -160 -220 0 0 0.25 0.25 {}
T {Loads: about 470 ohm of high-resistance poly; the bench gives 1.2 to 1.8 Vpp at the divider input over the corners} -160 -200 0 0 0.25 0.25 {}
T {The gates sit at the tank common mode, so at ss, -40 C, 1.62 V the tail is only 0.10 V at the balanced point;} -160 -180 0 0 0.25 0.25 {}
T {the full tank swing still switches the pair there, for 1.6 Vpp or more} -160 -165 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=RL1 W=2.85 L=2.9 model=res_high_po}
C {lab_pin.sym} 0 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -50 0 1 {name=l2 lab=out_n}
C {lab_pin.sym} -20 -80 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -80 0 0 {name=RL2 W=2.85 L=2.9 model=res_high_po}
C {lab_pin.sym} 300 -110 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 300 -50 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 280 -80 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MB1 L=0.15 W=24 nf=6 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=out_n}
C {lab_pin.sym} -20 80 0 0 {name=l8 lab=tank_p}
C {lab_pin.sym} 20 110 0 1 {name=l9 lab=btail}
C {lab_pin.sym} 20 80 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 0 {name=MB2 L=0.15 W=24 nf=6 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 50 0 1 {name=l11 lab=out_p}
C {lab_pin.sym} 280 80 0 0 {name=l12 lab=tank_n}
C {lab_pin.sym} 320 110 0 1 {name=l13 lab=btail}
C {lab_pin.sym} 320 80 0 1 {name=l14 lab=vss}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -300 0 0 0 {name=p3 lab=out_p}
C {iopin.sym} -300 20 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 40 0 0 {name=p5 lab=btail}
C {iopin.sym} -300 60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
