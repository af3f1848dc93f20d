v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: complementary cross-coupled LC core on vdd_vco (gates AC-coupled: nfet gates biased from vdd_vco, pfet gates from the tank common mode), 4-bit MIM bank, 3-section AC-coupled nfet varactor, switched resistor tail} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=tank_p}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=band[3:0]}
C {devices/ipin.sym} 0 -140 0 0 {name=p5 lab=tail[1:0]}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=vbv0}
C {devices/ipin.sym} 0 -60 0 0 {name=p7 lab=vbv1}
C {devices/ipin.sym} 0 -20 0 0 {name=p8 lab=vbv2}
C {devices/ipin.sym} 0 20 0 0 {name=p9 lab=en}
C {devices/iopin.sym} 0 60 0 0 {name=p10 lab=vdd_vco}
C {devices/iopin.sym} 0 100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 150 0 0 {name=R0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 300 180 0 0 {name=l18 lab=nt}
C {devices/lab_pin.sym} 280 150 0 0 {name=l19 lab=vss}
T {R0: fixed tail R0, about 249 Ohm: code 0, the least current; with the nfet gates at a fixed bias the tail resistors set the current (source degeneration)} 320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 150 0 0 {name=R1 L=8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l20 lab=ns}
C {devices/lab_pin.sym} 600 180 0 0 {name=l21 lab=nl1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 lab=vss}
T {R1: leg of tail[0], about 570 Ohm: a small first step, so that the pull of code 0 to 1 stays near half a band step} 620 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 150 0 0 {name=R2 L=1.86 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 120 0 0 {name=l23 lab=ns}
C {devices/lab_pin.sym} 900 180 0 0 {name=l24 lab=nl2}
C {devices/lab_pin.sym} 880 150 0 0 {name=l25 lab=vss}
T {R2: leg of tail[1], one of 178 Ohm (the design was simulated with one: ngspice ignores m on the kit's resistor subcircuits): codes 2 and 3 (the devices compress the steps; figures in the datasheet)} 920 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MT1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=nl1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l27 lab=nt}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 lab=tail[0]}
C {devices/lab_pin.sym} 620 260 0 0 {name=l29 lab=vss}
T {MT1: leg switch, Ron about 15 Ohm, small against its leg} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MT2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l30 lab=nl2}
C {devices/lab_pin.sym} 920 290 0 0 {name=l31 lab=nt}
C {devices/lab_pin.sym} 880 260 0 0 {name=l32 lab=tail[1]}
C {devices/lab_pin.sym} 920 260 0 0 {name=l33 lab=vss}
T {MT2: as MT1} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MEN L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l34 lab=nt}
C {devices/lab_pin.sym} 320 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 320 400 0 0 {name=l37 lab=vss}
T {MEN: en switch in series with the tail: en=0 leaves 66 pA; Ron a few Ohm against R0} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=CBP0 model=cap_mim_m3_1 W=3.92 L=3.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l38 lab=tank_p}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l39 lab=bp0}
T {CBP0: bit 0: 1 unit MIM of 3.92 um square (31.7 fF) on tank_p; LSB step about half the varactor span} 1420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=CBN0 model=cap_mim_m3_1 W=3.92 L=3.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l40 lab=tank_n}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l41 lab=bn0}
T {CBN0: as CBP0 on tank_n} 2120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -240 0 0 {name=MSW0 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -270 0 0 {name=l42 lab=bp0}
C {devices/lab_pin.sym} 1770 -210 0 0 {name=l43 lab=bn0}
C {devices/lab_pin.sym} 1730 -240 0 0 {name=l44 lab=band[0]}
C {devices/lab_pin.sym} 1770 -240 0 0 {name=l45 lab=vss}
T {MSW0: 1 unit switches of W 16: low Ron for the tank Q at band 15 (ss_hot); off capacitance counted in the measured plan} 1810 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 -170 0 0 {name=RBP0 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 -200 0 0 {name=l46 lab=bp0}
C {devices/lab_pin.sym} 1550 -140 0 0 {name=l47 lab=bb0}
C {devices/lab_pin.sym} 1530 -170 0 0 {name=l48 lab=vss}
T {RBP0: bottom-plate bias, 21 kOhm: 0 V when on, vdd_vco when off (junctions reverse biased, less off capacitance)} 1570 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 -170 0 0 {name=RBN0 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 -200 0 0 {name=l49 lab=bn0}
C {devices/lab_pin.sym} 1950 -140 0 0 {name=l50 lab=bb0}
C {devices/lab_pin.sym} 1930 -170 0 0 {name=l51 lab=vss}
T {RBN0: as RBP} 1970 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -240 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l52 lab=vdd_vco}
C {devices/lab_pin.sym} 2320 -210 0 0 {name=l53 lab=bb0}
C {devices/lab_pin.sym} 2280 -240 0 0 {name=l54 lab=band[0]}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l55 lab=vdd_vco}
T {MIP0: bias inverter, minimum size, no static current} 2360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l56 lab=bb0}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l58 lab=band[0]}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l59 lab=vss}
T {MIN0: bias inverter} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 30 0 0 {name=CBP1 model=cap_mim_m3_1 W=3.92 L=3.92 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l60 lab=tank_p}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l61 lab=bp1}
T {CBP1: bit 1: 2 unit MIM of 3.92 um square (31.7 fF) on tank_p; LSB step about half the varactor span} 1420 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 30 0 0 {name=CBN1 model=cap_mim_m3_1 W=3.92 L=3.92 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l62 lab=tank_n}
C {devices/lab_pin.sym} 2100 60 0 0 {name=l63 lab=bn1}
T {CBN1: as CBP1 on tank_n} 2120 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 90 0 0 {name=MSW1 L=0.15 W=16 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 60 0 0 {name=l64 lab=bp1}
C {devices/lab_pin.sym} 1770 120 0 0 {name=l65 lab=bn1}
C {devices/lab_pin.sym} 1730 90 0 0 {name=l66 lab=band[1]}
C {devices/lab_pin.sym} 1770 90 0 0 {name=l67 lab=vss}
T {MSW1: 2 unit switches of W 16: low Ron for the tank Q at band 15 (ss_hot); off capacitance counted in the measured plan} 1810 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 160 0 0 {name=RBP1 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 130 0 0 {name=l68 lab=bp1}
C {devices/lab_pin.sym} 1550 190 0 0 {name=l69 lab=bb1}
C {devices/lab_pin.sym} 1530 160 0 0 {name=l70 lab=vss}
T {RBP1: bottom-plate bias, 21 kOhm: 0 V when on, vdd_vco when off (junctions reverse biased, less off capacitance)} 1570 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 160 0 0 {name=RBN1 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 130 0 0 {name=l71 lab=bn1}
C {devices/lab_pin.sym} 1950 190 0 0 {name=l72 lab=bb1}
C {devices/lab_pin.sym} 1930 160 0 0 {name=l73 lab=vss}
T {RBN1: as RBP} 1970 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 90 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l74 lab=vdd_vco}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l75 lab=bb1}
C {devices/lab_pin.sym} 2280 90 0 0 {name=l76 lab=band[1]}
C {devices/lab_pin.sym} 2320 90 0 0 {name=l77 lab=vdd_vco}
T {MIP1: bias inverter, minimum size, no static current} 2360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 230 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l78 lab=bb1}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2280 230 0 0 {name=l80 lab=band[1]}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l81 lab=vss}
T {MIN1: bias inverter} 2360 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 360 0 0 {name=CBP2 model=cap_mim_m3_1 W=3.92 L=3.92 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l82 lab=tank_p}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l83 lab=bp2}
T {CBP2: bit 2: 4 unit MIM of 3.92 um square (31.7 fF) on tank_p; LSB step about half the varactor span} 1420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 360 0 0 {name=CBN2 model=cap_mim_m3_1 W=3.92 L=3.92 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l84 lab=tank_n}
C {devices/lab_pin.sym} 2100 390 0 0 {name=l85 lab=bn2}
T {CBN2: as CBP2 on tank_n} 2120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 420 0 0 {name=MSW2 L=0.15 W=16 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 390 0 0 {name=l86 lab=bp2}
C {devices/lab_pin.sym} 1770 450 0 0 {name=l87 lab=bn2}
C {devices/lab_pin.sym} 1730 420 0 0 {name=l88 lab=band[2]}
C {devices/lab_pin.sym} 1770 420 0 0 {name=l89 lab=vss}
T {MSW2: 4 unit switches of W 16: low Ron for the tank Q at band 15 (ss_hot); off capacitance counted in the measured plan} 1810 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 490 0 0 {name=RBP2 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 460 0 0 {name=l90 lab=bp2}
C {devices/lab_pin.sym} 1550 520 0 0 {name=l91 lab=bb2}
C {devices/lab_pin.sym} 1530 490 0 0 {name=l92 lab=vss}
T {RBP2: bottom-plate bias, 21 kOhm: 0 V when on, vdd_vco when off (junctions reverse biased, less off capacitance)} 1570 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 490 0 0 {name=RBN2 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 460 0 0 {name=l93 lab=bn2}
C {devices/lab_pin.sym} 1950 520 0 0 {name=l94 lab=bb2}
C {devices/lab_pin.sym} 1930 490 0 0 {name=l95 lab=vss}
T {RBN2: as RBP} 1970 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 420 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l96 lab=vdd_vco}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l97 lab=bb2}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l98 lab=band[2]}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l99 lab=vdd_vco}
T {MIP2: bias inverter, minimum size, no static current} 2360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 560 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l100 lab=bb2}
C {devices/lab_pin.sym} 2320 590 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2280 560 0 0 {name=l102 lab=band[2]}
C {devices/lab_pin.sym} 2320 560 0 0 {name=l103 lab=vss}
T {MIN2: bias inverter} 2360 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 690 0 0 {name=CBP3 model=cap_mim_m3_1 W=3.92 L=3.92 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l104 lab=tank_p}
C {devices/lab_pin.sym} 1400 720 0 0 {name=l105 lab=bp3}
T {CBP3: bit 3: 8 unit MIM of 3.92 um square (31.7 fF) on tank_p; LSB step about half the varactor span} 1420 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 690 0 0 {name=CBN3 model=cap_mim_m3_1 W=3.92 L=3.92 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l106 lab=tank_n}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l107 lab=bn3}
T {CBN3: as CBP3 on tank_n} 2120 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 750 0 0 {name=MSW3 L=0.15 W=16 nf=4 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 720 0 0 {name=l108 lab=bp3}
C {devices/lab_pin.sym} 1770 780 0 0 {name=l109 lab=bn3}
C {devices/lab_pin.sym} 1730 750 0 0 {name=l110 lab=band[3]}
C {devices/lab_pin.sym} 1770 750 0 0 {name=l111 lab=vss}
T {MSW3: 8 unit switches of W 16: low Ron for the tank Q at band 15 (ss_hot); off capacitance counted in the measured plan} 1810 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 820 0 0 {name=RBP3 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1550 790 0 0 {name=l112 lab=bp3}
C {devices/lab_pin.sym} 1550 850 0 0 {name=l113 lab=bb3}
C {devices/lab_pin.sym} 1530 820 0 0 {name=l114 lab=vss}
T {RBP3: bottom-plate bias, 21 kOhm: 0 V when on, vdd_vco when off (junctions reverse biased, less off capacitance)} 1570 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 820 0 0 {name=RBN3 L=20.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 790 0 0 {name=l115 lab=bn3}
C {devices/lab_pin.sym} 1950 850 0 0 {name=l116 lab=bb3}
C {devices/lab_pin.sym} 1930 820 0 0 {name=l117 lab=vss}
T {RBN3: as RBP} 1970 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 750 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l118 lab=vdd_vco}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l119 lab=bb3}
C {devices/lab_pin.sym} 2280 750 0 0 {name=l120 lab=band[3]}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l121 lab=vdd_vco}
T {MIP3: bias inverter, minimum size, no static current} 2360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 890 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 860 0 0 {name=l122 lab=bb3}
C {devices/lab_pin.sym} 2320 920 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2280 890 0 0 {name=l124 lab=band[3]}
C {devices/lab_pin.sym} 2320 890 0 0 {name=l125 lab=vss}
T {MIN3: bias inverter} 2360 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -300 0 0 {name=CVP0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l126 lab=tank_p}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l127 lab=gp0}
T {CVP0: coupling MIM 527 fF, about 17x the section maximum (Cox W L plus overlap, about 30 fF)} 2920 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -180 0 0 {name=MVP0 L=0.5 W=8.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -210 0 0 {name=l128 lab=vctrl}
C {devices/lab_pin.sym} 3120 -150 0 0 {name=l129 lab=vctrl}
C {devices/lab_pin.sym} 3080 -180 0 0 {name=l130 lab=gp0}
C {devices/lab_pin.sym} 3120 -180 0 0 {name=l131 lab=vss}
T {MVP0: varactor section 0, 4.35 um2 of gate (W 8.7, L 0.5): with the small core the three sections give about 115 to 200 MHz of span over 0.3 to 1.4 V at tt; gate biased from vbv0} 3160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3350 -180 0 0 {name=RVP0 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3350 -210 0 0 {name=l132 lab=vbv0}
C {devices/lab_pin.sym} 3350 -150 0 0 {name=l133 lab=gp0}
C {devices/lab_pin.sym} 3330 -180 0 0 {name=l134 lab=vss}
T {RVP0: gate bias resistor, 61 kOhm: loss small against the tank, time constant about 30 ns} 3370 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -300 0 0 {name=CVN0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -330 0 0 {name=l135 lab=tank_n}
C {devices/lab_pin.sym} 3700 -270 0 0 {name=l136 lab=gn0}
T {CVN0: coupling MIM 527 fF, about 17x the section maximum (Cox W L plus overlap, about 30 fF)} 3720 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -180 0 0 {name=MVN0 L=0.5 W=8.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -210 0 0 {name=l137 lab=vctrl}
C {devices/lab_pin.sym} 3920 -150 0 0 {name=l138 lab=vctrl}
C {devices/lab_pin.sym} 3880 -180 0 0 {name=l139 lab=gn0}
C {devices/lab_pin.sym} 3920 -180 0 0 {name=l140 lab=vss}
T {MVN0: varactor section 0, 4.35 um2 of gate (W 8.7, L 0.5): with the small core the three sections give about 115 to 200 MHz of span over 0.3 to 1.4 V at tt; gate biased from vbv0} 3960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4150 -180 0 0 {name=RVN0 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4150 -210 0 0 {name=l141 lab=vbv0}
C {devices/lab_pin.sym} 4150 -150 0 0 {name=l142 lab=gn0}
C {devices/lab_pin.sym} 4130 -180 0 0 {name=l143 lab=vss}
T {RVN0: gate bias resistor, 61 kOhm: loss small against the tank, time constant about 30 ns} 4170 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 100 0 0 {name=CVP1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 70 0 0 {name=l144 lab=tank_p}
C {devices/lab_pin.sym} 2900 130 0 0 {name=l145 lab=gp1}
T {CVP1: coupling MIM 527 fF, about 17x the section maximum (Cox W L plus overlap, about 30 fF)} 2920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 220 0 0 {name=MVP1 L=0.5 W=8.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 190 0 0 {name=l146 lab=vctrl}
C {devices/lab_pin.sym} 3120 250 0 0 {name=l147 lab=vctrl}
C {devices/lab_pin.sym} 3080 220 0 0 {name=l148 lab=gp1}
C {devices/lab_pin.sym} 3120 220 0 0 {name=l149 lab=vss}
T {MVP1: varactor section 1, 4.35 um2 of gate (W 8.7, L 0.5): with the small core the three sections give about 115 to 200 MHz of span over 0.3 to 1.4 V at tt; gate biased from vbv1} 3160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3350 220 0 0 {name=RVP1 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3350 190 0 0 {name=l150 lab=vbv1}
C {devices/lab_pin.sym} 3350 250 0 0 {name=l151 lab=gp1}
C {devices/lab_pin.sym} 3330 220 0 0 {name=l152 lab=vss}
T {RVP1: gate bias resistor, 61 kOhm: loss small against the tank, time constant about 30 ns} 3370 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 100 0 0 {name=CVN1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 70 0 0 {name=l153 lab=tank_n}
C {devices/lab_pin.sym} 3700 130 0 0 {name=l154 lab=gn1}
T {CVN1: coupling MIM 527 fF, about 17x the section maximum (Cox W L plus overlap, about 30 fF)} 3720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 220 0 0 {name=MVN1 L=0.5 W=8.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 190 0 0 {name=l155 lab=vctrl}
C {devices/lab_pin.sym} 3920 250 0 0 {name=l156 lab=vctrl}
C {devices/lab_pin.sym} 3880 220 0 0 {name=l157 lab=gn1}
C {devices/lab_pin.sym} 3920 220 0 0 {name=l158 lab=vss}
T {MVN1: varactor section 1, 4.35 um2 of gate (W 8.7, L 0.5): with the small core the three sections give about 115 to 200 MHz of span over 0.3 to 1.4 V at tt; gate biased from vbv1} 3960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4150 220 0 0 {name=RVN1 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4150 190 0 0 {name=l159 lab=vbv1}
C {devices/lab_pin.sym} 4150 250 0 0 {name=l160 lab=gn1}
C {devices/lab_pin.sym} 4130 220 0 0 {name=l161 lab=vss}
T {RVN1: gate bias resistor, 61 kOhm: loss small against the tank, time constant about 30 ns} 4170 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 500 0 0 {name=CVP2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 470 0 0 {name=l162 lab=tank_p}
C {devices/lab_pin.sym} 2900 530 0 0 {name=l163 lab=gp2}
T {CVP2: coupling MIM 527 fF, about 17x the section maximum (Cox W L plus overlap, about 30 fF)} 2920 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 620 0 0 {name=MVP2 L=0.5 W=8.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 590 0 0 {name=l164 lab=vctrl}
C {devices/lab_pin.sym} 3120 650 0 0 {name=l165 lab=vctrl}
C {devices/lab_pin.sym} 3080 620 0 0 {name=l166 lab=gp2}
C {devices/lab_pin.sym} 3120 620 0 0 {name=l167 lab=vss}
T {MVP2: varactor section 2, 4.35 um2 of gate (W 8.7, L 0.5): with the small core the three sections give about 115 to 200 MHz of span over 0.3 to 1.4 V at tt; gate biased from vbv2} 3160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3350 620 0 0 {name=RVP2 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3350 590 0 0 {name=l168 lab=vbv2}
C {devices/lab_pin.sym} 3350 650 0 0 {name=l169 lab=gp2}
C {devices/lab_pin.sym} 3330 620 0 0 {name=l170 lab=vss}
T {RVP2: gate bias resistor, 61 kOhm: loss small against the tank, time constant about 30 ns} 3370 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 500 0 0 {name=CVN2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 470 0 0 {name=l171 lab=tank_n}
C {devices/lab_pin.sym} 3700 530 0 0 {name=l172 lab=gn2}
T {CVN2: coupling MIM 527 fF, about 17x the section maximum (Cox W L plus overlap, about 30 fF)} 3720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 620 0 0 {name=MVN2 L=0.5 W=8.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 590 0 0 {name=l173 lab=vctrl}
C {devices/lab_pin.sym} 3920 650 0 0 {name=l174 lab=vctrl}
C {devices/lab_pin.sym} 3880 620 0 0 {name=l175 lab=gn2}
C {devices/lab_pin.sym} 3920 620 0 0 {name=l176 lab=vss}
T {MVN2: varactor section 2, 4.35 um2 of gate (W 8.7, L 0.5): with the small core the three sections give about 115 to 200 MHz of span over 0.3 to 1.4 V at tt; gate biased from vbv2} 3960 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4150 620 0 0 {name=RVN2 L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4150 590 0 0 {name=l177 lab=vbv2}
C {devices/lab_pin.sym} 4150 650 0 0 {name=l178 lab=gn2}
C {devices/lab_pin.sym} 4130 620 0 0 {name=l179 lab=vss}
T {RVN2: gate bias resistor, 61 kOhm: loss small against the tank, time constant about 30 ns} 4170 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1600 0 0 {name=MP1 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -1630 0 0 {name=l_MP1_t lab=vdd_vco}
C {devices/lab_pin.sym} 320 -1570 0 0 {name=l_MP1_b lab=tank_p}
C {devices/lab_pin.sym} 280 -1600 0 0 {name=l_MP1_g lab=gpa}
C {devices/lab_pin.sym} 320 -1600 0 0 {name=l_MP1_k lab=vdd_vco}
T {MP1: pfet half, W 60 L 0.35 (lvt minimum): a third of the first cut's 180 um, so that its gate capacitance, which grew with temperature at the first cut's low current density (LR-2), is a small share of the tank; its gate is AC-coupled and biased at 0.8 of the common mode, so it runs at about 0.9 V of V_SG, well above threshold} 360 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1600 0 0 {name=MP2 L=0.35 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1630 0 0 {name=l_MP2_t lab=vdd_vco}
C {devices/lab_pin.sym} 820 -1570 0 0 {name=l_MP2_b lab=tank_n}
C {devices/lab_pin.sym} 780 -1600 0 0 {name=l_MP2_g lab=gpb}
C {devices/lab_pin.sym} 820 -1600 0 0 {name=l_MP2_k lab=vdd_vco}
T {MP2: as MP1} 860 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -1300 0 0 {name=MN1 L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -1330 0 0 {name=l_MN1_t lab=tank_p}
C {devices/lab_pin.sym} 320 -1270 0 0 {name=l_MN1_b lab=ns}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l_MN1_g lab=gna}
C {devices/lab_pin.sym} 320 -1300 0 0 {name=l_MN1_k lab=vss}
T {MN1: nfet half, low Vt, W 50: its gate is AC-coupled and biased at vgn, so the tail resistors set the current by source degeneration} 360 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1300 0 0 {name=MN2 L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1330 0 0 {name=l_MN2_t lab=tank_n}
C {devices/lab_pin.sym} 820 -1270 0 0 {name=l_MN2_b lab=ns}
C {devices/lab_pin.sym} 780 -1300 0 0 {name=l_MN2_g lab=gnb}
C {devices/lab_pin.sym} 820 -1300 0 0 {name=l_MN2_k lab=vss}
T {MN2: as MN1} 860 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1600 0 0 {name=CPA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1630 0 0 {name=l_CPA_a lab=tank_n}
C {devices/lab_pin.sym} 1400 -1570 0 0 {name=l_CPA_b lab=gpa}
T {CPA: couples tank_n to MP1's gate, 19 um square (about 0.72 pF): about 4x the pfet's gate capacitance, so the gate sees most of the swing} 1420 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -1600 0 0 {name=CPB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1630 0 0 {name=l_CPB_a lab=tank_p}
C {devices/lab_pin.sym} 1700 -1570 0 0 {name=l_CPB_b lab=gpb}
T {CPB: as CPA, tank_p to MP2's gate} 1720 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1600 0 0 {name=CNA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1630 0 0 {name=l_CNA_a lab=tank_n}
C {devices/lab_pin.sym} 2000 -1570 0 0 {name=l_CNA_b lab=gna}
T {CNA: couples tank_n to MN1's gate, 14 um square (about 0.39 pF), several times the nfet's gate capacitance} 2020 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -1600 0 0 {name=CNB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1630 0 0 {name=l_CNB_a lab=tank_p}
C {devices/lab_pin.sym} 2300 -1570 0 0 {name=l_CNB_b lab=gnb}
T {CNB: as CNA, tank_p to MN2's gate} 2320 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -1300 0 0 {name=RPA L=80 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1330 0 0 {name=l_RPA_a lab=gpa}
C {devices/lab_pin.sym} 1400 -1270 0 0 {name=l_RPA_b lab=cms}
C {devices/lab_pin.sym} 1380 -1300 0 0 {name=l_RPA_k lab=vss}
T {RPA: MP1's gate bias from cms, about 80 kOhm: small loss against the tank} 1420 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -1300 0 0 {name=RPB L=80 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1330 0 0 {name=l_RPB_a lab=gpb}
C {devices/lab_pin.sym} 1700 -1270 0 0 {name=l_RPB_b lab=cms}
C {devices/lab_pin.sym} 1680 -1300 0 0 {name=l_RPB_k lab=vss}
T {RPB: as RPA} 1720 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1300 0 0 {name=RNA L=80 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1330 0 0 {name=l_RNA_a lab=gna}
C {devices/lab_pin.sym} 2000 -1270 0 0 {name=l_RNA_b lab=vgn}
C {devices/lab_pin.sym} 1980 -1300 0 0 {name=l_RNA_k lab=vss}
T {RNA: MN1's gate bias from vgn, about 80 kOhm} 2020 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -1300 0 0 {name=RNB L=80 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1330 0 0 {name=l_RNB_a lab=gnb}
C {devices/lab_pin.sym} 2300 -1270 0 0 {name=l_RNB_b lab=vgn}
C {devices/lab_pin.sym} 2280 -1300 0 0 {name=l_RNB_k lab=vss}
T {RNB: as RNA} 2320 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -1000 0 0 {name=RS1 L=60 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l_RS1_a lab=tank_p}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l_RS1_b lab=cms}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l_RS1_k lab=vss}
T {RS1: common-mode sense, about 60 kOhm from each tank node} 1420 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -1000 0 0 {name=RS2 L=60 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1030 0 0 {name=l_RS2_a lab=tank_n}
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l_RS2_b lab=cms}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l_RS2_k lab=vss}
T {RS2: as RS1} 1720 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -1000 0 0 {name=RD L=120 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1030 0 0 {name=l_RD_a lab=cms}
C {devices/lab_pin.sym} 2000 -970 0 0 {name=l_RD_b lab=vss}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l_RD_k lab=vss}
T {RD: about 120 kOhm to vss: the pfet gates sit at 0.80 of the tank's common mode, so a rising common mode turns the pfets down (common-mode feedback) and they run at about 0.9 V of V_SG} 2020 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -1000 0 0 {name=CCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1030 0 0 {name=l_CCM_a lab=cms}
C {devices/lab_pin.sym} 2300 -970 0 0 {name=l_CCM_b lab=vss}
T {CCM: 10 um square, about 0.2 pF: keeps the second harmonic of the common mode off the pfet gates} 2320 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -700 0 0 {name=RG1 L=8 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l_RG1_a lab=vdd_vco}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l_RG1_b lab=vgn}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l_RG1_k lab=vss}
T {RG1: vgn divider top, about 8 kOhm} 1420 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -700 0 0 {name=RG2 L=40 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -730 0 0 {name=l_RG2_a lab=vgn}
C {devices/lab_pin.sym} 1700 -670 0 0 {name=l_RG2_b lab=vss}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l_RG2_k lab=vss}
T {RG2: vgn divider bottom, about 40 kOhm: vgn = 0.83 vdd_vco, about 1.23 V at tt, so the nfets run well above threshold over the tail drop; 31 uA} 1720 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -700 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -730 0 0 {name=l_CG_a lab=vgn}
C {devices/lab_pin.sym} 2000 -670 0 0 {name=l_CG_b lab=vss}
T {CG: 10 um square, about 0.2 pF: quiet vgn} 2020 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -700 0 0 {name=CFX1 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -730 0 0 {name=l_CFX1_a lab=tank_p}
C {devices/lab_pin.sym} 2300 -670 0 0 {name=l_CFX1_b lab=tank_n}
T {CFX1: fixed tank capacitance, 5.7 um square (about 72 fF), with CFX2 in the other orientation so each node sees the same bottom plate: replaces the capacitance the first cut's large core gave, so the plan stays centred} 2320 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -700 0 0 {name=CFX2 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -730 0 0 {name=l_CFX2_a lab=tank_n}
C {devices/lab_pin.sym} 2600 -670 0 0 {name=l_CFX2_b lab=tank_p}
T {CFX2: as CFX1, plates swapped} 2620 -660 0 0 0.2 0.2 {}
