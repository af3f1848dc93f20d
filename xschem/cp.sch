v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump. ICP RATIO: Icp = 7 x icp_ref (10 uA from the bias cell), set by mult=7 on MNS (DN sink) and on MPS (UP source) alone (70 uA: the reworked VCO's Kvco at lock, about 180 to 216 MHz/V at tt, is about twice the plan's 100 MHz/V, so Icp is half its 140 uA and Icp x Kvco holds); to rescale Icp with Kvco (Icp x Kvco holds) change both mult values together, nothing else. A replica branch and a rail-to-rail OTA set the PMOS gate so UP = DN at vctrl; a second OTA buffers vctrl onto the dummy node} 0 -400 0 0 0.35 0.35 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 -270 0 0 {name=p2 lab=upb}
T {upb and dnb are not connected: each switch pair is timed from up or dn alone} 60 -265 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 -210 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} 0 -180 0 0 {name=p5 lab=en}
C {devices/ipin.sym} 0 -150 0 0 {name=p6 lab=hold}
C {devices/iopin.sym} 0 -120 0 0 {name=p7 lab=vmid}
C {devices/iopin.sym} 0 -90 0 0 {name=p8 lab=icp_ref}
C {devices/iopin.sym} 0 -60 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} 0 -30 0 0 {name=p10 lab=vdd18}
C {devices/iopin.sym} 0 0 0 0 {name=p11 lab=vss}
C {sky130_stdcells/inv_1.sym} 300 100 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 100 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 340 100 0 0 {name=l2 lab=enb}
T {en inverted, for the off switches} 220 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 820 100 0 0 {name=xhb VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 100 0 0 {name=l3 lab=hold}
C {devices/lab_pin.sym} 860 100 0 0 {name=l4 lab=holdb}
T {hold inverted, for the transmission gate pfet} 740 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1340 100 0 0 {name=xrun VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1280 80 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l6 lab=hold}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l7 lab=run}
T {run = en and not hold} 1260 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_4.sym} 1860 100 0 0 {name=xgdn VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1800 80 0 0 {name=l8 lab=dn}
C {devices/lab_pin.sym} 1800 120 0 0 {name=l9 lab=run}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l13 lab=dnl}
T {DN gate, the same nand2_4 as xgpon so up and dn see equal loads} 1780 145 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_4.sym} 2380 100 0 0 {name=xgpon VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2320 80 0 0 {name=l10 lab=up}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l11 lab=run}
C {devices/lab_pin.sym} 2440 100 0 0 {name=l12 lab=gpon}
T {UP switch to vctrl, low = on. nand2_4, because a nand2_1 rose in 220 ps at ss_cold and cut the shortest UP pulse short} 2300 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 2900 100 0 0 {name=xgpoff VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2860 100 0 0 {name=l14 lab=gpon}
C {devices/lab_pin.sym} 2940 100 0 0 {name=l15 lab=gpoff}
T {UP switch to dummy: gpon inverted, not upb. From upb it opened 120 ps after gpon at ss_cold, and on the shorter pulse near zero offset the UP current stayed split for most of the pulse} 2820 145 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 300 360 0 0 {name=xgnon VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 360 0 0 {name=l16 lab=dnl}
C {devices/lab_pin.sym} 340 360 0 0 {name=l18 lab=gnon}
T {DN switch to vctrl, high = on, from dn and not dnb (from dnb it got a runt pulse on the shorter DN pulse)} 220 405 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_4.sym} 820 360 0 0 {name=xgnoff VGND=vss VNB=vss VPB=vdd18 VPWR=vdd18 prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 360 0 0 {name=l19 lab=gnon}
C {devices/lab_pin.sym} 860 360 0 0 {name=l21 lab=gnoff}
T {DN switch to dummy: gnon inverted, so both pairs change over in the same order, vctrl switch first} 740 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 360 0 0 {name=MN0
L=2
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
C {devices/lab_pin.sym} 1360 330 0 0 {name=l22 lab=icp_ref}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l23 lab=icp_ref}
C {devices/lab_pin.sym} 1360 390 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l25 lab=vss}
T {icp_ref diode, 10 uA: the unit; L = 2 for matching and low flicker, Vov about 0.12 V} 1260 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 360 0 0 {name=MNOFF
L=0.15
W=1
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
C {devices/lab_pin.sym} 1880 330 0 0 {name=l26 lab=icp_ref}
C {devices/lab_pin.sym} 1840 360 0 0 {name=l27 lab=enb}
C {devices/lab_pin.sym} 1880 390 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l29 lab=vss}
T {en = 0: vbn to vss, all nfet sinks and tails off} 1780 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 360 0 0 {name=MPOFF1
L=0.15
W=1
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
C {devices/lab_pin.sym} 2400 390 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 2360 360 0 0 {name=l31 lab=en}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l32 lab=vdd18}
C {devices/lab_pin.sym} 2400 360 0 0 {name=l33 lab=vdd18}
T {en = 0: PMOS source gate to vdd18} 2300 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 360 0 0 {name=MPOFF2
L=0.15
W=1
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
C {devices/lab_pin.sym} 2920 390 0 0 {name=l34 lab=vbpt}
C {devices/lab_pin.sym} 2880 360 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 2920 330 0 0 {name=l36 lab=vdd18}
C {devices/lab_pin.sym} 2920 360 0 0 {name=l37 lab=vdd18}
T {en = 0: PMOS tail bias to vdd18} 2820 405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=MNB1
L=2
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
C {devices/lab_pin.sym} 320 590 0 0 {name=l38 lab=vbpt}
C {devices/lab_pin.sym} 280 620 0 0 {name=l39 lab=icp_ref}
C {devices/lab_pin.sym} 320 650 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 320 620 0 0 {name=l41 lab=vss}
T {one unit (10 uA) into the PMOS tail-bias diode} 220 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 620 0 0 {name=MPB
L=1
W=16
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
C {devices/lab_pin.sym} 840 650 0 0 {name=l42 lab=vbpt}
C {devices/lab_pin.sym} 800 620 0 0 {name=l43 lab=vbpt}
C {devices/lab_pin.sym} 840 590 0 0 {name=l44 lab=vdd18}
C {devices/lab_pin.sym} 840 620 0 0 {name=l45 lab=vdd18}
T {PMOS tail-bias diode, the PMOS unit W/L 16/1 at 10 uA} 740 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 620 0 0 {name=MPS
L=1
W=16
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l46 lab=nup}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l47 lab=vbpm}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l48 lab=vdd18}
C {devices/lab_pin.sym} 1360 620 0 0 {name=l49 lab=vdd18}
T {UP source, ICP RATIO: mult = 7 PMOS units = 70 uA (the replica MPR is one unit); keep equal to MNS's mult; Vov ~0.15 V leaves headroom at vctrl 1.4 V} 1260 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 620 0 0 {name=MPSW1
L=0.15
W=8.4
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
C {devices/lab_pin.sym} 1880 650 0 0 {name=l50 lab=vctrl}
C {devices/lab_pin.sym} 1840 620 0 0 {name=l51 lab=gpon}
C {devices/lab_pin.sym} 1880 590 0 0 {name=l52 lab=nup}
C {devices/lab_pin.sym} 1880 620 0 0 {name=l53 lab=vdd18}
T {UP switch to vctrl: min L, 8.4 um: ~40 mV drop at 140 uA} 1780 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 620 0 0 {name=MPSW2
L=0.15
W=8.4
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
C {devices/lab_pin.sym} 2400 650 0 0 {name=l54 lab=vdum}
C {devices/lab_pin.sym} 2360 620 0 0 {name=l55 lab=gpoff}
C {devices/lab_pin.sym} 2400 590 0 0 {name=l56 lab=nup}
C {devices/lab_pin.sym} 2400 620 0 0 {name=l57 lab=vdd18}
T {UP switch to dummy: equal to MPSW1} 2300 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 620 0 0 {name=MNS
L=2
W=8
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 590 0 0 {name=l58 lab=ndn}
C {devices/lab_pin.sym} 2880 620 0 0 {name=l59 lab=icp_ref}
C {devices/lab_pin.sym} 2920 650 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2920 620 0 0 {name=l61 lab=vss}
T {DN sink, ICP RATIO: mult = 7 units of MN0 = 7 x icp_ref = 70 uA; keep equal to MPS's mult} 2820 665 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MNSW1
L=0.15
W=6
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
C {devices/lab_pin.sym} 320 850 0 0 {name=l62 lab=vctrl}
C {devices/lab_pin.sym} 280 880 0 0 {name=l63 lab=gnon}
C {devices/lab_pin.sym} 320 910 0 0 {name=l64 lab=ndn}
C {devices/lab_pin.sym} 320 880 0 0 {name=l65 lab=vss}
T {DN switch to vctrl: min L, 6 um: ~20 mV drop} 220 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 880 0 0 {name=MNSW2
L=0.15
W=6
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
C {devices/lab_pin.sym} 840 850 0 0 {name=l66 lab=vdum}
C {devices/lab_pin.sym} 800 880 0 0 {name=l67 lab=gnoff}
C {devices/lab_pin.sym} 840 910 0 0 {name=l68 lab=ndn}
C {devices/lab_pin.sym} 840 880 0 0 {name=l69 lab=vss}
T {DN switch to dummy: equal to MNSW1} 740 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 880 0 0 {name=MPR
L=1
W=16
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
C {devices/lab_pin.sym} 1360 910 0 0 {name=l70 lab=nrp}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l71 lab=vbp}
C {devices/lab_pin.sym} 1360 850 0 0 {name=l72 lab=vdd18}
C {devices/lab_pin.sym} 1360 880 0 0 {name=l73 lab=vdd18}
T {replica UP source: one PMOS unit (10 uA)} 1260 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 880 0 0 {name=MPRS
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 1880 910 0 0 {name=l74 lab=vrep}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l76 lab=nrp}
C {devices/lab_pin.sym} 1880 880 0 0 {name=l77 lab=vdd18}
T {replica UP switch, always on: MPSW1 / 14, same drop} 1780 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 880 0 0 {name=MNRS
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2400 850 0 0 {name=l78 lab=vrep}
C {devices/lab_pin.sym} 2360 880 0 0 {name=l79 lab=vdd18}
C {devices/lab_pin.sym} 2400 910 0 0 {name=l80 lab=nrn}
C {devices/lab_pin.sym} 2400 880 0 0 {name=l81 lab=vss}
T {replica DN switch, always on: MNSW1 / 14 (min width)} 2300 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 880 0 0 {name=MNR
L=2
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
C {devices/lab_pin.sym} 2920 850 0 0 {name=l82 lab=nrn}
C {devices/lab_pin.sym} 2880 880 0 0 {name=l83 lab=icp_ref}
C {devices/lab_pin.sym} 2920 910 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l85 lab=vss}
T {replica DN sink: one unit (10 uA)} 2820 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1140 0 0 {name=MT1N
L=2
W=1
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
C {devices/lab_pin.sym} 320 1110 0 0 {name=l86 lab=tn1}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l87 lab=icp_ref}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l89 lab=vss}
T {OTA1 nfet-pair tail from the unit mirror: 1.25 uA, low gm so the Miller loop settles} 220 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1140 0 0 {name=M1NA
L=1
W=2
nf=1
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
C {devices/lab_pin.sym} 840 1110 0 0 {name=l90 lab=dna1}
C {devices/lab_pin.sym} 800 1140 0 0 {name=l91 lab=vrep}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l92 lab=tn1}
C {devices/lab_pin.sym} 840 1140 0 0 {name=l93 lab=vss}
T {OTA1 lvt nfet input (+): works for vctrl above ~0.6 V} 740 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1140 0 0 {name=M1NB
L=1
W=2
nf=1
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
C {devices/lab_pin.sym} 1360 1110 0 0 {name=l94 lab=dnb1}
C {devices/lab_pin.sym} 1320 1140 0 0 {name=l95 lab=vctrl}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l96 lab=tn1}
C {devices/lab_pin.sym} 1360 1140 0 0 {name=l97 lab=vss}
T {OTA1 lvt nfet input (-), equal to (+)} 1260 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1140 0 0 {name=M1PDA
L=1
W=1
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
C {devices/lab_pin.sym} 1880 1170 0 0 {name=l98 lab=dna1}
C {devices/lab_pin.sym} 1840 1140 0 0 {name=l99 lab=dna1}
C {devices/lab_pin.sym} 1880 1110 0 0 {name=l100 lab=vdd18}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l101 lab=vdd18}
T {OTA1 pfet diode load of (+)} 1780 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1140 0 0 {name=M1PDB
L=1
W=1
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
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l102 lab=dnb1}
C {devices/lab_pin.sym} 2360 1140 0 0 {name=l103 lab=dnb1}
C {devices/lab_pin.sym} 2400 1110 0 0 {name=l104 lab=vdd18}
C {devices/lab_pin.sym} 2400 1140 0 0 {name=l105 lab=vdd18}
T {OTA1 pfet diode load of (-)} 2300 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1140 0 0 {name=M1PMA
L=1
W=1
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
C {devices/lab_pin.sym} 2920 1170 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 2880 1140 0 0 {name=l107 lab=dna1}
C {devices/lab_pin.sym} 2920 1110 0 0 {name=l108 lab=vdd18}
C {devices/lab_pin.sym} 2920 1140 0 0 {name=l109 lab=vdd18}
T {OTA1: (+) nfet current sourced into the output, 1:1} 2820 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M1PMB
L=1
W=1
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
C {devices/lab_pin.sym} 320 1430 0 0 {name=l110 lab=xn1}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l111 lab=dnb1}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l112 lab=vdd18}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l113 lab=vdd18}
T {OTA1: (-) nfet current, 1:1, turned round by an nfet mirror} 220 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1400 0 0 {name=M1NXD
L=1
W=0.5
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
C {devices/lab_pin.sym} 840 1370 0 0 {name=l114 lab=xn1}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l115 lab=xn1}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l117 lab=vss}
T {OTA1 turn-round diode} 740 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1400 0 0 {name=M1NXM
L=1
W=0.5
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
C {devices/lab_pin.sym} 1360 1370 0 0 {name=l118 lab=vbp}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l119 lab=xn1}
C {devices/lab_pin.sym} 1360 1430 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1360 1400 0 0 {name=l121 lab=vss}
T {OTA1: (-) nfet current sunk from the output} 1260 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1400 0 0 {name=MT1P
L=1
W=2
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
C {devices/lab_pin.sym} 1880 1430 0 0 {name=l122 lab=tp1}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l123 lab=vbpt}
C {devices/lab_pin.sym} 1880 1370 0 0 {name=l124 lab=vdd18}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l125 lab=vdd18}
T {OTA1 pfet-pair tail from the PMOS tail bias: 1.25 uA, low gm so the Miller loop settles} 1780 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 1400 0 0 {name=M1PA
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l126 lab=dpa1}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l127 lab=vrep}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l128 lab=tp1}
C {devices/lab_pin.sym} 2400 1400 0 0 {name=l129 lab=vdd18}
T {OTA1 lvt pfet input (+): works for vctrl below ~1.0 V} 2300 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 1400 0 0 {name=M1PB
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 1430 0 0 {name=l130 lab=dpb1}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l131 lab=vctrl}
C {devices/lab_pin.sym} 2920 1370 0 0 {name=l132 lab=tp1}
C {devices/lab_pin.sym} 2920 1400 0 0 {name=l133 lab=vdd18}
T {OTA1 lvt pfet input (-)} 2820 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=M1NDA
L=1
W=0.5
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
C {devices/lab_pin.sym} 320 1630 0 0 {name=l134 lab=dpa1}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l135 lab=dpa1}
C {devices/lab_pin.sym} 320 1690 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l137 lab=vss}
T {OTA1 nfet diode load of (+)} 220 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1660 0 0 {name=M1NDB
L=1
W=0.5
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
C {devices/lab_pin.sym} 840 1630 0 0 {name=l138 lab=dpb1}
C {devices/lab_pin.sym} 800 1660 0 0 {name=l139 lab=dpb1}
C {devices/lab_pin.sym} 840 1690 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 840 1660 0 0 {name=l141 lab=vss}
T {OTA1 nfet diode load of (-)} 740 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1660 0 0 {name=M1NMA
L=1
W=0.5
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
C {devices/lab_pin.sym} 1360 1630 0 0 {name=l142 lab=vbp}
C {devices/lab_pin.sym} 1320 1660 0 0 {name=l143 lab=dpa1}
C {devices/lab_pin.sym} 1360 1690 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1360 1660 0 0 {name=l145 lab=vss}
T {OTA1: (+) pfet current sunk from the output, 1:1} 1260 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1660 0 0 {name=M1NMB
L=1
W=0.5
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
C {devices/lab_pin.sym} 1880 1630 0 0 {name=l146 lab=xp1}
C {devices/lab_pin.sym} 1840 1660 0 0 {name=l147 lab=dpb1}
C {devices/lab_pin.sym} 1880 1690 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1880 1660 0 0 {name=l149 lab=vss}
T {OTA1: (-) pfet current, turned round by a pfet mirror} 1780 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1660 0 0 {name=M1PXD
L=1
W=1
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
C {devices/lab_pin.sym} 2400 1690 0 0 {name=l150 lab=xp1}
C {devices/lab_pin.sym} 2360 1660 0 0 {name=l151 lab=xp1}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l152 lab=vdd18}
C {devices/lab_pin.sym} 2400 1660 0 0 {name=l153 lab=vdd18}
T {OTA1 turn-round pfet diode} 2300 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1660 0 0 {name=M1PXM
L=1
W=1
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
C {devices/lab_pin.sym} 2920 1690 0 0 {name=l154 lab=vbp}
C {devices/lab_pin.sym} 2880 1660 0 0 {name=l155 lab=xp1}
C {devices/lab_pin.sym} 2920 1630 0 0 {name=l156 lab=vdd18}
C {devices/lab_pin.sym} 2920 1660 0 0 {name=l157 lab=vdd18}
T {OTA1: (-) pfet current sourced into the output} 2820 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1920 0 0 {name=CC1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1890 0 0 {name=l158 lab=vbp}
C {devices/lab_pin.sym} 300 1950 0 0 {name=l159 lab=rz}
T {Miller cap 3 pF vbp to replica node (through Rz): one dominant pole} 220 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 1920 0 0 {name=RZ L=5.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1890 0 0 {name=l160 lab=rz}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l161 lab=vrep}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l162 lab=vss}
T {nulling resistor 15 kOhm > 1/gm of the replica pfet: the RHP zero moves left} 740 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1920 0 0 {name=MT2N
L=2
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
C {devices/lab_pin.sym} 1360 1890 0 0 {name=l163 lab=tn2}
C {devices/lab_pin.sym} 1320 1920 0 0 {name=l164 lab=icp_ref}
C {devices/lab_pin.sym} 1360 1950 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1360 1920 0 0 {name=l166 lab=vss}
T {OTA2 nfet-pair tail, 4 units: 40 uA per pair, so the dummy node follows vctrl at the loop's MHz rates (10 uA let it lag, and the charge shared at each switching made the loop ring)} 1260 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1920 0 0 {name=M2NA
L=0.5
W=4
nf=1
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
C {devices/lab_pin.sym} 1880 1890 0 0 {name=l167 lab=dna2}
C {devices/lab_pin.sym} 1840 1920 0 0 {name=l168 lab=vctrl}
C {devices/lab_pin.sym} 1880 1950 0 0 {name=l169 lab=tn2}
C {devices/lab_pin.sym} 1880 1920 0 0 {name=l170 lab=vss}
T {OTA2 lvt nfet input (+): works for vctrl above ~0.6 V} 1780 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 1920 0 0 {name=M2NB
L=0.5
W=4
nf=1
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
C {devices/lab_pin.sym} 2400 1890 0 0 {name=l171 lab=dnb2}
C {devices/lab_pin.sym} 2360 1920 0 0 {name=l172 lab=vdum}
C {devices/lab_pin.sym} 2400 1950 0 0 {name=l173 lab=tn2}
C {devices/lab_pin.sym} 2400 1920 0 0 {name=l174 lab=vss}
T {OTA2 lvt nfet input (-), equal to (+)} 2300 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1920 0 0 {name=M2PDA
L=0.5
W=4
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
C {devices/lab_pin.sym} 2920 1950 0 0 {name=l175 lab=dna2}
C {devices/lab_pin.sym} 2880 1920 0 0 {name=l176 lab=dna2}
C {devices/lab_pin.sym} 2920 1890 0 0 {name=l177 lab=vdd18}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l178 lab=vdd18}
T {OTA2 pfet diode load of (+)} 2820 1965 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2180 0 0 {name=M2PDB
L=0.5
W=4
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
C {devices/lab_pin.sym} 320 2210 0 0 {name=l179 lab=dnb2}
C {devices/lab_pin.sym} 280 2180 0 0 {name=l180 lab=dnb2}
C {devices/lab_pin.sym} 320 2150 0 0 {name=l181 lab=vdd18}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l182 lab=vdd18}
T {OTA2 pfet diode load of (-)} 220 2225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2180 0 0 {name=M2PMA
L=0.5
W=4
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
C {devices/lab_pin.sym} 840 2210 0 0 {name=l183 lab=vdum}
C {devices/lab_pin.sym} 800 2180 0 0 {name=l184 lab=dna2}
C {devices/lab_pin.sym} 840 2150 0 0 {name=l185 lab=vdd18}
C {devices/lab_pin.sym} 840 2180 0 0 {name=l186 lab=vdd18}
T {OTA2: (+) nfet current sourced into the output, 1:1} 740 2225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2180 0 0 {name=M2PMB
L=0.5
W=4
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
C {devices/lab_pin.sym} 1360 2210 0 0 {name=l187 lab=xn2}
C {devices/lab_pin.sym} 1320 2180 0 0 {name=l188 lab=dnb2}
C {devices/lab_pin.sym} 1360 2150 0 0 {name=l189 lab=vdd18}
C {devices/lab_pin.sym} 1360 2180 0 0 {name=l190 lab=vdd18}
T {OTA2: (-) nfet current, 1:1, turned round by an nfet mirror} 1260 2225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2180 0 0 {name=M2NXD
L=0.5
W=2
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
C {devices/lab_pin.sym} 1880 2150 0 0 {name=l191 lab=xn2}
C {devices/lab_pin.sym} 1840 2180 0 0 {name=l192 lab=xn2}
C {devices/lab_pin.sym} 1880 2210 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1880 2180 0 0 {name=l194 lab=vss}
T {OTA2 turn-round diode} 1780 2225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2180 0 0 {name=M2NXM
L=0.5
W=2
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
C {devices/lab_pin.sym} 2400 2150 0 0 {name=l195 lab=vdum}
C {devices/lab_pin.sym} 2360 2180 0 0 {name=l196 lab=xn2}
C {devices/lab_pin.sym} 2400 2210 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 2400 2180 0 0 {name=l198 lab=vss}
T {OTA2: (-) nfet current sunk from the output} 2300 2225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2180 0 0 {name=MT2P
L=1
W=64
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
C {devices/lab_pin.sym} 2920 2210 0 0 {name=l199 lab=tp2}
C {devices/lab_pin.sym} 2880 2180 0 0 {name=l200 lab=vbpt}
C {devices/lab_pin.sym} 2920 2150 0 0 {name=l201 lab=vdd18}
C {devices/lab_pin.sym} 2920 2180 0 0 {name=l202 lab=vdd18}
T {OTA2 pfet-pair tail, 4 units: 40 uA per pair, as the nfet pair's} 2820 2225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2440 0 0 {name=M2PA
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l203 lab=dpa2}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l204 lab=vctrl}
C {devices/lab_pin.sym} 320 2410 0 0 {name=l205 lab=tp2}
C {devices/lab_pin.sym} 320 2440 0 0 {name=l206 lab=vdd18}
T {OTA2 lvt pfet input (+): works for vctrl below ~1.0 V} 220 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 2440 0 0 {name=M2PB
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2470 0 0 {name=l207 lab=dpb2}
C {devices/lab_pin.sym} 800 2440 0 0 {name=l208 lab=vdum}
C {devices/lab_pin.sym} 840 2410 0 0 {name=l209 lab=tp2}
C {devices/lab_pin.sym} 840 2440 0 0 {name=l210 lab=vdd18}
T {OTA2 lvt pfet input (-)} 740 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2440 0 0 {name=M2NDA
L=0.5
W=2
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
C {devices/lab_pin.sym} 1360 2410 0 0 {name=l211 lab=dpa2}
C {devices/lab_pin.sym} 1320 2440 0 0 {name=l212 lab=dpa2}
C {devices/lab_pin.sym} 1360 2470 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1360 2440 0 0 {name=l214 lab=vss}
T {OTA2 nfet diode load of (+)} 1260 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2440 0 0 {name=M2NDB
L=0.5
W=2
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
C {devices/lab_pin.sym} 1880 2410 0 0 {name=l215 lab=dpb2}
C {devices/lab_pin.sym} 1840 2440 0 0 {name=l216 lab=dpb2}
C {devices/lab_pin.sym} 1880 2470 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1880 2440 0 0 {name=l218 lab=vss}
T {OTA2 nfet diode load of (-)} 1780 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 2440 0 0 {name=M2NMA
L=0.5
W=2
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
C {devices/lab_pin.sym} 2400 2410 0 0 {name=l219 lab=vdum}
C {devices/lab_pin.sym} 2360 2440 0 0 {name=l220 lab=dpa2}
C {devices/lab_pin.sym} 2400 2470 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2400 2440 0 0 {name=l222 lab=vss}
T {OTA2: (+) pfet current sunk from the output, 1:1} 2300 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2440 0 0 {name=M2NMB
L=0.5
W=2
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
C {devices/lab_pin.sym} 2920 2410 0 0 {name=l223 lab=xp2}
C {devices/lab_pin.sym} 2880 2440 0 0 {name=l224 lab=dpb2}
C {devices/lab_pin.sym} 2920 2470 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 2920 2440 0 0 {name=l226 lab=vss}
T {OTA2: (-) pfet current, turned round by a pfet mirror} 2820 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=M2PXD
L=0.5
W=4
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
C {devices/lab_pin.sym} 320 2730 0 0 {name=l227 lab=xp2}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l228 lab=xp2}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l229 lab=vdd18}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l230 lab=vdd18}
T {OTA2 turn-round pfet diode} 220 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2700 0 0 {name=M2PXM
L=0.5
W=4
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
C {devices/lab_pin.sym} 840 2730 0 0 {name=l231 lab=vdum}
C {devices/lab_pin.sym} 800 2700 0 0 {name=l232 lab=xp2}
C {devices/lab_pin.sym} 840 2670 0 0 {name=l233 lab=vdd18}
C {devices/lab_pin.sym} 840 2700 0 0 {name=l234 lab=vdd18}
T {OTA2: (-) pfet current sourced into the output} 740 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 2700 0 0 {name=CDUM model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2670 0 0 {name=l235 lab=vdum}
C {devices/lab_pin.sym} 1340 2730 0 0 {name=l236 lab=vss}
T {8 pF on the dummy node: a 100 ps UP or DN pulse moves it under 2 mV (138 uA x 100 ps / 8 pF), so it stays near vctrl; 2 pF let the loop ring} 1260 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 2700 0 0 {name=MNH
L=0.15
W=16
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
C {devices/lab_pin.sym} 1880 2670 0 0 {name=l237 lab=vctrl}
C {devices/lab_pin.sym} 1840 2700 0 0 {name=l238 lab=hold}
C {devices/lab_pin.sym} 1880 2730 0 0 {name=l239 lab=vmid}
C {devices/lab_pin.sym} 1880 2700 0 0 {name=l240 lab=vss}
T {hold transmission gate nfet, W 16: near vmid at ss_cold the pfet is off and this nfet alone ties vctrl to vmid (W 4 left hold at 1073 ns from 1.4 V at ss_cold)} 1780 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 2700 0 0 {name=MPH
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 2730 0 0 {name=l241 lab=vctrl}
C {devices/lab_pin.sym} 2360 2700 0 0 {name=l242 lab=holdb}
C {devices/lab_pin.sym} 2400 2670 0 0 {name=l243 lab=vmid}
C {devices/lab_pin.sym} 2400 2700 0 0 {name=l244 lab=vdd18}
T {hold transmission gate pfet: covers vctrl near the top rail} 2300 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1860 2960 0 0 {name=RF L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 2930 0 0 {name=l245 lab=vbp}
C {devices/lab_pin.sym} 1860 2990 0 0 {name=l246 lab=vbpm}
C {devices/lab_pin.sym} 1840 2960 0 0 {name=l247 lab=vss}
T {RF, UP source gate filter (about 0.3 MOhm, res_xhigh_po 0.35 x 50 um) with CF and MPS's own 1.9 pF: tau about 1.4 us, so the main UP source sees the replica loop's DC (UP = DN at the lock point's vctrl) but not its transients: the replica branch's current that moves vrep and the Miller cap along with vctrl, copied x14 into Icp, raised the UP current while vctrl rose and made the loop settle 1.8x faster with twice the undershoot (LR-6); with this filter the settling run follows the linear loop} 1780 3005 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 2960 0 0 {name=CF model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 2930 0 0 {name=l248 lab=vdd18}
C {devices/lab_pin.sym} 2380 2990 0 0 {name=l249 lab=vbpm}
T {CF, 3 pF to vdd18 (the UP source's source rail, so supply steps keep its V_GS): the filter's capacitor} 2300 3005 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 2960 0 0 {name=MPOFF3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 2990 0 0 {name=l250 lab=vbpm}
C {devices/lab_pin.sym} 2880 2960 0 0 {name=l251 lab=en}
C {devices/lab_pin.sym} 2920 2930 0 0 {name=l252 lab=vdd18}
C {devices/lab_pin.sym} 2920 2960 0 0 {name=l253 lab=vdd18}
T {en = 0: the filtered UP source gate to vdd18 at once (the filter would hold it for microseconds); hvt, W/L 0.42/1: a minimum pfet leaked into RF's 0.3 MOhm at ff_hot and took 6 % off UP (mismatch 5.8 %)} 2820 3005 0 0 0.15 0.15 {}
