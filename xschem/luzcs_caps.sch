v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {C1 = 16 units, C2 = 8 units of cap_mim_m3_1} -400 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=C1}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=C2}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
T {unit 23.9 x 23.9 um, 1.16 pF at tt and inside the 30 um limit of the
kit's MIM generator. The ratio comes from the unit count alone, so the
units can be interleaved into one common-centroid array.} -400 -280 0 0 0.2 0.2 {}
T {C1 units 1 to 8} 940 -310 0 0 0.2 0.2 {}
T {C1 units 9 to 16} 940 -170 0 0 0.2 0.2 {}
T {C2 units 1 to 8} 940 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1_1 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=C1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=C1_2 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l3 lab=C1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C1_3 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=C1_4 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l7 lab=C1}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C1_5 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l9 lab=C1}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C1_6 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l11 lab=C1}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C1_7 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l13 lab=C1}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C1_8 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l15 lab=C1}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=C1_9 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l17 lab=C1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -160 0 0 {name=C1_10 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l19 lab=C1}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -160 0 0 {name=C1_11 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l21 lab=C1}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -160 0 0 {name=C1_12 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l23 lab=C1}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -160 0 0 {name=C1_13 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l25 lab=C1}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -160 0 0 {name=C1_14 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l27 lab=C1}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -160 0 0 {name=C1_15 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l29 lab=C1}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -160 0 0 {name=C1_16 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l31 lab=C1}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -20 0 0 {name=C2_1 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l33 lab=C2}
C {devices/lab_pin.sym} 0 10 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -20 0 0 {name=C2_2 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l35 lab=C2}
C {devices/lab_pin.sym} 120 10 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -20 0 0 {name=C2_3 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l37 lab=C2}
C {devices/lab_pin.sym} 240 10 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -20 0 0 {name=C2_4 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l39 lab=C2}
C {devices/lab_pin.sym} 360 10 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -20 0 0 {name=C2_5 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l41 lab=C2}
C {devices/lab_pin.sym} 480 10 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -20 0 0 {name=C2_6 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l43 lab=C2}
C {devices/lab_pin.sym} 600 10 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -20 0 0 {name=C2_7 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l45 lab=C2}
C {devices/lab_pin.sym} 720 10 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -20 0 0 {name=C2_8 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -50 0 1 {name=l47 lab=C2}
C {devices/lab_pin.sym} 840 10 0 1 {name=l48 lab=VSS}
