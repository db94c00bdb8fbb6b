# recsar_dac: the drawn DAC core (both arrays, their bottom-plate drivers and the support devices).
# Run from the project root (layout/layout.mk does):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac.tcl
# Writes build/layout/recsar_dac.mag and .gds: the cell recsar_dac of cells/recsar_dac.spice, port for
# port. The transistors, their sizes and connections come from cells/recsar_dac.py --devices (the
# generator of that netlist), the unit counts from its --units; each transistor is the kit's Magic
# device generator's (magic::gencell). The unit capacitors are drawn here (1.3 um; the generator
# stops at 2 um, capm.1 allows 1 um).
#
# Floorplan (y up): TOPP bus, P array, switch area, P bus region, P driver block, VSSA tap rail (y = 0),
# N driver block, N bus region, switch area, N array, TOPN bus: the N half is the P half mirrored in y
# except for the driver rows' contents (a slot holds XDAPk above the rail and XDBNk below it, both on
# CTLPk, so a CTL line is one straight met3 wire). TOPP and TOPN leave side by side on the mirror axis
# at the left edge, where the comparator sits, by mirror-image routes. Right of the arrays: the VCM
# divider above the P block and its decoupling below the N block.
set ROOT [pwd]
drc off
snap internal
cellname rename (UNNAMED) recsar_dac

# ---------------------------------------------------------------- drawing helpers
# All coordinates in um. A block is drawn in local coordinates (x, y); (OX, OY, FY) maps them to the
# cell: X = OX + x, Y = OY + FY * y, so the N half is the P half mirrored in y.
set OX 0.0; set OY 0.0; set FY 1
proc r {layer x1 y1 x2 y2} {
    global OX OY FY
    set X1 [expr {$OX + $x1}]; set X2 [expr {$OX + $x2}]
    set Y1 [expr {$OY + $FY * $y1}]; set Y2 [expr {$OY + $FY * $y2}]
    if {$Y1 > $Y2} { set t $Y1; set Y1 $Y2; set Y2 $t }
    box [format %.3fum $X1] [format %.3fum $Y1] [format %.3fum $X2] [format %.3fum $Y2]
    paint $layer
}
proc rc {layer x y w h} { r $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
proc lab {net layer x y} {
    global OX OY FY
    set X [expr {$OX + $x}]; set Y [expr {$OY + $FY * $y}]
    box [format %.3fum $X] [format %.3fum $Y] [format %.3fum $X] [format %.3fum $Y]
    label $net FreeSans 0.2 0 0 0 c $layer
}
# via stack from met1 up to met3 at (x, y): via1, met2 pad, via2, met3 pad
proc up13 {x y} { rc via1 $x $y 0.26 0.26; rc m2 $x $y 0.32 0.48; rc via2 $x $y 0.28 0.28; rc m3 $x $y 0.4 0.6 }
# A kit transistor from the device generator (magic::gencell). Its diffusion is centred at local x;
# ydb is the local y of the diffusion's edge nearest the VSSA rail, and the gate contact is on the far
# side (facing the block's channel). With contact "both" (and a guard ring: the LSB-node switches),
# ydb is the diffusion's centre. The generator places the cell at the box; it is moved so that its
# diffusion lands where asked, from the cell's bounding box (the offsets below, diffusion edge to box
# edge, are the generator's for each contact side).
set NDEV 0
proc gdev {model w l x ydb {contact far}} {
    global OX OY FY NDEV
    set isn [string match *nfet* $model]
    if {$contact eq "both"} { set topc 1; set botc 1; set guard 1 } \
    elseif {($FY > 0) == $isn} { set topc 1; set botc 0; set guard 0 } \
    else { set topc 0; set botc 1; set guard 0 }
    box 0 0 0 0
    set name d[incr NDEV]
    magic::gencell sky130::$model $name w $w l $l nf 1 guard $guard topc $topc botc $botc full_metal 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * 0.005}] }
    # the diffusion's bottom edge in the generator's placement, and where it must go
    if {$guard} { set db [expr {($y1 + $y2 - $w) / 2.0}]; set YB [expr {$OY + $FY * $ydb - $w / 2.0}] } else {
        if {$isn} { set db [expr {$topc ? $y2 - 0.46 - $w : $y1 + 0.46}] } \
        else      { set db [expr {$botc ? $y1 + 0.505 : $y2 - 0.505 - $w}] }
        set YB [expr {$FY > 0 ? $OY + $ydb : $OY - $ydb - $w}]
    }
    move to [format %.3fum [expr {$OX + $x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y1 + $YB - $db}]]
    select clear
}

# ---------------------------------------------------------------- unit counts, from the netlist's generator
# weight i (decision order) has UNITS(i) units, in halves A (ceil) and B (floor); weight 0's halves
# each give INPUT/2 units to the input units. Map codes: upper case half A, lower case half B.
lassign [split [exec python3 $ROOT/cells/recsar_dac.py --units] |] UNITS REST
lassign $REST NMSB TERM BRIDGE INPUT
set LETTERS {A B C D E F G H J K L}
for {set i 0} {$i < [llength $UNITS]} {incr i} {
    set n [lindex $UNITS $i]; set c [lindex $LETTERS $i]
    set WEIGHT($c) $i; set WEIGHT([string tolower $c]) $i
    set WANT($c) [expr {($n + 1) / 2}]; set WANT([string tolower $c]) [expr {$n / 2}]
}
set WEIGHT(I) 0; set WEIGHT(i) 0
set WANT(I) [expr {$INPUT / 2}]; set WANT(i) [expr {$INPUT / 2}]
incr WANT(A) -$WANT(I); incr WANT(a) -$WANT(i)
set WANT(T) $TERM; set WANT(R) $BRIDGE

# ---------------------------------------------------------------- placement map
# One character a site, top row (11) first; the bars part the left MSB block (array columns 2..12), the
# LSB group (15..25) and the right MSB block (28..38). MSB: A/a weight 0's halves A/B, I/i its input
# units, B/b weight 1, C/c 2, D/d 3, E/e 4, F/f 5. LSB group: G/g weight 6, H/h 7, J/j 8, K/k 9, L/l 10,
# T termination, R bridge. '.' an empty site (no plate); '+' a plate-only site (met3, no MiM) of the
# LSB group, on a bottom plate of its column. Every net's centroid is the array's centre (column 20,
# row 6), which the script checks: units come in pairs point-symmetric about the centre, and an odd
# count ends in three units whose centroid is the centre (weights 3-5 in the MSB blocks; weight 6's and
# 8's A halves and 9's B half in the LSB group).
# The bridge and the termination share the centre column: bridge at rows 2-4 and 8-10, termination at
# 1, 5, 7 and 11, the centre itself empty, so that every bridge plate (on TOP) has a termination plate
# (on VSSA) or another bridge plate above and below it, and a VSSA met3 line in the wide column gap on
# either side: no LSB bottom plate sees the bridge's TOP plate. Bridge neighbours in columns 19 and 21
# are spread over weights 6-9: weight 6's B half has four, four other nets two each.
set MAP {
    "AaBbAaCcBA.|GjgHHTHggGG|eABcCaAbBaA"
    "AaBbAaCcBie|GgJHgRKkhGK|DiBcCaAbBaA"
    "Aa.bAaCcIdD|+jhhGRjggGL|fdIcCaAbDaA"
    "AaBbAaCcIdF|GGgJHRghg+l|.dIcCaAbBaA"
    "AaBbAaBbaiF|+JJg+THhhGG|EiabBaAbBaA"
    "AaEbAaBbEbD|+++++.+++++|DbEbBaAb.aA"
    "AaBbAaBbaiD|GGhhHTGgGJ+|EiabBaAbBaA"
    "AaBbAaCcIdD|lkghgRHkg+G|.dIcCaAbBaA"
    "Aa.bAaCcIdf|LGggjRGhhjJ|DdIcCaAbFaA"
    "AaBbAaCcBiD|KGh+KRgHJgG|eiBcCaAbBaA"
    "AaBbAaCcBAe|GGggHTHHgjG|.ABcCaAbBaA"
}
proc sitecol {c} { expr {$c < 11 ? $c + 2 : ($c < 22 ? $c + 4 : $c + 6)} }
set r 0
foreach row $MAP {
    set c 0
    foreach ch [split [string map {| ""} $row] ""] {
        foreach v {GOT SX SY} { if {![info exists ${v}($ch)]} { set ${v}($ch) 0 } }
        incr GOT($ch); incr SX($ch) [expr {[sitecol $c] - 20}]; incr SY($ch) [expr {5 - $r}]
        set CODE([sitecol $c],[expr {11 - $r}]) $ch
        incr c
    }
    incr r
}
foreach k [array names WANT] {
    if {$GOT($k) != $WANT($k)} { puts stderr "map: $k has $GOT($k) units, want $WANT($k)"; exit 1 }
    if {$SX($k) != 0 || $SY($k) != 0} { puts stderr "map: the centroid of $k is off the centre ($SX($k), $SY($k) sites)"; exit 1 }
}
# bottom-plate net of a site code on side S (P or N)
proc bnet {code S} {
    global WEIGHT
    if {$code eq "T"} { return VSSA }
    if {$code eq "R"} { return TOP }
    set k [expr {10 - $WEIGHT($code)}]
    if {$code eq "I"} { return BAI${S}$k }
    if {$code eq "i"} { return BBI${S}$k }
    if {[string is upper $code]} { return BA${S}$k }
    return BB${S}$k
}

# ---------------------------------------------------------------- array geometry (local um)
set PX 3.2                ;# column pitch: plate 2.0 + capm.2b 1.2
set PW 2.0                ;# plate width (five track slots under it)
set NCOL 41
# row origins (bottom of the plate): ring row 0, active rows 1..11, ring row 12
set Y0(0) 0.0
for {set i 1} {$i <= 11} {incr i} { set Y0($i) [expr {3.69 + ($i - 1) * 3.09}] }
set Y0(12) [expr {$Y0(11) + 6.3}]
# the centre column (20) has a 4.2 um gap on each side (1.2 elsewhere): room for a 2.1 um VSSA met3
# line 1.34 um (capm.11) from the MiMs on either side
set GX 3.0
proc x0 {j} { global PX GX; expr {$j * $PX + ($j >= 20 ? $GX : 0) + ($j > 20 ? $GX : 0)} }
set TOPY1 [expr {$Y0(11) + 3.9}]; set TOPY2 [expr {$Y0(11) + 4.9}]   ;# TOP bus, 2 um above the plates
set SLOT {0.2 0.6 1.0 1.4 1.8}                         ;# track centres under the plate
set BUS0 -1.55; set BUSP 0.42                           ;# bus region: first bus, pitch
set LBY [expr {$Y0(1) - 0.9}]                          ;# the LSB node's bar, in the bottom gap
set YCS 0.6                                            ;# the LSB-node switches' centre (switch area)

# one unit: plate, capm, MiM contact; tie = 1 adds a via3 from the plate to a strip piece above it
proc unit {j i {tie 0}} {
    global Y0 PW
    set x [x0 $j]; set y $Y0($i)
    r m3 $x $y [expr {$x + $PW}] [expr {$y + 1.89}]
    r mimcap [expr {$x + 0.35}] [expr {$y + 0.45}] [expr {$x + 1.65}] [expr {$y + 1.75}]
    r mimcc [expr {$x + 0.8}] [expr {$y + 0.9}] [expr {$x + 1.2}] [expr {$y + 1.3}]
    if {$tie} {
        rc via3 [expr {$x + 1.0}] [expr {$y + 0.2}] 0.32 0.32
        r m4 [expr {$x + 0.75}] [expr {$y - 0.03}] [expr {$x + 1.25}] [expr {$y + 1.35}]
    }
}
proc strip {j y1 y2} { set x [x0 $j]; r m4 [expr {$x + 0.75}] $y1 [expr {$x + 1.25}] $y2 }
proc via12 {x y} { rc via2 $x $y 0.28 0.28; rc m2 $x $y 0.32 0.48; rc via1 $x $y 0.26 0.26 }
proc lsbcol {j} { expr {$j >= 15 && $j <= 25} }

# Draw one array of side S (P or N) in local coordinates; TRACKS(S) gets the {net x} of every track
# that reaches the bus region.
proc array_side {S} {
    global Y0 NCOL PW SLOT BUS0 BUSP TOPY1 TOPY2 TRACKS BUSNETS CODE LBY YCS
    set TOPS TOP$S; set LTS LT$S
    set TRACKS($S) {}
    # ring rows 0 and 12: dummies on VSSA, plates joined, a strip; ring row 0 leaves the LSB group's
    # width to the switch area
    foreach i {0 12} {
        for {set j 0} {$j < $NCOL} {incr j} {
            if {$i == 0 && [lsbcol $j]} continue
            unit $j $i 1
            if {$j < $NCOL - 1 && !($i == 0 && [lsbcol [expr {$j + 1}]])} {
                r m3 [expr {[x0 $j] + $PW}] $Y0($i) [x0 [expr {$j + 1}]] [expr {$Y0($i) + 1.89}]
            }
        }
        if {$i == 12} { r m4 [expr {[x0 0] + 0.75}] [expr {$Y0(12) + 0.85}] [expr {[x0 40] + 1.25}] [expr {$Y0(12) + 1.35}] } \
        else { foreach {a b} {0 14 26 40} { r m4 [expr {[x0 $a] + 0.75}] 0.85 [expr {[x0 $b] + 1.25}] 1.35 } }
    }
    # ring columns 0 and 40, dummy columns 14 and 26 (between the LSB group and the guard columns):
    # dummies on VSSA, plates joined vertically; column 0's strip leaves the top gap to the TOP bus
    foreach j {0 14 26 40} {
        set top [expr {($j == 0 || $j == 40) ? 12 : 11}]
        for {set i 1} {$i <= $top} {incr i} {
            if {$i <= 11} { unit $j $i 1 }
            r m3 [x0 $j] [expr {$Y0([expr {$i - 1}]) + 1.89}] [expr {[x0 $j] + $PW}] $Y0($i)
        }
        if {$j == 0} { strip $j 0.85 [expr {$Y0(11) + 2.49}]; strip $j [expr {$Y0(12) - 0.6}] [expr {$Y0(12) + 1.35}] } \
        elseif {$j == 40} { strip $j 0.85 [expr {$Y0(12) + 1.35}] } \
        else { strip $j 0.85 [expr {$Y0(11) + 3.35}] }
        # the shields' VSSA: via2 into the joined plates in every gap
        for {set i 0} {$i <= 10} {incr i} {
            set ym [expr {($Y0($i) + 1.89 + $Y0([expr {$i + 1}])) / 2.0}]
            r m2 [expr {[x0 $j] - 0.6}] [expr {$i == 0 ? 0.6 : $Y0($i) + 0.6}] [expr {[x0 $j] + $PW + 0.6}] [expr {$Y0([expr {$i + 1}]) - 0.2}]
            rc via2 [expr {[x0 $j] + 1.0}] $ym 0.28 0.28
        }
    }
    # the dummy columns' plates reach the VSSA bus by a track each
    foreach j {14 26} {
        set xs [expr {[x0 $j] + 1.8}]
        via12 $xs [expr {$Y0(1) + 0.2}]
        set yb [expr {$BUS0 - [lsearch $BUSNETS($S) VSSA] * $BUSP}]
        r m1 [expr {$xs - 0.13}] [expr {$yb - 0.2}] [expr {$xs + 0.13}] [expr {$Y0(1) + 0.4}]
        rc via1 $xs $yb 0.26 0.26
        lappend TRACKS($S) [list VSSA $xs]
    }
    # guard columns 1, 13, 27, 39: no units, only a TOP strip and the shields, so that every MSB unit
    # has a TOP strip in both neighbouring columns, as in mid-array
    foreach j {1 13 27 39} {
        strip $j [expr {$Y0(1) - 0.6}] $TOPY2
        for {set i 0} {$i <= 10} {incr i} {
            r m2 [expr {[x0 $j] - 0.6}] [expr {$i == 0 ? 0.6 : $Y0($i) + 0.6}] [expr {[x0 $j] + $PW + 0.6}] [expr {$Y0([expr {$i + 1}]) - 0.2}]
        }
    }
    for {set j 2} {$j <= 38} {incr j} {
        if {$j in {13 14 26 27}} continue
        set lsb [lsbcol $j]
        set x [x0 $j]
        # each site's bottom-plate net SN: a unit's own; a plate-only site (LSB group) takes the unit's
        # below it (above it at the foot of a column), so that no net gathers more of them than its units
        array unset SN; array unset TOPROW; array unset LOWROW
        set nets {}
        for {set i 11} {$i >= 1} {incr i -1} {
            if {$CODE($j,$i) in {. +}} continue
            set SN($i) [bnet $CODE($j,$i) $S]
            if {$SN($i) ni $nets} { lappend nets $SN($i) }
        }
        for {set i 1} {$i <= 11} {incr i} {
            if {$CODE($j,$i) ne "+"} continue
            for {set k [expr {$i - 1}]} {$k >= 1 && ![info exists SN($k)]} {incr k -1} {}
            if {$k < 1} { for {set k [expr {$i + 1}]} {$CODE($j,$k) in {. +}} {incr k} {} }
            set SN($i) $SN($k)
        }
        foreach i [array names SN] {
            set n $SN($i)
            if {![info exists TOPROW($n)] || $i > $TOPROW($n)} { set TOPROW($n) $i }
            if {![info exists LOWROW($n)] || $i < $LOWROW($n)} { set LOWROW($n) $i }
        }
        if {[llength $nets] > 5} { puts stderr "column $j has [llength $nets] nets"; exit 1 }
        # the centre column: VSSA (termination) in slot 0, TOP (bridge) in slot 2
        set slots [expr {$j == 20 ? [list [lindex $SLOT 0] [lindex $SLOT 2]] : $SLOT}]
        for {set i 11} {$i >= 1} {incr i -1} {
            if {![info exists SN($i)]} continue
            set y $Y0($i)
            if {$CODE($j,$i) eq "+"} { r m3 $x $y [expr {$x + $PW}] [expr {$y + 1.89}] } else { unit $j $i 0 }
            via12 [expr {$x + [lindex $slots [lsearch $nets $SN($i)]]}] [expr {$y + 0.2}]
        }
        foreach n $nets {
            set xs [expr {$x + [lindex $slots [lsearch $nets $n]]}]
            if {$n eq "TOP"} {
                # the bridge's TOP track: up from its lowest plate, under the termination plates, to a
                # via stack into the TOP bus
                set yt [expr {($TOPY1 + $TOPY2) / 2.0}]
                r m1 [expr {$xs - 0.13}] $Y0($LOWROW(TOP)) [expr {$xs + 0.13}] [expr {$yt + 0.2}]
                up13 $xs $yt; rc via3 $xs $yt 0.32 0.32
                # shielded on its way: a VSSA guard track in slot 4, joined to slot 0's under row 1, and a
                # VSSA met2 strip over it between the bridge plates' via stacks
                set xg [expr {$x + [lindex $SLOT 4]}]
                r m1 [expr {$xg - 0.13}] [expr {$Y0(1) + 0.87}] [expr {$xg + 0.13}] [expr {$Y0(11) + 2.4}]
                r m1 [expr {$x + 0.07}] [expr {$Y0(1) + 0.87}] [expr {$xg + 0.13}] [expr {$Y0(1) + 1.13}]
                set ya [expr {$Y0(2) - 0.6}]
                foreach yb [concat [lmap i {2 3 4 8 9 10} {expr {$Y0($i) - 0.2}}] [expr {$Y0(11) + 2.4}]] {
                    if {$yb - $ya > 0.5} { r m2 [expr {$x + 0.6}] $ya [expr {$xg + 0.16}] $yb; rc via1 $xg [expr {($ya + $yb) / 2.0}] 0.26 0.26 }
                    set ya [expr {$yb + 0.84}]
                }
            } elseif {$j == 20} {
                # the termination's VSSA: down to the guard ring of the switch below
                r m1 [expr {$xs - 0.13}] [expr {$YCS + 1.14}] [expr {$xs + 0.13}] [expr {$Y0($TOPROW($n)) + 0.4}]
                rc mcon $xs [expr {$YCS + 1.285}] 0.17 0.17
            } else {
                set yb [expr {$BUS0 - [lsearch $BUSNETS($S) $n] * $BUSP}]
                set ytop [expr {$Y0($TOPROW($n)) + ($lsb && $TOPROW($n) < 11 ? 2.2 : 0.4)}]
                r m1 [expr {$xs - 0.13}] [expr {$yb - 0.2}] [expr {$xs + 0.13}] $ytop
                rc via1 $xs $yb 0.26 0.26
                lappend TRACKS($S) [list $n $xs]
            }
        }
        if {$lsb} {
            # LSB group: the strip from the LSB node's bar to just above the top plate, and under it, in
            # every gap, a met2 patch on the bottom plate's net below the gap, so that the strip sees a
            # bottom plate of its own group in the gaps too, never the substrate or VSSA, and every unit
            # gains the same (the centre column has none: its gaps lie between bridge and termination)
            strip $j $LBY [expr {$Y0(11) + 2.0}]
            if {$j != 20} {
                set xr [expr {$j == 19 ? [x0 21] - 1.95 : $x + 2.45}]
                for {set i 0} {$i <= 10} {incr i} {
                    set n $SN([expr {max($i, 1)}])
                    set ya [expr {$i == 0 ? $LBY - 0.5 : $Y0($i) + 0.6}]
                    set yb [expr {$Y0([expr {$i + 1}]) - 0.2}]
                    r m2 [expr {$j == 21 ? $x : $x - 0.4}] $ya [expr {$i == 0 ? $xr : ($j == 19 ? $x + $PW : $x + 2.45)}] $yb
                    rc via1 [expr {$x + [lindex $slots [lsearch $nets $n]]}] [expr {$i == 0 ? ($ya + $yb) / 2.0 : $Y0($i) + 2.0}] 0.26 0.26
                }
            }
        } else {
            strip $j [expr {$Y0(1) - 0.6}] $TOPY2
            # MSB columns: a VSSA met2 shield over the tracks wherever they leave the plates, so that
            # no track sees the TOP strip; it stops short of the via stacks
            for {set i 0} {$i <= 10} {incr i} {
                r m2 [expr {$x - 0.6}] [expr {$i == 0 ? 0.6 : $Y0($i) + 0.6}] [expr {$x + $PW + 0.6}] [expr {$Y0([expr {$i + 1}]) - 0.2}]
            }
        }
    }
    # the bridge's shield lines, in the centre column's wide gaps, from row 1 to ring row 12
    foreach xl [list [expr {[x0 20] - 3.15}] [expr {[x0 20] + $PW + 1.05}]] {
        r m3 $xl [expr {$Y0(1) + 0.3}] [expr {$xl + 2.1}] [expr {$Y0(12) + 1.0}]
    }
    # the LSB node: its strips joined by a met4 bar in the bottom gap (over the met2 patches)
    r m4 [expr {[x0 15] + 0.75}] $LBY [expr {[x0 25] + 1.25}] [expr {$LBY + 0.3}]
    lab $LTS m4 [expr {[x0 17] + 1.0}] [expr {$LBY + 0.15}]
    # a VSSA line between the LSB node's strip ends and the TOP bus, dummy column to dummy column
    r m4 [expr {[x0 14] + 0.75}] [expr {$Y0(11) + 2.95}] [expr {[x0 26] + 1.25}] [expr {$Y0(11) + 3.35}]
    # TOP bus (top gap), from the exit corridor left of the array to the last guard column
    r m4 $::XCORL $TOPY1 [expr {[x0 39] + $PW}] $TOPY2
    lab $TOPS m4 [expr {[x0 10] + 1.5}] [expr {($TOPY1 + $TOPY2) / 2}]
    switches $S
}

# The LSB node's reset switches (XTN, XTP), under the LSB group between its centre column's
# neighbours, where no track passes: gate contacts both sides, guard rings. The nfet's drain and the
# pfet's drain face each other and join in met1 (LSB node), up to met4 and the LSB node's bar; their
# sources (VCM) join in met2; RST, RSTB, VCM, VSSA and VREFI arrive as met3 lines from the driver
# block's support slot at x = XN - 1.4 (VCM), XN (RST), + 0.7 (RSTB), + 1.4 (VSSA), + 2.1 (VREFI).
proc switches {S} {
    global YCS DEV USED
    set xn [expr {[x0 20] + 0.5}]; set xp [expr {$xn + 3.4}]
    foreach {inst x} [list XTN$S $xn XTP$S $xp] {
        lassign $DEV($inst) model w l
        gdev $model $w $l $x $YCS both
        set USED($inst) 1
    }
    # LSB node
    r m1 [expr {$xn + 0.28}] [expr {$YCS + 0.17}] [expr {$xp - 0.28}] [expr {$YCS + 0.43}]
    set xl [expr {$xn + 1.67}]
    up13 $xl [expr {$YCS + 0.3}]; rc via3 $xl [expr {$YCS + 0.3}] 0.32 0.32
    r m4 [expr {$xl - 0.25}] [expr {$YCS + 0.05}] [expr {$xl + 0.25}] [expr {$::LBY + 0.3}]
    # VCM: the outer source stripes, a met2 bar, the VCM line
    foreach x [list [expr {$xn - 0.395}] [expr {$xp + 0.395}]] {
        rc m1 $x [expr {$YCS - 0.3}] 0.26 0.32; rc via1 $x [expr {$YCS - 0.3}] 0.26 0.26; rc m2 $x [expr {$YCS - 0.3}] 0.26 0.32
    }
    r m2 [expr {$xn - 1.56}] [expr {$YCS - 0.46}] [expr {$xp + 0.525}] [expr {$YCS - 0.14}]
    set x [expr {$xn - 1.4}]; rc via2 $x [expr {$YCS - 0.3}] 0.28 0.28; rc m2 $x [expr {$YCS - 0.3}] 0.32 0.48; rc m3 $x [expr {$YCS - 0.3}] 0.4 0.6
    # RST: the nfet's lower gate contact, down in met2 to its line
    set y [expr {$YCS - 0.775}]; rc m1 $xn $y 0.26 0.32; rc via1 $xn $y 0.26 0.26; rc m2 $xn $y 0.26 0.32
    set y2 [expr {$YCS - 1.2}]; r m2 [expr {$xn - 0.13}] $y2 [expr {$xn + 0.13}] $y
    rc via2 $xn $y2 0.28 0.28; rc m2 $xn $y2 0.32 0.48; rc m3 $xn $y2 0.4 0.6
    # RSTB: the pfet's lower gate contact, by a met2 jog to its line
    set y [expr {$YCS - 0.82}]; rc m1 $xp $y 0.26 0.32; rc via1 $xp $y 0.26 0.26; rc m2 $xp $y 0.26 0.32
    set yj [expr {$YCS - 1.6}]
    r m2 [expr {$xn + 0.54}] [expr {$yj - 0.16}] [expr {$xp + 0.13}] [expr {$yj + 0.16}]
    r m2 [expr {$xp - 0.13}] $yj [expr {$xp + 0.13}] $y
    set x [expr {$xn + 0.7}]; rc via2 $x $yj 0.28 0.28; rc m2 $x $yj 0.32 0.48; rc m3 $x $yj 0.4 0.6
    # VSSA: the nfet's guard ring; VREFI: the pfet's guard ring (n-well tap)
    foreach {x xr} [list [expr {$xn + 1.4}] [expr {$xn + 0.965}] [expr {$xn + 2.1}] [expr {$xp - 0.965}]] {
        set y [expr {$YCS - 0.9}]
        up13 $x $y
        r m1 [expr {min($x, $xr) - 0.13}] [expr {$y - 0.16}] [expr {max($x, $xr) + 0.13}] [expr {$y + 0.16}]
        rc mcon $xr $y 0.17 0.17
    }
}

# ---------------------------------------------------------------- the driver blocks
# Transistors: every one of cells/recsar_dac.spice, with its size and nets, from its generator.
foreach line [split [exec python3 $ROOT/cells/recsar_dac.py --devices] \n] {
    lassign $line inst model w l d g s
    set DEV($inst) [list $model $w $l $d $g $s]
}
proc group {prefix} { global DEV; lsort [array names DEV ${prefix}_*] }
# Slots, left to right, the same in both blocks: for each weight k the P block holds XDAPk and XDBPk,
# the N block below them XDBNk (also on CTLPk) and XDANk (also on CTLNk); weight 0 adds the input-unit
# drivers; the slot after weight 8's holds the support devices (input-unit phase and PDB above the rail,
# the LSB nodes' reset phase below it), under the arrays' centre column, whose switch area its met3
# lines feed. The LSB nodes' switches (XTNP, XTPP, XTNN, XTPN) sit in the arrays.
set SUPP(P) {XSD2N XSD3N XSD4N XSD5N XIPD XSD2P XSD3P XSD4P XSD5P XIPDP XVCS1 XVCS2 XVCS3}
set SUPP(N) {XRN1 XRN2 XRN3 XRP1 XRP2 XRP3}
set SLOTS {}
foreach k {10 9 8 7 6 5 4 3 2 1 0} {
    lappend SLOTS [list [group XDAP$k] [group XDBN$k]] [list [group XDBP$k] [group XDAN$k]]
    if {$k == 10} { lappend SLOTS [list [group XDAIP10] [group XDBIN10]] [list [group XDBIP10] [group XDAIN10]] }
    if {$k == 8} { lappend SLOTS [list $SUPP(P) $SUPP(N)]; set SUPSLOT [expr {[llength $SLOTS] - 1}] }
}
# Block geometry (P block, local y up from the VSSA rail at 0; the N block is its mirror): n-row
# (diffusions from NY0), n-channel, p-channel, p-row (diffusions from PY0), VREFI rail at YT. A device
# reaches a track of its own row's channel: its gate by an li stub from the gate contact, its source
# and drain by met2 stubs from a via1 on the generator's met1 stripe; a rail terminal's stripe runs on
# in met1 to the rail. Tracks are fixed: in each channel the global nets have fixed tracks (GL), a
# slot's own nets the next ones in order of appearance; a net met in both channels, or in both blocks,
# or leaving the block (outputs to the buses, lines to the arrays) has a met3 line at the slot's right
# end, 0.7 apart, joining its tracks by via stacks.
set GL(n) {PD PDB SAMPD SAMPDB VIN}
set GL(p) {PD PDB SAMPD SAMPDB VIN VCM VCT}
set NY0 0.65; set TRP 0.4; set CP 0.7
set NWMAX 0; set PWMAX 0
foreach inst [array names DEV] {
    lassign $DEV($inst) model w
    if {[string match *nfet* $model]} { set NWMAX [expr {max($NWMAX, $w)}] } else { set PWMAX [expr {max($PWMAX, $w)}] }
}
proc gindex {ch net} {
    global GL
    set k [lsearch $GL($ch) [expr {$net in {VINP VINN} ? "VIN" : $net}]]
    return $k
}
proc isout {net} { regexp {^B[AB]I?[PN]\d+$} $net }
proc israil {row net} { expr {($row eq "n" && $net eq "VSSA") || ($row eq "p" && $net eq "VREFI")} }

# Pass 1: devices' places, pins, tracks and the slots' met3 lines.
set X 2.0
set NTN [llength $GL(n)]; set NTP [llength $GL(p)]
for {set s 0} {$s < [llength $SLOTS]} {incr s} {
    set SX($s) $X
    set wdev 0
    foreach B {P N} insts [lindex $SLOTS $s] {
        set xc(n) [expr {$X + 0.3}]; set xc(p) [expr {$X + 0.3}]
        set PL($s,$B) {}; set PINS($s,$B) {}
        foreach inst $insts {
            lassign $DEV($inst) model w l d g so
            set row [expr {[string match *nfet* $model] ? "n" : "p"}]
            set half [expr {$l / 2.0 + 0.29}]; set dx [expr {$l / 2.0 + 0.145}]
            set x [expr {$xc($row) + $half}]
            set xc($row) [expr {$x + $half + 0.35}]
            lappend PL($s,$B) [list $inst $row $x]
            set USED($inst) 1
            foreach {net xp kind} [list $g $x g $d [expr {$x - $dx}] sd $so [expr {$x + $dx}] sd] {
                if {[israil $row $net]} { lappend RAILS($s,$B) [list $row $xp $w]; continue }
                lappend PINS($s,$B) [list $net $xp $kind $row $w $l]
            }
        }
        set wdev [expr {max($wdev, $xc(n) - $X, $xc(p) - $X)}]
        # the slot's nets in each channel, and its own tracks
        foreach ch {n p} { set NETS($s,$B,$ch) {} }
        foreach p $PINS($s,$B) {
            lassign $p net xp kind row
            if {$net ni $NETS($s,$B,$row)} { lappend NETS($s,$B,$row) $net }
        }
        foreach ch {n p} {
            set k [llength $GL($ch)]
            foreach net $NETS($s,$B,$ch) {
                if {[gindex $ch $net] >= 0} { set TI($s,$B,$ch,$net) [gindex $ch $net]; continue }
                set TI($s,$B,$ch,$net) $k; incr k
            }
            if {$ch eq "n"} { set NTN [expr {max($NTN, $k)}] } else { set NTP [expr {max($NTP, $k)}] }
        }
    }
    # the slot's met3 lines, right to left: {net-in-P net-in-N}, "" where a block has none
    set cols {}
    if {$s == $SUPSLOT} {
        # (VCM between an empty place and PD, static lines, away from RST, RSTB and SAMP, which switch)
        set cols {{VREFI VREFI} {VSSA VSSA} {RSTB RSTB} {RST RST} {"" ""} {VCM VCM} {PD PD} {PDB PDB} {SAMPD SAMPD} {SAMPDB SAMPDB} {SAMP SAMP}}
    }
    set done [concat {*}$cols]
    set both {}
    foreach net [concat $NETS($s,P,n) $NETS($s,P,p)] {
        if {($net in $NETS($s,N,n) || $net in $NETS($s,N,p)) && [gindex n $net] < 0 && $net ni $done && $net ni $both} { lappend both $net }
    }
    foreach net $both { lappend cols [list $net $net] }
    foreach B {P N} {
        set own($B) {}
        foreach net [concat $NETS($s,$B,n) $NETS($s,$B,p)] {
            if {$net in $done || $net in $both || $net in $own($B)} continue
            set inn [expr {$net in $NETS($s,$B,n)}]; set inp [expr {$net in $NETS($s,$B,p)}]
            set gl [expr {[gindex n $net] >= 0 || [gindex p $net] >= 0}]
            if {[isout $net] || ($inn && $inp && !$gl)} { lappend own($B) $net }
            # the input units' VIN: global tracks, joined where weight 0's input drivers sit
            if {$net in {VINP VINN} && ![info exists VINCOL($net)]} { lappend own($B) $net; set VINCOL($net) $s }
        }
    }
    for {set k 0} {$k < max([llength $own(P)], [llength $own(N)])} {incr k} {
        lappend cols [list [lindex $own(P) $k] [lindex $own(N) $k]]
    }
    set COLS($s) $cols
    set X [expr {$X + $wdev + $CP * [llength $cols] + 0.3}]
    set SXE($s) $X
    for {set k 0} {$k < [llength $cols]} {incr k} { set CX($s,$k) [expr {$X - 0.45 - $CP * $k}] }
}
foreach inst [array names DEV] {
    if {![info exists USED($inst)] && ![string match XT* $inst]} { puts stderr "device $inst has no place"; exit 1 }
}
set XEND $X
# one empty track between the n and p channels, so that an n gate stub on the channel's last n track
# never meets a p gate stub on its last p track in the same column (li.3)
set NT [expr {$NTN + $NTP + 1}]
set YN0 [expr {$NY0 + $NWMAX + 0.76}]
set YPT [expr {$YN0 + $TRP * ($NT - 1)}]
set PY0 [expr {$YPT + 0.8}]
set YT [expr {$PY0 + $PWMAX + 0.45}]
set RAILY(p) [expr {$YT + 0.25}]
proc ty {ch k} { global YN0 YPT TRP; expr {$ch eq "n" ? $YN0 + $TRP * $k : $YPT - $TRP * $k} }
set YA [expr {$YT + 1.2 - $BUS0 + 24 * $BUSP}]
# the arrays: the support slot's RST line under the nfet switch, 0.5 um right of column 20's left edge
set XA [expr {$CX($SUPSLOT,[lsearch -index 0 $COLS($SUPSLOT) RST]) - ([x0 20] + 0.5)}]
set XEND [expr {max($XEND, $XA + [x0 40] + $PW)}]

# ---------------------------------------------------------------- the VCM divider (geometry)
# XVC1 (VREFI to VCM) and XVC2 (VCM to VSSA): two equal res_high_po of w = 0.35, each a meander of
# RNL legs, side by side and in the same orientation in the free corner right of the P array, above
# the rails' end. Legs 0 and KD are dummies (xhrpoly with a contact head at each end, both on one
# net), so that every leg of either resistor has a neighbour at the same space. Leg k's left edge is
# at rx(k); every head is at the bottom: XVC1 on legs 1..KV (VREFI at leg 1), XVC2 on legs KV+1..KS
# (VSSA at leg KS), and legs KV and KV+1 joined as VCM.
# The resistors' sizes come from the netlist's generator (cells/recsar_dac.py --resistors), as the
# transistors' do: RW is their width, RNL their legs (their length l in legs of 50 um).
foreach line [split [exec python3 $ROOT/cells/recsar_dac.py --resistors] \n] {
    lassign $line inst model w l
    set RES($inst) [list $model $w $l]
}
if {$RES(XVC1) ne $RES(XVC2)} { puts stderr "XVC1 and XVC2 differ: $RES(XVC1), $RES(XVC2)"; exit 1 }
lassign $RES(XVC1) RMODEL RW RL
if {$RMODEL ne "sky130_fd_pr__res_high_po" || $RW != 0.35} {
    puts stderr "the divider is drawn for res_high_po of w 0.35 (xpc heads of 0.35), not $RMODEL w $RW"; exit 1
}
set RP 0.83                 ;# leg pitch: 0.48 space, as between the kit generator's resistors
set RLEG 49.87              ;# leg length, bottom bend to top bend: each leg adds 50.0 um to the extracted
                            ;# l (`signoff extract signoff/dac.toml recsar_dac`: 100.03 um for two legs at
                            ;# commit f894c60, 300.03 for six at a3336a0)
# legs a resistor: an even count (both heads at the bottom), within LVS's 1% of the netlist's l
set RNL [expr {2 * round($RL / 100.0)}]
if {$RNL < 2 || abs($RNL * 50.0 - $RL) > 0.01 * $RL} {
    puts stderr "XVC1/XVC2: l = $RL is not an even number of legs of 50 um"; exit 1
}
set RHD 2.16                ;# contact head: xpc 0.35 x 2.16 (licon slot 0.19 x 2.0 with li.5 each end)
set KV $RNL; set KS [expr {2 * $RNL}]; set KD [expr {$KS + 1}]
set XR0 [expr {$XEND + 1.3}]
set YRB [expr {$YT + 2.0}]                       ;# bottom of the heads: 1.3 um above the n-well
set YRH [expr {$YRB + $RHD}]; set YRT [expr {$YRH + $RLEG}]
proc rx {k} { global XR0 RP; expr {$XR0 + $k * $RP} }
proc rxc {k} { global RP RW; expr {[rx $k] + ($RP + $RW) / 2.0} }   ;# centre between legs k and k+1
set XRV [rxc $KV]; set XRS [rxc $KS]        ;# the VCM and VSSA risers
set XRT [expr {[rx 1] + $RW / 2.0}]         ;# the VCT riser (XVC1's top head, to XVCS)
# VCM decoupling (XVCA1, XVCA2 to VSSA; XVCB1, XVCB2 to VREFI): four MiM caps of CW x CL (capm), top
# plates on VCM, in two columns in the free corner right of the N array, below the N block: column A
# (bottom plates on VSSA) under the divider, column B (VREFI) beside it. XC is a plate's left edge,
# YCT the plates' top (mirrored: y below the N block).
set CW 11.0; set CL 25.6
set XC(A) $XR0; set XC(B) [expr {$XR0 + $CW + 0.4 + 1.2}]   ;# 1.2 between plates (met3 to capm 1.34)
set YCT [expr {-($YT + 2.4)}]
# the rails reach the VSSA riser and the VREFI straps of column B
set XEND [expr {$XC(B) + $CW + 0.8}]


# Pass 2: draw both blocks.
# a met3 line's extent beyond its block: out nets to their bus, the support slot's lines to the array
proc busy {B net} { global YA BUS0 BUSP BUSNETS; expr {$YA + $BUS0 - [lsearch $BUSNETS($B) $net] * $BUSP} }
set SWY(VCM) [expr {$YCS - 0.3}]; set SWY(RST) [expr {$YCS - 1.2}]; set SWY(RSTB) [expr {$YCS - 1.6}]
set SWY(VSSA) [expr {$YCS - 0.9}]; set SWY(VREFI) [expr {$YCS - 0.9}]
proc draw_block {B} {
    global SLOTS PL PINS RAILS NETS TI COLS CX SX SXE NY0 PY0 YT XEND DEV OX OY FY GL SUPSLOT SWY YA TRACKEXT
    set OX 0.0; set OY 0.0; set FY [expr {$B eq "P" ? 1 : -1}]
    # devices and their stubs
    for {set s 0} {$s < [llength $SLOTS]} {incr s} {
        foreach d $PL($s,$B) {
            lassign $d inst row x
            lassign $DEV($inst) model w l
            gdev $model $w $l $x [expr {$row eq "n" ? $NY0 : $PY0}]
        }
        foreach p $PINS($s,$B) {
            lassign $p net x kind row w l
            set yt [ty $row $TI($s,$B,$row,$net)]
            lappend TRACKEXT($B,$row,[track $s $B $row $net]) $x
            if {$kind eq "g"} {
                # (met1 over the generator's gate contact, which alone is under met1's minimum area)
                if {$row eq "n"} {
                    set yg [expr {$NY0 + $w + 0.275}]; r li [expr {$x - 0.085}] $yg [expr {$x + 0.085}] [expr {$yt + 0.17}]
                    r m1 [expr {$x - 0.145}] [expr {$NY0 + $w + 0.16}] [expr {$x + 0.145}] [expr {$NY0 + $w + 0.45}]
                } else {
                    set yg [expr {$PY0 - 0.32}]; r li [expr {$x - 0.085}] [expr {$yt - 0.17}] [expr {$x + 0.085}] $yg
                    r m1 [expr {$x - 0.145}] [expr {$PY0 - 0.48}] [expr {$x + 0.145}] [expr {$PY0 - 0.19}]
                }
                rc mcon $x $yt 0.17 0.17
            } else {
                set yv [expr {($row eq "n" ? $NY0 : $PY0) + $w / 2.0}]
                rc m1 $x $yv 0.26 0.32; rc via1 $x $yv 0.26 0.26; rc m2 $x $yv 0.26 0.32
                r m2 [expr {$x - 0.1}] [expr {min($yv, $yt)}] [expr {$x + 0.1}] [expr {max($yv, $yt)}]
                rc via1 $x $yt 0.26 0.26; rc m2 $x $yt 0.26 0.32
            }
        }
        if {[info exists RAILS($s,$B)]} {
            foreach rr $RAILS($s,$B) {
                lassign $rr row x w
                if {$row eq "n"} { r m1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] [expr {$NY0 + 0.1}] } \
                else { r m1 [expr {$x - 0.115}] [expr {$PY0 + $w - 0.1}] [expr {$x + 0.115}] [expr {$YT + 0.25}] }
            }
        }
        # the slot's met3 lines in this block
        set k 0
        foreach col $COLS($s) {
            set net [lindex $col [expr {$B eq "P" ? 0 : 1}]]
            set x $CX($s,$k); incr k
            if {$net eq ""} continue
            set ys {}
            foreach ch {n p} {
                if {$net ni $NETS($s,$B,$ch) && !($s == $SUPSLOT && [gindex $ch $net] >= 0 && $net ni {VIN})} continue
                set yt [ty $ch [expr {[info exists TI($s,$B,$ch,$net)] ? $TI($s,$B,$ch,$net) : [gindex $ch $net]}]]
                up13 $x $yt; lappend ys $yt
                lappend TRACKEXT($B,$ch,[track $s $B $ch $net]) $x
            }
            if {[isout $net]} {
                set yb [busy $B $net]; lappend ys $yb
                rc via2 $x $yb 0.28 0.28; rc m3 $x $yb 0.4 0.4
                lappend ::RISER($B,$net) $x
            }
            if {$s == $SUPSLOT && [info exists SWY($net)]} { lappend ys [expr {$YA + $SWY($net)}] }
            if {$net eq "VSSA"} { up13 $x 0.0; lappend ys 0.0; set yb [busy $B VSSA]; rc via2 $x $yb 0.28 0.28; lappend ::RISER($B,VSSA) $x }
            if {$net eq "VREFI"} { up13 $x [expr {$YT + 0.25}]; lappend ys [expr {$YT + 0.25}] }
            # a line that crosses the rail (on nets in both blocks) starts at the axis
            if {[lindex $col 0] eq [lindex $col 1]} { lappend ys 0.0 }
            if {[llength $ys]} {
                set ys [lsort -real $ys]
                r m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
            }
        }
    }
    # rails: VSSA tap (shared, at y = 0) and the VREFI tap in the block's n-well
    r psd 0.0 -0.3 $XEND 0.3; r psc 0.3 -0.085 [expr {$XEND - 0.3}] 0.085
    r li 0.2 -0.1 [expr {$XEND - 0.2}] 0.1; r mcon 0.3 -0.085 [expr {$XEND - 0.3}] 0.085; r m1 0.2 -0.15 [expr {$XEND - 0.2}] 0.15
    r nwell -0.4 [expr {$PY0 - 0.6}] [expr {$XEND - 0.2}] [expr {$YT + 0.7}]
    r nsd 0.0 $YT [expr {$XEND - 0.6}] [expr {$YT + 0.5}]; r nsc 0.3 [expr {$YT + 0.165}] [expr {$XEND - 0.9}] [expr {$YT + 0.335}]
    r li 0.2 [expr {$YT + 0.15}] [expr {$XEND - 0.8}] [expr {$YT + 0.35}]; r mcon 0.3 [expr {$YT + 0.165}] [expr {$XEND - 0.9}] [expr {$YT + 0.335}]
    r m1 0.2 [expr {$YT + 0.1}] [expr {$XEND - 0.8}] [expr {$YT + 0.4}]
}
# a track's key: a global net's track is the block's, a slot's own track is the slot's
proc track {s B ch net} { expr {[gindex $ch $net] >= 0 ? "g:$net" : "$s:$net"} }
proc draw_tracks {B} {
    global TRACKEXT TI OX OY FY
    set OX 0.0; set OY 0.0; set FY [expr {$B eq "P" ? 1 : -1}]
    foreach key [array names TRACKEXT $B,*] {
        lassign [split $key ,] b ch tk
        lassign [split $tk :] s net
        set k [expr {$s eq "g" ? [gindex $ch $net] : $TI($s,$B,$ch,$net)}]
        set xs [lsort -real $TRACKEXT($key)]
        set y [ty $ch $k]
        r m1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
    }
}

# ---------------------------------------------------------------- assembly
foreach S {P N} {
    set BUSNETS($S) {}
    foreach k {10 9 8 7 6 5 4 3 2 1 0} {
        lappend BUSNETS($S) BA$S$k
        if {$k == 10} { lappend BUSNETS($S) BAI${S}10 }
        lappend BUSNETS($S) BB$S$k
        if {$k == 10} { lappend BUSNETS($S) BBI${S}10 }
    }
    lappend BUSNETS($S) VSSA
}
draw_block P
draw_block N
# the VCM divider's risers reach the P block's VCM and VCT tracks
set OX 0.0; set OY 0.0; set FY 1
foreach {net x} [list VCM $XRV VCT $XRT] {
    up13 $x [ty p [gindex p $net]]
    lappend TRACKEXT(P,p,g:$net) $x
}
draw_tracks P
draw_tracks N
# a CTL line in two slots (weight 0's drivers and its input units' drivers): joined by met2 beside the rail
set OX 0.0; set OY 0.0; set FY 1
foreach net {CTLP10 CTLN10} y {0.4 -0.4} {
    set xs {}
    foreach key [array names COLS] {
        set k [lsearch -index 0 $COLS($key) $net]
        if {$k >= 0} { lappend xs $CX($key,$k); rc via2 $CX($key,$k) $y 0.28 0.28; rc m2 $CX($key,$k) $y 0.48 0.32; rc m3 $CX($key,$k) $y 0.4 0.6 }
    }
    set xs [lsort -real $xs]
    r m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
}
# TOPP and TOPN leave side by side on the mirror axis (y = 0) at the left edge, where the comparator
# sits: each TOP bus runs left past its array to a corridor at x = XCOR, down (up) to the axis, and
# out to the edge; the N route is the P route mirrored.
set XCOR -3.0
set XCORL [expr {$XCOR - 0.25 - $XA}]
foreach S {P N} {
    set OX $XA; set FY [expr {$S eq "P" ? 1 : -1}]; set OY [expr {$FY * $YA}]
    array_side $S
    set OX 0.0; set OY 0.0; set FY 1
    set s [expr {$S eq "P" ? 1 : -1}]
    # the TOP route: corridor and exit
    r m4 [expr {$XCOR - 0.25}] [expr {$s * 0.35}] [expr {$XCOR + 0.25}] [expr {$s * ($YA + $TOPY2)}]
    r m4 [expr {$XCOR - 1.5}] [expr {$s * 0.35}] [expr {$XCOR + 0.25}] [expr {$s * 0.85}]
    # buses: one met2 line a net, from its tracks (under the array) to its driver's riser
    foreach {n xs} [join $TRACKS($S)] { lappend FEET($S,$n) [expr {$XA + $xs}] }
    foreach n $BUSNETS($S) {
        set yb [expr {$s * [busy $S $n]}]
        set xs [concat $FEET($S,$n) $RISER($S,$n)]
        set xs [lsort -real $xs]
        r m2 [expr {[lindex $xs 0] - 0.25}] [expr {$yb - 0.14}] [expr {[lindex $xs end] + 0.25}] [expr {$yb + 0.14}]
    }
}
foreach inst [array names DEV] {
    if {![info exists USED($inst)]} { puts stderr "device $inst has no place"; exit 1 }
}

# ---------------------------------------------------------------- the VCM divider (drawing)
set OX 0.0; set OY 0.0; set FY 1
if {$XR0 < $XA + [x0 [expr {$NCOL - 1}]] + $PW + 1.0} { puts stderr "VCM divider overlaps the P array: XR0 $XR0 array end [expr {$XA + [x0 [expr {$NCOL - 1}]] + $PW}]"; exit 1 }
# one resistor: RNL legs from leg k0, bends alternately at the top and the bottom, a head on each end leg
proc meander {k0} {
    global RW RNL YRB YRH YRT
    for {set i 0} {$i < $RNL} {incr i} {
        set x [rx [expr {$k0 + $i}]]
        r xhrpoly $x $YRH [expr {$x + $RW}] $YRT
        if {$i < $RNL - 1} {
            set x2 [expr {[rx [expr {$k0 + $i + 1}]] + $RW}]
            if {$i % 2 == 0} { r xhrpoly $x [expr {$YRT - $RW}] $x2 $YRT } \
            else             { r xhrpoly $x $YRH $x2 [expr {$YRH + $RW}] }
        }
    }
    foreach k [list $k0 [expr {$k0 + $RNL - 1}]] { r xpc [rx $k] $YRB [expr {[rx $k] + $RW}] $YRH }
}
# a dummy leg: straight, a head at each end; the top head's li reaches the bottom by a met1 strap
# over the leg, down to ybot
proc dummy {k ybot} {
    global RW RHD YRB YRH YRT
    set x [rx $k]; set xc [expr {$x + $RW / 2.0}]; set yt [expr {$YRT + $RHD}]
    r xhrpoly $x $YRH [expr {$x + $RW}] $YRT
    r xpc $x $YRB [expr {$x + $RW}] $YRH
    r xpc $x $YRT [expr {$x + $RW}] $yt
    r li $x $yt [expr {$x + $RW}] [expr {$yt + 0.4}]
    rc mcon $xc [expr {$yt + 0.2}] 0.17 0.17
    r m1 [expr {$xc - 0.15}] [expr {$ybot - 0.2}] [expr {$xc + 0.15}] [expr {$yt + 0.4}]
    rc mcon $xc $ybot 0.17 0.17
}
# li, met1 and the via stack up to met3 at (x, y) under a head pair
proc lm3 {x y} { rc mcon $x $y 0.17 0.17; rc m1 $x $y 0.4 0.38; up13 $x $y }
meander 1
meander [expr {$KV + 1}]
# VREFI: the heads of dummy leg 0 drop in li onto the P block's VREFI rail; VCT: XVC1's head (leg 1)
# up to met3 and down to the P block's VCT track, to XVCS, which opens the divider in power-down
r li [rx 0] [expr {$YT + 0.15}] [expr {[rx 0] + $RW}] $YRB
dummy 0 [expr {$YRB - 0.45}]
r li [rx 1] [expr {$YRB - 0.5}] [expr {[rx 1] + $RW}] $YRB
lm3 $XRT [expr {$YRB - 0.3}]
r m3 [expr {$XRT - 0.2}] [ty p [gindex p VCT]] [expr {$XRT + 0.2}] [expr {$YRB - 0.3}]
# VCM: the heads of legs KV and KV+1, joined in li, up to met3, down to the P block's VCM track and on
# to the decoupling's top plates (via3 to met4 above column A)
set yv [expr {$YRB - 0.3}]; set yc [expr {-($YT + 1.0)}]
r li [rx $KV] [expr {$YRB - 0.5}] [expr {[rx [expr {$KV + 1}]] + $RW}] $YRB
lm3 $XRV $yv
r m3 [expr {$XRV - 0.2}] [expr {$yc - 0.2}] [expr {$XRV + 0.2}] $yv
rc via3 $XRV $yc 0.32 0.32
r m4 [expr {$XRV - 0.25}] [expr {$YCT - 0.6}] [expr {$XRV + 0.25}] [expr {$yc + 0.25}]
# VSSA: the heads of legs KS and KD, joined in li and met1, up to met3, down to the VSSA rail and on to
# the bottom plates of column A
r li [rx $KS] [expr {$YRB - 0.5}] [expr {[rx $KD] + $RW}] $YRB
r m1 [rx $KS] [expr {$YRB - 0.5}] [expr {[rx $KD] + $RW}] [expr {$YRB - 0.1}]
dummy $KD $yv
lm3 $XRS $yv
up13 $XRS 0.0
r m3 [expr {$XRS - 0.2}] [expr {$YCT - 0.1}] [expr {$XRS + 0.2}] $yv
# the decoupling: per column one met3 bottom plate under two capm of CW x CL, 1.2 apart, each with one
# MiM contact 0.2 inside it; one met4 sheet a column over the contacts, and a met4 bar between columns
set yb [expr {$YCT - 0.4 - 2 * $CL - 1.2}]
foreach c {A B} {
    set x $XC($c)
    r m3 $x $yb [expr {$x + $CW + 0.4}] $YCT
    foreach k {0 1} {
        set yt [expr {$YCT - 0.2 - $k * ($CL + 1.2)}]
        r mimcap [expr {$x + 0.2}] [expr {$yt - $CL}] [expr {$x + 0.2 + $CW}] $yt
        r mimcc [expr {$x + 0.4}] [expr {$yt - $CL + 0.2}] [expr {$x + $CW}] [expr {$yt - 0.2}]
    }
    r m4 [expr {$x + 0.395}] [expr {$yb + 0.395}] [expr {$x + $CW + 0.005}] [expr {$YCT - 0.395}]
}
r m4 [expr {$XC(A) + $CW}] [expr {$YCT - 6.0}] [expr {$XC(B) + 0.4}] [expr {$YCT - 4.0}]
# column B's VREFI: two straps from the N block's VREFI rail
foreach dx {2.0 9.4} {
    set x [expr {$XC(B) + $dx}]
    up13 $x [expr {-$RAILY(p)}]
    r m3 [expr {$x - 0.2}] [expr {$YCT - 0.1}] [expr {$x + 0.2}] [expr {-$RAILY(p)}]
}


# ---------------------------------------------------------------- ports, in the order of the subcircuit
set PORTS {}
proc pin {name layer x y} {
    global PORTS
    lab $name $layer $x $y
    lappend PORTS $name
    port make [llength $PORTS]
}
set OX 0.0; set OY 0.0; set FY 1
proc colx {net} {
    global COLS CX
    foreach key [array names COLS] {
        set k [lsearch -index 0 $COLS($key) $net]
        if {$k < 0} { set k [lsearch -index 1 $COLS($key) $net] }
        if {$k >= 0} { return $CX($key,$k) }
    }
    error "no line for $net"
}
pin TOPP m4 [expr {$XCOR - 1.2}] 0.6
pin TOPN m4 [expr {$XCOR - 1.2}] -0.6
foreach S {P N} { foreach k {10 9 8 7 6 5 4 3 2 1 0} { pin CTL$S$k m3 [colx CTL$S$k] 0.0 } }
pin SAMP m3 [colx SAMP] 0.0
pin PD m3 [colx PD] 0.0
pin VINP m3 [colx VINP] [ty n [gindex n VINP]]
pin VINN m3 [colx VINN] [expr {-[ty n [gindex n VINN]]}]
pin VREFI m3 [colx VREFI] [expr {$YT + 0.25}]
pin VSSA m1 1.0 0.0
file mkdir $ROOT/build/layout
cd $ROOT/build/layout
save recsar_dac
gds write recsar_dac.gds
cd $ROOT
puts "recsar_dac: [llength [array names DEV]] transistors, $NT tracks a block ($NTN n, $NTP p), XA $XA XEND $XEND rows end [lindex [array get SXE [expr {[llength $SLOTS] - 1}]] 1] YA $YA [box values]"
quit -noprompt
