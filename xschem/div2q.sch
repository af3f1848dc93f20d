v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2q: quadrature CML divide-by-two; master (I) and slave (Q) latches in a ring, clock AC-coupled from the tank} 0 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -180 0 0 {name=p1 lab=ck_p}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=ck_n}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=i_p}
C {devices/opin.sym} -300 -120 0 0 {name=p4 lab=i_n}
C {devices/opin.sym} -300 -100 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} -300 -80 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -300 -40 0 0 {name=p8 lab=vdd18}
C {devices/iopin.sym} -300 -20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RLmp
W=5.73
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l1 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l2 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RLmp: ~340 Ohm (5.73 um wide): 1500 uA x R gives the ~0.42 V swing below vdd18 with the sine clock; wide poly keeps its own C small} 20 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RLmn
W=5.73
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l4 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l5 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l6 sig_type=std_logic lab=vss}
T {RLmn: ~340 Ohm (5.73 um wide): 1500 uA x R gives the ~0.42 V swing below vdd18 with the sine clock; wide poly keeps its own C small} 420 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MDmp
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=st_m}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {MDmp: lvt W 12: tracking pair; lvt keeps its source (~0.8 V) high above the tail so the clock pair stays out of triode} 40 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MDmn
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 420 -130 0 0 {name=l11 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l12 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l13 sig_type=std_logic lab=st_m}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {MDmn: lvt W 12: tracking pair; lvt keeps its source (~0.8 V) high above the tail so the clock pair stays out of triode} 440 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MXmp
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 20 20 0 0 {name=l15 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} -20 50 0 0 {name=l16 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 20 80 0 0 {name=l17 sig_type=std_logic lab=sh_m}
C {devices/lab_pin.sym} 20 50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {MXmp: lvt W 12: cross pair, gm R ~2 to hold; a narrower pair (8 um) lost the state at 4.9 GHz} 40 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MXmn
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 420 20 0 0 {name=l19 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 380 50 0 0 {name=l20 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 420 80 0 0 {name=l21 sig_type=std_logic lab=sh_m}
C {devices/lab_pin.sym} 420 50 0 0 {name=l22 sig_type=std_logic lab=vss}
T {MXmn: lvt W 12: cross pair, gm R ~2 to hold; a narrower pair (8 um) lost the state at 4.9 GHz} 440 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MCmt
L=0.15
W=10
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=st_m}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=ckp_g}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=tail_m}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {MCmt: lvt W 10: clock pair; gate C ~28 fF a clock net, in series with the coupling cap about 20 fF on the tank pin; lvt lets vbck sit at 0.73 vdd18} 40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MCmh
L=0.15
W=10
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l27 sig_type=std_logic lab=sh_m}
C {devices/lab_pin.sym} 380 200 0 0 {name=l28 sig_type=std_logic lab=ckn_g}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=tail_m}
C {devices/lab_pin.sym} 420 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {MCmh: lvt W 10: clock pair; gate C ~28 fF a clock net, in series with the coupling cap about 20 fF on the tank pin; lvt lets vbck sit at 0.73 vdd18} 440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MTm
L=0.5
W=2
nf=1
mult=30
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
T {MTm: 2/0.5 x 30: the bias diode's unit (2/0.5 at 50 uA), 1500 uA per latch} 240 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=RLsp
W=5.73
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l35 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l36 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {RLsp: ~340 Ohm (5.73 um wide): 1500 uA x R gives the ~0.42 V swing below vdd18 with the sine clock; wide poly keeps its own C small} 1020 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -250 0 0 {name=RLsn
W=5.73
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l38 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l39 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {RLsn: ~340 Ohm (5.73 um wide): 1500 uA x R gives the ~0.42 V swing below vdd18 with the sine clock; wide poly keeps its own C small} 1420 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MDsp
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l41 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l43 sig_type=std_logic lab=st_s}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {MDsp: lvt W 12: tracking pair; lvt keeps its source (~0.8 V) high above the tail so the clock pair stays out of triode} 1040 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=MDsn
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l45 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l47 sig_type=std_logic lab=st_s}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {MDsn: lvt W 12: tracking pair; lvt keeps its source (~0.8 V) high above the tail so the clock pair stays out of triode} 1440 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=MXsp
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 1020 20 0 0 {name=l49 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 980 50 0 0 {name=l50 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l51 sig_type=std_logic lab=sh_s}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l52 sig_type=std_logic lab=vss}
T {MXsp: lvt W 12: cross pair, gm R ~2 to hold; a narrower pair (8 um) lost the state at 4.9 GHz} 1040 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 50 0 0 {name=MXsn
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 1420 20 0 0 {name=l53 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l54 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l55 sig_type=std_logic lab=sh_s}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l56 sig_type=std_logic lab=vss}
T {MXsn: lvt W 12: cross pair, gm R ~2 to hold; a narrower pair (8 um) lost the state at 4.9 GHz} 1440 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MCst
L=0.15
W=10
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
C {devices/lab_pin.sym} 1020 170 0 0 {name=l57 sig_type=std_logic lab=st_s}
C {devices/lab_pin.sym} 980 200 0 0 {name=l58 sig_type=std_logic lab=ckn_g}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l59 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {MCst: lvt W 10: clock pair; gate C ~28 fF a clock net, in series with the coupling cap about 20 fF on the tank pin; lvt lets vbck sit at 0.73 vdd18} 1040 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MCsh
L=0.15
W=10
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
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 sig_type=std_logic lab=sh_s}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=ckp_g}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {MCsh: lvt W 10: clock pair; gate C ~28 fF a clock net, in series with the coupling cap about 20 fF on the tank pin; lvt lets vbck sit at 0.73 vdd18} 1440 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MTs
L=0.5
W=2
nf=1
mult=30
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
T {MTs: 2/0.5 x 30: the bias diode's unit (2/0.5 at 50 uA), 1500 uA per latch} 1240 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CCp model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -280 0 0 {name=l69 sig_type=std_logic lab=ck_p}
C {devices/lab_pin.sym} 2200 -220 0 0 {name=l70 sig_type=std_logic lab=ckp_g}
T {CCp: 6x6 um, ~74 fF: couples ~0.7 of the tank swing onto the clock gates; in series with them the pin load stays under 25 fF} 2220 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -50 0 0 {name=CCn model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -80 0 0 {name=l71 sig_type=std_logic lab=ck_n}
C {devices/lab_pin.sym} 2200 -20 0 0 {name=l72 sig_type=std_logic lab=ckn_g}
T {CCn: 6x6 um, ~74 fF: couples ~0.7 of the tank swing onto the clock gates; in series with them the pin load stays under 25 fF} 2220 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 150 0 0 {name=RBp
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 120 0 0 {name=l73 sig_type=std_logic lab=ckp_g}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l74 sig_type=std_logic lab=vbck}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l75 sig_type=std_logic lab=vss}
T {RBp: 20 um of 0.35 um poly, ~20 kOhm: biases the clock gate; with the coupling cap a high pass far below 4 GHz} 2220 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 350 0 0 {name=RBn
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 320 0 0 {name=l76 sig_type=std_logic lab=ckn_g}
C {devices/lab_pin.sym} 2200 380 0 0 {name=l77 sig_type=std_logic lab=vbck}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l78 sig_type=std_logic lab=vss}
T {RBn: 20 um of 0.35 um poly, ~20 kOhm: biases the clock gate; with the coupling cap a high pass far below 4 GHz} 2220 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -250 0 0 {name=RD1
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -280 0 0 {name=l79 sig_type=std_logic lab=vdd18}
C {devices/lab_pin.sym} 2600 -220 0 0 {name=l80 sig_type=std_logic lab=vbck}
C {devices/lab_pin.sym} 2580 -250 0 0 {name=l81 sig_type=std_logic lab=vss}
T {RD1: 11 um: top of the clock-bias divider (~0.73 x vdd18 at vbck, tail node ~0.35 V below the clock pair's V_GS); ~45 uA} 2620 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -50 0 0 {name=RD2
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -80 0 0 {name=l82 sig_type=std_logic lab=vbck}
C {devices/lab_pin.sym} 2600 -20 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l84 sig_type=std_logic lab=vss}
T {RD2: 30 um: bottom of the same divider, same poly so the ratio holds over res corners} 2620 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 150 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 120 0 0 {name=l85 sig_type=std_logic lab=vbck}
C {devices/lab_pin.sym} 2600 180 0 0 {name=l86 sig_type=std_logic lab=vss}
T {CB: 20x20 um: holds vbck quiet against the clock's common-mode kick through the bias resistors} 2620 100 0 0 0.15 0.15 {}
