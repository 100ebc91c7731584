v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary cross-coupled pair} -160 -260 0 0 0.4 0.4 {}
T {PMOS: sized so that vdd minus its gate drop at 1 mA leaves the NMOS and the tail room at ss, -40 C, 1.62 V} -160 -220 0 0 0.25 0.25 {}
T {NMOS: wide for a gate drop near 0.69 V at 1 mA with the body effect of the tail node at ss, -40 C;} -160 -200 0 0 0.25 0.25 {}
T {at 1.2 mA a side, the final tail current, the tail stays within 5% down to 1.54 V} -160 -190 0 0 0.25 0.25 {}
T {L 0.35 um on all four devices keeps the output conductance low and the fingers at 5 um} -160 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP1 L=0.35 W=240 nf=48 model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=tank_p}
C {lab_pin.sym} -20 -80 0 0 {name=l3 lab=tank_n}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -80 0 0 {name=MP2 L=0.35 W=240 nf=48 model=pfet_01v8_lvt}
C {lab_pin.sym} 320 -110 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l6 lab=tank_n}
C {lab_pin.sym} 280 -80 0 0 {name=l7 lab=tank_p}
C {lab_pin.sym} 320 -80 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN1 L=0.35 W=320 nf=64 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=tank_p}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=tank_n}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 80 0 0 {name=MN2 L=0.35 W=320 nf=64 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 50 0 1 {name=l13 lab=tank_n}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=tank_p}
C {lab_pin.sym} 320 110 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 80 0 1 {name=l16 lab=vss}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -300 0 0 0 {name=p3 lab=tail}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vss}
