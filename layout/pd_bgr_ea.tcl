# pd_bgr_ea layout: error amplifier
# Run in batch from build/layout/; writes pd_bgr_ea.gds there. Coordinates in um.

drc off
if {[file exists pd_bgr_ea.mag]} { file delete pd_bgr_ea.mag }
load pd_bgr_ea

# ---- painting helpers ----

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc via1 {x y} { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2 {x y} { sq metal2 $x $y 0.40; sq metal3 $x $y 0.40; sq via2 $x $y 0.28 }
proc via3 {x y} { sq metal3 $x $y 0.50; sq metal4 $x $y 0.50; sq via3 $x $y 0.32 }

# metal2 bus along a row
proc bus {y x1 x2} { hwire metal2 $x1 $x2 $y 0.32 }

# metal3 strap between two metal2 buses, via2 at each end
proc riser {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.40
    via2 $x $y1
    via2 $x $y2
}

# metal3 strap between two metal1 rings, via1 and via2 at each end
proc railstrap {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.40
    foreach y [list $y1 $y2] { via1 $x $y; via2 $x $y }
}

# ---- tap rings ----

# One straight tap strip on its centre line: diffusion, li and metal1 along its length,
# contacts stopped short of the ends so that strips can meet at corners and bars.
proc tapseg {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff; set ct nsubdiffcont
    } else {
        set diff psubdiff; set ct psubdiffcont
    }
    set h 0.085
    if {$y1 == $y2} {
        rect locali [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $diff  [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $ct    [expr {$x1 + 0.4}] [expr {$y1 - $h}] [expr {$x2 - 0.4}] [expr {$y1 + $h}]
        rect viali  [expr {$x1 + 0.5}] [expr {$y1 - $h}] [expr {$x2 - 0.5}] [expr {$y1 + $h}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    } else {
        rect locali [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $diff  [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $ct    [expr {$x1 - $h}] [expr {$y1 + 0.4}] [expr {$x1 + $h}] [expr {$y2 - 0.4}]
        rect viali  [expr {$x1 - $h}] [expr {$y1 + 0.5}] [expr {$x1 + $h}] [expr {$y2 - 0.5}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    }
}

# Guard ring on the centre-line rectangle, with horizontal bars between rows; an n ring
# gets its n-well.
proc ring {kind x1 y1 x2 y2 {bars {}}} {
    set ys [lsort -real [concat $y1 $bars $y2]]
    foreach y $ys { tapseg $kind $x1 $y $x2 $y }
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        tapseg $kind $x1 [lindex $ys $i] $x1 [lindex $ys $i+1]
        tapseg $kind $x2 [lindex $ys $i] $x2 [lindex $ys $i+1]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
}

# ---- devices ----

# Place a generator device centred on (x, y); one definition for each size.
proc dev {name type w l x y} {
    global DEFS DV
    set key $type/$w/$l
    if {![info exists DEFS($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$type gen_$name w $w l $l nf 1 guard 0
        select cell gen_$name
        set DEFS($key) [lindex [lindex [what -list] 2] 0 1]
        delete
    }
    getcell $DEFS($key) child 0 0 parent [g $x]um [g $y]um
    identify $name
    select clear
    set kind [expr {[string match *pfet* $type] ? "p" : "n"}]
    set DV($name) [list $kind $w $l $x $y]
}

proc dv {name} { global DV; return $DV($name) }

# via1 on a source/drain strip (l or r) at dy from the centre; the pad is flush with the
# strip's inner edge and grows outward, away from the gate contact.
proc sdv {name side dy} {
    lassign [dv $name] kind w l x y
    set s [expr {$side eq "r" ? 1 : -1}]
    set vx [expr {$x + $s * ($l / 2.0 + 0.19)}]
    via1 $vx [expr {$y + $dy}]
    return $vx
}

# centre of the top (t) or bottom (b) gate contact strip
proc gty {name tb} {
    lassign [dv $name] kind w l x y
    set off [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
    return [expr {$tb eq "t" ? $y + $off : $y - $off}]
}

# via1 on a gate contact strip
proc gv {name tb {dx 0}} {
    lassign [dv $name] kind w l x y
    via1 [expr {$x + $dx}] [gty $name $tb]
}

# Widen a source/drain strip outward and run a metal1 leg to y2 (a ring bar or a bus);
# returns the leg's centre x.
proc leg {name side y2} {
    lassign [dv $name] kind w l x y
    set s [expr {$side eq "r" ? 1 : -1}]
    set xi [expr {$x + $s * ($l / 2.0 + 0.03)}]
    set xo [expr {$x + $s * ($l / 2.0 + 0.26)}]
    rect metal1 $xi [expr {$y - $w / 2.0}] [expr {$xo + $s * 0.55}] [expr {$y + $w / 2.0}]
    rect metal1 [expr {$xo + $s * 0.09}] $y [expr {$xo + $s * 0.55}] $y2
    return [expr {$xo + $s * 0.32}]
}

# gate strip straight to a ring bar (dummies)
proc gtie {name tb y2} {
    lassign [dv $name] kind w l x y
    rect metal1 [expr {$x - 0.5}] [gty $name $tb] [expr {$x + 0.5}] $y2
}

# top gate strip joined to the right strip (diode)
proc diode {name} {
    lassign [dv $name] kind w l x y
    set top [expr {$y + $w / 2.0 + ($kind eq "p" ? 0.435 : 0.39)}]
    rect metal1 [expr {$x + $l / 2.0 - 0.1}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x + $l / 2.0 + 0.26}] $top
}

# dummy: both strips and the gate to the ring bar at y2
proc dummy {name tb y2} {
    leg $name l $y2
    leg $name r $y2
    gtie $name $tb $y2
}

proc lab {name layer x y {port 0}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    if {$port} { port make }
}

set P  sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N  sky130_fd_pr__nfet_01v8

# ---- floorplan ----
# P row (top): the VDDA mirror units. A (left, middle): the input pair in its TAIL well.
# N (left, bottom): the NMOS load, cascodes, stage 2. S (left, above A): start-up hooks.
# C (right): the Miller capacitor. The channel between A/N and C carries the metal3 risers.
set pitch 22.0
proc col {i} { return [expr {12.6 + $::pitch * $i}] }
# one row of equal devices, column 0 onwards
proc row {type w l y names} {
    set i 0
    foreach n $names { dev $n $type $w $l [col $i] $y; incr i }
}

# channel risers
set xD1 137.0
set xO1 138.5
set xOUT 140.0
set xVCN 141.5
set xTAIL 143.0

# ---- P row: PMOS mirror units, W=8 L=20 ----
# X D D D D T T B T T D D D D X: XMD1 (8) and XMT1 (4) centred on XMBU, dummies at the ends.
set yP 132.8
set yPb 127.0
set yPt 138.6
ring n 1.0 $yPb 332.2 $yPt

set units {X D D D D T T B T T D D D D X}
set nd 0; set nt 0; set nx 0
for {set i 0} {$i < 15} {incr i} {
    set u [lindex $units $i]
    switch $u {
        X { set name XDP_[incr nx] }
        D { set name XMD1_[incr nd] }
        T { set name XMT1_[incr nt] }
        B { set name XMBU }
    }
    dev $name $P 8 20 [col $i] $yP
    set ROWP($i) $name
}

set yVBP  [expr {$yP + 4.32}]
set yPTL  [expr {$yP + 1.5}]
set yPVC  $yP
set yPOUT [expr {$yP - 1.5}]
for {set i 0} {$i < 15} {incr i} {
    set name $ROWP($i)
    switch [lindex $units $i] {
        X { dummy $name b $yPb }
        D { leg $name l $yPb; sdv $name r -1.5; diode $name }
        T { leg $name l $yPb; sdv $name r 1.5; gv $name t }
        B { leg $name l $yPb; sdv $name r 0; gv $name t }
    }
}
# buses: VBP (gates), TAIL, VCN, OUT
bus $yVBP  [col 5] [col 9]
bus $yPTL  [expr {[col 5] + 10.19}] [expr {[col 9] + 10.19}]
bus $yPVC  $xVCN [expr {[col 7] + 10.19}]
bus $yPOUT [expr {[col 1] + 10.19}] [expr {[col 13] + 10.19}]

# ---- A: input pair, pfet_01v8_lvt W=22.5 L=20 halves in the TAIL well ----
# Upper row ABBA: M1A M2A M2A M1A; lower row BAAB: M2B M1B M1B M2B; dummies at the ends.
set yA1 62.8
set yA2 36.6
set yAb 23.5
set yAm 49.7
set yAt 75.9
ring n 1.0 $yAb 134.2 $yAt [list $yAm]

row $PL 22.5 20 $yA1 {XDA_1 XM1A_1 XM2A_1 XM2A_2 XM1A_2 XDA_2}
row $PL 22.5 20 $yA2 {XDA_3 XM2B_1 XM1B_1 XM1B_2 XM2B_2 XDA_4}

# upper row: sources to the ring (TAIL)
foreach d {XDA_1 XDA_2} { dummy $d t $yAt }
foreach d {XM1A_1 XM1A_2} { leg $d l $yAt; sdv $d r 3.0; gv $d t }
foreach d {XM2A_1 XM2A_2} { leg $d l $yAt; sdv $d r -3.0; gv $d b }
# lower row
foreach d {XDA_3 XDA_4} { dummy $d b $yAb }
foreach d {XM2B_1 XM2B_2} { sdv $d l 2.0; sdv $d r -6.0; gv $d b }
foreach d {XM1B_1 XM1B_2} { sdv $d l 6.0; sdv $d r -2.0; gv $d t }

set yINM1 [gty XM1A_1 t]
set yINP1 [gty XM2A_1 b]
set yINM2 [gty XM1B_1 t]
set yINP2 [gty XM2B_1 b]
# upper row buses: INM, M1X, M2X, INP
bus $yINM1 [col 1] [col 4]
bus [expr {$yA1 + 3.0}] [expr {[col 1] + 10.19}] [expr {[col 4] + 10.19}]
bus [expr {$yA1 - 3.0}] [expr {[col 2] + 10.19}] [expr {[col 3] + 10.19}]
bus $yINP1 [col 2] [col 3]
# lower row buses: INM, M1X, M2X, D1, O1, INP
bus $yINM2 [col 2] [col 3]
bus [expr {$yA2 + 6.0}] [expr {[col 2] - 10.19}] [expr {[col 3] - 10.19}]
bus [expr {$yA2 + 2.0}] [expr {[col 1] - 10.19}] [expr {[col 4] - 10.19}]
bus [expr {$yA2 - 2.0}] [expr {[col 2] + 10.19}] $xD1
bus [expr {$yA2 - 6.0}] [expr {[col 1] + 10.19}] $xO1
bus $yINP2 [col 1] [col 4]

# rows joined: M1X, M2X, INM, INP
set xM1X [col 2]
set xM2X [col 3]
set xINM [expr {[col 2] + 11.0}]
set xINP [expr {[col 2] + 5.4}]
riser $xM1X [expr {$yA2 + 6.0}] [expr {$yA1 + 3.0}]
riser $xM2X [expr {$yA2 + 2.0}] [expr {$yA1 - 3.0}]
riser $xINM $yINM2 $yINM1
riser $xINP $yINP2 $yINP1

# TAIL well ring to the channel
via1 134.2 $yA1
bus $yA1 134.2 $xTAIL
via2 $xTAIL $yA1

# ---- N: NMOS, VSSA ring ----
# Lower row: load X M3A M4A M4B M3B X (W=4 L=20). Upper row: XMBN, cascodes X M3C M4C X, XM5.
set yN1 5.0
set yN2 14.6
set yNb 1.0
set yNm 8.8
set yNt 20.4
ring p 1.0 $yNb 134.2 $yNt [list $yNm]

row $N 4 20 $yN1 {XDN_1 XM3A XM4A XM4B XM3B XDN_2}

foreach d {XDN_1 XDN_2} { dummy $d b $yNb }
leg XM3A l $yNb; sdv XM3A r 1.5; gv XM3A t
leg XM4A l $yNb; sdv XM4A r 0.5; gv XM4A t
sdv XM4B l 0.5; sdv XM4B r -0.5; gv XM4B t
sdv XM3B l 1.5; sdv XM3B r -1.5; gv XM3B t

set yND1 [gty XM3A t]
# load buses: D1 (gates), N3A, N4A
bus $yND1 [col 1] $xD1
bus [expr {$yN1 + 1.5}] [expr {[col 1] + 10.19}] [expr {[col 4] - 10.19}]
bus [expr {$yN1 + 0.5}] [expr {[col 2] + 10.19}] [expr {[col 3] - 10.19}]

# XMBN sits high so that its top gate strip lines up with the cascodes' (the VCN bus).
dev XMBN  $N 1 20 40.0 [expr {$yN2 + 3.5}]
dev XDN_3 $N 8 2 110.4 $yN2
dev XM3C  $N 8 2 114.0 $yN2
dev XM4C  $N 8 2 117.6 $yN2
dev XDN_4 $N 8 2 121.2 $yN2
dev XM5   $N 8 2 127.0 $yN2

leg XMBN l $yNt; diode XMBN; gv XMBN t
foreach d {XDN_3 XDN_4} { dummy $d b $yNm }
sdv XM3C l -3.0; sdv XM3C r 3.0; gv XM3C t
sdv XM4C l -1.5; sdv XM4C r 1.5; gv XM4C t
leg XM5 l $yNm; sdv XM5 r 0; gv XM5 b

set yNVC [gty XM3C t]
# upper row buses: VCN (gates), D1, O1, OUT, O1 (XM5 gate)
bus $yNVC 40.0 $xVCN
bus [expr {$yN2 + 3.0}] [expr {114.0 + 1.19}] $xD1
bus [expr {$yN2 + 1.5}] [expr {117.6 + 1.19}] $xO1
bus $yN2 [expr {127.0 + 1.19}] $xOUT
set yNO1g [gty XM5 b]
bus $yNO1g 127.0 $xO1

# load to cascodes: N3, N4
set xN3 112.5
set xN4 116.3
bus [expr {$yN1 - 1.5}] [expr {[col 4] + 10.19}] $xN3
bus [expr {$yN1 - 0.5}] [expr {[col 3] + 10.19}] $xN4
riser $xN3 [expr {$yN1 - 1.5}] [expr {$yN2 - 3.0}]
riser $xN4 [expr {$yN1 - 0.5}] [expr {$yN2 - 1.5}]

# ---- S: start-up hooks ----
set yS 82.5
set ySb 79.5
set ySt 85.5
ring p 2.2 $ySb 7.0 $ySt
ring n 9.0 $ySb 47.6 $ySt

dev XMI2 $N 0.42 1 4.5 $yS
dev XMI1 $P 0.42 1 11.5 $yS
dev XMKK $P 0.42 8 19.0 $yS
dev XMH  $P 0.5 20 36.0 $yS

set yENB [expr {$yS + 0.55}]
set yEN  [expr {$yS - 0.51}]
set ySO1 [expr {$yS - 2.0}]
# inverter EN to ENB; XMKK's drain to O1 below the row, XMH's to TAIL along it
leg XMI2 l $ySb
via1 [leg XMI2 r [expr {$yENB + 0.16}]] $yENB
gv XMI2 b
leg XMI1 l $ySb
via1 [leg XMI1 r [expr {$yENB + 0.16}]] $yENB
gv XMI1 b
leg XMKK l $ySb
set x [sdv XMKK r 0]
gv XMKK t
rect metal2 [expr {$x - 0.16}] $ySO1 [expr {$x + 0.16}] $yS
bus $ySO1 $x $xO1
leg XMH l $ySb
set x [sdv XMH r 0]
gv XMH t
bus $yS $x $xTAIL
bus $yENB 5.58 36.0
bus $yEN 4.5 11.5

# rails joined: S's VDDA ring to the P ring, S's VSSA ring to the N ring
railstrap 30.0 $ySt $yPb
railstrap 4.5 $yNt $ySb

# ---- C: Miller capacitor, 30 pF MIM; top plate OUT, bottom plate O1 ----
set wC 122.5
set lC 122.5
set xC 208.0
set yC 63.0
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 gen_XCC w $wC l $lC wmax 125 lmax 125
select cell gen_XCC
set cdef [lindex [lindex [what -list] 2] 0 1]
delete
getcell $cdef child 0 0 parent [g $xC]um [g $yC]um
identify XCC
select clear
# The generator shifts the plate 0.73 um left of the cell's origin (its contact is on the right).
set capl [expr {$xC - $wC / 2.0 - 0.73}]
# top plate: metal4 out past the bottom plate, down to the OUT riser
set yCOUT [expr {$yC + $lC / 4.0}]
rect metal4 [expr {$xOUT - 0.25}] [expr {$yCOUT - 0.5}] [expr {$capl + 2.0}] [expr {$yCOUT + 0.5}]
via3 $xOUT $yCOUT
# bottom plate: metal3 tab, via2 to metal2, to the O1 riser
set yCO1 [expr {$yC - $lC / 4.0}]
rect metal3 [expr {$capl - 1.2}] [expr {$yCO1 - 0.5}] [expr {$capl + 0.5}] [expr {$yCO1 + 0.5}]
via2 [expr {$capl - 0.8}] $yCO1
bus $yCO1 $xO1 [expr {$capl - 0.8}]

# ---- channel risers ----
vwire metal3 $xD1 $yND1 [expr {$yA2 - 2.0}] 0.40
foreach y [list $yND1 [expr {$yN2 + 3.0}] [expr {$yA2 - 2.0}]] { via2 $xD1 $y }
vwire metal3 $xO1 $yNO1g $ySO1 0.40
foreach y [list $yNO1g [expr {$yN2 + 1.5}] [expr {$yA2 - 6.0}] $yCO1 $ySO1] { via2 $xO1 $y }
vwire metal3 $xOUT $yN2 $yPOUT 0.40
foreach y [list $yN2 $yPOUT] { via2 $xOUT $y }
vwire metal3 $xVCN $yNVC $yPVC 0.40
foreach y [list $yNVC $yPVC] { via2 $xVCN $y }
vwire metal3 $xTAIL $yA1 $yPTL 0.40
foreach y [list $yA1 $yS $yPTL] { via2 $xTAIL $y }

# ---- labels ----
lab VDDA metal1 1.0 $yP 1
lab VSSA metal1 1.0 $yN2 1
lab INP  metal3 $xINP 40.0 1
lab INM  metal3 $xINM 60.0 1
lab OUT  metal3 $xOUT 110.0 1
lab VBP  metal2 200.0 $yVBP 1
lab EN   metal2 8.0 $yEN 1
lab TAIL metal3 $xTAIL 100.0
lab M1X  metal3 $xM1X 55.0
lab M2X  metal3 $xM2X 50.0
lab D1   metal3 $xD1 25.0
lab O1   metal3 $xO1 60.0

select top cell
gds write pd_bgr_ea.gds
