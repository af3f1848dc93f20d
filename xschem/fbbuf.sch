v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbbuf: CML to CMOS: resistor-loaded NMOS pair, AC-coupled self-biased inverter I1, inverters} -200 -400 0 0 0.3 0.3 {}
T {out follows in_p. Stage 1 is linear (resistor loads), so its swing is symmetric about its mean;} -200 -370 0 0 0.2 0.2 {}
T {C1 and RF centre that swing on I1's own trip point: the edge falls at the swing's mean, duty near 50 %.} -200 -350 0 0 0.2 0.2 {}
T {Tail mirrored from vbn (the bias cell's vbn_cml), never gated by vdd18 (LR-4). The other pair output carries an equal dummy load.} -200 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -200 100 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd18}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=0.3
W=2.0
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=o1n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {M1: input pair: ~5 fF a wire measured; mismatch does not matter at the TSPC input} 280 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2
L=0.3
W=2.0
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 lab=o1p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {M2: input pair: ~5 fF a wire measured; mismatch does not matter at the TSPC input} 880 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MT
L=0.5
W=2.0
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {MT: tail mirror, 2 units of the bias diode 2/0.5: 100 uA at tt, follows the bias, not vdd18} 1480 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R1
L=10.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l13 lab=vdd18}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l14 lab=o1n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l15 lab=vss}
T {R1: load ~10 kOhm (L 10; 7 before): 0.44 V of swing at ss_cold on div2's least output, so I1 switches fully at 1.45 GHz} 2080 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R2
L=10.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l16 lab=vdd18}
C {devices/lab_pin.sym} 200 230 0 0 {name=l17 lab=o1p}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=vss}
T {R2: load, as R1} 280 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 800 230 0 0 {name=l20 lab=o1p}
T {C1: MIM coupling, ~2 fF/um2: 7 to 12 times the input of I1, so the swing reaches a almost whole} 880 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MI1
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l21 lab=o2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l24 lab=vss}
T {MI1: I1, self-biased at its own trip point by RF; 1.5 um (0.84 gave 0.35 V of output swing at ss_cold, 1.45 GHz)} 1480 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=PI1
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 2020 170 0 1 {name=l25 lab=vdd18}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l27 lab=o2}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l28 lab=vdd18}
T {PI1: I1 PMOS, 2x NMOS, the output inverter's ratio, so both trip at one level} 2080 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=RF
L=15.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l29 lab=o2}
C {devices/lab_pin.sym} 200 430 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 180 400 0 0 {name=l31 lab=vss}
T {RF: feedback resistor of I1, ~1.2 kOhm/um: with C1 a high pass far below the clock} 280 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C2 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l32 lab=o1n}
C {devices/lab_pin.sym} 800 430 0 0 {name=l33 lab=vss}
T {C2: dummy load on the other pair output, ~8 fF: about what C1 in series with I1 puts on the coupled side} 880 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN1
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l35 lab=o2}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l37 lab=vss}
T {MN1: output inverter: drives the TSPC clock (~10 fF) with ~60 ps edges} 1480 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MP1
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 2020 370 0 1 {name=l38 lab=vdd18}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l39 lab=o2}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l40 lab=out}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l41 lab=vdd18}
T {MP1: output inverter: drives the TSPC clock (~10 fF) with ~60 ps edges} 2080 390 0 0 0.15 0.15 {}
