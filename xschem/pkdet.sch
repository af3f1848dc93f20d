v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pkdet: the tank, AC coupled onto an nfet pair held in weak inversion by a fixed tail current, rectifies into the common tail;} 0 -480 0 0 0.25 0.25 {}
T {a replica pair at four times the pair's current density, its sources on the supply fraction va and fed a fixed current, sets the gate bias vb,} 0 -450 0 0 0.25 0.25 {}
T {so the idle tail sits at va whatever Vth (the bias follows the device, not a divider); a current-mirror comparator trips amp_ok when the tail passes vref_pk.} 0 -420 0 0 0.25 0.25 {}
T {Trip at 0.82 V differential peak scaled with vdd18 (Gielo architecture, Blocks and ports: pkdet).  The density ratio adds n Ut ln 4 to the idle tail, which offsets the} 0 -390 0 0 0.25 0.25 {}
T {rectifier's own loss of n Ut ln(I0(a)) against the peak as temperature rises.  The reference and the pfet sources stay on with en low; en switches the divider, vb and amp_ok.} 0 -360 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=tank_p}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=vref_pk}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=amp_ok}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=vdd18}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=vss}
C {sky130_stdcells/inv_1.sym} 800 100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 100 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 840 100 0 0 {name=l2 lab=enb}
T {x1: kit inverter: en complement for the switches} 700 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 100 0 0 {name=RB L=37.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l4 lab=vn}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l5 lab=vss}
T {RB: about 0.28 MOhm from vdd18: 4 uA into four units, the 1 uA unit current at tt (0.7 to 1.4 uA over corners; the pair's rise does not depend on it in weak inversion)} 1200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNB L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l6 lab=vn}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l7 lab=vn}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l9 lab=vss}
T {MNB: reference diode, four of the nfet unit W 2 L 4 (W L = 8 um2: 1.3 mV of Vth sigma, strong inversion so a mirror's current error is small); four, so its own error is halved in every copy} 1700 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MN7 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l11 lab=vn}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l13 lab=vss}
T {MN7: four units into the pfet reference diode} 2200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MPB L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l14 lab=vdd18}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l17 lab=vdd18}
T {MPB: pfet reference diode, four of the pfet unit W 4 L 2: W/L 2 keeps Vdsat near 0.12 V for the comparator tail's headroom} 2700 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MS1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l18 lab=vdd18}
C {devices/lab_pin.sym} 280 400 0 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l20 lab=dtop}
C {devices/lab_pin.sym} 320 400 0 0 {name=l21 lab=vdd18}
T {MS1: divider switch: about 0.3 kOhm, 0.5 % of the top resistor} 200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 400 0 0 {name=RD1 L=212.95 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l22 lab=dtop}
C {devices/lab_pin.sym} 800 430 0 0 {name=l23 lab=va}
C {devices/lab_pin.sym} 780 400 0 0 {name=l24 lab=vss}
T {RD1: divider top (1.41 um wide for matching); the ratio sets the idle tail va and so the trip (tuned at tt)} 700 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 400 0 0 {name=RD2 L=37.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l25 lab=va}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l27 lab=vss}
T {RD2: divider bottom: va = 0.15 vdd18 with about 6 kOhm Thevenin, so the replica's few-percent current residual moves it under 1 mV} 1200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l28 lab=va}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l29 lab=vss}
T {CR: about 0.2 pF: holds va against the replica's start-up current} 1700 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 400 0 0 {name=CCP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 370 0 0 {name=l30 lab=tank_p}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l31 lab=gp}
T {CCP: coupling cap about 0.16 pF (9 x 9 um), several times the pair's gate: the gate sees about 0.87 of the swing, so the cap corner moves the trip little} 2200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CCN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l32 lab=tank_n}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l33 lab=gn}
T {CCN: as CCP} 2700 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=RGP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l34 lab=vb}
C {devices/lab_pin.sym} 300 730 0 0 {name=l35 lab=gp}
C {devices/lab_pin.sym} 280 700 0 0 {name=l36 lab=vss}
T {RGP: gate bias about 100 kOhm: high-pass near 10 MHz, far below 4.4 GHz; settles in tens of ns} 200 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 700 0 0 {name=RGN L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l37 lab=vb}
C {devices/lab_pin.sym} 800 730 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} 780 700 0 0 {name=l39 lab=vss}
T {RGN: as RGP} 700 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l40 lab=vdd18}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l42 lab=tail}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l43 lab=vss}
T {M1: rectifying pair: W L = 8 um2 (1.3 mV of Vth sigma) for the trip's spread; W/L 8 at 0.5 uA keeps it in weak inversion; the tank sees about 21 fF a side at tt (bench: cload_ff)} 1200 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l44 lab=vdd18}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l45 lab=gn}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l46 lab=tail}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l47 lab=vss}
T {M2: as M1} 1700 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 700 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 670 0 0 {name=l48 lab=tail}
C {devices/lab_pin.sym} 2300 730 0 0 {name=l49 lab=vss}
T {CT: tail hold cap about 0.4 pF: the 2f ripple under 1 mV; falls at 1 uA/0.4 pF, 2.5 mV/ns} 2200 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l50 lab=tail}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l51 lab=vn}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2820 700 0 0 {name=l53 lab=vss}
T {MT1: pair's tail sink: one unit, 1 uA, 0.5 uA a device} 2700 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPS L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l54 lab=vdd18}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l55 lab=pb}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l56 lab=vb}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l57 lab=vdd18}
T {MPS: replica current: 4 units, 4 uA into the diode-connected replica; always on, so en does not knock pb (a source switch did: vb then took 80 ns more at ss_cold)} 200 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MVB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l58 lab=vb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l59 lab=enb}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l61 lab=vss}
T {MVB: takes MPS's current and holds vb low when off: pair and replica off} 700 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M3 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l62 lab=vb}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l63 lab=vb}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l64 lab=va}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l65 lab=vss}
T {M3: replica: two devices as M1 at 2 uA each, four times the pair's density (tuned over temperature at tt, ss and ff)} 1200 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MT2 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l66 lab=va}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l67 lab=vn}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l69 lab=vss}
T {MT2: takes the replica's 4 uA back out of va, so the divider carries only the mirrors' residual} 1700 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MP3 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 0 {name=l70 lab=vdd18}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l71 lab=pb}
C {devices/lab_pin.sym} 2320 1030 0 0 {name=l72 lab=sc}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l73 lab=vdd18}
T {MP3: comparator tail: 4 units, 4 uA (speed on a slow ramp); always on, as MPS} 2200 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=MP4 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l74 lab=sc}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l75 lab=tail}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l76 lab=d2}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l77 lab=sc}
T {MP4: comparator input: W L = 64 um2 (0.7 mV of Vth sigma); weak inversion, so sc stays 0.3 V under vdd18 at ss} 2700 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MP5 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l78 lab=sc}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l79 lab=vref_pk}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l80 lab=co}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l81 lab=sc}
T {MP5: as MP4, on vref_pk} 200 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MN3 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l82 lab=d2}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l83 lab=d2}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l85 lab=vss}
T {MN3: diode load, nfet unit: the long device keeps mirror errors under 0.5 mV at the input} 700 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MN4 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l86 lab=co}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l87 lab=co}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l89 lab=vss}
T {MN4: as MN3} 1200 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MN5 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l90 lab=c2}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l91 lab=co}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l93 lab=vss}
T {MN5: output pull-down: MP5's current, mirrored 1:1} 1700 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=MN6 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1270 0 0 {name=l94 lab=d3}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l95 lab=d2}
C {devices/lab_pin.sym} 2320 1330 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l97 lab=vss}
T {MN6: MP4's current, 1:1, to the pfet mirror} 2200 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=MP7 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l98 lab=vdd18}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l99 lab=d3}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l100 lab=d3}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=l101 lab=vdd18}
T {MP7: pfet mirror diode, 2 units} 2700 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MP8 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l102 lab=vdd18}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l103 lab=d3}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l104 lab=c2}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l105 lab=vdd18}
T {MP8: output pull-up, equal to MP7: c2 falls when the tail passes vref_pk} 200 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l106 lab=vdd18}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l108 lab=c2}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l109 lab=vdd18}
T {MPC: holds c2 high when off (no trip)} 700 1650 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1300 1600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l110 lab=c2}
C {devices/lab_pin.sym} 1340 1600 0 0 {name=l111 lab=c3}
T {x2: kit inverter: gain and sharp edges} 1200 1650 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1800 1600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 1600 0 0 {name=l112 lab=c3}
C {devices/lab_pin.sym} 1840 1600 0 0 {name=l113 lab=c4}
T {x4: kit inverter} 1700 1650 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2300 1600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2240 1580 0 0 {name=l114 lab=c4}
C {devices/lab_pin.sym} 2240 1620 0 0 {name=l115 lab=enb}
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l116 lab=amp_ok}
T {x3: kit NOR: amp_ok = (c2 low) and en} 2200 1650 0 0 0.15 0.15 {}
