v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pkdet: AC-coupled nfet pair rectifies the tank into its common tail; a replica pair and OTA set the tail current for an idle tail at va; a pfet comparator trips amp_ok when the tail passes vref_pk} 0 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=tank_p}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=vref_pk}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=amp_ok}
C {devices/iopin.sym} 0 -150 0 0 {name=p6 lab=vdd18}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=vss}
C {sky130_stdcells/inv_1.sym} 300 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -200 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l2 lab=enb}
T {x1: kit inverter, en complement for the switches} 200 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l5 lab=dtop}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l6 lab=vdd18}
T {MS1: divider switch: 5 uA at a few mV drop} 600 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -200 0 0 {name=RD1 L=159.84 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l7 lab=dtop}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l8 lab=vb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l9 lab=vss}
T {RD1: divider top: vb = 0.556 vdd18; vb - va = 0.37 vdd18 holds the pairs in weak inversion, about 2 uA a device at tt} 1000 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -200 0 0 {name=RD2 L=133.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l11 lab=va}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l12 lab=vss}
T {RD2: divider middle: 0.37 of the string, the pairs idle V_GS} 1400 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -200 0 0 {name=RD3 L=66.96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l13 lab=va}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l15 lab=vss}
T {RD3: divider bottom: va = 0.186 vdd18, idle tail; vref_pk - va = 0.114 vdd18 is the tail rise at the 0.82 V trip} 1800 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -200 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=l16 lab=tank_p}
C {devices/lab_pin.sym} 2300 -170 0 0 {name=l17 lab=gp}
T {CCP: coupling cap about 55 fF, several times the gate cap so the gate sees most of the swing} 2200 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l18 lab=tank_n}
C {devices/lab_pin.sym} 300 130 0 0 {name=l19 lab=gn}
T {CCN: as CCP} 200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 100 0 0 {name=RGP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=l20 lab=vb}
C {devices/lab_pin.sym} 700 130 0 0 {name=l21 lab=gp}
C {devices/lab_pin.sym} 680 100 0 0 {name=l22 lab=vss}
T {RGP: gate bias about 90 kOhm: high-pass far below 4.4 GHz, settles in ns} 600 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 100 0 0 {name=RGN L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l23 lab=vb}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l24 lab=gn}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l25 lab=vss}
T {RGN: as RGP} 1000 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l26 lab=vdd18}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l27 lab=gp}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l28 lab=tail}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l29 lab=vss}
T {M1: rectifying pair: W L = 2 um2 for matching, W/L = 8 for weak inversion at 1 uA against the replica, gate cap small against CCP} 1400 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l30 lab=vdd18}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l31 lab=gn}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l32 lab=tail}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l33 lab=vss}
T {M2: as M1} 1800 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l34 lab=vdd18}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l35 lab=vb}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l36 lab=rtail}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l37 lab=vss}
T {M3: replica pair, no signal: equal to M1} 2200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l38 lab=vdd18}
C {devices/lab_pin.sym} 280 400 0 0 {name=l39 lab=vb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l40 lab=rtail}
C {devices/lab_pin.sym} 320 400 0 0 {name=l41 lab=vss}
T {M4: as M3} 200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MT1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l42 lab=tail}
C {devices/lab_pin.sym} 680 400 0 0 {name=l43 lab=vt}
C {devices/lab_pin.sym} 720 430 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 720 400 0 0 {name=l45 lab=vss}
T {MT1: main tail sink, long for output resistance, equal to MT2} 600 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l46 lab=rtail}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l47 lab=vt}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l49 lab=vss}
T {MT2: replica tail sink} 1000 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l50 lab=tail}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l51 lab=vss}
T {CT: tail hold cap about 0.4 pF: 2f ripple small, discharges at I/C within 200 ns} 1400 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MPB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l52 lab=vdd18}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l55 lab=vdd18}
T {MPB: bias diode, about 5 uA from RB} 1800 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 400 0 0 {name=RB L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 370 0 0 {name=l56 lab=pb}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l57 lab=rbb}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l58 lab=vss}
T {RB: bias resistor about 180 kOhm: 5 uA} 2200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l59 lab=rbb}
C {devices/lab_pin.sym} 280 700 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 320 730 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l62 lab=vss}
T {MNE: bias enable switch} 200 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l63 lab=vdd18}
C {devices/lab_pin.sym} 680 700 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 720 730 0 0 {name=l65 lab=pb}
C {devices/lab_pin.sym} 720 700 0 0 {name=l66 lab=vdd18}
T {MPU: pulls pb to vdd18 when off: OTA and comparator tails off} 600 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MVO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l67 lab=vt}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l68 lab=enb}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l70 lab=vss}
T {MVO: holds the tail gates low when off} 1000 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MP0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l71 lab=vdd18}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l72 lab=pb}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l73 lab=so}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l74 lab=vdd18}
T {MP0: OTA tail, mirrors MPB} 1400 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l75 lab=so}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l76 lab=rtail}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l77 lab=d1}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l78 lab=so}
T {MP1: OTA input, W L = 16 um2 for low offset} 1800 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l79 lab=so}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l80 lab=va}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l81 lab=vt}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l82 lab=so}
T {MP2: as MP1} 2200 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l83 lab=d1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l84 lab=d1}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l86 lab=vss}
T {MN1: OTA mirror, long: low gm, small offset share} 200 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MN2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 0 {name=l87 lab=vt}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l88 lab=d1}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l90 lab=vss}
T {MN2: as MN1} 600 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=CV model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l91 lab=vt}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l92 lab=vss}
T {CV: loop compensation about 0.4 pF, dominant pole} 1000 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MP3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l93 lab=vdd18}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l95 lab=sc}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l96 lab=vdd18}
T {MP3: comparator tail, mirrors MPB} 1400 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1000 0 0 {name=MP4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l97 lab=sc}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l98 lab=tail}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l99 lab=d2}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l100 lab=sc}
T {MP4: comparator input, W L = 16 um2 for low offset} 1800 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MP5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 0 {name=l101 lab=sc}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l102 lab=vref_pk}
C {devices/lab_pin.sym} 2320 1030 0 0 {name=l103 lab=co}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l104 lab=sc}
T {MP5: as MP4} 2200 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MN3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l105 lab=d2}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l106 lab=d2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l108 lab=vss}
T {MN3: comparator mirror, small: its gate cap sets the comparator delay on a slow ramp} 200 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l109 lab=co}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l110 lab=d2}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l112 lab=vss}
T {MN4: as MN3} 600 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l113 lab=c2}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l114 lab=co}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l116 lab=vss}
T {MN5: second stage: twice MN4 so it balances MP6 at zero input (no systematic offset)} 1000 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MP6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l117 lab=vdd18}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l118 lab=pb}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l119 lab=c2}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l120 lab=vdd18}
T {MP6: second stage load, equal to the comparator tail MP3} 1400 1350 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1900 1300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l121 lab=c2}
C {devices/lab_pin.sym} 1940 1300 0 0 {name=l122 lab=c3}
T {x2: kit inverter, gain and sharp edges} 1800 1350 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2300 1300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2260 1300 0 0 {name=l123 lab=c3}
C {devices/lab_pin.sym} 2340 1300 0 0 {name=l124 lab=c4}
T {x4: kit inverter} 2200 1350 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 300 1600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1580 0 0 {name=l125 lab=c4}
C {devices/lab_pin.sym} 240 1620 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 360 1600 0 0 {name=l127 lab=amp_ok}
T {x3: kit NOR: amp_ok = (c2 low) and en} 200 1650 0 0 0.15 0.15 {}
