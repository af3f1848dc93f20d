v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc8: three TSPC divide-by-two stages (D = own inverted output), fb = ck/8 through two inverters} -200 -400 0 0 0.3 0.3 {}
T {Each stage: 9T true single-phase clock flip-flop, positive edge, q = not D after the edge, D tied to q:} -200 -370 0 0 0.2 0.2 {}
T {it toggles on every ck rising edge from any start state (no reset pin). Stage n+1 is clocked by q of stage n.} -200 -350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd18}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP11
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd18}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=a1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd18}
T {MP11: stage 1 data PMOS, 1.45 GHz at ss_cold: 2x minimum} 280 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP12
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=x1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd18}
T {MP12: stage 1 clock PMOS (ck low: x = not D), 1.45 GHz at ss_cold: 2x minimum} 880 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN11
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=x1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {MN11: stage 1 data NMOS, 1.45 GHz at ss_cold: 2x minimum} 1480 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP13
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l13 lab=vdd18}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l15 lab=y1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l16 lab=vdd18}
T {MP13: stage 2 precharge (ck low), 1.45 GHz at ss_cold: 2x minimum} 2080 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN12
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 lab=y1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=x1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 lab=b1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 lab=vss}
T {MN12: stage 2 evaluate on x, 1.45 GHz at ss_cold: 2x minimum} 280 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN13
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l21 lab=b1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 820 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l24 lab=vss}
T {MN13: stage 2 clock foot, 1.45 GHz at ss_cold: 2x minimum} 880 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP14
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l25 lab=vdd18}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=y1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l27 lab=q1}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l28 lab=vdd18}
T {MP14: stage 3 pull-up on y, 1.45 GHz at ss_cold: 2x minimum} 1480 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN14
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2020 170 0 1 {name=l29 lab=q1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l31 lab=c1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l32 lab=vss}
T {MN14: stage 3 clocked NMOS, 1.45 GHz at ss_cold: 2x minimum} 2080 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN15
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l33 lab=c1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 lab=y1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l36 lab=vss}
T {MN15: stage 3 pull-down on y, 1.45 GHz at ss_cold: 2x minimum} 280 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP21
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l37 lab=vdd18}
C {devices/lab_pin.sym} 780 400 0 0 {name=l38 lab=q2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l39 lab=a2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l40 lab=vdd18}
T {MP21: stage 1 data PMOS, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 880 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP22
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l41 lab=a2}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=q1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l43 lab=x2}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l44 lab=vdd18}
T {MP22: stage 1 clock PMOS (ck low: x = not D), 0.73 GHz: minimum NMOS, PMOS 2x for balance} 1480 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN21
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2020 370 0 1 {name=l45 lab=x2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l46 lab=q2}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l48 lab=vss}
T {MN21: stage 1 data NMOS, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 2080 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP23
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 lab=vdd18}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 lab=q1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 lab=y2}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 lab=vdd18}
T {MP23: stage 2 precharge (ck low), 0.73 GHz: minimum NMOS, PMOS 2x for balance} 280 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN22
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 820 570 0 1 {name=l53 lab=y2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=x2}
C {devices/lab_pin.sym} 820 630 0 1 {name=l55 lab=b2}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 lab=vss}
T {MN22: stage 2 evaluate on x, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 880 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MN23
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 570 0 1 {name=l57 lab=b2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=q1}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l60 lab=vss}
T {MN23: stage 2 clock foot, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 1480 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP24
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2020 570 0 1 {name=l61 lab=vdd18}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l62 lab=y2}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l63 lab=q2}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l64 lab=vdd18}
T {MP24: stage 3 pull-up on y, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 2080 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN24
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l65 lab=q2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l66 lab=q1}
C {devices/lab_pin.sym} 220 830 0 1 {name=l67 lab=c2}
C {devices/lab_pin.sym} 220 800 0 1 {name=l68 lab=vss}
T {MN24: stage 3 clocked NMOS, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 280 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN25
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 820 770 0 1 {name=l69 lab=c2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l70 lab=y2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l72 lab=vss}
T {MN25: stage 3 pull-down on y, 0.73 GHz: minimum NMOS, PMOS 2x for balance} 880 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MP31
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1420 770 0 1 {name=l73 lab=vdd18}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l74 lab=q3}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l75 lab=a3}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l76 lab=vdd18}
T {MP31: stage 1 data PMOS, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 1480 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP32
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2020 770 0 1 {name=l77 lab=a3}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l78 lab=q2}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l79 lab=x3}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l80 lab=vdd18}
T {MP32: stage 1 clock PMOS (ck low: x = not D), 0.36 GHz: minimum NMOS, PMOS 2x for balance} 2080 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN31
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 970 0 1 {name=l81 lab=x3}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l82 lab=q3}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l84 lab=vss}
T {MN31: stage 1 data NMOS, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 280 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP33
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 820 970 0 1 {name=l85 lab=vdd18}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l86 lab=q2}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l87 lab=y3}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l88 lab=vdd18}
T {MP33: stage 2 precharge (ck low), 0.36 GHz: minimum NMOS, PMOS 2x for balance} 880 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MN32
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 970 0 1 {name=l89 lab=y3}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l90 lab=x3}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l91 lab=b3}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l92 lab=vss}
T {MN32: stage 2 evaluate on x, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 1480 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MN33
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2020 970 0 1 {name=l93 lab=b3}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l94 lab=q2}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l96 lab=vss}
T {MN33: stage 2 clock foot, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 2080 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MP34
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 1170 0 1 {name=l97 lab=vdd18}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l98 lab=y3}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l99 lab=q3}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l100 lab=vdd18}
T {MP34: stage 3 pull-up on y, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 280 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN34
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=l101 lab=q3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l102 lab=q2}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l103 lab=c3}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l104 lab=vss}
T {MN34: stage 3 clocked NMOS, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 880 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MN35
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l105 lab=c3}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l106 lab=y3}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l108 lab=vss}
T {MN35: stage 3 pull-down on y, 0.36 GHz: minimum NMOS, PMOS 2x for balance} 1480 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN41
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l109 lab=fbn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l110 lab=q3}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l112 lab=vss}
T {MN41: output inverter 1: minimum, light load on q3} 2080 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MP41
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 1370 0 1 {name=l113 lab=vdd18}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l114 lab=q3}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l115 lab=fbn}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l116 lab=vdd18}
T {MP41: output inverter 1: PMOS 2x for a centred trip} 280 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN42
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 820 1370 0 1 {name=l117 lab=fb}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l118 lab=fbn}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l120 lab=vss}
T {MN42: output inverter 2: drives the PFD clock pin + 10 fF, ~60 ps edges} 880 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MP42
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l121 lab=vdd18}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l122 lab=fbn}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l123 lab=fb}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l124 lab=vdd18}
T {MP42: output inverter 2: PMOS 2x NMOS} 1480 1390 0 0 0.15 0.15 {}
