v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank MIM load} -160 -200 0 0 0.4 0.4 {}
T {Two equal MIMs placed anti-parallel, so each tank node sees one bottom plate} -160 -160 0 0 0.25 0.25 {}
T {Size: trimmed so that 2380 to 2500 MHz stays covered at every corner and at the crossing corners} -160 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=12.25 L=12.25 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=tank_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 W=12.25 L=12.25 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=tank_n}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=tank_p}
C {iopin.sym} -200 -20 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -200 0 0 0 {name=p2 lab=tank_n}
