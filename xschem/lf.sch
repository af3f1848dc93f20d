v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf: passive second-order loop filter, R in series with C1, C2 in shunt; hold shorts R so the pump's hold path charges C1 directly} 0 -260 0 0 0.3 0.3 {}
T {R1: 20 kOhm, res_high_po 0.35 x 19.1 um (18.6 k at 17.7 um, 7.9 k at 7 um measured at tt): Icp R sets the loop zero; the bias cell's icp resistor is the same poly, so Icp R holds over res corners} 60 -120 0 0 0.2 0.2 {}
T {C1: 23 pF, 12 units of cap_mim_m3_1 30.7 x 30.7 um (22.8 pF measured at tt): the integrating capacitor, zero at 1/(2 pi R C1) = 346 kHz} 260 -20 0 0 0.2 0.2 {}
T {C2: 1.15 pF = C1/20, one cap_mim_m3_1 24 x 24 um (1.17 pF measured at tt): the ripple pole near 7 MHz} 260 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} 0 -230 0 0 {name=p3 lab=hold}
C {devices/iopin.sym} 0 100 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 -100 0 0 {name=R1 L=19.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l2 lab=nz}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -20 0 0 {name=C1 model=cap_mim_m3_1 W=30.7 L=30.7 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l4 lab=nz}
C {devices/lab_pin.sym} 220 10 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -160 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l6 lab=vctrl}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 0 {name=MH
L=0.15
W=32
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
C {devices/lab_pin.sym} 460 -130 0 0 {name=l8 lab=vctrl}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l9 lab=hold}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l10 lab=nz}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l11 lab=vss}
T {MH, hold switch across R1: W/L 32/0.15, a few hundred Ohm with vctrl held near vmid even at ss_cold (W 4 took 1005 ns from 1.4 V at ss_hot, W 16 1073 ns at ss_cold), so hold charges C1 through vmid's 5 kOhm alone (tau about 0.13 us, not 0.6 us through R1); off, it only parallels R1 (its leakage is across R1, not to ground); about 20 fC of charge on release, under 20 mV on C2 and under 1 mV once shared with C1} 360 -55 0 0 0.15 0.15 {}
