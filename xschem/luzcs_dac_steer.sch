v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC steering: cascodes switched by their gates, code inverters, wide-swing cascode bias} 240 -1420 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 -1360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1340 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -1320 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 40 -1300 0 0 {name=p4 lab=TRIM5}
C {devices/ipin.sym} 40 -1280 0 0 {name=p5 lab=TRIM4}
C {devices/ipin.sym} 40 -1260 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} 40 -1240 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} 40 -1220 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} 40 -1200 0 0 {name=p9 lab=TRIM0}
C {devices/iopin.sym} 40 -1180 0 0 {name=p10 lab=TAIL1}
C {devices/iopin.sym} 40 -1160 0 0 {name=p11 lab=TAIL2}
C {devices/iopin.sym} 40 -1140 0 0 {name=p12 lab=SF1}
C {devices/iopin.sym} 40 -1120 0 0 {name=p13 lab=SF2}
C {devices/iopin.sym} 40 -1100 0 0 {name=p14 lab=IBUF}
C {devices/iopin.sym} 40 -1080 0 0 {name=p15 lab=DREF}
C {devices/iopin.sym} 40 -1060 0 0 {name=p16 lab=D1_BASE}
C {devices/iopin.sym} 40 -1040 0 0 {name=p17 lab=D1_B0}
C {devices/iopin.sym} 40 -1020 0 0 {name=p18 lab=D1_B1}
C {devices/iopin.sym} 40 -1000 0 0 {name=p19 lab=D1_B2}
C {devices/iopin.sym} 40 -980 0 0 {name=p20 lab=D1_B3}
C {devices/iopin.sym} 40 -960 0 0 {name=p21 lab=D1_B4}
C {devices/iopin.sym} 40 -940 0 0 {name=p22 lab=D1_B5}
C {devices/iopin.sym} 40 -920 0 0 {name=p23 lab=D2_BASE}
C {devices/iopin.sym} 40 -900 0 0 {name=p24 lab=D2_B0}
C {devices/iopin.sym} 40 -880 0 0 {name=p25 lab=D2_B1}
C {devices/iopin.sym} 40 -860 0 0 {name=p26 lab=D2_B2}
C {devices/iopin.sym} 40 -840 0 0 {name=p27 lab=D2_B3}
C {devices/iopin.sym} 40 -820 0 0 {name=p28 lab=D2_B4}
C {devices/iopin.sym} 40 -800 0 0 {name=p29 lab=D2_B5}
C {devices/iopin.sym} 40 -780 0 0 {name=p30 lab=DSF1}
C {devices/iopin.sym} 40 -760 0 0 {name=p31 lab=DSF2}
C {devices/iopin.sym} 40 -740 0 0 {name=p32 lab=DBUF}
C {devices/iopin.sym} 40 -720 0 0 {name=p33 lab=DBIAS}
C {devices/iopin.sym} 40 -700 0 0 {name=p34 lab=DREP}
T {Cascode bias} 240 -1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=MPBIAS L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l2 lab=DBIAS}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l3 lab=DBIAS}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l4 lab=VDD}
T {2 / 2: Vsg 1.08 V at ss -40 C
leaves the 8 bias units 0.5 V} 240 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -1100 0 0 {name=MPCASC L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -1130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 500 -1100 0 0 {name=l6 lab=DBIAS}
C {devices/lab_pin.sym} 540 -1070 0 1 {name=l7 lab=VCASC}
C {devices/lab_pin.sym} 540 -1100 0 1 {name=l8 lab=VDD}
T {as MPBIAS: 8 units of
current into MNCASC} 460 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -1100 0 0 {name=MNCASC L=4 W=2.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -1130 0 1 {name=l9 lab=VCASC}
C {devices/lab_pin.sym} 720 -1100 0 0 {name=l10 lab=VCASC}
C {devices/lab_pin.sym} 760 -1070 0 1 {name=l11 lab=DREP}
C {devices/lab_pin.sym} 760 -1100 0 1 {name=l12 lab=VSS}
T {2.75 / 4 on the replica units
balances unit and cascode margins,
54 mV at ss -40 C and ff 125 C} 680 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -1300 0 0 {name=MNSTART L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -1330 0 1 {name=l209 lab=IREF}
C {devices/lab_pin.sym} 720 -1300 0 0 {name=l210 lab=IREF}
C {devices/lab_pin.sym} 760 -1270 0 1 {name=l211 lab=DREF}
C {devices/lab_pin.sym} 760 -1300 0 1 {name=l212 lab=VSS}
T {Start-up path for IREF while VCASC is still low.
0.42 / 2 stays 0.1 V below threshold in
operation and its current ends in DREF anyway} 800 -1350 0 0 0.2 0.2 {}
T {Always-on cascodes, W 2 um per unit, L 1: Vdsat 70 mV at 125 C} 900 -1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -1100 0 0 {name=MCREF L=1 W=128 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1130 0 1 {name=l13 lab=IREF}
C {devices/lab_pin.sym} 940 -1100 0 0 {name=l14 lab=VCASC}
C {devices/lab_pin.sym} 980 -1070 0 1 {name=l15 lab=DREF}
C {devices/lab_pin.sym} 980 -1100 0 1 {name=l16 lab=VSS}
T {64 units: the reference
sees the same Vds as a unit} 900 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -1100 0 0 {name=MCSF1 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1130 0 1 {name=l17 lab=SF1}
C {devices/lab_pin.sym} 1160 -1100 0 0 {name=l18 lab=VCASC}
C {devices/lab_pin.sym} 1200 -1070 0 1 {name=l19 lab=DSF1}
C {devices/lab_pin.sym} 1200 -1100 0 1 {name=l20 lab=VSS}
T {6 units} 1120 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1100 0 0 {name=MCSF2 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1130 0 1 {name=l21 lab=SF2}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l22 lab=VCASC}
C {devices/lab_pin.sym} 1420 -1070 0 1 {name=l23 lab=DSF2}
C {devices/lab_pin.sym} 1420 -1100 0 1 {name=l24 lab=VSS}
T {6 units} 1340 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -1100 0 0 {name=MCBUF L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -1130 0 1 {name=l25 lab=IBUF}
C {devices/lab_pin.sym} 1600 -1100 0 0 {name=l26 lab=VCASC}
C {devices/lab_pin.sym} 1640 -1070 0 1 {name=l27 lab=DBUF}
C {devices/lab_pin.sym} 1640 -1100 0 1 {name=l28 lab=VSS}
T {32 units} 1560 -1050 0 0 0.2 0.2 {}
T {Tail 1 cascodes, one per group, switched by the gate} 240 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MC1_BASE L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l29 lab=TAIL1}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l30 lab=VCASC}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l31 lab=D1_BASE}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l32 lab=VSS}
T {16 units, always on} 240 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -800 0 0 {name=MC1_B0 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -830 0 1 {name=l33 lab=TAIL1}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l34 lab=VCASC0}
C {devices/lab_pin.sym} 540 -770 0 1 {name=l35 lab=D1_B0}
C {devices/lab_pin.sym} 540 -800 0 1 {name=l36 lab=VSS}
T {1 unit} 460 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -800 0 0 {name=MC1_B1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -830 0 1 {name=l37 lab=TAIL1}
C {devices/lab_pin.sym} 720 -800 0 0 {name=l38 lab=VCASC1}
C {devices/lab_pin.sym} 760 -770 0 1 {name=l39 lab=D1_B1}
C {devices/lab_pin.sym} 760 -800 0 1 {name=l40 lab=VSS}
T {2 units} 680 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -800 0 0 {name=MC1_B2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -830 0 1 {name=l41 lab=TAIL1}
C {devices/lab_pin.sym} 940 -800 0 0 {name=l42 lab=VCASC2}
C {devices/lab_pin.sym} 980 -770 0 1 {name=l43 lab=D1_B2}
C {devices/lab_pin.sym} 980 -800 0 1 {name=l44 lab=VSS}
T {4 units} 900 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -800 0 0 {name=MC1_B3 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=l45 lab=TAIL1}
C {devices/lab_pin.sym} 1160 -800 0 0 {name=l46 lab=VCASC3}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=l47 lab=D1_B3}
C {devices/lab_pin.sym} 1200 -800 0 1 {name=l48 lab=VSS}
T {8 units} 1120 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MC1_B4 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l49 lab=TAIL1}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l50 lab=VCASC4}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l51 lab=D1_B4}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l52 lab=VSS}
T {16 units} 1340 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -800 0 0 {name=MC1_B5 L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -830 0 1 {name=l53 lab=TAIL1}
C {devices/lab_pin.sym} 1600 -800 0 0 {name=l54 lab=VCASC5}
C {devices/lab_pin.sym} 1640 -770 0 1 {name=l55 lab=D1_B5}
C {devices/lab_pin.sym} 1640 -800 0 1 {name=l56 lab=VSS}
T {32 units} 1560 -750 0 0 0.2 0.2 {}
T {Tail 2 cascodes, as tail 1} 240 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MC2_BASE L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l57 lab=TAIL2}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l58 lab=VCASC}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l59 lab=D2_BASE}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l60 lab=VSS}
T {16 units, always on} 240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -500 0 0 {name=MC2_B0 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l61 lab=TAIL2}
C {devices/lab_pin.sym} 500 -500 0 0 {name=l62 lab=VCASC0}
C {devices/lab_pin.sym} 540 -470 0 1 {name=l63 lab=D2_B0}
C {devices/lab_pin.sym} 540 -500 0 1 {name=l64 lab=VSS}
T {1 unit} 460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -500 0 0 {name=MC2_B1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -530 0 1 {name=l65 lab=TAIL2}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l66 lab=VCASC1}
C {devices/lab_pin.sym} 760 -470 0 1 {name=l67 lab=D2_B1}
C {devices/lab_pin.sym} 760 -500 0 1 {name=l68 lab=VSS}
T {2 units} 680 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -500 0 0 {name=MC2_B2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -530 0 1 {name=l69 lab=TAIL2}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l70 lab=VCASC2}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l71 lab=D2_B2}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l72 lab=VSS}
T {4 units} 900 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -500 0 0 {name=MC2_B3 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l73 lab=TAIL2}
C {devices/lab_pin.sym} 1160 -500 0 0 {name=l74 lab=VCASC3}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l75 lab=D2_B3}
C {devices/lab_pin.sym} 1200 -500 0 1 {name=l76 lab=VSS}
T {8 units} 1120 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MC2_B4 L=1 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l77 lab=TAIL2}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l78 lab=VCASC4}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l79 lab=D2_B4}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l80 lab=VSS}
T {16 units} 1340 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -500 0 0 {name=MC2_B5 L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -530 0 1 {name=l81 lab=TAIL2}
C {devices/lab_pin.sym} 1600 -500 0 0 {name=l82 lab=VCASC5}
C {devices/lab_pin.sym} 1640 -470 0 1 {name=l83 lab=D2_B5}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l84 lab=VSS}
T {32 units} 1560 -450 0 0 0.2 0.2 {}
T {Code inverters, minimum size: the pins are static} 240 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=MPINV5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l86 lab=TRIM5}
C {devices/lab_pin.sym} 540 -170 0 1 {name=l87 lab=TRIM5_N}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 -200 0 0 {name=MPINV4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -230 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l90 lab=TRIM4}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l91 lab=TRIM4_N}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MPINV3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l94 lab=TRIM3}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l95 lab=TRIM3_N}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=MPINV2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l98 lab=TRIM2}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l99 lab=TRIM2_N}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPINV1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l102 lab=TRIM1}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l103 lab=TRIM1_N}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -200 0 0 {name=MPINV0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -230 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l106 lab=TRIM0}
C {devices/lab_pin.sym} 1640 -170 0 1 {name=l107 lab=TRIM0_N}
C {devices/lab_pin.sym} 1640 -200 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -80 0 0 {name=MNINV5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l109 lab=TRIM5_N}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l110 lab=TRIM5}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -80 0 0 {name=MNINV4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -110 0 1 {name=l113 lab=TRIM4_N}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l114 lab=TRIM4}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -80 0 0 {name=MNINV3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l117 lab=TRIM3_N}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l118 lab=TRIM3}
C {devices/lab_pin.sym} 980 -50 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -80 0 0 {name=MNINV2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l121 lab=TRIM2_N}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l122 lab=TRIM2}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MNINV1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l125 lab=TRIM1_N}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l126 lab=TRIM1}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -80 0 0 {name=MNINV0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -110 0 1 {name=l129 lab=TRIM0_N}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=l130 lab=TRIM0}
C {devices/lab_pin.sym} 1640 -50 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1640 -80 0 1 {name=l132 lab=VSS}
T {Cascode gate switches: the pass device carries no DC current,
the pull-down holds an off group's cascodes at VSS,
L 0.5 keeps their leakage off VCASC at 125 C} 240 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNON5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l133 lab=VCASC}
C {devices/lab_pin.sym} 500 200 0 0 {name=l134 lab=TRIM5}
C {devices/lab_pin.sym} 540 230 0 1 {name=l135 lab=VCASC5}
C {devices/lab_pin.sym} 540 200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MNON4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 1 {name=l137 lab=VCASC}
C {devices/lab_pin.sym} 720 200 0 0 {name=l138 lab=TRIM4}
C {devices/lab_pin.sym} 760 230 0 1 {name=l139 lab=VCASC4}
C {devices/lab_pin.sym} 760 200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNON3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l141 lab=VCASC}
C {devices/lab_pin.sym} 940 200 0 0 {name=l142 lab=TRIM3}
C {devices/lab_pin.sym} 980 230 0 1 {name=l143 lab=VCASC3}
C {devices/lab_pin.sym} 980 200 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNON2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l145 lab=VCASC}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l146 lab=TRIM2}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l147 lab=VCASC2}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNON1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l149 lab=VCASC}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l150 lab=TRIM1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l151 lab=VCASC1}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 200 0 0 {name=MNON0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 170 0 1 {name=l153 lab=VCASC}
C {devices/lab_pin.sym} 1600 200 0 0 {name=l154 lab=TRIM0}
C {devices/lab_pin.sym} 1640 230 0 1 {name=l155 lab=VCASC0}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 340 0 0 {name=MNOFF5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 310 0 1 {name=l157 lab=VCASC5}
C {devices/lab_pin.sym} 500 340 0 0 {name=l158 lab=TRIM5_N}
C {devices/lab_pin.sym} 540 370 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 540 340 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 340 0 0 {name=MNOFF4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 310 0 1 {name=l161 lab=VCASC4}
C {devices/lab_pin.sym} 720 340 0 0 {name=l162 lab=TRIM4_N}
C {devices/lab_pin.sym} 760 370 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 760 340 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 340 0 0 {name=MNOFF3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 310 0 1 {name=l165 lab=VCASC3}
C {devices/lab_pin.sym} 940 340 0 0 {name=l166 lab=TRIM3_N}
C {devices/lab_pin.sym} 980 370 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 980 340 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 340 0 0 {name=MNOFF2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l169 lab=VCASC2}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l170 lab=TRIM2_N}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1200 340 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 340 0 0 {name=MNOFF1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l173 lab=VCASC1}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l174 lab=TRIM1_N}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 340 0 0 {name=MNOFF0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 310 0 1 {name=l177 lab=VCASC0}
C {devices/lab_pin.sym} 1600 340 0 0 {name=l178 lab=TRIM0_N}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1640 340 0 1 {name=l180 lab=VSS}
C {devices/ipin.sym} 40 -680 0 0 {name=p35 lab=EN}
C {devices/opin.sym} 40 -660 0 0 {name=p36 lab=ENB}
T {Power-down: EN = 0 stops every branch, one inverter gives ENB} 240 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MPEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l1811 lab=VDD}
C {devices/lab_pin.sym} 500 600 0 0 {name=l1812 lab=EN}
C {devices/lab_pin.sym} 540 630 0 1 {name=l1813 lab=ENB}
C {devices/lab_pin.sym} 540 600 0 1 {name=l1814 lab=VDD}
T {minimum size: EN is static
and ENB drives only switch gates} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 730 0 1 {name=l1851 lab=ENB}
C {devices/lab_pin.sym} 500 760 0 0 {name=l1852 lab=EN}
C {devices/lab_pin.sym} 540 790 0 1 {name=l1853 lab=VSS}
C {devices/lab_pin.sym} 540 760 0 1 {name=l1854 lab=VSS}
T {as MPEN} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MNOFFREF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l1891 lab=IREF}
C {devices/lab_pin.sym} 940 600 0 0 {name=l1892 lab=ENB}
C {devices/lab_pin.sym} 980 630 0 1 {name=l1893 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 1 {name=l1894 lab=VSS}
T {sinks IREF on the gate line, so the pin
keeps its DC path near VSS and every unit is off;
1 / 0.5 holds it at 15 to 36 mV over the corners,
L 0.5 keeps its leakage off IREF at 125 C} 900 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNOFFCASC L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l1931 lab=VCASC}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l1932 lab=ENB}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l1933 lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l1934 lab=VSS}
T {holds VCASC, and through the pass switches
every cascode gate, at VSS: every tail,
follower sink and IBUF stops. L 8 lets VCASC
fall behind the gate line: the reference cascode
opening first lifts the gate line, whose fall then
pulls the units' drains 0.34 V below VSS at ss -40 C} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 760 0 0 {name=MNOFFREP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l1971 lab=DREP}
C {devices/lab_pin.sym} 1160 760 0 0 {name=l1972 lab=ENB}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l1973 lab=VSS}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l1974 lab=VSS}
T {holds the replica units' drains at VSS: with
the units off, MNCASC's gate would pull DREP
below VSS as VCASC falls} 1120 810 0 0 0.2 0.2 {}
