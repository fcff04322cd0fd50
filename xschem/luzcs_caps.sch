v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {C1 and C2, each a fixed and a switched part, and the switches of the 1 MHz mode} -400 -620 0 0 0.4 0.4 {}
T {Each part has its own unit size on one grid of 26.96 um columns, and each part's
units sit symmetric about the array's centre. FSEL at VDD opens the switched parts of
C1, C2 and the input pole's capacitor (BP, drawn in the top cell). An opened bottom
plate keeps the charge of its working voltage: the switches stay closed while EN is
low and until the timer has run out after EN rises, and a hold to VSS on the DAC's
gate line keeps each opened island near VSS. C2 is larger against C1 than Q alone
asks, since each OTA's CT1 returns its tail to the OTA's output and lowers Q. Sized
on the extracted array with all leaves extracted: Q 0.708 and 0.716 and shape 0.14
and 0.19 dB at 500 kHz and 1 MHz at tt (benches ac and ac_fast), f0 at 1 MHz 995.8
to 999.8 kHz over the corners with the code of the 500 kHz trim (bench trim_fast),
and f0 at mid-code 499.6 kHz with the MIM over-count taken off (bench shielded).} -400 -580 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=C1}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=C2}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=VDD}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=FSEL}
C {devices/ipin.sym} -400 -230 0 0 {name=p6 lab=IREF}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=BP}
T {C1 fixed} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -370 0 0 {name=C1F_1 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -400 0 1 {name=l1 lab=C1}
C {devices/lab_pin.sym} 0 -340 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -370 0 0 {name=C1F_2 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l3 lab=C1}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -370 0 0 {name=C1F_3 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 240 -340 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -370 0 0 {name=C1F_4 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l7 lab=C1}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -370 0 0 {name=C1F_5 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l9 lab=C1}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -370 0 0 {name=C1F_6 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l11 lab=C1}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -370 0 0 {name=C1F_7 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l13 lab=C1}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -370 0 0 {name=C1F_8 model=cap_mim_m3_1 W=23.9 L=24.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l15 lab=C1}
C {devices/lab_pin.sym} 840 -340 0 1 {name=l16 lab=VSS}
T {C1 switched} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -230 0 0 {name=C1S_1 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -260 0 1 {name=l17 lab=C1}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l18 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -230 0 0 {name=C1S_2 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l19 lab=C1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l20 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -230 0 0 {name=C1S_3 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l21 lab=C1}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l22 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -230 0 0 {name=C1S_4 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l23 lab=C1}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l24 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -230 0 0 {name=C1S_5 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l25 lab=C1}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l26 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -230 0 0 {name=C1S_6 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l27 lab=C1}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l28 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -230 0 0 {name=C1S_7 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l29 lab=C1}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l30 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -230 0 0 {name=C1S_8 model=cap_mim_m3_1 W=23.9 L=26.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l31 lab=C1}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l32 lab=B1}
T {C2 fixed} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -90 0 0 {name=C2F_1 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l33 lab=C2}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -90 0 0 {name=C2F_2 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l35 lab=C2}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -90 0 0 {name=C2F_3 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l37 lab=C2}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -90 0 0 {name=C2F_4 model=cap_mim_m3_1 W=21.5 L=21.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l39 lab=C2}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l40 lab=VSS}
T {C2 switched} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50 0 0 {name=C2S_1 model=cap_mim_m3_1 W=23.9 L=25.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 20 0 1 {name=l41 lab=C2}
C {devices/lab_pin.sym} 0 80 0 1 {name=l42 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 50 0 0 {name=C2S_2 model=cap_mim_m3_1 W=23.9 L=25.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 1 {name=l43 lab=C2}
C {devices/lab_pin.sym} 120 80 0 1 {name=l44 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 50 0 0 {name=C2S_3 model=cap_mim_m3_1 W=23.9 L=25.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 20 0 1 {name=l45 lab=C2}
C {devices/lab_pin.sym} 240 80 0 1 {name=l46 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 50 0 0 {name=C2S_4 model=cap_mim_m3_1 W=23.9 L=25.12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 20 0 1 {name=l47 lab=C2}
C {devices/lab_pin.sym} 360 80 0 1 {name=l48 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MS1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 360 0 1 {name=l49 lab=B1}
C {devices/lab_pin.sym} -20 390 0 0 {name=l50 lab=CLOSE}
C {devices/lab_pin.sym} 20 420 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 390 0 1 {name=l52 lab=VSS}
T {8 / 0.15: about 150 Ohm at ss, 125 C,
1.62 V, a zero near 100 MHz with
C1's switched 10.2 pF} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 390 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 360 0 1 {name=l53 lab=B2}
C {devices/lab_pin.sym} 240 390 0 0 {name=l54 lab=CLOSE}
C {devices/lab_pin.sym} 280 420 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 390 0 1 {name=l56 lab=VSS}
T {half of MS1 for C2's 4.4 pF:
a zero near 120 MHz} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 390 0 0 {name=MSP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 360 0 1 {name=l57 lab=BP}
C {devices/lab_pin.sym} 500 390 0 0 {name=l58 lab=CLOSE}
C {devices/lab_pin.sym} 540 420 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 540 390 0 1 {name=l60 lab=VSS}
T {the pole's 1.7 pF switched part: about
300 Ohm, a zero near 310 MHz at ss, 125 C,
1.62 V, so the pole still shunts INF
in the stopband} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 690 0 0 {name=MH1A L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 660 0 1 {name=l61 lab=B1}
C {devices/lab_pin.sym} -20 690 0 0 {name=l62 lab=IREF}
C {devices/lab_pin.sym} 20 720 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 690 0 1 {name=l64 lab=VSS}
T {0.5 / 20 on the DAC gate line holds an
opened island at VSS through about 4.3 MOhm
at every corner (the PTAT current tracks
kT/q) and limits its current to about 8 nA.
Two in series gave 8.5 MOhm, but EN falling
coupled their middle node to -0.47 V. BP needs
no hold: IN drives INF, so FSEL falling
recharges the pole's part within tens of ns} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 690 0 0 {name=MH2A L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 660 0 1 {name=l69 lab=B2}
C {devices/lab_pin.sym} 500 690 0 0 {name=l70 lab=IREF}
C {devices/lab_pin.sym} 540 720 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 540 690 0 1 {name=l72 lab=VSS}
T {as MH1A} 740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 990 0 0 {name=MDN L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 960 0 1 {name=l85 lab=DOWN}
C {devices/lab_pin.sym} -20 990 0 0 {name=l86 lab=IREF}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 990 0 1 {name=l88 lab=VSS}
T {DOWN rises when the power-down pulls
the gate line to VSS: eight units' worth
against the 0.2 to 0.5 uA of the two
long PMOS. L 2 rather than the units' 4:
at 16 / 4 the gate line's fall coupled
DOWN to -0.30 V at ss_cold} 220 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 990 0 0 {name=MDPA L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 1 {name=l89 lab=DOWN_MID}
C {devices/lab_pin.sym} 240 990 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 280 1020 0 1 {name=l91 lab=DOWN}
C {devices/lab_pin.sym} 280 990 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 990 0 0 {name=MDPB L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 960 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 500 990 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l95 lab=DOWN_MID}
C {devices/lab_pin.sym} 540 990 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 990 0 0 {name=MTN L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 960 0 1 {name=l97 lab=MIRROR}
C {devices/lab_pin.sym} 760 990 0 0 {name=l98 lab=IREF}
C {devices/lab_pin.sym} 800 1020 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 800 990 0 1 {name=l100 lab=VSS}
T {about 15 nA from the gate line, mirrored
into TIMER by long, narrow PMOS: while the
supply ramps with EN tied high the gate line
overshoots, and a 2 / 2 mirror charged
TIMER most of the way at once} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 990 0 0 {name=MTD L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l102 lab=MIRROR}
C {devices/lab_pin.sym} 1060 1020 0 1 {name=l103 lab=MIRROR}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 990 0 0 {name=MTP L=16 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l106 lab=MIRROR}
C {devices/lab_pin.sym} 1320 1020 0 1 {name=l107 lab=TIMER}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 990 0 0 {name=MR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l109 lab=TIMER}
C {devices/lab_pin.sym} 1540 990 0 0 {name=l110 lab=DOWN}
C {devices/lab_pin.sym} 1580 1020 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l112 lab=VSS}
T {TIMER starts at VSS after a power-down
and at power-up, so EN tied high works too} 1780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 990 0 0 {name=MC L=12 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l114 lab=TIMER}
C {devices/lab_pin.sym} 1840 1020 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l116 lab=VSS}
T {about 1 pF: the switches open 26 to 31 us
after EN rises, once V1 and VO are up} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1290 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} -20 1290 0 0 {name=l118 lab=FSEL}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l119 lab=CLOSE}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l120 lab=VDD}
T {CLOSE = not (FSEL and TIMER)} 220 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1290 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1260 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 240 1290 0 0 {name=l122 lab=TIMER}
C {devices/lab_pin.sym} 280 1320 0 1 {name=l123 lab=CLOSE}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l124 lab=VDD}
T {L = 1 on TIMER limits the current
while it ramps through. MNA, on FSEL,
sits at VSS, so SERIES never floats
while FSEL is high: on top, EN falling
coupled it to 2.5 V at ff_hot} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1290 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l125 lab=SERIES}
C {devices/lab_pin.sym} 500 1290 0 0 {name=l126 lab=FSEL}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1290 0 0 {name=MNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1260 0 1 {name=l129 lab=CLOSE}
C {devices/lab_pin.sym} 760 1290 0 0 {name=l130 lab=TIMER}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l131 lab=SERIES}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l132 lab=VSS}
