v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {NMOS pair, level-shifted PMOS mirror load} -400 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=TAIL}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=SFB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3A
L=2
W=4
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=SFB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {mirror diode side, W/L 8/2 keeps Vov under
0.2 V at 125 C and the gate load on SFB small.
Drawn as two 4/2 halves in a common-centroid row} 60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4A
L=2
W=4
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=SFB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=VDD}
T {output side, matched to M3, in halves likewise} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1A
L=3.5
W=2.32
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=TAIL}
T {pair W/L 4.64/3.5 gives 46 uS at 7.5 uA, Vov about
0.17 V. L 3.5 rather than 4 takes Cgs to 0.77
of its value at the same gm, and the pair's coupling of
IN into VO with it. 16 um2 still holds the offset and
the flicker noise. Drawn as two 2.32/3.5 halves in a
common-centroid row.
The body sits on TAIL, in a p-well isolated by deep
n-well. Without the body effect Vgs is about 60 mV
lower, which keeps the tail cascodes in saturation
at code 63 and 125 C} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2A
L=3.5
W=2.32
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l16 lab=TAIL}
T {pair, matched to M1, in halves likewise} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M5
L=1
W=4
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
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=SFB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=SFB}
T {level-shift follower, sunk by about 0.94 uA on SFB,
W/L 4/1 near weak inversion for the most gm per uA.
Body on SFB in its own isolated p-well: with the body
on VSS, X had to swing about 1.18 times a VDD ripple,
and CX then drew a current that unbalanced the mirror
(VDD to OUT at 2 MHz, extracted: 38.9 to 40.3 dB
with the body on VSS, 54.3 to 72.7 dB on SFB)} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CX
model=cap_mim_m3_1
W=15.85
L=15.85
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l22 lab=VDD}
T {0.5 pF damps the local X-SFB loop (no gm peaking
at code 63 and -40 C). Tied to VDD so that X follows
the supply} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -300 0 0 {name=M3B
L=2
W=4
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
C {devices/lab_pin.sym} 170 -330 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l24 lab=SFB}
C {devices/lab_pin.sym} 170 -270 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=M4B
L=2
W=4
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
C {devices/lab_pin.sym} 470 -330 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l28 lab=SFB}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 -100 0 0 {name=M1B
L=3.5
W=2.32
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
C {devices/lab_pin.sym} 170 -130 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l32 lab=INP}
C {devices/lab_pin.sym} 170 -70 0 1 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l34 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=M2B
L=3.5
W=2.32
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
C {devices/lab_pin.sym} 470 -130 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l36 lab=INN}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l38 lab=TAIL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=CT1
model=cap_mim_m3_1
W=24
L=27
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l40 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -200 0 0 {name=CT2
model=cap_mim_m3_1
W=24
L=27
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1450 -230 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1450 -170 0 1 {name=l42 lab=VSS}
T {Two 1.3 pF units keep TAIL still at high frequency, where the
pair couples IN to VO through its gates and the tail. CT1
returns to OUT rather than VSS: in the passband TAIL follows
the inputs, so a unit on VSS drew the common mode's current
from the tail and modulated gm (HD2 in the 1 MHz mode), while
OUT follows the inputs there and stays still at 20 MHz. CT1
loads OUT toward the input common mode, which lowers Q; the
capacitor ratios bring it back. CT2 stays on VSS} 1360 -360 0 0 0.2 0.2 {}
