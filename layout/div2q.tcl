# div2q on sky130A: the quadrature CML divide-by-two of xschem/div2q.sch, drawn from the kit's own Magic
# device generators (magic::gencell on the sky130:: procs behind the device menu); every wire between them is
# painted here.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/div2q.tcl
# It writes build/layout/div2q.gds (with the .mag views beside it).  All coordinates are um.
#
# Floorplan, and why:
# - The I/Q axis is x = 0.  The master latch (I outputs) is drawn at x < 0 and the slave latch (Q outputs) is its
#   mirror image at x > 0: each device, track and strap of the slave is placed at +u and the master's at -u, so
#   the two latches see the same wiring and the same neighbours, and the I and Q edges the same delays.
# - Each latch is a column, from the bottom: two tail rows (2/0.5 x 15 fingers each, the 30 units), the clock
#   pair, a substrate-tap rail, the data and cross pairs (W 12 as 3 fingers of 4), the output link channel and
#   the two load resistors under the vdd18 rail.  Current flows straight up the column; no signal crosses it.
# - Tank entry: ck_p and ck_n enter at the bottom edge, symmetric about the axis, on their MIM couplers; each
#   gate net (ckp_g, ckn_g) rises on metal 3 at its own side and runs one metal 2 line under both clock pairs.
#   Each line feeds one inner and one outer clock device (ckp_g: master data side, slave hold side; ckn_g the
#   mirror), so both nets have the same length and load, and the pair's centroid is the axis.
# - The four outputs run as four equal metal 2 lines across the whole block (i_p, q_p, q_n, i_n), each between
#   two vss shields, so every output wire has the same length and the same neighbours (side by side, q_p and
#   q_n coupled 5.7 fF to each other against 3.1 fF for i_p and i_n).  The ring's links (I into the slave, Q
#   back into the master) are taps on these lines, not separate wires; so are the loads and the ports.
# - The clock bias (RD1, RD2, RBp, RBn, all 0.35 um poly) lies flat under the 20x20 CB, whose vss bottom
#   plate shields the 20 kOhm bias resistors from the outputs and the clock lines.
# - The substrate is tapped only to vss (one substrate ground), on the bottom rail and the mid rail.

set gds_out build/layout/div2q.gds
# start from nothing: the old views are removed, the kit's generators draw every device anew
file delete -force build/layout
file mkdir build/layout
cd build/layout

drc off
snap internal
load div2q -force
cellname rename div2q div2q
box 0 0 0 0

# ---- helpers ------------------------------------------------------------------------------------------------
proc um {v} { return [format "%.3fum" $v] }
proc B {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $x1] [um $y1] [um $x2] [um $y2]
}
# a rectangle on one layer
proc R {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; paint $layer }
# a vertical wire of width w centred on x, and a horizontal one centred on y
proc V {layer x y1 y2 {w 0.3}} { R $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc H {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
# the kit's contact procs, on a square centred at (x, y)
proc via1 {x y} { B [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc via2 {x y} { B [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc via3 {x y} { B [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw }
# a substrate tap strip (kit proc) with its mcon row to metal 1
proc ptap {x1 x2 y} {
    B $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]; sky130::subconn_draw
    B [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]; sky130::mcon_draw
}
# x of a point u from the axis on the side being drawn (S = 1 slave, -1 master)
set S 1
proc X {u} { global S; return [expr {$S * $u}] }
proc lbl {name layer x y} { B [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; label $name c $layer }

# one device variant from the kit's generator; returns the cell's name (its instance is removed, then placed by
# place with its origin, the device's centre, at the point given)
proc devcell {gen args} {
    box 0 0 0 0
    set before [cellname list children div2q]
    magic::gencell sky130::$gen tmp_gen {*}$args
    set c ""
    foreach k [cellname list children div2q] { if {[lsearch $before $k] < 0} { set c $k } }
    if {$c == ""} { set c [lindex [cellname list children div2q] end] }
    select cell tmp_gen
    delete
    select clear
    return $c
}
proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# ---- the devices (sizes are the schematic's; why each size is so is beside it in xschem/div2q.sch) -----------
# data and cross pairs: nfet_01v8_lvt W 12 as 3 fingers of 4 um, L 0.15
set N3  [devcell sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 3 guard 0]
# clock pairs: nfet_01v8_lvt W 10 as 2 fingers of 5 um
set N2  [devcell sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 2 guard 0]
# tails: 30 units of nfet_01v8 2/0.5 (the bias diode's unit), drawn as two devices of 15 fingers
set N15 [devcell sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 15 guard 0]
# loads: res_high_po 5.73 x 4.7
set RL  [devcell sky130_fd_pr__res_high_po_5p73 l 4.7 guard 0]
# clock bias network: 0.35 um poly, each one straight device as in the schematic
set RB  [devcell sky130_fd_pr__res_high_po_0p35 l 20 guard 0]
set RD1 [devcell sky130_fd_pr__res_high_po_0p35 l 11 guard 0]
set RD2 [devcell sky130_fd_pr__res_high_po_0p35 l 30 guard 0]
# couplers 6x6 and the bias hold cap 20x20 (MIM, metal 3 bottom plate, top plate on metal 4)
set CC  [devcell sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
set CBc [devcell sky130_fd_pr__cap_mim_m3_1 w 20 l 20]

# ---- rows (y of each row's centre) -------------------------------------------------------------------------
set yT1 2.45 ; set yT2 6.05          ;# tails
set yCKL 8.1 ; set yCKU 8.9          ;# clock gate lines (metal 2): lower, upper
set yC 12.5                          ;# clock pairs
set yMID 16.05                       ;# mid substrate-tap rail
set yD 19.0                          ;# data and cross pairs
# output link channel: metal 2 lines 0.4 um wide at 0.7 um pitch, each output between two vss shields
set yline(sh0)  21.9
set yline(i_p)  22.6
set yline(sh1)  23.3
set yline(q_p)  24.0
set yline(sh2)  24.7
set yline(q_n)  25.4
set yline(sh3)  26.1
set yline(i_n)  26.8
set yline(sh4)  27.5
set yL 33.8                          ;# loads
set yV 39.0                          ;# vdd18 rail
set XE 18.3                          ;# half width of the block

# ---- one latch, drawn at +u (s = 1, slave) or mirrored at -u (s = -1, master) ------------------------------
proc latch {s nets} {
    global N3 N2 N15 RL yT1 yT2 yCKL yCKU yC yD yL yV yline
    array set n $nets
    set o [expr {$s > 0 ? 0 : "h"}]
    set p [expr {$s > 0 ? "s" : "m"}]
    global S
    set S $s

    # -- tails: 2 x 15 fingers of 2/0.5 at u 7.5; strips every 0.79 um, even ones to the tail, odd to vss
    foreach yt [list $yT1 $yT2] k {1 2} {
        place $N15 MT${p}$k [X 7.5] $yt $o
        for {set j 0} {$j <= 15} {incr j} {
            set xs [X [expr {7.5 - 5.925 + 0.79*$j}]]
            if {$j % 2 == 0} { via1 $xs [expr {$yt + 0.45}] } else { via1 $xs [expr {$yt - 0.45}] }
        }
        H m2 [expr {$yt + 0.45}] [X 1.375] [X 13.625] 0.4  ;# tail track
        H m2 [expr {$yt - 0.45}] [X 1.375] [X 13.625] 0.4  ;# vss track
    }
    # vss: two metal 3 drops from the tail rows' vss tracks to the bottom rail
    foreach u {1.6 13.4} {
        V m3 [X $u] 0.4 [expr {$yT2 - 0.45}] 0.38
        via2 [X $u] 0.4
        via2 [X $u] [expr {$yT1 - 0.45}]
        via2 [X $u] [expr {$yT2 - 0.45}]
    }
    # tail: one metal 3 riser from both tail tracks to the clock pair's source track
    V m3 [X 6.7] [expr {$yT1 + 0.45}] [expr {$yC - 0.6}] 0.38
    via2 [X 6.7] [expr {$yT1 + 0.45}]
    via2 [X 6.7] [expr {$yT2 + 0.45}]
    via2 [X 6.7] [expr {$yC - 0.6}]

    # -- clock pair: CT (data side, drain st) at u 4.1, CH (hold side, drain sh) at u 9.3
    foreach {dev u dnet ck} [list CT 4.1 st $n(ckT) CH 9.3 sh $n(ckH)] {
        place $N2 MC${p}$dev [X $u] $yC $o
        via1 [X [expr {$u - 0.48}]] [expr {$yC + 0.6}]
        via1 [X [expr {$u + 0.48}]] [expr {$yC + 0.6}]
        via1 [X $u] [expr {$yC - 0.6}]
        H m2 [expr {$yC + 0.6}] [X [expr {$u - 0.7}]] [X [expr {$u + 0.7}]] 0.4
        # gate strap: the two fingers' contacts (bottom of finger 1, top of finger 2) joined by a C of metal 1
        # on the axis side, run down to its clock line
        # the inner pair's gate net runs on the lower line on this side, the outer pair's on the upper one
        set yline_ck [expr {$dev eq "CT" ? $yCKL : $yCKU}]
        V m1 [X [expr {$u - 1.01}]] $yline_ck [expr {$yC + 2.89}]
        R m1 [X [expr {$u - 1.16}]] [expr {$yC + 2.66}] [X [expr {$u + 0.385}]] [expr {$yC + 2.89}]
        R m1 [X [expr {$u - 1.16}]] [expr {$yC - 2.89}] [X [expr {$u - 0.095}]] [expr {$yC - 2.66}]
        via1 [X [expr {$u - 1.01}]] $yline_ck
    }
    H m2 [expr {$yC - 0.6}] [X 3.9] [X 9.5] 0.4              ;# source track to the tail riser

    # -- data and cross pairs: D1 2.8, D2 5.4, X1 8.0, X2 10.6; drains (strips 1, 3) and sources (2, 4)
    set tr(st) [expr {$yD - 1.2}]; set tr(on) [expr {$yD - 0.4}]
    set tr(op) [expr {$yD + 0.4}]; set tr(sh) [expr {$yD + 1.2}]
    foreach {dev u dtr str gnet} [list D1 2.8 on st $n(in1) D2 5.4 op st $n(in2) \
                                       X1 8.0 on sh $n(op)  X2 10.6 op sh $n(on)] {
        set nm [expr {$dev eq "D1" ? "MD${p}p" : $dev eq "D2" ? "MD${p}n" : $dev eq "X1" ? "MX${p}p" : "MX${p}n"}]
        place $N3 $nm [X $u] $yD $o
        via1 [X [expr {$u - 0.72}]] $tr($dtr)
        via1 [X [expr {$u + 0.24}]] $tr($dtr)
        via1 [X [expr {$u - 0.24}]] $tr($str)
        via1 [X [expr {$u + 0.72}]] $tr($str)
        # gate strap: contacts of fingers 1 and 3 (bottom) and 2 (top) joined by a C of metal 1 on the axis
        # side, run up to the gate's output line
        V m1 [X [expr {$u - 1.21}]] [expr {$yD - 2.39}] $yline(sh4)
        R m1 [X [expr {$u - 1.36}]] [expr {$yD + 2.16}] [X [expr {$u + 0.145}]] [expr {$yD + 2.39}]
        R m1 [X [expr {$u - 1.36}]] [expr {$yD - 2.39}] [X [expr {$u + 0.625}]] [expr {$yD - 2.16}]
        via1 [X [expr {$u - 1.21}]] $yline($gnet)
    }
    H m2 $tr(st) [X 1.88] [X 6.32] 0.4
    H m2 $tr(on) [X 1.88] [X 8.42] 0.4
    H m2 $tr(op) [X 4.48] [X 11.02] 0.4
    H m2 $tr(sh) [X 7.08] [X 11.52] 0.4
    # st and sh down to the clock pair's drains
    V m3 [X 4.1] [expr {$yC + 0.6}] $tr(st) 0.38
    via2 [X 4.1] [expr {$yC + 0.6}]
    via2 [X 4.1] $tr(st)
    V m3 [X 9.3] [expr {$yC + 0.6}] $tr(sh) 0.38
    via2 [X 9.3] [expr {$yC + 0.6}]
    via2 [X 9.3] $tr(sh)
    # outputs up to their lines.  Every wire that taps the output channel (these risers, the gate straps and the
    # load drops) crosses the whole channel, whichever line it taps, so that each output net has the same length
    # of riser and the same crossings whatever the height of its line (with each wire ending at its own line,
    # i_n, the top line, had 1.4 fF more than i_p, and the four I/Q spacings differed by up to 0.3 ps)
    V m3 [X 6.3] $tr(on) $yline(sh4) 0.38
    via2 [X 6.3] $tr(on)
    via2 [X 6.3] $yline($n(on))
    V m3 [X 7.1] $tr(op) $yline(sh4) 0.38
    via2 [X 7.1] $tr(op)
    via2 [X 7.1] $yline($n(op))

    # -- loads: inner one on the negative output, outer one on the positive; tops into the vdd18 rail
    place $RL RL${p}n [X 4.3] $yL $o
    place $RL RL${p}p [X 11.5] $yL $o
    foreach u {4.3 11.5} { R m1 [X [expr {$u - 2.845}]] [expr {$yL + 4.3}] [X [expr {$u + 2.845}]] [expr {$yV - 0.3}] }
    V m1 [X 3.0]  [expr {$yL - 4.3}] $yline(sh0)
    via1 [X 3.0] $yline($n(on))
    V m1 [X 12.5] [expr {$yL - 4.3}] $yline(sh0)
    via1 [X 12.5] $yline($n(op))
}

latch -1 {op i_p on i_n in1 q_n in2 q_p ckT ckp_g ckH ckn_g}
latch  1 {op q_p on q_n in1 i_p in2 i_n ckT ckn_g ckH ckp_g}

# ---- shared wiring -------------------------------------------------------------------------------------------
# vbn: both tail rows' gate contacts joined by one metal 1 bar each, across the axis, and tied at the axis
foreach yt [list $yT1 $yT2] { R m1 -13.285 [expr {$yt + 1.16}] 13.285 [expr {$yt + 1.39}] }
V m1 0 [expr {$yT1 + 1.16}] [expr {$yT2 + 1.39}]
# clock gate lines: ckp_g from the left riser to the slave's outer pair, ckn_g its mirror
# clock gate lines, twisted at the axis so that ckn_g is the exact mirror of ckp_g: ckp_g runs lower on the
# master side and upper on the slave side, ckn_g the reverse (ckp_g crosses on metal 3, ckn_g on metal 2).
# Drawn without the twist (ckp_g lower on both sides), ckp_g lay beside the tails' vbn bar and took 0.4 fF
# more from it than ckn_g did.
H m2 $yCKL -16.5 -0.4 0.4
via2 -0.6 $yCKL
R m3 -0.79 [expr {$yCKL - 0.19}] -0.41 8.69
R m3 -0.79 8.31 0.79 8.69
R m3 0.41 8.31 0.79 [expr {$yCKU + 0.19}]
via2 0.6 $yCKU
H m2 $yCKU 0.4 8.6 0.4
H m2 $yCKU -8.6 0.15 0.4
V m2 0.0 $yCKL $yCKU 0.3
H m2 $yCKL -0.15 16.5 0.4
# output lines and their vss shields
foreach k {i_p q_p q_n i_n} { H m2 $yline($k) -15.0 15.0 0.4 }
foreach k {sh0 sh1 sh2 sh3 sh4} {
    H m2 $yline($k) -18.3 18.3 0.4
    via1 -18.1 $yline($k)
    via1  18.1 $yline($k)
}
# vss: bottom rail (metal 1 on a tap strip, metal 2 above it), mid tap rail, and the two edge spines
R m1 -$XE 0 $XE 0.8
R m2 -$XE 0.1 $XE 0.7
ptap -18.0 18.0 0.4
for {set x -17.0} {$x <= 17.01} {set x [expr {$x + 2.0}]} { via1 $x 0.4 }
R m1 -$XE 15.8 $XE 16.3
ptap -18.0 18.0 $yMID
V m1 -18.1 0 [expr {$yline(sh4) + 0.2}] 0.4
V m1  18.1 0 [expr {$yline(sh4) + 0.2}] 0.4
# vdd18: top rail (metal 1 and 2) and a metal 3 riser down each edge to RD1
R m1 -$XE [expr {$yV - 0.4}] $XE [expr {$yV + 0.4}]
R m2 -$XE [expr {$yV - 0.3}] $XE [expr {$yV + 0.3}]
for {set x -17.0} {$x <= 17.01} {set x [expr {$x + 2.0}]} { via1 $x $yV }
foreach s {-1 1} {
    V m3 [expr {17.4*$s}] -8.7 $yV 0.38
    via2 [expr {17.4*$s}] $yV
}

# ---- clock bias: four straight 0.35 um resistors lying flat (rotated), under CB --------------------------------
# rows: RD2 (vss to vbck), RD1 (vdd18 to vbck), RBp (ckp_g to vbck), RBn (ckn_g to vbck)
place $RD2 RD2  0.0 -3.5 90
place $RD1 RD1 -8.9 -8.5 90
place $RB  RBp -2.0 -13.5 90
place $RB  RBn  2.0 -18.5 90
# RD2: left pad to the vss rail, right pad up to the vbck line
V m1 -16.0 -3.5 0.4 0.4
V m1  16.0 -3.5 -1.0 0.4
# RD1: left pad to the vdd18 riser, right pad up to the vbck line
H m1 -8.5 -17.7 -16.0 0.4
via1 -17.4 -8.5
via2 -17.4 -8.5
V m1 -2.4 -8.5 -1.0 0.4
# RBp: left pad to the ckp_g riser, right pad up to vbck; RBn the mirror
H m1 -13.5 -16.45 -13.5 0.4
via1 -16.2 -13.5
via2 -16.2 -13.5
V m1 9.0 -13.5 -1.0 0.4
H m1 -18.5 13.5 16.45 0.4
via1 16.2 -18.5
via2 16.2 -18.5
V m1 -9.0 -18.5 -1.0 0.4
# vbck line, with its taps
H m2 -1.0 -9.2 16.2 0.4       ;# reaches the CB stack at x 13.6
foreach x {-9.0 -2.4 9.0 16.0} { via1 $x -1.0 }

# CB over the bias resistors, flipped so that its top plate (vbck) reaches to the right: metal 4 from the top
# plate to a via stack on the vbck line well clear of the plate (capm.11, capm.2b); its bottom plate (vss)
# widened on metal 3 up into the bottom rail over its whole width
place $CBc CB 0.0 -12.0 h
V m4 13.6 -4.3 -0.84 0.6
R m4 9.5 -4.6 13.9 -4.0
via2 13.6 -1.0
via3 13.6 -1.0
R m3 13.3 -1.3 13.9 -0.7
R m3 -10.93 -2.0 10.93 0.6
foreach x {-9.5 -7.0 -4.5 -2.0 0.0 2.0 4.5 7.0 9.5} { via2 $x 0.4 }

# ---- tank entry: the couplers, mirrored about the axis; their bottom plates rise on metal 3 at the edges ------
place $CC CCp -8.0 -27.0 h
place $CC CCn  8.0 -27.0
foreach s {-1 1} {
    set xr [expr {16.2*$s}]
    V m3 $xr -27.3 $yCKL 0.38
    via2 $xr $yCKL
    R m3 [expr {11.8*$s}] -27.3 [expr {16.3*$s}] -26.7
    # top plate down to the block's edge on metal 4
    V m4 [expr {7.27*$s}] -31.0 -29.5 1.0
}

# ---- ports, labelled on metal in the top cell -----------------------------------------------------------------
lbl ck_p m4 -7.27 -30.8
lbl ck_n m4  7.27 -30.8
lbl i_p m2 -14.8 $yline(i_p)
lbl i_n m2 -14.8 $yline(i_n)
lbl q_p m2  14.8 $yline(q_p)
lbl q_n m2  14.8 $yline(q_n)
lbl vbn m1 0 5.0
lbl vdd18 m1 0 $yV
lbl vss m1 0 0.4
set i 1
foreach p {ck_p ck_n i_p i_n q_p q_n vbn vdd18 vss} {
    select clear
    findlabel $p
    port make $i
    incr i
}
select clear

save div2q
gds write div2q.gds
puts "div2q: wrote [file normalize div2q.gds]"
drc on
drc check
drc catchup
set n [drc list count total]
puts "div2q: Magic DRC errors: $n"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "  drc: $why at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
quit -noprompt
