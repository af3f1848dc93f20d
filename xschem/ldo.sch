v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: lvt nfet pair with pfet mirror, pfet pass device as the Miller second stage, vdd_vco = 2 vref} 0 -400 0 0 0.4 0.4 {}
T {en = 0: MS1 stops the bias, MS2 turns the pass device off; vdd_vco is pulled low through the 30 k divider.} 0 -360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd18}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vdd_vco}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd18}
T {MI1: en inverter, minimum size} -60 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l8 lab=vss}
T {MI2: en inverter, minimum size} 240 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=vsb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 620 70 0 0 {name=l11 lab=vdd18}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd18}
T {MS1: bias switch, off when en = 0} 540 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 100 0 0 {name=RB L=16.3 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l13 lab=vsb}
C {devices/lab_pin.sym} 900 130 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 880 100 0 0 {name=l15 lab=vss}
T {RB: 120 k: (vdd18 - Vgs) / 120 k = 10 uA bias} 840 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MB0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l19 lab=vss}
T {MB0: bias diode, 10 uA, L 1 for matching} 1140 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l23 lab=vss}
T {MB1: holds the bias off when en = 0} 1440 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT L=1 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l24 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l27 lab=vss}
T {MT: pair tail, 6 units: 60 uA for gm, output noise under 40 nV at ss_hot} -60 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l28 lab=dm}
C {devices/lab_pin.sym} 280 400 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 320 400 0 0 {name=l31 lab=vss}
T {M1: input pair, lvt for tail headroom at vref 0.68 V; wide for gm 0.4 mS and low flicker} 240 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l32 lab=pgate}
C {devices/lab_pin.sym} 580 400 0 0 {name=l33 lab=vref}
C {devices/lab_pin.sym} 620 430 0 0 {name=l34 lab=tail}
C {devices/lab_pin.sym} 620 400 0 0 {name=l35 lab=vss}
T {M2: input pair, matched to M1} 540 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l36 lab=dm}
C {devices/lab_pin.sym} 880 400 0 0 {name=l37 lab=dm}
C {devices/lab_pin.sym} 920 370 0 0 {name=l38 lab=vdd18}
C {devices/lab_pin.sym} 920 400 0 0 {name=l39 lab=vdd18}
T {M3: mirror load, long: low gm keeps its noise below the pair} 840 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l40 lab=pgate}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 lab=dm}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l42 lab=vdd18}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l43 lab=vdd18}
T {M4: mirror load, output side drives the pass gate} 1140 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l44 lab=pgate}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l46 lab=vdd18}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l47 lab=vdd18}
T {MS2: pulls the pass gate up when en = 0} 1440 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP L=0.3 W=10 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l48 lab=vdd_vco}
C {devices/lab_pin.sym} -20 700 0 0 {name=l49 lab=pgate}
C {devices/lab_pin.sym} 20 670 0 0 {name=l50 lab=vdd18}
C {devices/lab_pin.sym} 20 700 0 0 {name=l51 lab=vdd18}
T {MP: pass device, 400 um: 3 mA with 0.3 V of dropout at ss} -60 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 0 {name=l52 lab=pgate}
C {devices/lab_pin.sym} 300 730 0 0 {name=l53 lab=vdd_vco}
T {CC: Miller cap 1.9 pF: loop unity gain near gm1 / 2 Cc} 240 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CO model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l54 lab=vdd_vco}
C {devices/lab_pin.sym} 600 730 0 0 {name=l55 lab=vss}
T {CO: output decoupling 7 pF: keeps the VCO current steps local} 540 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 700 0 0 {name=RF1 L=60 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 670 0 0 {name=l56 lab=vdd_vco}
C {devices/lab_pin.sym} 900 730 0 0 {name=l57 lab=fb}
C {devices/lab_pin.sym} 880 700 0 0 {name=l58 lab=vss}
T {RF1: divider top, 15 k: equal halves make 2 x vref; 50 uA also the minimum load} 840 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 700 0 0 {name=RF2 L=60 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l59 lab=fb}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l61 lab=vss}
T {RF2: divider bottom, 15 k, matched to RF1} 1140 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CFF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l62 lab=vdd_vco}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l63 lab=fb}
T {CFF: feed-forward 1.9 pF across RF1: shorts the divider noise above 5 MHz and adds phase} 1440 745 0 0 0.12 0.12 {}
