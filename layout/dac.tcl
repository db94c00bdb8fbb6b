# recsar_dac: the drawn DAC core (both arrays, their bottom-plate drivers and the support devices).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac.tcl
# Writes build/layout/recsar_dac.mag and build/layout/recsar_dac.gds. The cell is recsar_dac of
# cells/recsar_dac.spice, port for port (TOPP TOPN CTLP10..CTLP0 CTLN10..CTLN0 SAMP PD VINP VINN VREFI VSSA).
#
# Floorplan (y up):   top ring, TOPP bus | P array | P bus region | P drivers | VSSA tap |
#                     N drivers | N bus region | N array (the P array mirrored in y) | TOPN bus, ring
#
# Array (each side): 36 columns x 13 rows of sites. Columns 0 and 35 and rows 0 and 12 are the ring of
# dummy units; columns 1..11 and 24..34 hold the MSB weights (top plates on TOP), columns 13..22 the
# LSB group (weights 6..10, termination and bridge; top plates on the LSB node), and columns 12 and 23
# are dummy columns that keep the LSB node's column strips away from the TOP strips. Every capacitor is
# one unit: cap_mim_m3_1 of 1.3 x 1.3 um, drawn here because Magic's generator stops at 2 um (capm.1
# allows 1 um). Each unit's top plate is reached by one MiM contact under a 0.5 um met4 strip that runs
# along its column; its bottom plate (met3, the plate 1.9 um wide) drops through via2/via1 onto one of
# up to five met1 tracks that run under the plates of its column down to the bus region, so the
# bottom-plate wiring sits under the plates of its own column and never beside a top-plate strip.
# Dummies have both plates tied (ring and dummy columns to VSSA, spare sites to their strip's net).
set ROOT [pwd]
drc off
snap internal
cellname rename (UNNAMED) recsar_dac

# ---------------------------------------------------------------- drawing helpers
# All coordinates in um. A block is drawn in local coordinates (x, y); (OX, OY, FY) maps them to the
# cell: X = OX + x, Y = OY + FY * y, so the N array is the P array mirrored in y.
set OX 0.0; set OY 0.0; set FY 1
proc r {layer x1 y1 x2 y2} {
    global OX OY FY
    set X1 [expr {$OX + $x1}]; set X2 [expr {$OX + $x2}]
    set Y1 [expr {$OY + $FY * $y1}]; set Y2 [expr {$OY + $FY * $y2}]
    if {$Y1 > $Y2} { set t $Y1; set Y1 $Y2; set Y2 $t }
    box [format %.3fum $X1] [format %.3fum $Y1] [format %.3fum $X2] [format %.3fum $Y2]
    paint $layer
}
# centred square or rectangle
proc rc {layer x y w h} { r $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
proc lab {net layer x y {port 0}} {
    global OX OY FY
    set X [expr {$OX + $x}]; set Y [expr {$OY + $FY * $y}]
    box [format %.3fum $X] [format %.3fum $Y] [format %.3fum $X] [format %.3fum $Y]
    label $net FreeSans 0.2 0 0 0 c $layer
}

# ---------------------------------------------------------------- placement map
# One character a site, top row (11) first, columns 1..34; '|' marks the dummy columns 12 and 23.
# MSB weights: A/a = weight 0 (CTL10) halves A/B, I/i its input units, B/b weight 1, C/c 2, D/d 3,
# E/e 4, F/f 5. LSB group: G/g weight 6, H/h 7, J/j 8, K/k 9, L/l 10, T termination, R bridge.
# '.' is a spare site (a dummy tied to its strip). The map is point-symmetric about the array centre
# for every pair of units: site (c, r) of the MSB or LSB block carries the same net as (last - c,
# 10 - r), except the single odd unit of weights 3, 4, 5, 6, 8 and 9 (paired with a spare) and the
# bridge, which sits in the top row of the LSB group (mirror-symmetric about the centre column) so
# that no track runs under a bottom plate that is on TOP. Each column carries at most five nets.
set MAP {
    "AcadCAia.Bb|GRRRhgRRRG|CAdacAaiBbA"
    "AcadCAIa.Bb|Gjg.hgKghG|CAEacAaiBbA"
    "AbadCAIafBb|Gjg.hHKghG|CBEacAaiBbA"
    "AbaDaAIaFBb|GjgTHHkghG|CB.acAaDBbA"
    "AbaDaAIaFBb|GJgTHHLgJG|CBeacAaDBbA"
    "AbBDaAcaeBb|GJglHHlgJG|bBeacAaDBbA"
    "AbBDaAcaeBC|GJgLHHTgJG|bBFaIAaDabA"
    "AbBDaAcaEBC|GhgkHHTgjG|bB.aIAa.abA"
    "AbBiaAcaEBC|GhgKHh.gjG|bBfaIACdabA"
    "AbBiaAcaEAC|GhgKgh.gjG|bB.aIACdacA"
    "AbBiaAcadAC|GGJkgh...G|bB.aiACdacA"
}
# weight index (decision order) and half of each code; the CTL index is 10 - weight
array set WEIGHT {A 0 a 0 I 0 i 0 B 1 b 1 C 2 c 2 D 3 d 3 E 4 e 4 F 5 f 5 G 6 g 6 H 7 h 7 J 8 j 8 K 9 k 9 L 10 l 10}
# bottom-plate net of a site code on side S (P or N)
proc bnet {code S} {
    global WEIGHT
    if {$code eq "T"} { return VSSA }
    set k [expr {10 - $WEIGHT($code)}]
    if {$code eq "I"} { return BAI${S}$k }
    if {$code eq "i"} { return BBI${S}$k }
    if {[string is upper $code]} { return BA${S}$k }
    return BB${S}$k
}
# check the unit counts against the schematic (cells/recsar_dac.spice is generated from the package)
array set WANT {A 48 a 48 I 8 i 8 B 30 b 30 C 16 c 16 D 9 d 8 E 5 e 4 F 3 f 2 G 23 g 22 H 12 h 12 J 7 j 6 K 4 k 3 L 2 l 2 T 4 R 6}
foreach row $MAP { foreach ch [split [string map {| ""} $row] ""] { incr GOT($ch) } }
foreach k [array names WANT] {
    if {$GOT($k) != $WANT($k)} { puts stderr "map: $k has $GOT($k) units, want $WANT($k)"; exit 1 }
}

# ---------------------------------------------------------------- array geometry (local um)
set PX 3.2                ;# column pitch: plate 2.0 + capm.2b 1.2
set PW 2.0                ;# plate width (five track slots under it)
set PH 1.89               ;# plate height: 0.45 via extension, 1.3 capm, 0.14 (capm.3)
set NCOL 36
# row origins (bottom of the plate): ring row 0, active rows 1..11, ring row 12
set Y0(0) 0.0
for {set i 1} {$i <= 11} {incr i} { set Y0($i) [expr {3.69 + ($i - 1) * 3.09}] }
set Y0(12) [expr {$Y0(11) + 3.6}]
proc x0 {j} { global PX; expr {$j * $PX} }
set LTPY1 1.95; set LTPY2 2.45                              ;# LSB-node bus in the bottom gap
set TOPY1 [expr {$Y0(11) + 2.2}]; set TOPY2 [expr {$Y0(11) + 3.2}]   ;# TOP bus in the top gap
set SLOT {0.2 0.6 1.0 1.4 1.8}                         ;# track centres under the plate
set BUS0 -1.5; set BUSP 0.6                                 ;# bus region: first bus, pitch

# one unit: plate, capm, MiM contact; tie = 1 adds a via3 from the plate to the strip above it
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
# a column strip (met4) from y1 to y2
proc strip {j y1 y2} { set x [x0 $j]; r m4 [expr {$x + 0.75}] $y1 [expr {$x + 1.25}] $y2 }

# Draw one array of side S (P or N) in local coordinates; returns the list of {net x} track feet
# (x of each track at the bus region) as TRACKS(S).
proc array_side {S} {
    global MAP Y0 NCOL PW SLOT BUS0 BUSP LTPY1 LTPY2 TOPY1 TOPY2 TRACKS BUSNETS
    set TOPN TOP$S; set LTN LT$S
    set TRACKS($S) {}
    # ring rows 0 and 12: dummies on VSSA, plates joined, a horizontal strip
    foreach i {0 12} {
        for {set j 0} {$j < $NCOL} {incr j} {
            unit $j $i 1
            if {$j < $NCOL - 1} { r m3 [expr {[x0 $j] + $PW}] $Y0($i) [x0 [expr {$j + 1}]] [expr {$Y0($i) + 1.89}] }
        }
        r m4 [expr {[x0 0] + 0.75}] [expr {$Y0($i) + 0.85}] [expr {[x0 [expr {$NCOL - 1}]] + 1.25}] [expr {$Y0($i) + 1.35}]
    }
    # ring columns 0 and 35, dummy columns 12 and 23: dummies on VSSA, plates joined vertically
    foreach j [list 0 12 23 [expr {$NCOL - 1}]] {
        set top [expr {($j == 0 || $j == $NCOL - 1) ? 12 : 11}]
        for {set i 1} {$i <= $top} {incr i} {
            if {$i <= 11} { unit $j $i 1 }
            set yb [expr {$Y0([expr {$i - 1}]) + 1.89}]
            r m3 [x0 $j] $yb [expr {[x0 $j] + $PW}] $Y0($i)
        }
        if {$top == 12} { strip $j [expr {$Y0(0) + 0.85}] [expr {$Y0(12) + 1.35}] } \
        else            { strip $j [expr {$Y0(0) + 0.85}] [expr {$Y0(11) + 1.6}] }
    }
    # active sites
    for {set i 11} {$i >= 1} {incr i -1} {
        set row [string map {| ""} [lindex $MAP [expr {11 - $i}]]]
        for {set c 0} {$c < 32} {incr c} {
            set code [string index $row $c]
            set j [expr {$c < 11 ? $c + 1 : ($c < 21 ? $c + 2 : $c + 3)}]
            set CODE($j,$i) $code
        }
    }
    for {set j 1} {$j < $NCOL - 1} {incr j} {
        if {$j == 12 || $j == 23} continue
        set lsb [expr {$j >= 13 && $j <= 22}]
        # the column's nets, in the order met from the top, and their slots
        set nets {}
        for {set i 11} {$i >= 1} {incr i -1} {
            set code $CODE($j,$i)
            if {$code eq "." || $code eq "R"} continue
            set n [bnet $code $S]
            if {[lsearch $nets $n] < 0} { lappend nets $n; set TOPROW($n) $i }
        }
        if {[llength $nets] > 5} { puts stderr "column $j has [llength $nets] nets"; exit 1 }
        for {set i 11} {$i >= 1} {incr i -1} {
            set code $CODE($j,$i)
            set x [x0 $j]; set y $Y0($i)
            if {$code eq "."} { unit $j $i 1; continue }
            unit $j $i 0
            if {$code eq "R"} {
                # bridge: bottom plate on TOP through a tab above the plate and a via3 into the TOP bus
                r m3 [expr {$x + 0.65}] [expr {$y + 1.8}] [expr {$x + 1.35}] [expr {$y + 2.3}]
                rc via3 [expr {$x + 1.0}] [expr {$y + 2.05}] 0.32 0.32
                r m4 [expr {$x + 0.775}] [expr {$y + 1.83}] [expr {$x + 1.225}] $TOPY1
                continue
            }
            set n [bnet $code $S]
            set xs [expr {$x + [lindex $SLOT [lsearch $nets $n]]}]
            rc via2 $xs [expr {$y + 0.2}] 0.28 0.28
            rc m2 $xs [expr {$y + 0.2}] 0.32 0.48
            rc via1 $xs [expr {$y + 0.2}] 0.26 0.26
        }
        foreach n $nets {
            set xs [expr {$x + [lindex $SLOT [lsearch $nets $n]]}]
            set k [lsearch $BUSNETS($S) $n]
            set yb [expr {$BUS0 - $k * $BUSP}]
            r m1 [expr {$xs - 0.13}] [expr {$yb - 0.2}] [expr {$xs + 0.13}] [expr {$Y0($TOPROW($n)) + 0.4}]
            rc via1 $xs $yb 0.26 0.26
            lappend TRACKS($S) [list $n $xs]
        }
        # the column's top-plate strip
        if {$lsb} { strip $j $LTPY1 [expr {$Y0(11) + 1.35}] } \
        else      { strip $j [expr {$Y0(1) - 0.6}] $TOPY2 }
    }
    # LSB-node bus (bottom gap) and TOP bus (top gap)
    r m4 [expr {[x0 13] + 0.75}] $LTPY1 [expr {[x0 22] + 1.25}] $LTPY2
    r m4 [x0 1] $TOPY1 [expr {[x0 34] + $PW}] $TOPY2
    lab $TOPN m4 [expr {[x0 17] + 1.5}] [expr {($TOPY1 + $TOPY2) / 2}]
    lab $LTN m4 [expr {[x0 17] + 1.5}] [expr {($LTPY1 + $LTPY2) / 2}]
}
