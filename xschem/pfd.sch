v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state PFD of two dfrtp flops, NAND reset through a delay cell; perr flags UP or DN pulses past ~0.4 ns of phase error and holds two reference cycles} 0 -400 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=fb}
C {devices/opin.sym} 0 -240 0 0 {name=p3 lab=up}
C {devices/opin.sym} 0 -210 0 0 {name=p4 lab=upb}
C {devices/opin.sym} 0 -180 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 0 -150 0 0 {name=p6 lab=dnb}
C {devices/opin.sym} 0 -120 0 0 {name=p7 lab=perr}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=vdd18}
C {devices/iopin.sym} 0 -60 0 0 {name=p9 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 300 100 0 0 {name=xfu VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 80 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 210 100 0 0 {name=l2 lab=vdd18}
C {devices/lab_pin.sym} 210 120 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 390 80 0 0 {name=l4 lab=qu}
T {UP flop: kit dfrtp, D high, clocked by ref} 220 145 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 820 100 0 0 {name=xfd VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 730 80 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 730 100 0 0 {name=l6 lab=vdd18}
C {devices/lab_pin.sym} 730 120 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 910 80 0 0 {name=l8 lab=qd}
T {DN flop: identical to the UP flop, clocked by fb} 740 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1340 100 0 0 {name=xrn VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 80 0 0 {name=l9 lab=qu}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l10 lab=qd}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l11 lab=rsn}
T {reset: both flops high -> low; size 1, light load on qu/qd} 1260 145 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_1.sym} 1860 100 0 0 {name=xrd VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 100 0 0 {name=l12 lab=rsn}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l13 lab=rstb}
T {reset delay (buf_1, the smallest kit buffer): holds RESET_B long enough that both flops reset fully (no dead zone); overlap = nand + buf_1 + reset-to-Q} 1780 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2380 100 0 0 {name=xu1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 100 0 0 {name=l14 lab=qu}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l15 lab=qun}
T {UP path stage 1: small, so qu is lightly loaded} 2300 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 2900 100 0 0 {name=xu2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 100 0 0 {name=l16 lab=qun}
C {devices/lab_pin.sym} 2940 100 0 0 {name=l17 lab=up}
T {UP path stage 2: twice the drive of the UPB stage so two stages cross with one} 2820 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 300 360 0 0 {name=xu3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 360 0 0 {name=l18 lab=qu}
C {devices/lab_pin.sym} 340 360 0 0 {name=l19 lab=upb}
T {UPB: one inv_1 into the same load; its slower edge lands near UP's two-stage edge} 220 405 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 820 360 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 360 0 0 {name=l20 lab=qd}
C {devices/lab_pin.sym} 860 360 0 0 {name=l21 lab=qdn}
T {DN path stage 1, as UP} 740 405 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 1340 360 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1300 360 0 0 {name=l22 lab=qdn}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l23 lab=dn}
T {DN path stage 2, as UP} 1260 405 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1860 360 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1820 360 0 0 {name=l24 lab=qd}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l25 lab=dnb}
T {DNB, as UPB} 1780 405 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2380 360 0 0 {name=xpu0 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2340 360 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l27 lab=upd0}
T {UP copy delay 0 (dlygate4sd3_1): dlygate4sd3 + dlygate4sd1 ~ reset overlap + 0.4 ns, so the AND fires past ~0.4 ns of phase error} 2300 405 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2900 360 0 0 {name=xpd0 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 360 0 0 {name=l28 lab=dn}
C {devices/lab_pin.sym} 2940 360 0 0 {name=l29 lab=dnd0}
T {DN copy delay 0 (dlygate4sd3_1): same chain as UP} 2820 405 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 300 620 0 0 {name=xpu1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 620 0 0 {name=l30 lab=upd0}
C {devices/lab_pin.sym} 340 620 0 0 {name=l31 lab=upd}
T {UP copy delay 1 (dlygate4sd1_1): dlygate4sd3 + dlygate4sd1 ~ reset overlap + 0.4 ns, so the AND fires past ~0.4 ns of phase error} 220 665 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 820 620 0 0 {name=xpd1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 620 0 0 {name=l32 lab=dnd0}
C {devices/lab_pin.sym} 860 620 0 0 {name=l33 lab=dnd}
T {DN copy delay 1 (dlygate4sd1_1): same chain as UP} 740 665 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1340 620 0 0 {name=xau VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 600 0 0 {name=l34 lab=up}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l35 lab=upd}
C {devices/lab_pin.sym} 1400 620 0 0 {name=l36 lab=eu}
T {UP error: UP high past its delayed copy} 1260 665 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 1860 620 0 0 {name=xad VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 600 0 0 {name=l37 lab=dn}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l38 lab=dnd}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l39 lab=ed}
T {DN error, as UP} 1780 665 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_1.sym} 2380 620 0 0 {name=xeo VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2320 600 0 0 {name=l40 lab=eu}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l41 lab=ed}
C {devices/lab_pin.sym} 2440 620 0 0 {name=l42 lab=err}
T {either direction} 2300 665 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 2900 620 0 0 {name=xst VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2810 600 0 0 {name=l43 lab=err}
C {devices/lab_pin.sym} 2810 620 0 0 {name=l44 lab=vdd18}
C {devices/lab_pin.sym} 2810 640 0 0 {name=l45 lab=clrb}
C {devices/lab_pin.sym} 2990 600 0 0 {name=l46 lab=stk}
T {sticky flag: set by the error's rising edge, cleared just after each ref falling edge} 2820 665 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 300 880 0 0 {name=xri VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 880 0 0 {name=l47 lab=ref}
C {devices/lab_pin.sym} 340 880 0 0 {name=l48 lab=refb}
T {ref falling edge as a rising clock for the sampling flops} 220 925 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 820 880 0 0 {name=xrc VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 880 0 0 {name=l49 lab=ref}
C {devices/lab_pin.sym} 860 880 0 0 {name=l50 lab=refd}
T {clear pulse width (dlygate4sd3_1, ~0.4 ns): ref held past its fall; a buf_1 gave a runt that never cleared the flag} 740 925 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1340 880 0 0 {name=xcl VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 860 0 0 {name=l51 lab=refb}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l52 lab=refd}
C {devices/lab_pin.sym} 1400 880 0 0 {name=l53 lab=clrb}
T {low pulse just after ref falls: clears the sticky flag after F1 has sampled it} 1260 925 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1860 880 0 0 {name=xf1 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1770 860 0 0 {name=l54 lab=refb}
C {devices/lab_pin.sym} 1770 880 0 0 {name=l55 lab=stk}
C {devices/lab_pin.sym} 1770 900 0 0 {name=l56 lab=vdd18}
C {devices/lab_pin.sym} 1950 860 0 0 {name=l57 lab=p1}
T {F1: samples the sticky flag at each ref falling edge} 1780 925 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 2380 880 0 0 {name=xf2 VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2290 860 0 0 {name=l58 lab=refb}
C {devices/lab_pin.sym} 2290 880 0 0 {name=l59 lab=p1}
C {devices/lab_pin.sym} 2290 900 0 0 {name=l60 lab=vdd18}
C {devices/lab_pin.sym} 2470 860 0 0 {name=l61 lab=p2}
T {F2: F1 one reference cycle later} 2300 925 0 0 0.15 0.15 {}
C {sky130_stdcells/or2_1.sym} 2900 880 0 0 {name=xpo VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2840 860 0 0 {name=l62 lab=p1}
C {devices/lab_pin.sym} 2840 900 0 0 {name=l63 lab=p2}
C {devices/lab_pin.sym} 2960 880 0 0 {name=l64 lab=perr}
T {perr = F1 or F2: high two whole reference cycles after any error} 2820 925 0 0 0.15 0.15 {}
