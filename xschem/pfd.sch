v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state PFD of NAND latches (the nine-gate PFD), reset through two inverters. UP and DN each drive three stages to the true output and two to the complement, every stage settled well inside the shortest pulse; perr flags UP without DN (or DN without UP) longer than a delay} 0 -330 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -270 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 -240 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 0 -210 0 0 {name=p3 lab=up}
C {devices/opin.sym} 0 -180 0 0 {name=p4 lab=upb}
C {devices/opin.sym} 0 -150 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 0 -120 0 0 {name=p6 lab=dnb}
C {devices/opin.sym} 0 -90 0 0 {name=p7 lab=perr}
C {devices/iopin.sym} 0 -60 0 0 {name=p8 lab=vdd18}
C {devices/iopin.sym} 0 -30 0 0 {name=p9 lab=vss}
C {sky130_stdcells/inv_1.sym} 300 100 0 0 {name=xui VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 100 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 340 100 0 0 {name=l2 lab=uin}
T {UP input inverter: the latch acts on the input's rising edge; one inv_1 load on the input, as the other side} 220 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 820 100 0 0 {name=xua VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 80 0 0 {name=l3 lab=uin}
C {devices/lab_pin.sym} 760 120 0 0 {name=l4 lab=upbn}
C {devices/lab_pin.sym} 880 100 0 0 {name=l5 lab=ua}
T {UP input gate: low while the input is low and UP is off} 740 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1340 100 0 0 {name=xub VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 80 0 0 {name=l6 lab=ua}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l7 lab=uc}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l8 lab=ub}
T {UP arm latch (with xuc): set while the input is low, cleared by reset} 1260 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1860 100 0 0 {name=xuc VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 80 0 0 {name=l9 lab=ub}
C {devices/lab_pin.sym} 1800 120 0 0 {name=l10 lab=rstd}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l11 lab=uc}
T {UP arm latch, reset side} 1780 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_2.sym} 2380 100 0 0 {name=xuq VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2320 60 0 0 {name=l12 lab=ua}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l13 lab=ub}
C {devices/lab_pin.sym} 2320 140 0 0 {name=l14 lab=rstd}
C {devices/lab_pin.sym} 2440 100 0 0 {name=l15 lab=upbn}
T {UP active low, nand3_2: a minimum nand3 still moved its rising edge 3 to 5 ps with the pulse's own width at ss_cold} 2300 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2900 100 0 0 {name=xdi VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 100 0 0 {name=l16 lab=fb}
C {devices/lab_pin.sym} 2940 100 0 0 {name=l17 lab=din}
T {DN input inverter: the latch acts on the input's rising edge; one inv_1 load on the input, as the other side} 2820 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 300 360 0 0 {name=xda VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 340 0 0 {name=l18 lab=din}
C {devices/lab_pin.sym} 240 380 0 0 {name=l19 lab=dnbn}
C {devices/lab_pin.sym} 360 360 0 0 {name=l20 lab=da}
T {DN input gate: low while the input is low and DN is off} 220 405 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 820 360 0 0 {name=xdb VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 340 0 0 {name=l21 lab=da}
C {devices/lab_pin.sym} 760 380 0 0 {name=l22 lab=dc}
C {devices/lab_pin.sym} 880 360 0 0 {name=l23 lab=db}
T {DN arm latch (with xdc): set while the input is low, cleared by reset} 740 405 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1340 360 0 0 {name=xdc VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 340 0 0 {name=l24 lab=db}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l25 lab=rstd}
C {devices/lab_pin.sym} 1400 360 0 0 {name=l26 lab=dc}
T {DN arm latch, reset side} 1260 405 0 0 0.15 0.15 {}
C {sky130_stdcells/nand3_2.sym} 1860 360 0 0 {name=xdq VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 320 0 0 {name=l27 lab=da}
C {devices/lab_pin.sym} 1800 360 0 0 {name=l28 lab=db}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l29 lab=rstd}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l30 lab=dnbn}
T {DN active low, nand3_2, as UP} 1780 405 0 0 0.15 0.15 {}
C {sky130_stdcells/nand4_1.sym} 2380 360 0 0 {name=xr4 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2320 300 0 0 {name=l31 lab=ua}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l32 lab=ub}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l33 lab=da}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l34 lab=db}
C {devices/lab_pin.sym} 2440 360 0 0 {name=l35 lab=rst}
T {reset: low once both sides are on (both a and b high); nand4_1} 2300 405 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2900 360 0 0 {name=xrd0 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 360 0 0 {name=l36 lab=rst}
C {devices/lab_pin.sym} 2940 360 0 0 {name=l37 lab=rs1}
T {reset delay, one of two inv_1: overlap 143 ps at ff_cold, 184 at tt, 247 at ss_cold and ss_hot (plan 120 to 250). Four inv_1 gave 290 at ss_cold with the stronger output stages} 2820 405 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1340 620 0 0 {name=xrd3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1300 620 0 0 {name=l42 lab=rs1}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l43 lab=rstd}
T {reset delay, one of two inv_1: overlap 143 ps at ff_cold, 184 at tt, 247 at ss_cold and ss_hot (plan 120 to 250). Four inv_1 gave 290 at ss_cold with the stronger output stages} 1260 665 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 1860 620 0 0 {name=xuo1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 620 0 0 {name=l44 lab=upbn}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l45 lab=un1}
T {UP common node, inv_2: drives both branches} 1780 665 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2380 620 0 0 {name=xuo2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 620 0 0 {name=l46 lab=un1}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l47 lab=un2}
T {UP true branch, inv_2} 2300 665 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 2900 620 0 0 {name=xuo3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 620 0 0 {name=l48 lab=un2}
C {devices/lab_pin.sym} 2940 620 0 0 {name=l49 lab=up}
T {UP true output, inv_4 into the pump gate and perr} 2820 665 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1340 880 0 0 {name=xuo4 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1300 880 0 0 {name=l58 lab=un1}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l59 lab=upb}
T {UP complement, inv_1 from the common node into the pump's nor2_4: one stage fewer than the true side, and weak, so its edges fall within about 20 ps of the true ones. A pass gate in place of the missing stage had matched the edges under a 10 fF load, but its node was still settling when a 230 ps pulse ended, so the late pulse lost up to 20 ps at ss_cold and the charge per cycle rose 2 to 3 times faster than Icp near lock. As inv_2 it led by 20 to 50 ps, and the ss_cold settling run ended 35 ps off} 1260 925 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 1860 880 0 0 {name=xdo1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 880 0 0 {name=l60 lab=dnbn}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l61 lab=dn1}
T {DN common node, inv_2: drives both branches} 1780 925 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2380 880 0 0 {name=xdo2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 880 0 0 {name=l62 lab=dn1}
C {devices/lab_pin.sym} 2420 880 0 0 {name=l63 lab=dn2}
T {DN true branch, inv_2} 2300 925 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 2900 880 0 0 {name=xdo3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 880 0 0 {name=l64 lab=dn2}
C {devices/lab_pin.sym} 2940 880 0 0 {name=l65 lab=dn}
T {DN true output, inv_4 into the pump gate and perr} 2820 925 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1340 1140 0 0 {name=xdo4 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1300 1140 0 0 {name=l74 lab=dn1}
C {devices/lab_pin.sym} 1380 1140 0 0 {name=l75 lab=dnb}
T {DN complement, inv_1 from the common node, as UP} 1260 1185 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1860 1140 0 0 {name=xue VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 1120 0 0 {name=l76 lab=up}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l77 lab=dnb}
C {devices/lab_pin.sym} 1920 1140 0 0 {name=l78 lab=eu}
T {UP without the other: a pulse as long as the phase error alone (the reset overlap cancels), so the threshold needs no copy of the reset path} 1780 1185 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2380 1140 0 0 {name=xum0 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 1140 0 0 {name=l79 lab=eu}
C {devices/lab_pin.sym} 2420 1140 0 0 {name=l80 lab=eu0}
T {UP error delay, part 1 of the flag's threshold (dlygate4sd3_1, fastest at ss_cold; alone, or with dlygate4sd2_1, it flagged 0.3 ns at ss_cold)} 2300 1185 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2900 1140 0 0 {name=xum1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 1140 0 0 {name=l81 lab=eu0}
C {devices/lab_pin.sym} 2940 1140 0 0 {name=l82 lab=eu1}
T {UP error delay, part 2: inv_1 into a MIM, fastest at ff_cold, so the sum spreads less over corners than either part} 2820 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CUM model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l83 lab=eu1}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l84 lab=vss}
T {UP delay load, cap_mim_m3_1 4 x 4 um: threshold quiet at 0.3 ns and caught at 0.8 ns at all five corners (3 x 3 um also passed; 4 x 4 keeps more quiet margin)} 220 1445 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 820 1400 0 0 {name=xum2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 1400 0 0 {name=l85 lab=eu1}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l86 lab=eud}
T {UP error delay, restores polarity} 740 1445 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1340 1400 0 0 {name=xuf VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l87 lab=eu}
C {devices/lab_pin.sym} 1280 1420 0 0 {name=l88 lab=eud}
C {devices/lab_pin.sym} 1400 1400 0 0 {name=l89 lab=fu}
T {UP error past the threshold: the pulse outlasts its delayed copy} 1260 1445 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1860 1400 0 0 {name=xde VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 1380 0 0 {name=l90 lab=dn}
C {devices/lab_pin.sym} 1800 1420 0 0 {name=l91 lab=upb}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=l92 lab=ed}
T {DN without the other: a pulse as long as the phase error alone (the reset overlap cancels), so the threshold needs no copy of the reset path} 1780 1445 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2380 1400 0 0 {name=xdm0 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 1400 0 0 {name=l93 lab=ed}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l94 lab=ed0}
T {DN error delay, part 1 of the flag's threshold (dlygate4sd3_1, fastest at ss_cold; alone, or with dlygate4sd2_1, it flagged 0.3 ns at ss_cold)} 2300 1445 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2900 1400 0 0 {name=xdm1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 1400 0 0 {name=l95 lab=ed0}
C {devices/lab_pin.sym} 2940 1400 0 0 {name=l96 lab=ed1}
T {DN error delay, part 2: inv_1 into a MIM, fastest at ff_cold, so the sum spreads less over corners than either part} 2820 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1660 0 0 {name=CDM model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l97 lab=ed1}
C {devices/lab_pin.sym} 300 1690 0 0 {name=l98 lab=vss}
T {DN delay load, cap_mim_m3_1 4 x 4 um: threshold quiet at 0.3 ns and caught at 0.8 ns at all five corners (3 x 3 um also passed; 4 x 4 keeps more quiet margin)} 220 1705 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 820 1660 0 0 {name=xdm2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 1660 0 0 {name=l99 lab=ed1}
C {devices/lab_pin.sym} 860 1660 0 0 {name=l100 lab=edd}
T {DN error delay, restores polarity} 740 1705 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1340 1660 0 0 {name=xdf VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 1640 0 0 {name=l101 lab=ed}
C {devices/lab_pin.sym} 1280 1680 0 0 {name=l102 lab=edd}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l103 lab=fd}
T {DN error past the threshold: the pulse outlasts its delayed copy} 1260 1705 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_1.sym} 1860 1660 0 0 {name=xeo VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 1640 0 0 {name=l104 lab=fu}
C {devices/lab_pin.sym} 1800 1680 0 0 {name=l105 lab=fd}
C {devices/lab_pin.sym} 1920 1660 0 0 {name=l106 lab=err}
T {either direction} 1780 1705 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 2380 1660 0 0 {name=xst VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2290 1640 0 0 {name=l107 lab=err}
C {devices/lab_pin.sym} 2290 1660 0 0 {name=l108 lab=vdd18}
C {devices/lab_pin.sym} 2290 1680 0 0 {name=l109 lab=clrb}
C {devices/lab_pin.sym} 2470 1640 0 0 {name=l110 lab=stk}
T {sticky flag: set by the error's rising edge, cleared just after each ref falling edge} 2300 1705 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2900 1660 0 0 {name=xrb VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 1660 0 0 {name=l111 lab=ref}
C {devices/lab_pin.sym} 2940 1660 0 0 {name=l112 lab=refb}
T {ref falling edge as a rising clock for the sampling flops} 2820 1705 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 1920 0 0 {name=xrcd VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 1920 0 0 {name=l113 lab=ref}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l114 lab=refd}
T {clear pulse width (dlygate4sd3_1, about 0.4 ns): ref held past its fall; a buf_1 gave a runt that never cleared the flag} 220 1965 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 820 1920 0 0 {name=xcl VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1900 0 0 {name=l115 lab=refb}
C {devices/lab_pin.sym} 760 1940 0 0 {name=l116 lab=refd}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l117 lab=clrb}
T {low pulse just after ref falls: clears the sticky flag after F1 has sampled it} 740 1965 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1340 1920 0 0 {name=xfbl1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1300 1920 0 0 {name=l118 lab=fb}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l119 lab=fbx1}
T {dummy load on fb: the same input load as ref's xrb, so ref and fb edges arrive equally late} 1260 1965 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1860 1920 0 0 {name=xfbl2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 1920 0 0 {name=l120 lab=fb}
C {devices/lab_pin.sym} 1900 1920 0 0 {name=l121 lab=fbx2}
T {dummy load on fb, as ref's xrcd} 1780 1965 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 2380 1920 0 0 {name=xf1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2290 1900 0 0 {name=l122 lab=refb}
C {devices/lab_pin.sym} 2290 1920 0 0 {name=l123 lab=stk}
C {devices/lab_pin.sym} 2290 1940 0 0 {name=l124 lab=vdd18}
C {devices/lab_pin.sym} 2470 1900 0 0 {name=l125 lab=p1}
T {F1: samples the sticky flag at each ref falling edge} 2300 1965 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 2900 1920 0 0 {name=xf2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2810 1900 0 0 {name=l126 lab=refb}
C {devices/lab_pin.sym} 2810 1920 0 0 {name=l127 lab=p1}
C {devices/lab_pin.sym} 2810 1940 0 0 {name=l128 lab=vdd18}
C {devices/lab_pin.sym} 2990 1900 0 0 {name=l129 lab=p2}
T {F2: F1 one reference cycle later} 2820 1965 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_1.sym} 300 2180 0 0 {name=xpo VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 2160 0 0 {name=l130 lab=p1}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l131 lab=p2}
C {devices/lab_pin.sym} 360 2180 0 0 {name=l132 lab=perr}
T {perr = F1 or F2: high two whole reference cycles after any error} 220 2225 0 0 0.15 0.15 {}
