v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LUZCS output buffer} -200 -800 0 0 0.4 0.4 {}
T {INN is joined to OUT at the top level} -200 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -610 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -580 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -550 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -520 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 -490 0 0 {name=p6 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=M1
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 lab=VDD}
T {W/L 20 keeps Vsg near Vth, so IBIAS sits near 0.45 V for the DAC sink at ss_cold} 40 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M2
W=20
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l7 lab=bias_n}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l8 lab=VDD}
T {copies IBIAS 1:1 into the NMOS bias diode} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M4
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l11 lab=cascode_n}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l12 lab=VDD}
T {2.5 uA for the NMOS cascode bias} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M7
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l14 lab=cascode_p}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l15 lab=cascode_p}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l16 lab=VDD}
T {W/L 1/2 in strong inversion holds the fold nodes 0.19 to 0.36 V below VDD} 940 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=M11
W=64
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l19 lab=fold1}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l20 lab=VDD}
T {16 uA, about half for the pair and half for the cascode branch} 1240 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M12
W=64
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l23 lab=fold2}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l24 lab=VDD}
T {matches M11} 1560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=M20
W=400
L=1
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l28 lab=VDD}
T {20 times IBIAS, Vdsat under 0.1 V leaves margin at OUT = 1.3 V and VDD = 1.62 V} 2140 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M13
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l29 lab=fold1}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l30 lab=cascode_p}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l31 lab=stage1}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l32 lab=VDD}
T {L 0.5 um keeps the fold-node capacitance small} 1360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M14
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l33 lab=fold2}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l34 lab=cascode_p}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l35 lab=mirror}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l36 lab=VDD}
T {matches M13} 1660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M15
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l37 lab=stage1}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l38 lab=cascode_n}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l39 lab=sink1}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l40 lab=VSS}
T {Vdsat 0.05 to 0.1 V leaves 0.16 V or more above the mirror} 1360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M16
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l42 lab=cascode_n}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l43 lab=sink2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l44 lab=VSS}
T {matches M15} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M17
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l45 lab=sink1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l48 lab=VSS}
T {W 5 um keeps the mirror node small, Vdsat 0.08 to 0.15 V} 1360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M18
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l49 lab=sink2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l52 lab=VSS}
T {matches M17} 1660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M9
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l53 lab=fold1}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l56 lab=VSS}
T {W L of 20 um2 for offset, gm/Id near 20 holds gm at PTAT current} 560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M10
W=20
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l57 lab=fold2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l58 lab=INN}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l60 lab=VSS}
T {matches M9} 960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=M8
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 830 0 0 0 {name=l62 lab=bias_n}
C {devices/lab_pin.sym} 870 30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 870 0 0 1 {name=l64 lab=VSS}
T {3.2 times bias_n (16 uA), Vdsat 0.07 to 0.13 V fits the 0.35 V left at IN = 1.1 V} 700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l65 lab=bias_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l66 lab=bias_n}
C {devices/lab_pin.sym} 420 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l68 lab=VSS}
T {same L and current density as the tail} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M5
W=1
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l69 lab=cascode_n}
C {devices/lab_pin.sym} 680 200 0 0 {name=l70 lab=cascode_n}
C {devices/lab_pin.sym} 720 230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l72 lab=VSS}
T {W/L 1/6 in strong inversion holds the mirror drains 0.19 to 0.34 V up} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6
W=2.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l73 lab=cascode_p}
C {devices/lab_pin.sym} 980 200 0 0 {name=l74 lab=bias_n}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l76 lab=VSS}
T {2.5 uA sink for the PMOS cascode bias} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M19
W=80
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l78 lab=stage1}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l80 lab=VSS}
T {gm 1.6 mS at 86 uA puts the output pole near twice the UGBW, gate at 0.6 to 0.7 V} 2140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -400 0 0 {name=R1
W=1.41
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -430 0 1 {name=l81 lab=stage1}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l82 lab=miller}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l83 lab=VSS}
T {about 1.2 kOhm, twice 1/gm2, moves the Miller zero into the left half-plane} 1940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -200 0 0 {name=C1
W=24
L=24
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l84 lab=miller}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l85 lab=OUT}
T {1.17 pF with gm1 of 0.17 mS gives 20 MHz, bottom plate on the low-impedance OUT} 1940 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -460 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -200 -430 0 0 {name=p8 lab=ENB}
T {Power-down: EN = 0, ENB = VDD} 2500 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=MPOFF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l861 lab=VDD}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l862 lab=EN}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l863 lab=IBIAS}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l864 lab=VDD}
T {takes the load gate line to VDD,
so every PMOS source and M20 stop} 2540 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MNOFFOUT L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l901 lab=OUT}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l902 lab=ENB}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l903 lab=VSS}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l904 lab=VSS}
T {holds OUT under 10 mV against M20's leakage;
its drain adds about 1 fF to OUT when off} 2540 -150 0 0 0.2 0.2 {}
