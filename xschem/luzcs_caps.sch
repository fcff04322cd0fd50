v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {C1 and C2, each a fixed part and a part that FSEL switches out} -400 -560 0 0 0.4 0.4 {}
T {Each part has its own unit size, on one grid of 26.96 um columns, and each
part's units sit symmetric about the array's centre: C1 fixed 8 x 23.9 x 26.09 um,
C1 switched 8 x 23.9 x 27.09, C2 fixed 4 x 18.55 x 18.55, C2 switched 4 x 23.9 x 27.09.
The 1 MHz mode needs C2/C1 near 0.28 against 0.39 at 500 kHz, since the lags that
raise Q double at 1 MHz, and a unit of one size moves a part in steps of 4 to 12%
where the windows allow about 1%. Sized on the extracted array (all five leaves
extracted): Q 0.708 at 500 kHz and 0.707 at 1 MHz at tt and mid-code (benches ac
and ac_fast), f0 1002 kHz at tt in the 1 MHz mode with the code trimmed at 500 kHz,
992 to 1011 kHz over the corners (a trim run followed by both modes at its code),
and f0 at mid-code 500.0 kHz with the MIM over-count taken off (bench shielded).} -400 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=C1}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=C2}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=VDD}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=FSEL}
T {C1 fixed} 0 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1F_1 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=C1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=C1F_2 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l3 lab=C1}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C1F_3 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 240 -270 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=C1F_4 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l7 lab=C1}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C1F_5 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l9 lab=C1}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C1F_6 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l11 lab=C1}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C1F_7 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l13 lab=C1}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C1F_8 model=cap_mim_m3_1 W=23.9 L=26.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l15 lab=C1}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l16 lab=VSS}
T {C1 switched} 0 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=C1S_1 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l17 lab=C1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l18 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -160 0 0 {name=C1S_2 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l19 lab=C1}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l20 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -160 0 0 {name=C1S_3 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l21 lab=C1}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l22 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -160 0 0 {name=C1S_4 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l23 lab=C1}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l24 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -160 0 0 {name=C1S_5 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l25 lab=C1}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l26 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -160 0 0 {name=C1S_6 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l27 lab=C1}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l28 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -160 0 0 {name=C1S_7 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l29 lab=C1}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l30 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -160 0 0 {name=C1S_8 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l31 lab=C1}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l32 lab=B1}
T {C2 fixed} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -20 0 0 {name=C2F_1 model=cap_mim_m3_1 W=18.55 L=18.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l33 lab=C2}
C {devices/lab_pin.sym} 0 10 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -20 0 0 {name=C2F_2 model=cap_mim_m3_1 W=18.55 L=18.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l35 lab=C2}
C {devices/lab_pin.sym} 120 10 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -20 0 0 {name=C2F_3 model=cap_mim_m3_1 W=18.55 L=18.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l37 lab=C2}
C {devices/lab_pin.sym} 240 10 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -20 0 0 {name=C2F_4 model=cap_mim_m3_1 W=18.55 L=18.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l39 lab=C2}
C {devices/lab_pin.sym} 360 10 0 1 {name=l40 lab=VSS}
T {C2 switched} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C2S_1 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 1 {name=l41 lab=C2}
C {devices/lab_pin.sym} 0 150 0 1 {name=l42 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 120 0 0 {name=C2S_2 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 1 {name=l43 lab=C2}
C {devices/lab_pin.sym} 120 150 0 1 {name=l44 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 120 0 0 {name=C2S_3 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 90 0 1 {name=l45 lab=C2}
C {devices/lab_pin.sym} 240 150 0 1 {name=l46 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 120 0 0 {name=C2S_4 model=cap_mim_m3_1 W=23.9 L=27.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 90 0 1 {name=l47 lab=C2}
C {devices/lab_pin.sym} 360 150 0 1 {name=l48 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MS1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l49 lab=B1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l50 lab=FSELB}
C {devices/lab_pin.sym} 20 390 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 1 {name=l52 lab=VSS}
T {8 / 0.15: its zero with C1's
switched 10.5 pF sits at 89 MHz
at ss, 125 C, 1.62 V (extracted)} -40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 330 0 1 {name=l53 lab=B2}
C {devices/lab_pin.sym} 240 360 0 0 {name=l54 lab=FSELB}
C {devices/lab_pin.sym} 280 390 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 360 0 1 {name=l56 lab=VSS}
T {half of MS1 for half the
capacitance: zero at 88 MHz
at ss, 125 C, 1.62 V} 220 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 360 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 330 0 1 {name=l57 lab=C1}
C {devices/lab_pin.sym} 500 360 0 0 {name=l58 lab=FSELB}
C {devices/lab_pin.sym} 540 390 0 1 {name=l59 lab=B1}
C {devices/lab_pin.sym} 540 360 0 1 {name=l60 lab=VDD}
T {ties the opened island to its
top plate, so that its junction
stays reverse-biased; it carries
only MS1's leakage. Least island
voltage 1.10 V with 200 mVpp at
IN at ff and ss, 125 C (extracted)} 480 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 360 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 1 {name=l61 lab=C2}
C {devices/lab_pin.sym} 760 360 0 0 {name=l62 lab=FSELB}
C {devices/lab_pin.sym} 800 390 0 1 {name=l63 lab=B2}
C {devices/lab_pin.sym} 800 360 0 1 {name=l64 lab=VDD}
T {as MB1} 740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l66 lab=FSEL}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l67 lab=FSELB}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l68 lab=VDD}
T {minimum size: FSEL is static
and FSELB drives only gates} 1000 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l69 lab=FSELB}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l70 lab=FSEL}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l72 lab=VSS}
T {as MPF} 1260 410 0 0 0.2 0.2 {}
