# pd_bgr_core layout: bandgap core
# Run in batch from build/layout/; writes pd_bgr_core.gds there.

# Magic otherwise writes .ext files for the kit's fixed pnp cell into the kit's folders.
extract do local
drc off
cellname rename (UNNAMED) pd_bgr_core
load pd_bgr_core

# ---- drawing helpers (um) ----
# Coordinates in um on the 5 nm grid, always written with their unit.
proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
# metal1 / metal2 straps by centre line
proc vm1 {x y0 y1 {w 0.23}} { rect metal1 [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
proc hm2 {y x0 x1 {w 0.32}} { rect metal2 $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }
proc vm2 {x y0 y1 {w 0.32}} { rect metal2 [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
# via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# via2 with its metal2 and metal3 pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# via3 with its metal3 and metal4 pads
proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a stub from a pin at y0 to a metal2 strap at y1, with its via
proc stub {x y0 y1} {
    if {$y1 < $y0} { vm1 $x [expr {$y1 - 0.16}] $y0 } else { vm1 $x $y0 [expr {$y1 + 0.16}] }
    via1 $x $y1
}
# Named metal2 straps: trkY(CH,NET) is a strap's height. Each connection records its x; the strap is drawn
# from its first connection to its last one at the end.
proc to {ch net x y0} {
    global trkY trkX
    stub $x $y0 $trkY($ch,$net)
    lappend trkX($ch,$net) $x
}
# a metal1 vertical meets a strap
proc tap {ch net x} {
    global trkY trkX
    via1 $x $trkY($ch,$net)
    lappend trkX($ch,$net) $x
}
proc straps {} {
    global trkY trkX
    foreach key [array names trkX] {
        set xs [lsort -real $trkX($key)]
        hm2 $trkY($key) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }
}
proc pin {name layer x0 y0 x1 y1 {port 1}} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    label $name c $layer
    if {$port} { port make }
}

# ---- device generators ----
# Each kind is drawn once by the kit's generator; its copies are placed exactly, centred on (x, y).
proc mkdef {gen args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen gen_tmp {*}$args
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    return $def
}
proc place {def name x y} {
    box 0um 0um 0um 0um
    getcell $def child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# MOS geometry of the generator (guard ring on, one gate contact), from the cell's centre: source
# column sx, drain column dx, guard ring metal1 rx; columns from c0 to c1; gate contact g0 to g1 on side
# gs (t or b), its outer edge ge; pins leave the columns at pe and the ring at re, opposite the gate;
# hh is half the cell's height.
proc fet {type w l gs} {
    set w [expr {double($w)}]; set l [expr {double($l)}]
    if {$type eq "p"} { set d 0.18; set gy 0.205; set ry 0.74; set hh [expr {$w/2 + 0.92}] } \
    else              { set d 0.155; set gy 0.16; set ry 0.715; set hh [expr {$w/2 + 0.84}] }
    set sgn [expr {$gs eq "t" ? 1 : -1}]
    # diffusion (and source/drain columns) span
    set c0 [expr {-$w/2 - $sgn*$d}]; set c1 [expr {$w/2 - $sgn*$d}]
    # gate contact metal1 (y0 y1, signed toward gs)
    if {$gs eq "t"} { set g0 [expr {$c1 + $gy}]; set g1 [expr {$g0 + 0.23}] } \
    else            { set g1 [expr {$c0 - $gy}]; set g0 [expr {$g1 - 0.23}] }
    # pin end on the source/drain side, ring metal1 end on that side
    set pe [expr {$gs eq "t" ? $c0 : $c1}]
    set re [expr {$gs eq "t" ? -($w/2 + $ry - 0.11) : ($w/2 + $ry - 0.11)}]
    return [dict create sx [expr {-$l/2 - 0.145}] dx [expr {$l/2 + 0.145}] rx [expr {-$l/2 - 0.715}] \
        c0 $c0 c1 $c1 g0 $g0 g1 $g1 pe $pe re $re ge [expr {$gs eq "t" ? $g1 : $g0}] hh $hh]
}

set defM1  [mkdef sky130_fd_pr__pfet_01v8 w 8 l 20 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defM2  [mkdef sky130_fd_pr__pfet_01v8 w 8 l 20 nf 1 guard 1 topc 0 botc 1 viagl 100]
set defK1  [mkdef sky130_fd_pr__pfet_01v8 w 8 l 2 nf 1 guard 1 topc 0 botc 1 viagl 100]
set defK2  [mkdef sky130_fd_pr__pfet_01v8 w 8 l 2 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defR   [mkdef sky130_fd_pr__res_high_po_0p69 l 23.76 nx 303 guard 1 viagl 100 viagr 100]
set defPLK [mkdef sky130_fd_pr__pfet_01v8 w 0.5 l 20 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defPB  [mkdef sky130_fd_pr__pfet_01v8 w 0.42 l 16 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defPIP [mkdef sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defNIN [mkdef sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defNB  [mkdef sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defNA  [mkdef sky130_fd_pr__nfet_01v8_lvt w 2 l 0.5 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defNZ  [mkdef sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defNS  [mkdef sky130_fd_pr__nfet_01v8 w 1 l 8 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defNN  [mkdef sky130_fd_pr__nfet_01v8 w 2 l 8 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defL   [mkdef sky130_fd_pr__pfet_01v8_lvt w 16 l 2 nf 1 guard 1 topc 1 botc 0 viagl 100]
set defQ   [mkdef sky130_fd_pr__pnp_05v5_W3p40L3p40 nx 1 ny 1]
set defC   [mkdef sky130_fd_pr__cap_mim_m3_1 w 70.7 l 70.7 wmax 100 lmax 100]
set defCZ  [mkdef sky130_fd_pr__cap_mim_m3_1 w 8 l 8]

# ---- left verticals (metal1): VDDA VA VB VREF ----
set xL [dict create VDDA 0.6 VA 1.6 VB 2.6 VREF 3.6]

# =====================================================================================================
# Resistor array: 303 res_high_po_0p69 units of L = 23.76 um at 1.17 um pitch, two shorted dummies at
# each end. R1 (10), R2a (106), R2b (106) and R_out (77) are spread over the array in proportion, and
# the order is mirrored about the centre, so each resistor's centroid is the array's centre.
# =====================================================================================================
set RXc 182.79
set RYc 19.735
place $defR XR $RXc $RYc
proc rx {slot} { global RXc; expr {$RXc + ($slot - 151) * 1.17} }
set rTopPad [expr {$RYc + 13.93}]
set rBotPad [expr {$RYc - 13.93}]
# straps: one per resistor on each side
set rTrk(t,R1) 35.07;  set rTrk(t,R2A) 35.87; set rTrk(t,R2B) 36.67; set rTrk(t,ROUT) 37.47
set rTrk(b,R1) 4.40;   set rTrk(b,R2A) 3.60;  set rTrk(b,R2B) 2.80;  set rTrk(b,ROUT) 2.00
# VSSA rails (metal1)
set rRailT {38.2 38.9}
set rRailB {0.6 1.3}
rect metal1 5.095 [lindex $rRailT 0] 361.2 [lindex $rRailT 1]
rect metal1 5.095 [lindex $rRailB 0] 361.2 [lindex $rRailB 1]
# guard ring to the rails at both sides
set rRingL [expr {$RXc - 177.695}]
set rRingR [expr {$RXc + 177.465}]
rect metal1 $rRingL [lindex $rRailB 0] [expr {$rRingL + 0.23}] [lindex $rRailT 1]
rect metal1 $rRingR [lindex $rRailB 0] [expr {$rRingR + 0.23}] [lindex $rRailT 1]

# the interleave: units sorted by their ideal place; R2a before R2b in the left half, after it in the right
set counts {R1 10 R2A 106 R2B 106 ROUT 77}
set ideal {}
foreach {res n} $counts {
    for {set k 0} {$k < $n} {incr k} {
        set p [expr {($k + 0.5) * 299.0 / $n}]
        set tie [expr {$p < 149.5 ? [lsearch {R1 R2A R2B ROUT} $res] : 3 - [lsearch {R1 R2A R2B ROUT} $res]}]
        lappend ideal [list $p $tie $res]
    }
}
set ideal [lsort -real -index 0 [lsort -integer -index 1 $ideal]]
set slot 2
foreach u $ideal { lappend rSlots([lindex $u 2]) $slot; incr slot }

# a unit end to a strap (t or b side)
proc rend {slot side y} {
    global rTopPad rBotPad
    set x [rx $slot]
    if {$side eq "t"} { stub $x $rTopPad $y } else { stub $x $rBotPad $y }
}
proc rvss {slot side} {
    global rTopPad rBotPad rRailT rRailB
    set x [rx $slot]
    if {$side eq "t"} { vm1 $x $rTopPad [lindex $rRailT 1] 0.3 } else { vm1 $x [lindex $rRailB 0] $rBotPad 0.3 }
}
# dummies
foreach s {0 1 301 302} { rvss $s t; rvss $s b }
# Series chain of each resistor in slot order: unit k (from 1) joins node k-1 and node k; the node between
# units k and k+1 lies on the bottom for odd k and on the top for even k.
proc chain {res startNet endNet} {
    global rSlots rTrk xL
    set sl $rSlots($res)
    set n [llength $sl]
    for {set k 1} {$k < $n} {incr k} {
        set side [expr {$k % 2 ? "b" : "t"}]
        set a [lindex $sl [expr {$k - 1}]]; set b [lindex $sl $k]
        set y $rTrk($side,$res)
        rend $a $side $y; rend $b $side $y
        hm2 $y [rx $a] [rx $b]
    }
    # start: top of unit 1, out to the left vertical of its net
    set a [lindex $sl 0]
    rend $a t $rTrk(t,$res)
    set xv [dict get $xL $startNet]
    hm2 $rTrk(t,$res) [expr {$xv - 0.2}] [rx $a]
    via1 $xv $rTrk(t,$res)
    # end: the free end of unit n
    set z [lindex $sl end]
    set side [expr {$n % 2 ? "b" : "t"}]
    if {$endNet eq "VSSA"} { rvss $z $side } else { rend $z $side $rTrk($side,$res) }
    return [list $z $side]
}
set r1end [chain R1 VB E2]
chain R2A VA VSSA
chain R2B VB VSSA
chain ROUT VREF VSSA

# =====================================================================================================
# Mirror block: 15 slots a row at 21.96 um, a dummy at each end; each cascode sits under its mirror unit,
# its source column on the mirror's drain column. Rows from the bottom: M2 (gate below), strap channel
# C2, K2, the VBPC strap, K1, strap channel C1, M1 (gate above).
# =====================================================================================================
set mRow1 {D A B R A B R PC R B A R B A D}
set mRow2 {D B A R B A R ST R A B R A B D}
proc xm {i} { expr {15.98 + 21.96 * $i} }
# heights, from the bottom: each strap channel has a 0.8 um pitch and 0.6 um clear of the cells
set y 40.5
set vbpBot [list $y [expr {$y + 0.5}]]
set yM2 [expr {$y + 0.7 + 4.92}]
set y [expr {$yM2 + 4.92 + 0.6}]
foreach net {VDDA st_t sa sb sr VA VB VREF} { set trkY(C2,$net) $y; set y [expr {$y + 0.8}] }
set yK2 [expr {$y - 0.8 + 0.76 + 4.92}]
set y [expr {$yK2 + 4.92 + 0.2}]
set vbpc [list $y [expr {$y + 0.5}]]
set yK1 [expr {$y + 0.7 + 4.92}]
set y [expr {$yK1 + 4.92 + 0.6}]
foreach net {bbx VA VB VREF sa sb sr VDDA nbc} { set trkY(C1,$net) $y; set y [expr {$y + 0.8}] }
set yM1 [expr {$y - 0.8 + 0.76 + 4.92}]
set y [expr {$yM1 + 4.92 + 0.2}]
set vbpTop [list $y [expr {$y + 0.5}]]
set gM(1) [fet p 8 20 t]; set gM(2) [fet p 8 20 b]
set gK(1) [fet p 8 2 b];  set gK(2) [fet p 8 2 t]
set dM(1) $defM1; set dM(2) $defM2; set dK(1) $defK1; set dK(2) $defK2
set yM(1) $yM1; set yM(2) $yM2; set yK(1) $yK1; set yK(2) $yK2
set kOut [dict create A VA B VB R VREF]
set kIn [dict create A sa B sb R sr]
set kName [dict create A XMKA B XMKB R XMKR]
set mName [dict create A XMMA B XMMB R XMMR]
# one n-well for the whole block (VDDA)
rect nwell 5.0 [expr {$yM2 - 4.92}] 337.0 [expr {$yM1 + 4.92}]

# gate contact joined to the source column at the gate's end
proc gate2src {x y geo} {
    set sx [expr {$x + [dict get $geo sx]}]
    if {[dict get $geo ge] > 0} {
        rect metal1 [expr {$sx - 0.115}] [expr {$y + [dict get $geo c1] - 0.2}] [expr {$sx + 0.5}] [expr {$y + [dict get $geo g1]}]
    } else {
        rect metal1 [expr {$sx - 0.115}] [expr {$y + [dict get $geo g0]}] [expr {$sx + 0.5}] [expr {$y + [dict get $geo c0] + 0.2}]
    }
}

# one mirror unit and its cascode: row r, slot i, type t
proc mslot {r i t} {
    global gM gK dM dK yM yK kOut kIn kName mName vbpBot vbpTop vbpc cnt
    set ch C$r
    set xm [xm $i]; set xk [expr {$xm + 11.29}]
    set ym $yM($r); set yk $yK($r); set gm $gM($r); set gk $gK($r)
    switch $t {
        D  { set mn XMDUM${r}_$i; set kn XKDUM${r}_$i }
        PC { set mn XMPC; set kn XMD }
        ST { set mn XMST; set kn XKDUM${r}_$i }
        default { incr cnt($t); set mn [dict get $mName $t]_$cnt($t); set kn [dict get $kName $t]_$cnt($t) }
    }
    place $dM($r) $mn $xm $ym
    place $dK($r) $kn $xk $yk
    set pm [expr {$ym + [dict get $gm pe]}]
    set pk [expr {$yk + [dict get $gk pe]}]
    set sgn [expr {$r == 1 ? 1 : -1}]
    # mirror gate to its VBP strap; a dummy's gate to its source, so that all its pins are shorted
    set sy [expr {$r == 1 ? [lindex $vbpTop 0] : [lindex $vbpBot 1]}]
    if {$t eq "D"} { gate2src $xm $ym $gm } else {
        rect metal1 [expr {$xm - 1.0}] [expr {$ym + [dict get $gm ge]}] [expr {$xm + 1.0}] $sy
    }
    # mirror guard ring to its source column
    set re [expr {$ym + [dict get $gm re]}]
    rect metal1 [expr {$xm - 10.83}] $re [expr {$xm - 10.03}] [expr {$re + $sgn*0.73}]
    to $ch VDDA [expr {$xm - 10.145}] $pm
    # cascode gate to the VBPC strap (a dummy's to its source), its guard ring to VDDA
    set sy [expr {$r == 1 ? [lindex $vbpc 1] : [lindex $vbpc 0]}]
    if {$t eq "D" || $t eq "ST"} { gate2src $xk $yk $gk } else {
        rect metal1 [expr {$xk - 0.5}] [expr {$yk + [dict get $gk ge]}] [expr {$xk + 0.5}] $sy
    }
    set rek [expr {$yk + [dict get $gk re]}]
    to $ch VDDA [expr {$xk - 1.715}] $rek
    set xd [expr {$xm + 10.145}]
    switch $t {
        D {
            to $ch VDDA $xd $pm
            to $ch VDDA $xd $pk
            to $ch VDDA [expr {$xk + 1.145}] $pk
        }
        PC {
            to $ch nbc $xd $pm
            # XMD: source to bbx, drain joined to its gate
            to $ch bbx $xd $pk
            rect metal1 [expr {$xk + 0.7}] [expr {$yk + [dict get $gk g0]}] [expr {$xk + 1.26}] [expr {$yk + [dict get $gk c0] + 0.2}]
        }
        ST {
            to $ch st_t $xd $pm
            # dummy cascode: source to its guard ring, drain to VDDA
            rect metal1 [expr {$xk - 1.83}] $rek [expr {$xk - 1.03}] [expr {$rek - $sgn*0.73}]
            to $ch VDDA [expr {$xk + 1.145}] $pk
        }
        default {
            # mirror drain straight onto the cascode source, and onto its branch's strap
            vm1 $xd $pm $pk
            tap $ch [dict get $kIn $t] $xd
            to $ch [dict get $kOut $t] [expr {$xk + 1.145}] $pk
        }
    }
}
array set cnt {A 0 B 0 R 0}
for {set i 0} {$i < 15} {incr i} { mslot 1 $i [lindex $mRow1 $i] }
for {set i 0} {$i < 15} {incr i} { mslot 2 $i [lindex $mRow2 $i] }

# VBP straps joined on the right; the VBPC strap leaves on metal2
rect metal1 5.0 [lindex $vbpBot 0] 338.0 [lindex $vbpBot 1]
rect metal1 5.0 [lindex $vbpTop 0] 338.0 [lindex $vbpTop 1]
rect metal1 337.6 [lindex $vbpBot 0] 338.0 [lindex $vbpTop 1]
rect metal1 26.5 [lindex $vbpc 0] 335.4 [lindex $vbpc 1]
set yVbpc [expr {([lindex $vbpc 0] + [lindex $vbpc 1]) / 2}]
via1 335.0 $yVbpc

# =====================================================================================================
# Start-up and bias row: PMOS (VDDA well), NMOS, and the start-up's lvt PMOS in their own well on st_t.
# Gates leave upward to channel U, sources, drains and guard rings downward to channel L.
# =====================================================================================================
set y [expr {[lindex $vbpTop 1] + 0.92}]
foreach net {VSSA VDDA st_t bbx EN_EA STB Z EN_CMP st_d VBPC} { set trkY(L,$net) $y; set y [expr {$y + 0.8}] }
set yLoc $y
set yRow [expr {$yLoc + 0.8}]
# the tallest cell (lvt, W = 16) sets the upper channel
set y [expr {$yRow + 17.84 + 0.66}]
foreach net {VBPC STB VREF Z EN_CMP VA st_d nbc VB E2 VDDA} { set trkY(U,$net) $y; set y [expr {$y + 0.8}] }
# name def type W L x-centre gate source drain ring; "-" is a pin on the local strap, "=" a diode
set misc {
    XMB   PB  p 0.42 16  13.98   VBPC   VDDA bbx    VDDA
    XMIP  PIP p 0.42 1   24.44   STB    VDDA EN_EA  VDDA
    XMLK1 PLK p 0.5  20  36.90   VREF   VDDA -      VDDA
    XMLK2 PLK p 0.5  20  58.86   VREF   -    -      VDDA
    XMLK3 PLK p 0.5  20  80.82   VREF   -    -      VDDA
    XMLK4 PLK p 0.5  20  102.78  VREF   -    Z      VDDA
    XMPA  PLK p 0.5  20  124.74  Z      VDDA -      VDDA
    XMPB  PLK p 0.5  20  146.70  EN_CMP -    STB    VDDA
    XMIN  NIN n 0.42 1   165.105 STB    VSSA EN_EA  VSSA
    XMNB  NB  n 1    0.5 167.905 Z      VSSA STB    VSSA
    XMNA  NA  n 2    0.5 170.455 EN_CMP VSSA STB    VSSA
    XMZ   NZ  n 1    1   173.255 VA     VSSA Z      VSSA
    XMSN2 NS  n 1    8   179.805 st_d   VSSA EN_CMP VSSA
    XMSN1 NS  n 1    8   189.855 st_d   VSSA =      VSSA
    XMN1  NN  n 2    8   199.905 nbc    VSSA =      VSSA
    XMN2  NN  n 2    8   209.955 nbc    VSSA VBPC   VSSA
    XMSA1 L   p 16   2   221.86  VB     st_t EN_CMP st_t
    XMSA2 L   p 16   2   225.82  VB     st_t EN_CMP st_t
    XMSB  L   p 16   2   229.78  E2     st_t st_d   st_t
}
set loc {}
foreach {name def type w l x g s d rg} $misc {
    set geo [fet [expr {$type eq "n" ? "n" : "p"}] $w $l t]
    set y [expr {$yRow + [dict get $geo hh]}]
    place [set def$def] $name $x $y
    set pe [expr {$y + [dict get $geo pe]}]
    to U $g $x [expr {$y + [dict get $geo ge]}]
    to L $rg [expr {$x + [dict get $geo rx]}] [expr {$y + [dict get $geo re]}]
    foreach {net px} [list $s [expr {$x + [dict get $geo sx]}] $d [expr {$x + [dict get $geo dx]}]] {
        switch -- $net {
            - { stub $px $pe $yLoc; lappend loc $px }
            = { rect metal1 [expr {$x + $l/2.0 - 0.2}] [expr {$y + [dict get $geo c1] - 0.2}] [expr {$px + 0.115}] [expr {$y + [dict get $geo g1]}] }
            default { to L $net $px $pe }
        }
    }
}
# lk1 lk2 lk3 and nor1: each between two neighbours on the local strap
foreach {a b} $loc { hm2 $yLoc [expr {$a - 0.16}] [expr {$b + 0.16}] }

# links between the two channels, in the gaps between the groups
foreach {net x} {STB 159.7 Z 161.3 EN_CMP 216.6 st_d 218.2} {
    vm1 $x $trkY(L,$net) $trkY(U,$net) 0.3
    tap L $net $x; tap U $net $x
}

# =====================================================================================================
# Vertical straps (metal1)
# =====================================================================================================
# left: the resistor ends and both mirror channels
vm1 [dict get $xL VDDA] $trkY(C2,VDDA) $trkY(C1,VDDA) 0.4
tap C2 VDDA [dict get $xL VDDA]; tap C1 VDDA [dict get $xL VDDA]
foreach net {VA VB VREF} {
    set x [dict get $xL $net]
    vm1 $x [expr {$net eq "VB" ? $rTrk(t,R1) : ($net eq "VA" ? $rTrk(t,R2A) : $rTrk(t,ROUT))}] $trkY(C1,$net) 0.4
    tap C2 $net $x; tap C1 $net $x
}
via1 [dict get $xL VB] $rTrk(t,R2B)

# right of the mirror block: up to the start-up and bias row
set xR [dict create VSSA 339.0 VDDA 340.0 st_t 341.0 bbx 342.0 VBPC 343.0 nbc 344.0 VA 345.0 VB 346.0 VREF 347.0]
vm1 339.0 [lindex $rRailT 0] $trkY(L,VSSA) 0.3
tap L VSSA 339.0
vm1 340.0 $trkY(C2,VDDA) $trkY(U,VDDA) 0.3
tap C2 VDDA 340.0; tap C1 VDDA 340.0; tap L VDDA 340.0; tap U VDDA 340.0
vm1 341.0 $trkY(C2,st_t) $trkY(L,st_t) 0.3
tap C2 st_t 341.0; tap L st_t 341.0
vm1 342.0 $trkY(C1,bbx) $trkY(L,bbx) 0.3
tap C1 bbx 342.0; tap L bbx 342.0
vm1 343.0 $yVbpc $trkY(U,VBPC) 0.3
hm2 $yVbpc 334.84 343.16
via1 343.0 $yVbpc
tap L VBPC 343.0; tap U VBPC 343.0
foreach net {nbc VA VB VREF} {
    set x [dict get $xR $net]
    vm1 $x $trkY(C1,$net) $trkY(U,$net) 0.3
    tap C1 $net $x; tap U $net $x
}
# each branch's mirror drains in both rows
foreach {net x} {sa 348.0 sb 349.0 sr 350.0} {
    vm1 $x $trkY(C2,$net) $trkY(C1,$net) 0.3
    tap C2 $net $x; tap C1 $net $x
}

# =====================================================================================================
# pnp array, 3 x 3 at 6.44 um: Q1 in the centre, Q2 around it. Base tied to collector on local
# interconnect in every cell, collector to VSSA; each Q2 emitter has its own strap to the E2 ring.
# =====================================================================================================
set qX0 368.0; set qY0 4.5; set qP 6.44
proc qx {c} { global qX0 qP; expr {$qX0 + $c * $qP} }
proc qy {r} { global qY0 qP; expr {$qY0 + $r * $qP} }
set qn 1
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        if {$r == 1 && $c == 1} { set nm XQ1 } else { set nm XQ2_$qn; incr qn }
        place $defQ $nm [qx $c] [qy $r]
        set x0 [qx $c]; set y0 [qy $r]
        # base ring to collector ring, on all four sides
        rect locali [expr {$x0 + 0.5}] [expr {$y0 + 3.0}] [expr {$x0 + 1.1}] [expr {$y0 + 3.7}]
        rect locali [expr {$x0 + 5.6}] [expr {$y0 + 3.0}] [expr {$x0 + 6.2}] [expr {$y0 + 3.7}]
        rect locali [expr {$x0 + 3.0}] [expr {$y0 + 0.5}] [expr {$x0 + 3.7}] [expr {$y0 + 1.1}]
        rect locali [expr {$x0 + 3.0}] [expr {$y0 + 5.6}] [expr {$x0 + 3.7}] [expr {$y0 + 6.2}]
    }
}
set qX1 [expr {$qX0 + 2 * $qP + 6.7}]; set qY1 [expr {$qY0 + 2 * $qP + 6.7}]
# E2 ring (metal1) round the array
set eL [expr {$qX0 - 1.7}]; set eR [expr {$qX1 + 1.7}]; set eB [expr {$qY0 - 1.7}]; set eT [expr {$qY1 + 1.7}]
rect metal1 $eL $eB [expr {$eL + 0.7}] $eT
rect metal1 [expr {$eR - 0.7}] $eB $eR $eT
rect metal1 $eL $eB $eR [expr {$eB + 0.7}]
rect metal1 $eL [expr {$eT - 0.7}] $eR $eT
# Q2 emitter straps (cell column, row, direction to the ring)
proc q2strap {c r dir} {
    global eL eR eB eT
    set xc [expr {[qx $c] + 3.35}]; set yc [expr {[qy $r] + 3.35}]
    switch $dir {
        w { rect metal1 $eL [expr {$yc - 0.6}] [expr {$xc - 1.2}] [expr {$yc + 0.6}] }
        e { rect metal1 [expr {$xc + 1.2}] [expr {$yc - 0.6}] $eR [expr {$yc + 0.6}] }
        s { rect metal1 [expr {$xc - 0.6}] $eB [expr {$xc + 0.6}] [expr {$yc - 1.2}] }
        n { rect metal1 [expr {$xc - 0.6}] [expr {$yc + 1.2}] [expr {$xc + 0.6}] $eT }
    }
}
q2strap 0 0 w
q2strap 1 0 s
q2strap 2 0 e
q2strap 0 1 w
q2strap 2 1 e
q2strap 0 2 w
q2strap 1 2 n
q2strap 2 2 e
# collector to the VSSA rail (extended below the array), under the ring, at the two lower corners
rect metal1 361.2 [lindex $rRailB 0] 438.8 [lindex $rRailB 1]
foreach x [list [expr {$qX0 + 0.13}] [expr {$qX1 - 0.625}]] {
    rect locali $x [expr {[lindex $rRailB 0] + 0.05}] [expr {$x + 0.495}] [expr {$qY0 + 0.6}]
    set xc [expr {$x + 0.2475}]; set yc [expr {([lindex $rRailB 0] + [lindex $rRailB 1]) / 2}]
    rect viali [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}
# E2: ring to the E2 vertical, which joins R1's end and rises to the start-up row
set xE2 362.5
set yQ1 [expr {[qy 1] + 3.35}]; set xQ1 [expr {[qx 1] + 3.35}]
rect metal1 $xE2 [expr {$yQ1 - 0.35}] [expr {$eL + 0.1}] [expr {$yQ1 + 0.35}]
vm1 $xE2 [expr {$yQ1 - 0.35}] $trkY(U,E2) 0.4
lassign $r1end z side
hm2 $rTrk(t,R1) [rx $z] [expr {$xE2 + 0.16}]
via1 $xE2 $rTrk(t,R1)
tap U E2 $xE2
# Q1 emitter (VA): up on metal2 across the ring, to the VA vertical
set xVA 363.5; set yVA 26.6
via1 $xQ1 $yQ1
vm2 $xQ1 $yQ1 [expr {$yVA + 0.25}] 0.5
hm2 $yVA [expr {$xVA - 0.16}] [expr {$xQ1 + 0.25}] 0.5
via1 $xVA $yVA
vm1 $xVA $yVA $trkY(C1,VA) 0.4
tap C1 VA $xVA

# =====================================================================================================
# Capacitors
# =====================================================================================================
# XCREF 10 pF: top plate (metal4) VREF, bottom plate (metal3) VSSA
set cX [expr {367.0 + 36.28}]; set cY [expr {27.0 + 35.55}]
place $defC XCREF $cX $cY
set yC $trkY(C1,VREF)
# VREF: metal2 to a metal3 island clear of the plate, up to metal4 and onto the top plate
tap C1 VREF 364.35
via2 364.35 $yC
rect metal3 364.0 [expr {$yC - 0.5}] 365.6 [expr {$yC + 0.5}]
via3 365.1 $yC
rect metal4 364.8 [expr {$yC - 0.3}] 368.0 [expr {$yC + 0.3}]
# VSSA: onto the bottom plate's strip beyond the top plate
set xCv [expr {$cX + 35.1}]
vm1 $xCv [lindex $rRailB 1] 27.6 0.4
via1 $xCv 27.6
vm2 $xCv 27.6 28.6
via2 $xCv 28.6
# XCZ: top plate VDDA, bottom plate Z, over the upper channel
set zX 354.5; set zY [expr {$trkY(U,Z) + 1.6}]
place $defCZ XCZ $zX $zY
# Z onto the bottom plate beside the top plate (no via2 under the MIM)
set xZv [expr {$zX + 4.1}]
tap U Z $xZv
via2 $xZv $trkY(U,Z)
# VDDA: metal3 island clear of the plate, up to metal4 and onto the top plate
tap U VDDA 346.5
via2 346.5 $trkY(U,VDDA)
rect metal3 346.2 [expr {$trkY(U,VDDA) - 0.9}] 347.3 [expr {$trkY(U,VDDA) + 0.3}]
via3 347.0 [expr {$trkY(U,VDDA) - 0.5}]
rect metal4 346.7 [expr {$trkY(U,VDDA) - 0.8}] 351.0 [expr {$trkY(U,VDDA) - 0.2}]

straps

# =====================================================================================================
# Ports and inner nets
# =====================================================================================================
foreach net {VDDA VA VB VREF} {
    set x [dict get $xL $net]
    pin $net metal1 [expr {$x - 0.2}] 60.0 [expr {$x + 0.2}] 61.0
}
pin VSSA metal1 10.0 [lindex $rRailT 0] 12.0 [lindex $rRailT 1]
pin VBP metal1 10.0 [lindex $vbpTop 0] 12.0 [lindex $vbpTop 1]
pin VBPC metal1 30.0 [lindex $vbpc 0] 32.0 [lindex $vbpc 1]
pin EN_EA metal2 100.0 [expr {$trkY(L,EN_EA) - 0.16}] 101.0 [expr {$trkY(L,EN_EA) + 0.16}]
pin E2 metal1 [expr {$xE2 - 0.2}] 60.0 [expr {$xE2 + 0.2}] 61.0 0
pin Z metal2 162.0 [expr {$trkY(L,Z) - 0.16}] 163.0 [expr {$trkY(L,Z) + 0.16}] 0

select top cell
gds write pd_bgr_core
