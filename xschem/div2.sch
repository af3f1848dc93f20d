v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML divide-by-two, clocked from div2q I through MIM couplers onto a bias at 0.65 vdd18, output to fbbuf} 0 -400 0 0 0.3 0.3 {}
T {The clock is AC coupled: DC-coupled at vdd18 - 0.22 V, the clock pair went into triode at ff_hot (low Vt, the lvt data pair's small V_GS) and the divider stalled.} 0 -370 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -180 0 0 {name=p1 lab=ck_p}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=ck_n}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=o_p}
C {devices/opin.sym} -300 -120 0 0 {name=p4 lab=o_n}
C {devices/ipin.sym} -300 -100 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -300 -80 0 0 {name=p6 lab=vdd18}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RLmp
W=1.41
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l1 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l2 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RLmp: ~1.2 kOhm (L 4): the hold pair's gm R stays over 1 at ff_hot (hot, low res); at 880 Ohm div2 rested balanced there; ~0.5 V swing} 20 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RLmn
W=1.41
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l4 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l5 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l6 sig_type=std_logic lab=vss}
T {RLmn: ~1.2 kOhm (L 4): the hold pair's gm R stays over 1 at ff_hot (hot, low res); at 880 Ohm div2 rested balanced there; ~0.5 V swing} 420 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MDmp
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=st_m}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {MDmp: lvt W 6: tracking pair; its small V_GS keeps its source high, so the clock pair keeps V_DS} 40 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MDmn
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l11 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l12 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l13 sig_type=std_logic lab=st_m}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {MDmn: lvt W 6: tracking pair; its small V_GS keeps its source high, so the clock pair keeps V_DS} 440 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MXmp
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 0 0 {name=l15 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} -20 50 0 0 {name=l16 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 20 80 0 0 {name=l17 sig_type=std_logic lab=sh_m}
C {devices/lab_pin.sym} 20 50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {MXmp: lvt W 8: cross pair, gm R > 1 to hold at ss_hot} 40 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MXmn
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 20 0 0 {name=l19 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 380 50 0 0 {name=l20 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 420 80 0 0 {name=l21 sig_type=std_logic lab=sh_m}
C {devices/lab_pin.sym} 420 50 0 0 {name=l22 sig_type=std_logic lab=vss}
T {MXmn: lvt W 8: cross pair, gm R > 1 to hold at ss_hot} 440 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCmt
L=0.15
W=8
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=st_m}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=ckb_p}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=tail_m}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {MCmt: W 8 standard Vt clock pair, gate at 0.6 vdd18 through the couplers: saturated from ss_cold to ff_hot; W 8 steers the tail on div2q's 0.27 V swing at ff_hot} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MCmh
L=0.15
W=8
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=sh_m}
C {devices/lab_pin.sym} 380 200 0 0 {name=l28 sig_type=std_logic lab=ckb_n}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=tail_m}
C {devices/lab_pin.sym} 420 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {MCmh: W 8 standard Vt clock pair, as MCmt} 440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MTm
L=0.5
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 320 0 0 {name=l31 sig_type=std_logic lab=tail_m}
C {devices/lab_pin.sym} 180 350 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 380 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 350 0 0 {name=l34 sig_type=std_logic lab=vss}
T {MTm: 2/0.5 x 10: bias-diode unit, 500 uA per latch (~0.85 mW each)} 240 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=RLsp
W=1.41
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l35 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l36 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {RLsp: ~1.2 kOhm (L 4): the hold pair's gm R stays over 1 at ff_hot (hot, low res); at 880 Ohm div2 rested balanced there; ~0.5 V swing} 1020 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -250 0 0 {name=RLsn
W=1.41
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l38 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l39 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {RLsn: ~1.2 kOhm (L 4): the hold pair's gm R stays over 1 at ff_hot (hot, low res); at 880 Ohm div2 rested balanced there; ~0.5 V swing} 1420 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MDsp
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l41 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l43 sig_type=std_logic lab=st_s}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {MDsp: lvt W 6: tracking pair; its small V_GS keeps its source high, so the clock pair keeps V_DS} 1040 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=MDsn
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l45 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l47 sig_type=std_logic lab=st_s}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {MDsn: lvt W 6: tracking pair; its small V_GS keeps its source high, so the clock pair keeps V_DS} 1440 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=MXsp
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l49 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 980 50 0 0 {name=l50 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l51 sig_type=std_logic lab=sh_s}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l52 sig_type=std_logic lab=vss}
T {MXsp: lvt W 8: cross pair, gm R > 1 to hold at ss_hot} 1040 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 50 0 0 {name=MXsn
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l53 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l54 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l55 sig_type=std_logic lab=sh_s}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l56 sig_type=std_logic lab=vss}
T {MXsn: lvt W 8: cross pair, gm R > 1 to hold at ss_hot} 1440 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MCst
L=0.15
W=8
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
C {devices/lab_pin.sym} 1020 170 0 0 {name=l57 sig_type=std_logic lab=st_s}
C {devices/lab_pin.sym} 980 200 0 0 {name=l58 sig_type=std_logic lab=ckb_n}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l59 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {MCst: W 8 standard Vt clock pair, as MCmt} 1040 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MCsh
L=0.15
W=8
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
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 sig_type=std_logic lab=sh_s}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=ckb_p}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MCsh: W 8 standard Vt clock pair, as MCmt} 1440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MTs
L=0.5
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l65 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l68 sig_type=std_logic lab=vss}
T {MTs: 2/0.5 x 10: bias-diode unit, 500 uA per latch (~0.85 mW each)} 1240 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -250 0 0 {name=CKp model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -280 0 0 {name=l69 sig_type=std_logic lab=ckb_p}
C {devices/lab_pin.sym} 2000 -220 0 0 {name=l70 sig_type=std_logic lab=ck_p}
T {CKp: MIM coupler ~200 fF, about 8x the clock pair's two gates: ~90 % of the swing reaches them} 2020 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -250 0 0 {name=CKn model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -280 0 0 {name=l71 sig_type=std_logic lab=ckb_n}
C {devices/lab_pin.sym} 2400 -220 0 0 {name=l72 sig_type=std_logic lab=ck_n}
T {CKn: as CKp} 2420 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -50 0 0 {name=RBp
L=40.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l73 sig_type=std_logic lab=ckb_p}
C {devices/lab_pin.sym} 2000 -20 0 0 {name=l74 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l75 sig_type=std_logic lab=vss}
T {RBp: ~40 kOhm gate bias: with CKp a high pass near 20 MHz, far below the 2.1 GHz clock} 2020 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -50 0 0 {name=RBn
L=40.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -80 0 0 {name=l76 sig_type=std_logic lab=ckb_n}
C {devices/lab_pin.sym} 2400 -20 0 0 {name=l77 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l78 sig_type=std_logic lab=vss}
T {RBn: as RBp} 2420 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 150 0 0 {name=RVt
L=14.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 120 0 0 {name=l79 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 2000 180 0 0 {name=l80 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l81 sig_type=std_logic lab=vss}
T {RVt: divider top, ~14 kOhm: vck = 0.65 vdd18, ~45 uA; the tail mirror keeps 0.21 V at ss_cold (0.16 at 0.6 vdd18), and the clock pair V_DS > V_GS - Vt at ff_hot} 2020 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 150 0 0 {name=RVb
L=26.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 120 0 0 {name=l82 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 2400 180 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l84 sig_type=std_logic lab=vss}
T {RVb: divider bottom, ~26 kOhm} 2420 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 350 0 0 {name=CVck model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l85 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 2000 380 0 0 {name=l86 sig_type=std_logic lab=vss}
T {CVck: ~200 fF decoupling of vck} 2020 300 0 0 0.15 0.15 {}
