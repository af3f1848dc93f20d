v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: vdd18 string of res_high_po, icp_ref = 0.2 vdd18 / Ricp, vbv chain on a replica, filters with fast bypass} 0 -400 0 0 0.4 0.4 {}
T {String 18.5 k: vmid 0.36 unfiltered, vref_pk 0.30, 0.20 for the icp reference (the 0.40 tap is no longer used).  vref_ldo comes from the bandgap below (LR-2: supply-independent).} 0 -360 0 0 0.2 0.2 {}
T {vbv1 = vmid + Vgs(MR), MR sourced at vmidr, a copy of vmid from a second string, vbv2 and vbv0 = vbv1 +- 0.25 V by mirror currents in RC1, RC2 (same poly as Ricp).} 0 -335 0 0 0.2 0.2 {}
T {en = 0: MSW opens the string and the OTA tail, MP5 and MP6 pull the mirror gates up, MA5 holds MF off.} 0 -310 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=fast}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vdd18}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=vref_ldo}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=vref_pk}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=icp_ref}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=vbv0}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=vbv1}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=vbv2}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=vmid}
C {devices/opin.sym} -200 400 0 0 {name=p11 lab=vbn_cml}
C {devices/iopin.sym} -200 440 0 0 {name=p12 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=fastb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=fast}
C {devices/lab_pin.sym} 620 70 0 0 {name=l11 lab=vdd18}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd18}
T {MI3: fast inverter, minimum size} 540 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MI4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l13 lab=fastb}
C {devices/lab_pin.sym} 880 100 0 0 {name=l14 lab=fast}
C {devices/lab_pin.sym} 920 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l16 lab=vss}
T {MI4: fast inverter, minimum size} 840 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 100 0 0 {name=MSW L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l17 lab=vsw}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l19 lab=vdd18}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l20 lab=vdd18}
T {MSW: string top switch, hvt W 20 (about 1.2 % of vdd18; RS1 and RS5 trimmed with both switches in): the same device as the booster's MSWF, so both strings drop the same fraction at every corner (a standard pfet here against the booster's four hvt units dropped 1.0 % against 0.3 % and lifted vmid 0.5 % while fast was high, doc/failures.md)} 1140 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MSW2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l21 lab=vsw2}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l23 lab=vdd18}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd18}
T {MSW2: switch of the OTA tail and the replica string, kept off the reference string} 1440 145 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 400 0 0 {name=RS1 L=191.7 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=vsw}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=t40}
C {devices/lab_pin.sym} -20 400 0 0 {name=l27 lab=vss}
T {RS1: string top, 0.60 of 18.5 k less the switch and end resistance, trimmed in simulation to 0.400; wide poly for ratio accuracy} -60 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 400 0 0 {name=RS2 L=11.78 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l28 lab=t40}
C {devices/lab_pin.sym} 300 430 0 0 {name=l29 lab=vmid}
C {devices/lab_pin.sym} 280 400 0 0 {name=l30 lab=vss}
T {RS2: 0.04 of the string: tap 0.40 to 0.36} 240 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 400 0 0 {name=RS3 L=18.32 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l31 lab=vmid}
C {devices/lab_pin.sym} 600 430 0 0 {name=l32 lab=t30}
C {devices/lab_pin.sym} 580 400 0 0 {name=l33 lab=vss}
T {RS3: 0.06: tap 0.36 to 0.30} 540 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 400 0 0 {name=RS4 L=31.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l34 lab=t30}
C {devices/lab_pin.sym} 900 430 0 0 {name=l35 lab=t20}
C {devices/lab_pin.sym} 880 400 0 0 {name=l36 lab=vss}
T {RS4: 0.10: tap 0.30 to 0.20} 840 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 400 0 0 {name=RS5 L=63.59 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l37 lab=t20}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l38 lab=vswn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l39 lab=vss}
T {RS5: 0.20: bottom, less MSWN's drop (trimmed in simulation: vmid 0.3598 vdd18 at tt, as before the bottom switch); 18.5 k total keeps vmid at most 5 k Thevenin} 1140 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MSWN L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l_MSWN_t lab=vswn}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l_MSWN_b lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l_MSWN_g lab=en}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l_MSWN_k lab=vss}
T {MSWN: string bottom switch, nfet W 20: the same device as the booster's MSWFN, so both strings drop the same fraction at the bottom too} 1740 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 400 0 0 {name=RT1 L=9.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l40 lab=vsw2}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l42 lab=vss}
T {RT1: OTA tail, about 70 k: 10 uA, so the icp loop starts within 0.3 us; switched by MSW} 1440 445 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l43 lab=d1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l44 lab=t20}
C {devices/lab_pin.sym} 20 670 0 0 {name=l45 lab=tail}
C {devices/lab_pin.sym} 20 700 0 0 {name=l46 lab=tail}
T {MA1: OTA pair, long for matching; own well} -60 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l47 lab=oa}
C {devices/lab_pin.sym} 280 700 0 0 {name=l48 lab=vr}
C {devices/lab_pin.sym} 320 670 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 320 700 0 0 {name=l50 lab=tail}
T {MA2: OTA pair, long for matching; own well} 240 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MA3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 580 700 0 0 {name=l52 lab=d1}
C {devices/lab_pin.sym} 620 730 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l54 lab=vss}
T {MA3: OTA mirror, long for matching} 540 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MA4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l55 lab=oa}
C {devices/lab_pin.sym} 880 700 0 0 {name=l56 lab=d1}
C {devices/lab_pin.sym} 920 730 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l58 lab=vss}
T {MA4: OTA mirror, long for matching} 840 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MA5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l59 lab=oa}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l60 lab=enb}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l62 lab=vss}
T {MA5: holds MF off when en = 0} 1140 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CA model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l63 lab=oa}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l64 lab=vss}
T {CA: OTA compensation, 0.5 pF: dominant pole of the icp loop} 1440 745 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 lab=pg}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=oa}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l67 lab=vr}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 lab=vss}
T {MF: follower forcing vr; 40 uA} -60 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1000 0 0 {name=RICP L=8.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 970 0 0 {name=l69 lab=vr}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l71 lab=vss}
T {RICP: Icp reference: 9 k of the loop filter poly, 0.2 vdd18 / 9 k = 40 uA, mirrored 4:1 to icp_ref} 240 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MP0 L=1 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l72 lab=pg}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l73 lab=pg}
C {devices/lab_pin.sym} 620 970 0 0 {name=l74 lab=vdd18}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l75 lab=vdd18}
T {MP0: mirror master, 4 units of W 20 L 1 per 10 uA: W/L 20 keeps Vdsat near 0.1 V for vbv2, L 1 for output resistance; 40 uA slews the gate filter within 0.3 us} 540 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MP5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l76 lab=pg}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l77 lab=en}
C {devices/lab_pin.sym} 920 970 0 0 {name=l78 lab=vdd18}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l79 lab=vdd18}
T {MP5: pulls the mirror off when en = 0} 840 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1000 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l80 lab=pgf}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l82 lab=vdd18}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l83 lab=vdd18}
T {MP6: pulls the filtered mirror gate off when en = 0; hvt and long: its leakage into the 8 M filter set icp_ref 35 % low at ff_hot} 1140 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l84 lab=icp_ref}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l85 lab=pgf}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l86 lab=vdd18}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l87 lab=vdd18}
T {MP1: icp_ref output, 1 unit: 10 uA from the filtered gate} 1440 1045 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP2 L=1 W=20 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l88 lab=n2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l89 lab=pg}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l90 lab=vdd18}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l91 lab=vdd18}
T {MP2: 6 units: 60 uA into the vbv chain} -60 1345 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MP3 L=1 W=20 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l92 lab=vbn_cml}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l93 lab=pg}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l94 lab=vdd18}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l95 lab=vdd18}
T {MP3: 5 units: 50 uA for vbn_cml} 240 1345 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l96 lab=vbn_cml}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l97 lab=vbn_cml}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l99 lab=vss}
T {MN1: vbn_cml diode, W 2 L 0.5 at 50 uA (contract)} 540 1345 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1300 0 0 {name=RC1 L=3.22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l100 lab=n2}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l101 lab=n1}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l102 lab=vss}
T {RC1: 4.17 k: 60 uA x 4.17 k = 0.25 V, same poly as Ricp so the step tracks} 840 1345 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MR L=0.15 W=10 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l103 lab=n1}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l104 lab=n1}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l105 lab=vmidr}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l106 lab=vss}
T {MR: replica varactor device: 30 uA over 120 um, 0.25 uA/um, low Vgs for vbv2 headroom} 1140 1345 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1300 0 0 {name=RC2 L=7.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l107 lab=n1}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l108 lab=n0}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l109 lab=vss}
T {RC2: 8.33 k: 30 uA x 8.33 k = 0.25 V} 1440 1345 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN2 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l110 lab=n0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l111 lab=vbn_cml}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l113 lab=vss}
T {MN2: sinks the 30 uA of RC2, 0.6 of MN1} -60 1645 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MN3 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l114 lab=vmidr}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l115 lab=vbn_cml}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l117 lab=vss}
T {MN3: sinks the replica 30 uA back out of vmidr, 0.6 of MN1} 240 1645 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=RM1 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l118 lab=vsw2}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l119 lab=vmidr}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l120 lab=vss}
T {RM1: replica source string, 22.4 k: 0.64 of 35 k} 540 1645 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1600 0 0 {name=RM2 L=11.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l121 lab=vmidr}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l123 lab=vss}
T {RM2: replica source string, 12.6 k: vmidr = 0.36 vdd18 like vmid, 8 k Thevenin; keeps the replica current and its start-up off vmid and the reference taps} 840 1645 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1600 0 0 {name=RF0 L=325 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l124 lab=vbg}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l125 lab=vref_ldo}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l126 lab=vss}
T {RF0: 2.4 M of xhigh_po with 10 pF: pole 6.6 kHz, below 10 kHz; fed from the bandgap's vbg (4.8 M with 5 pF made the DC operating point fail in larger decks)} 1140 1645 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CF0 model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l127 lab=vref_ldo}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l128 lab=vss}
T {CF0: 10 pF filter cap: small, so that the bandgap's 15 k output charges it through the fast switches within 0.2 us} 1440 1645 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1900 0 0 {name=MT0n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l129 lab=vbg}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l130 lab=fast}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l131 lab=vref_ldo}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l132 lab=vss}
T {MT0n: fast bypass switch, lvt W 4: vref_ldo sits at 0.70 to 0.76 V, where a standard W 1 nfet (gate at vdd18, 0.75 V of body bias) and the pfet half are both nearly off at ss_cold: CF0 then charged with about 0.38 us and vref_ldo was 0.57 % low at 1.5 us; about 1 k now, so R4 sets it.  Off, its gate sits 0.7 V below its source: no leak into RF0} -60 1945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MT0p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l133 lab=vbg}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l134 lab=fastb}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l135 lab=vref_ldo}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l136 lab=vdd18}
T {MT0p: fast bypass switch, pfet half for the high nodes} 240 1945 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1900 0 0 {name=RF1 L=162.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l137 lab=t30}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l138 lab=vref_pk}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l139 lab=vss}
T {RF1: 1.2 M of xhigh_po with 20 pF: pole 6.6 kHz, below 10 kHz} 540 1945 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1900 0 0 {name=CF1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1870 0 0 {name=l140 lab=vref_pk}
C {devices/lab_pin.sym} 900 1930 0 0 {name=l141 lab=vss}
T {CF1: 20 pF filter cap} 840 1945 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MT1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l142 lab=t30}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l143 lab=fast}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l144 lab=vref_pk}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l145 lab=vss}
T {MT1n: fast bypass switch, a few k: settles the cap in 1 us} 1140 1945 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1900 0 0 {name=MT1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l146 lab=t30}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l147 lab=fastb}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l148 lab=vref_pk}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l149 lab=vdd18}
T {MT1p: fast bypass switch, pfet half for the high nodes} 1440 1945 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2200 0 0 {name=RF2 L=1084.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l150 lab=n0}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l151 lab=vbv0}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l152 lab=vss}
T {RF2: 8.0 M of xhigh_po with 3 pF: pole 6.6 kHz, below 10 kHz} -60 2245 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=CF2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l153 lab=vbv0}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l154 lab=vss}
T {CF2: 3 pF filter cap} 240 2245 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MT2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l155 lab=n0}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l156 lab=fast}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l157 lab=vbv0}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l158 lab=vss}
T {MT2n: fast bypass switch, a few k: settles the cap in 1 us} 540 2245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2200 0 0 {name=MT2p L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l159 lab=n0}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l160 lab=fastb}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l161 lab=vbv0}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l162 lab=vdd18}
T {MT2p: fast bypass switch, pfet lvt W 4 L 0.35 (the lvt minimum length): vbv0 sits near 1.1 V, where the standard W 2 pfet (0.6 V of body bias) and the nfet half were both nearly off at ss_cold and vbv0 lagged n0 by about 0.3 us.  Off, its gate sits 0.6 V above its source: no leak into RF2} 840 2245 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2200 0 0 {name=RF3 L=1084.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l163 lab=n1}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l164 lab=vbv1}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l165 lab=vss}
T {RF3: 8.0 M of xhigh_po with 3 pF: pole 6.6 kHz, below 10 kHz} 1140 2245 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2200 0 0 {name=CF3 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l166 lab=vbv1}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l167 lab=vss}
T {CF3: 3 pF filter cap} 1440 2245 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MT3n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l168 lab=n1}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l169 lab=fast}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l170 lab=vbv1}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l171 lab=vss}
T {MT3n: fast bypass switch, a few k: settles the cap in 1 us} -60 2545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=MT3p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l172 lab=n1}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l173 lab=fastb}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l174 lab=vbv1}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l175 lab=vdd18}
T {MT3p: fast bypass switch, pfet half for the high nodes} 240 2545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2500 0 0 {name=RF4 L=1084.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2470 0 0 {name=l176 lab=n2}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l177 lab=vbv2}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l178 lab=vss}
T {RF4: 8.0 M of xhigh_po with 3 pF: pole 6.6 kHz, below 10 kHz} 540 2545 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2500 0 0 {name=CF4 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2470 0 0 {name=l179 lab=vbv2}
C {devices/lab_pin.sym} 900 2530 0 0 {name=l180 lab=vss}
T {CF4: 3 pF filter cap} 840 2545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MT4n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l181 lab=n2}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l182 lab=fast}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l183 lab=vbv2}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l184 lab=vss}
T {MT4n: fast bypass switch, a few k: settles the cap in 1 us} 1140 2545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2500 0 0 {name=MT4p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2530 0 0 {name=l185 lab=n2}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l186 lab=fastb}
C {devices/lab_pin.sym} 1520 2470 0 0 {name=l187 lab=vbv2}
C {devices/lab_pin.sym} 1520 2500 0 0 {name=l188 lab=vdd18}
T {MT4p: fast bypass switch, pfet half for the high nodes} 1440 2545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2800 0 0 {name=RF5 L=1084.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l189 lab=pg}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l190 lab=pgf}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l191 lab=vss}
T {RF5: 8.0 M of xhigh_po with 3 pF: pole 6.6 kHz, below 10 kHz} -60 2845 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2800 0 0 {name=CF5 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 0 {name=l192 lab=pgf}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l193 lab=vdd18}
T {CF5: 3 pF filter cap to vdd18: the mirror gate follows the supply} 240 2845 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=MT5n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l194 lab=pg}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l195 lab=fast}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l196 lab=pgf}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l197 lab=vss}
T {MT5n: fast bypass switch, a few k: settles the cap in 1 us} 540 2845 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2800 0 0 {name=MT5p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2830 0 0 {name=l198 lab=pg}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l199 lab=fastb}
C {devices/lab_pin.sym} 920 2770 0 0 {name=l200 lab=pgf}
C {devices/lab_pin.sym} 920 2800 0 0 {name=l201 lab=vdd18}
T {MT5p: fast bypass switch, pfet half for the high nodes} 840 2845 0 0 0.12 0.12 {}
T {Bandgap for vref_ldo (LR-2): current-mode (sum of a PTAT and a Vbe current) in a pfet mirror; the OTA holds va = vb; vbg = 8 I R4.  ±5 % on vdd18 moves vbg under 0.3 %; its process spread is about ±2 % and it falls about 0.27 mV/K, so vdd_vco = 2 vbg is a little higher when cold.} -200 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l_MB1_t lab=vdd18}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l_MB1_b lab=va}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l_MB1_g lab=pgb}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l_MB1_k lab=vdd18}
T {MB1: mirror, W 8 L 1: strong enough that the OTA stays out of its rails at ss_cold} -60 3245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3200 0 0 {name=MB2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3170 0 0 {name=l_MB2_t lab=vdd18}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l_MB2_b lab=vb}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l_MB2_g lab=pgb}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l_MB2_k lab=vdd18}
T {MB2: mirror, as MB1} 240 3245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3200 0 0 {name=MB3 L=1 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l_MB3_t lab=vdd18}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l_MB3_b lab=vbg}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l_MB3_g lab=pgb}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l_MB3_k lab=vdd18}
T {MB3: output mirror, 8 units: 8 I into R4, so vbg has a low output resistance for the fast switches} 540 3245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3200 0 0 {name=MB4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3170 0 0 {name=l_MB4_t lab=vdd18}
C {devices/lab_pin.sym} 920 3230 0 0 {name=l_MB4_b lab=sd}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l_MB4_g lab=pgb}
C {devices/lab_pin.sym} 920 3200 0 0 {name=l_MB4_k lab=vdd18}
T {MB4: copy of I for the OTA tail and the start-up sense} 840 3245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MBOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l_MBOFF_t lab=vdd18}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l_MBOFF_b lab=pgb}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l_MBOFF_g lab=en}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l_MBOFF_k lab=vdd18}
T {MBOFF: holds the mirror off when en = 0} 1140 3245 0 0 0.12 0.12 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 3500 0 0 {name=QA model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l_QA_e lab=va}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l_QA_c lab=vss}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l_QA_b lab=vss}
T {QA: one pnp_05v5 W3p40L3p40} -60 3545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 3500 0 0 {name=R1 L=2.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 3470 0 0 {name=l_R1_a lab=vb}
C {devices/lab_pin.sym} 300 3530 0 0 {name=l_R1_b lab=vq}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l_R1_k lab=vss}
T {R1: xhigh_po L 2.9, about 21 k: the PTAT current VT ln8 / R1, about 2.5 uA} 240 3545 0 0 0.12 0.12 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 3500 0 0 {name=QB model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3470 0 0 {name=l_QB_e lab=vq}
C {devices/lab_pin.sym} 620 3530 0 0 {name=l_QB_c lab=vss}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l_QB_b lab=vss}
T {QB: eight pnp in parallel} 540 3545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 3500 0 0 {name=R3A L=29 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 3470 0 0 {name=l_R3A_a lab=va}
C {devices/lab_pin.sym} 900 3530 0 0 {name=l_R3A_b lab=vss}
C {devices/lab_pin.sym} 880 3500 0 0 {name=l_R3A_k lab=vss}
T {R3A: xhigh_po L 29, about 215 k: the Vbe current Vbe / R3, about 3 uA; same poly as R1 and R4, so vbg holds across res corners} 840 3545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 3500 0 0 {name=R3B L=26.1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 3470 0 0 {name=l_R3B_a lab=vb}
C {devices/lab_pin.sym} 1200 3530 0 0 {name=l_R3B_b lab=vss}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l_R3B_k lab=vss}
T {R3B: 0.9 of R3A: at low current, with the pnps off, vb sits below va, so the OTA always drives the current up: no false zero state (DC operating point unique at every corner); it also tilts vbg slightly negative with temperature} 1140 3545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 3500 0 0 {name=R4 L=2.15 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 3470 0 0 {name=l_R4_a lab=vbg}
C {devices/lab_pin.sym} 1500 3530 0 0 {name=l_R4_b lab=vss}
C {devices/lab_pin.sym} 1480 3500 0 0 {name=l_R4_k lab=vss}
T {R4: xhigh_po L 2.15, about 15 k: vbg 0.74 V at tt (trimmed in simulation), vdd_vco = 2 vbg = 1.48 V} 1440 3545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3800 0 0 {name=MOA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l_MOA_t lab=pgb}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l_MOA_b lab=tln}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l_MOA_g lab=va}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l_MOA_k lab=vss}
T {MOA: OTA pair (inverting side), lvt: input common mode is a Vbe, 0.6 to 0.85 V} -60 3845 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 3800 0 0 {name=MOB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3770 0 0 {name=l_MOB_t lab=ob}
C {devices/lab_pin.sym} 320 3830 0 0 {name=l_MOB_b lab=tln}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l_MOB_g lab=vb}
C {devices/lab_pin.sym} 320 3800 0 0 {name=l_MOB_k lab=vss}
T {MOB: OTA pair, as MOA} 240 3845 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3800 0 0 {name=MLB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3770 0 0 {name=l_MLB_t lab=vdd18}
C {devices/lab_pin.sym} 620 3830 0 0 {name=l_MLB_b lab=ob}
C {devices/lab_pin.sym} 580 3800 0 0 {name=l_MLB_g lab=ob}
C {devices/lab_pin.sym} 620 3800 0 0 {name=l_MLB_k lab=vdd18}
T {MLB: OTA load diode, lvt: the pair stays in saturation at ss_cold; referred to vdd18 like the mirror, so the output sits where the mirror gate sits and the offset does not follow the supply} 540 3845 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3800 0 0 {name=MLA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3770 0 0 {name=l_MLA_t lab=vdd18}
C {devices/lab_pin.sym} 920 3830 0 0 {name=l_MLA_b lab=pgb}
C {devices/lab_pin.sym} 880 3800 0 0 {name=l_MLA_g lab=ob}
C {devices/lab_pin.sym} 920 3800 0 0 {name=l_MLA_k lab=vdd18}
T {MLA: OTA load, output pgb} 840 3845 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3800 0 0 {name=MT L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3770 0 0 {name=l_MT_t lab=tln}
C {devices/lab_pin.sym} 1220 3830 0 0 {name=l_MT_b lab=vss}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l_MT_g lab=sd}
C {devices/lab_pin.sym} 1220 3800 0 0 {name=l_MT_k lab=vss}
T {MT: OTA tail, two units of MD's current} 1140 3845 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3800 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3770 0 0 {name=l_CC_a lab=pgb}
C {devices/lab_pin.sym} 1500 3830 0 0 {name=l_CC_b lab=vdd18}
T {CC: 0.8 pF on the mirror gate: the loop's dominant pole} 1440 3845 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4100 0 0 {name=MD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4070 0 0 {name=l_MD_t lab=sd}
C {devices/lab_pin.sym} 20 4130 0 0 {name=l_MD_b lab=vss}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l_MD_g lab=sd}
C {devices/lab_pin.sym} 20 4100 0 0 {name=l_MD_k lab=vss}
T {MD: diode of MB4's copy of I} -60 4145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4100 0 0 {name=MSU2 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 4070 0 0 {name=l_MSU2_t lab=su}
C {devices/lab_pin.sym} 320 4130 0 0 {name=l_MSU2_b lab=vss}
C {devices/lab_pin.sym} 280 4100 0 0 {name=l_MSU2_g lab=sd}
C {devices/lab_pin.sym} 320 4100 0 0 {name=l_MSU2_k lab=vss}
T {MSU2: start-up sense, 3 x I: pulls su down once the bandgap runs} 240 4145 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 4100 0 0 {name=RSU L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 4070 0 0 {name=l_RSU_a lab=vdd18}
C {devices/lab_pin.sym} 600 4130 0 0 {name=l_RSU_b lab=su}
C {devices/lab_pin.sym} 580 4100 0 0 {name=l_RSU_k lab=vss}
T {RSU: start-up pull-up, about 200 k (8 uA): su stays high until I passes about 2.7 uA} 540 4145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4100 0 0 {name=MSU3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4070 0 0 {name=l_MSU3_t lab=pgb}
C {devices/lab_pin.sym} 920 4130 0 0 {name=l_MSU3_b lab=sx}
C {devices/lab_pin.sym} 880 4100 0 0 {name=l_MSU3_g lab=su}
C {devices/lab_pin.sym} 920 4100 0 0 {name=l_MSU3_k lab=vss}
T {MSU3: start-up, pulls the mirror gate down while su is high; strong, so that the DC operating point finds the running state at every corner} 840 4145 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4100 0 0 {name=MSU4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4070 0 0 {name=l_MSU4_t lab=sx}
C {devices/lab_pin.sym} 1220 4130 0 0 {name=l_MSU4_b lab=vss}
C {devices/lab_pin.sym} 1180 4100 0 0 {name=l_MSU4_g lab=en}
C {devices/lab_pin.sym} 1220 4100 0 0 {name=l_MSU4_k lab=vss}
T {MSU4: no start-up current when en = 0} 1140 4145 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 4100 0 0 {name=RLK L=1350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 4070 0 0 {name=l_RLK_a lab=pgb}
C {devices/lab_pin.sym} 1500 4130 0 0 {name=l_RLK_b lab=vss}
C {devices/lab_pin.sym} 1480 4100 0 0 {name=l_RLK_k lab=vss}
T {RLK: 10 M leak on the mirror gate (0.1 uA): the zero-current state is no DC solution, so the operating point converges in large decks at every corner (without it ngspice failed at ss_cold); shifts vbg 0.4 %, trimmed in R4, and moves it 0.1 % for 5 % of vdd18} 1440 4145 0 0 0.12 0.12 {}
T {Start-up booster (DR-6): while fast is high, a copy of the string in parallel halves vmid's Thevenin resistance (0.1 mA more while fast is high) against the pump's hold (the taps below vmid follow it), which charges the loop filter from vmid.  The same resistors and the same switch devices at both ends, at the same current, so its ratio is the string's at every corner; both ends open when fast falls, so it then carries no current and loads nothing.  (It was drawn as four copies with mult 4, but ngspice ignores m on the kit's resistor instances: a mult 4 res_high_po measured the same 3.70 k as one, so it was one copy with four switch units, whose smaller drops lifted vmid 0.5 % while fast was high.)} -200 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4500 0 0 {name=MSWF L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l_MSWF_t lab=vdd18}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l_MSWF_b lab=vswf}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l_MSWF_g lab=fastb}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l_MSWF_k lab=vdd18}
T {MSWF: booster top switch, the same device as MSW (hvt W 20): hvt, since a standard pfet four times this width leaked enough at ff_hot, with fast low, to lift vmid 1.5 %} -60 4545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 4500 0 0 {name=RSF1 L=191.7 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 4470 0 0 {name=l_RSF1_a lab=vswf}
C {devices/lab_pin.sym} 300 4530 0 0 {name=l_RSF1_b lab=t40f}
C {devices/lab_pin.sym} 280 4500 0 0 {name=l_RSF1_k lab=vss}
T {RSF1: as RS1} 240 4545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 4500 0 0 {name=RSF2 L=11.78 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 4470 0 0 {name=l_RSF2_a lab=t40f}
C {devices/lab_pin.sym} 600 4530 0 0 {name=l_RSF2_b lab=vmid}
C {devices/lab_pin.sym} 580 4500 0 0 {name=l_RSF2_k lab=vss}
T {RSF2: as RS2} 540 4545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 4500 0 0 {name=RSF3 L=18.32 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4470 0 0 {name=l_RSF3_a lab=vmid}
C {devices/lab_pin.sym} 900 4530 0 0 {name=l_RSF3_b lab=t30f}
C {devices/lab_pin.sym} 880 4500 0 0 {name=l_RSF3_k lab=vss}
T {RSF3: as RS3} 840 4545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 4500 0 0 {name=RSF4 L=31.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 4470 0 0 {name=l_RSF4_a lab=t30f}
C {devices/lab_pin.sym} 1200 4530 0 0 {name=l_RSF4_b lab=t20f}
C {devices/lab_pin.sym} 1180 4500 0 0 {name=l_RSF4_k lab=vss}
T {RSF4: as RS4} 1140 4545 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 4500 0 0 {name=RSF5 L=63.59 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 4470 0 0 {name=l_RSF5_a lab=t20f}
C {devices/lab_pin.sym} 1500 4530 0 0 {name=l_RSF5_b lab=vswfn}
C {devices/lab_pin.sym} 1480 4500 0 0 {name=l_RSF5_k lab=vss}
T {RSF5: as RS5} 1440 4545 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4500 0 0 {name=MSWFN L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4470 0 0 {name=l_MSWFN_t lab=vswfn}
C {devices/lab_pin.sym} 1820 4530 0 0 {name=l_MSWFN_b lab=vss}
C {devices/lab_pin.sym} 1780 4500 0 0 {name=l_MSWFN_g lab=fast}
C {devices/lab_pin.sym} 1820 4500 0 0 {name=l_MSWFN_k lab=vss}
T {MSWFN: booster bottom switch, the same device as MSWN: with both ends open the booster string carries no current and does not load vmid when fast is low} 1740 4545 0 0 0.12 0.12 {}
