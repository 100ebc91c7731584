v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-bit binary MIM bank} -160 -460 0 0 0.4 0.4 {}
T {Each unit is two 7.85 um MIMs (about 129 fF each) in series with one switch across the tank} -160 -420 0 0 0.25 0.25 {}
T {Switch 22/0.15 um: about 14 ohm on by hand estimate, so an on unit keeps a Q near 70 at 2.44 GHz} -160 -400 0 0 0.25 0.25 {}
T {Bias resistors of about 46 kohm take the switch nodes to ground when on and to vdd when off,} -160 -380 0 0 0.25 0.25 {}
T {which reverse-biases the junctions and lowers the off-state residue; they are far above the node reactance} -160 -360 0 0 0.25 0.25 {}
T {Units are repeated instances, 1, 2, 4 and 8, so every unit gets its own mismatch} -160 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0 W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 1 {name=lcp0a lab=tank_p}
C {lab_pin.sym} 0 30 0 1 {name=lcp0b lab=x0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=CN0 W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 -30 0 1 {name=lcn0a lab=tank_n}
C {lab_pin.sym} 150 30 0 1 {name=lcn0b lab=y0}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS0 L=0.15 W=22 nf=4 model=nfet_01v8}
C {lab_pin.sym} 320 -30 0 1 {name=lms0d lab=x0}
C {lab_pin.sym} 280 0 0 0 {name=lms0g lab=b0}
C {lab_pin.sym} 320 30 0 1 {name=lms0s lab=y0}
C {lab_pin.sym} 320 0 0 1 {name=lms0b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RX0 W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 450 -30 0 1 {name=lrx0a lab=x0}
C {lab_pin.sym} 450 30 0 1 {name=lrx0b lab=bb0}
C {lab_pin.sym} 430 0 0 0 {name=lrx0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RY0 W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 600 -30 0 1 {name=lry0a lab=y0}
C {lab_pin.sym} 600 30 0 1 {name=lry0b lab=bb0}
C {lab_pin.sym} 580 0 0 0 {name=lry0c lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPI0 L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 820 -90 0 1 {name=lmpi0s lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=lmpi0g lab=b0}
C {lab_pin.sym} 820 -30 0 1 {name=lmpi0d lab=bb0}
C {lab_pin.sym} 820 -60 0 1 {name=lmpi0b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 820 30 0 1 {name=lmni0d lab=bb0}
C {lab_pin.sym} 780 60 0 0 {name=lmni0g lab=b0}
C {lab_pin.sym} 820 90 0 1 {name=lmni0s lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=lmni0b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CP1[1:0] W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 270 0 1 {name=lcp1a lab=tank_p}
C {lab_pin.sym} 0 330 0 1 {name=lcp1b lab=x1[1:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=CN1[1:0] W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 270 0 1 {name=lcn1a lab=tank_n}
C {lab_pin.sym} 150 330 0 1 {name=lcn1b lab=y1[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MS1[1:0] L=0.15 W=22 nf=4 model=nfet_01v8}
C {lab_pin.sym} 320 270 0 1 {name=lms1d lab=x1[1:0]}
C {lab_pin.sym} 280 300 0 0 {name=lms1g lab=b1}
C {lab_pin.sym} 320 330 0 1 {name=lms1s lab=y1[1:0]}
C {lab_pin.sym} 320 300 0 1 {name=lms1b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 300 0 0 {name=RX1[1:0] W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 450 270 0 1 {name=lrx1a lab=x1[1:0]}
C {lab_pin.sym} 450 330 0 1 {name=lrx1b lab=bb1}
C {lab_pin.sym} 430 300 0 0 {name=lrx1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RY1[1:0] W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 600 270 0 1 {name=lry1a lab=y1[1:0]}
C {lab_pin.sym} 600 330 0 1 {name=lry1b lab=bb1}
C {lab_pin.sym} 580 300 0 0 {name=lry1c lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MPI1 L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 820 210 0 1 {name=lmpi1s lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=lmpi1g lab=b1}
C {lab_pin.sym} 820 270 0 1 {name=lmpi1d lab=bb1}
C {lab_pin.sym} 820 240 0 1 {name=lmpi1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 820 330 0 1 {name=lmni1d lab=bb1}
C {lab_pin.sym} 780 360 0 0 {name=lmni1g lab=b1}
C {lab_pin.sym} 820 390 0 1 {name=lmni1s lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=lmni1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CP2[3:0] W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 570 0 1 {name=lcp2a lab=tank_p}
C {lab_pin.sym} 0 630 0 1 {name=lcp2b lab=x2[3:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 600 0 0 {name=CN2[3:0] W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 570 0 1 {name=lcn2a lab=tank_n}
C {lab_pin.sym} 150 630 0 1 {name=lcn2b lab=y2[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MS2[3:0] L=0.15 W=22 nf=4 model=nfet_01v8}
C {lab_pin.sym} 320 570 0 1 {name=lms2d lab=x2[3:0]}
C {lab_pin.sym} 280 600 0 0 {name=lms2g lab=b2}
C {lab_pin.sym} 320 630 0 1 {name=lms2s lab=y2[3:0]}
C {lab_pin.sym} 320 600 0 1 {name=lms2b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 600 0 0 {name=RX2[3:0] W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 450 570 0 1 {name=lrx2a lab=x2[3:0]}
C {lab_pin.sym} 450 630 0 1 {name=lrx2b lab=bb2}
C {lab_pin.sym} 430 600 0 0 {name=lrx2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RY2[3:0] W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 600 570 0 1 {name=lry2a lab=y2[3:0]}
C {lab_pin.sym} 600 630 0 1 {name=lry2b lab=bb2}
C {lab_pin.sym} 580 600 0 0 {name=lry2c lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 540 0 0 {name=MPI2 L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 820 510 0 1 {name=lmpi2s lab=vdd}
C {lab_pin.sym} 780 540 0 0 {name=lmpi2g lab=b2}
C {lab_pin.sym} 820 570 0 1 {name=lmpi2d lab=bb2}
C {lab_pin.sym} 820 540 0 1 {name=lmpi2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 820 630 0 1 {name=lmni2d lab=bb2}
C {lab_pin.sym} 780 660 0 0 {name=lmni2g lab=b2}
C {lab_pin.sym} 820 690 0 1 {name=lmni2s lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=lmni2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CP3[7:0] W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 870 0 1 {name=lcp3a lab=tank_p}
C {lab_pin.sym} 0 930 0 1 {name=lcp3b lab=x3[7:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 900 0 0 {name=CN3[7:0] W=7.85 L=7.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 870 0 1 {name=lcn3a lab=tank_n}
C {lab_pin.sym} 150 930 0 1 {name=lcn3b lab=y3[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MS3[7:0] L=0.15 W=22 nf=4 model=nfet_01v8}
C {lab_pin.sym} 320 870 0 1 {name=lms3d lab=x3[7:0]}
C {lab_pin.sym} 280 900 0 0 {name=lms3g lab=b3}
C {lab_pin.sym} 320 930 0 1 {name=lms3s lab=y3[7:0]}
C {lab_pin.sym} 320 900 0 1 {name=lms3b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 900 0 0 {name=RX3[7:0] W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 450 870 0 1 {name=lrx3a lab=x3[7:0]}
C {lab_pin.sym} 450 930 0 1 {name=lrx3b lab=bb3}
C {lab_pin.sym} 430 900 0 0 {name=lrx3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RY3[7:0] W=0.35 L=50 model=res_high_po}
C {lab_pin.sym} 600 870 0 1 {name=lry3a lab=y3[7:0]}
C {lab_pin.sym} 600 930 0 1 {name=lry3b lab=bb3}
C {lab_pin.sym} 580 900 0 0 {name=lry3c lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=MPI3 L=0.15 W=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 820 810 0 1 {name=lmpi3s lab=vdd}
C {lab_pin.sym} 780 840 0 0 {name=lmpi3g lab=b3}
C {lab_pin.sym} 820 870 0 1 {name=lmpi3d lab=bb3}
C {lab_pin.sym} 820 840 0 1 {name=lmpi3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 model=nfet_01v8}
C {lab_pin.sym} 820 930 0 1 {name=lmni3d lab=bb3}
C {lab_pin.sym} 780 960 0 0 {name=lmni3g lab=b3}
C {lab_pin.sym} 820 990 0 1 {name=lmni3s lab=vss}
C {lab_pin.sym} 820 960 0 1 {name=lmni3b lab=vss}
T {Bit inverters: minimum size, they drive only the bias resistors} 800 -150 0 0 0.2 0.2 {}
C {iopin.sym} -300 -40 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -300 0 0 0 {name=p3 lab=b0}
C {ipin.sym} -300 20 0 0 {name=p4 lab=b1}
C {ipin.sym} -300 40 0 0 {name=p5 lab=b2}
C {ipin.sym} -300 60 0 0 {name=p6 lab=b3}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 100 0 0 {name=p8 lab=vss}
