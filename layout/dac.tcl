# recsar_dac: the drawn DAC core (both arrays, their bottom-plate drivers and the support devices).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac.tcl
# Writes build/layout/recsar_dac.mag and build/layout/recsar_dac.gds. The cell is recsar_dac of
# cells/recsar_dac.spice, port for port (TOPP TOPN CTLP10..CTLP0 CTLN10..CTLN0 SAMP PD VINP VINN VREFI VSSA).
#
# Floorplan (y up):   top ring, TOPP bus | P array | P bus region | P drivers | VSSA tap |
#                     N drivers | N bus region | N array (the P array mirrored in y) | TOPN bus, ring
# Right of the arrays, past the drivers' last slot: the VCM divider (two res_high_po meanders) above
# the P drivers, and the VCM decoupling (four MiM caps, half to VSSA, half to VREFI) below the N drivers,
# joined to VCM, VSSA and VREFI by met3 risers through the driver rows.
#
# Array (each side): 40 columns x 13 rows of sites. Columns 0 and 39 and rows 0 and 12 are the ring of
# dummy units (both plates on VSSA); columns 2..12 and 27..37 hold the MSB weights (top plates on TOP),
# columns 15..24 the LSB group (weights 6..10, termination and bridge; top plates on the LSB node);
# columns 14 and 25 are dummy columns on VSSA that keep the LSB node's strips away from the TOP strips,
# and columns 1, 13, 26 and 38 hold no units, only a TOP strip, so that every MSB unit has a TOP strip
# on both sides, as in mid-array (without them the units beside a VSSA strip coupled about 20 aF less to
# TOP, enough to move a weight by 0.2 LSB). Every capacitor is one unit: cap_mim_m3_1 of 1.3 x 1.3 um,
# drawn here because Magic's generator stops at 2 um (capm.1 allows 1 um). Each unit's top plate is
# reached by one MiM contact under a 0.5 um met4 strip that runs along its column; its bottom plate
# (met3, 2.0 um wide) drops through via2/via1 onto one of up to five met1 tracks that run under the
# plates of its own column to the bus region, and wherever a track leaves the plates (row gaps, bottom
# gap) a VSSA met2 shield lies over it, so that no bottom-plate wire sees a TOP strip.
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
# '.' is a spare site: in the LSB group a dummy with both plates on the LSB node; among the MSB units
# an empty site, in the array's corners (a plate tied to TOP there coupled to its neighbours' bottom
# plates and moved weight 1 by 0.2 LSB). The map is point-symmetric about the array centre for every
# pair of units: site (c, r) of the MSB or LSB block carries the same net as (last - c, 10 - r), except
# the single odd unit of weights 3, 4, 5, 6, 8 and 9 (paired with a spare) and the bridge, which sits in
# the top row of the LSB group (mirror-symmetric about the centre column) so that no track runs under a
# bottom plate that is on TOP. Each column carries at most five nets.
set MAP {
    "AbBcaAdaiBb|GRRRhgRRRG|aAcabAaEBb."
    "AbBcaAdaiBC|Gjg.hgKghG|aAcabAaEBb."
    "AbBcaAdaiBC|Gjg.hHKghG|CAcabAaeBb."
    "AbBcaAdaiBC|GjgTHHkghG|CAIaDAaeBb."
    "AbBcaADaIAC|GJgTHHLgJG|CAIaDAaFBb."
    "AbBfaADaIAC|GJglHHlgJG|CAIaDAafBbA"
    "FbBFaADaIAC|GJgLHHTgJG|CAIaDAacBbA"
    "EbBeaADaIAC|GhgkHHTgjG|CBiadAacBbA"
    "DbBeaAbacAC|GhgKHh.gjG|CBiadAacBbA"
    ".bBEaAbacAa|GhgKgh.gjG|CBiadAacBbA"
    ".bBEaAbacAa|GGJkgh...G|bBiadAacBbA"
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
set NCOL 40
# row origins (bottom of the plate): ring row 0, active rows 1..11, ring row 12
set Y0(0) 0.0
for {set i 1} {$i <= 11} {incr i} { set Y0($i) [expr {3.69 + ($i - 1) * 3.09}] }
set Y0(12) [expr {$Y0(11) + 6.3}]
proc x0 {j} { global PX; expr {$j * $PX} }
set LTPY1 2.0; set LTPY2 2.5                                ;# LSB-node bus in the bottom gap
set TOPY1 [expr {$Y0(11) + 3.9}]; set TOPY2 [expr {$Y0(11) + 4.9}]   ;# TOP bus, 2 um above the plates
set SLOT {0.2 0.6 1.0 1.4 1.8}                         ;# track centres under the plate
set BUS0 -1.5; set BUSP 0.45                                ;# bus region: first bus, pitch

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
    foreach j [list 0 14 25 [expr {$NCOL - 1}]] {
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
            set j [expr {$c < 11 ? $c + 2 : ($c < 21 ? $c + 4 : $c + 6)}]
            set CODE($j,$i) $code
        }
    }
    # guard columns 1, 13, 26, 38: no units, only a TOP strip and the shields, so that every MSB unit
    # has a TOP strip in both neighbouring columns, as in mid-array
    foreach j {1 13 26 38} {
        strip $j [expr {$Y0(1) - 0.6}] $TOPY2
        for {set i 0} {$i <= 10} {incr i} {
            set ya [expr {$i == 0 ? 0.6 : $Y0($i) + 0.6}]
            r m2 [expr {[x0 $j] - 0.6}] $ya [expr {[x0 $j] + $PW + 0.6}] [expr {$Y0([expr {$i + 1}]) - 0.2}]
        }
    }
    for {set j 2} {$j < $NCOL - 2} {incr j} {
        if {$j == 13 || $j == 14 || $j == 25 || $j == 26} continue
        set lsb [expr {$j >= 15 && $j <= 24}]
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
            # a spare site: in the LSB group a dummy tied to the LSB node; among the MSB units left
            # empty, since a plate tied to TOP would couple to its neighbours' bottom plates
            if {$code eq "."} { if {$lsb} { unit $j $i 1 }; continue }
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
        # the column's top-plate strip: over every plate and half the gap beyond it, as in mid-column
        # (a bridge column's strip stops at its MiM contact, clear of the bridge's TOP contact)
        if {$lsb} { strip $j $LTPY1 [expr {$Y0(11) + ($CODE($j,11) eq "R" ? 1.35 : 2.49)}] } \
        else      { strip $j [expr {$Y0(1) - 0.6}] $TOPY2 }
        # MSB columns: a VSSA met2 shield over the tracks wherever they leave the plates (row gaps,
        # bottom gap), so that no track sees the TOP strip; it stops short of the via stacks
        if {!$lsb} {
            for {set i 0} {$i <= 10} {incr i} {
                set ya [expr {$i == 0 ? 0.6 : $Y0($i) + 0.6}]
                r m2 [expr {$x - 0.6}] $ya [expr {$x + $PW + 0.6}] [expr {$Y0([expr {$i + 1}]) - 0.2}]
            }
        }
    }
    # the shields' VSSA: via2 into the joined plates of the ring and dummy columns in every gap
    foreach j [list 0 14 25 [expr {$NCOL - 1}]] {
        for {set i 0} {$i <= 10} {incr i} {
            set ya [expr {$i == 0 ? 0.6 : $Y0($i) + 0.6}]
            set ym [expr {($Y0($i) + 1.89 + $Y0([expr {$i + 1}])) / 2.0}]
            r m2 [expr {[x0 $j] - 0.6}] $ya [expr {[x0 $j] + $PW + 0.6}] [expr {$Y0([expr {$i + 1}]) - 0.2}]
            rc via2 [expr {[x0 $j] + 1.0}] $ym 0.28 0.28
        }
    }
    # LSB-node bus (bottom gap) and TOP bus (top gap)
    r m4 [expr {[x0 15] + 0.75}] $LTPY1 [expr {[x0 24] + 1.25}] $LTPY2
    r m4 [x0 1] $TOPY1 [expr {[x0 38] + $PW}] $TOPY2
    lab $TOPN m4 [expr {[x0 19] + 1.5}] [expr {($TOPY1 + $TOPY2) / 2}]
    lab $LTN m4 [expr {[x0 16] + 1.5}] [expr {($LTPY1 + $LTPY2) / 2}]
}

# ---------------------------------------------------------------- transistors (drawn by hand)
# Two rows a side around the shared VSSA tap rail (local y = 0): nfets above it (diffusion from
# NY0 up, gate contact above the diffusion), a channel of met1 tracks, pfets (diffusion from PY0 up,
# gate contact below it) in one n-well, and the VREFI tap rail. Every device is a single finger of the
# schematic's w and l; its source and drain contacts lie 0.35 um beyond the gate edges. A terminal
# reaches its track by a vertical li stub (nfets) or met2 stub (pfets), and the rails by li. A device
# with vt = lvt has its gate painted nfetlvt or pfetlvt, from which Magic writes the LVTN implant (the
# gate grown by 0.18 um); its neighbours' gates lie 1.26 um away, beyond lvtn.3a and lvtn.3b.
set NY0 0.65
set TR0 4.1; set TRP 0.4
set NWMAX 2.57; set PWMAX 3.43
proc devw {l} { expr {$l + 0.99} }
# place one device; append its signal pins to PINS(block): {net x row ypad}
proc dev {B row x w l d g s} {
    global NY0 PY0 PINS RAILY
    # vt: the flag of this device's entry in draw_block's list (lvt for a low-Vt device)
    upvar 1 d entry
    set vt [lindex $entry 6]
    set xg [expr {$x + $l / 2.0 + 0.495}]
    set xs [expr {$xg - $l / 2.0 - 0.35}]; set xd [expr {$xg + $l / 2.0 + 0.35}]
    set x2 [expr {$x + [devw $l]}]
    if {$row eq "n"} {
        set y0 $NY0; set y1 [expr {$NY0 + $w}]
        r ndiff $x $y0 $x2 $y1
        set yp [expr {$y1 + 0.3}]
        r poly [expr {$xg - $l / 2.0}] [expr {$y0 - 0.13}] [expr {$xg + $l / 2.0}] $yp
        if {$vt eq "lvt"} { r nfetlvt [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $y1 }
    } else {
        set y0 $PY0; set y1 [expr {$PY0 + $w}]
        r pdiff $x $y0 $x2 $y1
        set yp [expr {$y0 - 0.35}]
        r poly [expr {$xg - $l / 2.0}] $yp [expr {$xg + $l / 2.0}] [expr {$y1 + 0.13}]
        if {$vt eq "lvt"} { r pfetlvt [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $y1 }
    }
    set hw [expr {$l / 2.0 > 0.135 ? $l / 2.0 : 0.135}]
    r poly [expr {$xg - $hw}] [expr {$yp - 0.165}] [expr {$xg + $hw}] [expr {$yp + 0.165}]
    rc pc $xg $yp 0.17 0.17
    rc li $xg $yp 0.17 0.33
    lappend PINS($B) [list $g $xg $row $yp]
    foreach {t xt} [list $s $xs $d $xd] {
        r [expr {$row eq "n" ? "ndc" : "pdc"}] [expr {$xt - 0.085}] [expr {$y0 + 0.06}] [expr {$xt + 0.085}] [expr {$y1 - 0.06}]
        r li [expr {$xt - 0.085}] [expr {$y0 - 0.02}] [expr {$xt + 0.085}] [expr {$y1 + 0.02}]
        if {($row eq "n" && $t eq "VSSA") || ($row eq "p" && $t eq "VREFI")} {
            r li [expr {$xt - 0.085}] $RAILY($row) [expr {$xt + 0.085}] [expr {($y0 + $y1) / 2.0}]
        } elseif {$row eq "n"} {
            lappend PINS($B) [list $t $xt n $y1]
        } else {
            r li [expr {$xt - 0.085}] [expr {$yp - 0.165}] [expr {$xt + 0.085}] $y0
            lappend PINS($B) [list $t $xt p $yp]
        }
    }
}

# The drivers of cells/recsar_dac.spice, device by device: {row w l d g s ?flag?} (bulk: VSSA for n,
# VREFI for p; flag lvt for a low-Vt device). I is the instance name, which prefixes its inner nets.
proc drva {I ctl out wn wp} {
    list [list n $wn 0.15 $out $ctl ${I}_N1] [list n $wn 0.15 ${I}_N1 PDB VSSA] \
         [list p $wp 0.15 $out $ctl VREFI] [list p $wp 0.15 $out PDB VREFI]
}
proc drvb {I ctl out wn wp} {
    list [list n 0.42 0.15 ${I}_CTLB $ctl VSSA] [list n $wn 0.15 $out ${I}_CTLB VSSA] [list n $wn 0.15 $out PD VSSA] \
         [list p 0.42 0.15 ${I}_CTLB $ctl VREFI] [list p $wp 0.15 ${I}_N1 PD VREFI] [list p $wp 0.15 $out ${I}_CTLB ${I}_N1]
}
proc drvai {I ctl vin out} {
    list [list n 0.42 0.15 $out $ctl ${I}_N1] [list n 0.42 0.15 ${I}_N1 PDB ${I}_N2] [list n 0.42 0.15 ${I}_N2 SAMPDB VSSA] \
         [list n 2.57 0.5 $out SAMPD $vin lvt] \
         [list p 0.84 0.15 $out $ctl ${I}_P1] [list p 0.84 0.15 $out PDB ${I}_P1] [list p 0.84 0.15 ${I}_P1 SAMPD VREFI] \
         [list p 3.43 0.5 $out SAMPDB $vin lvt]
}
proc drvbi {I ctl vin out} {
    list [list n 0.42 0.15 ${I}_CTLB $ctl VSSA] [list n 0.42 0.15 $out ${I}_CTLB ${I}_N1] [list n 0.42 0.15 $out PD ${I}_N1] \
         [list n 0.42 0.15 ${I}_N1 SAMPDB VSSA] [list n 2.57 0.5 $out SAMPD $vin lvt] \
         [list p 0.42 0.15 ${I}_CTLB $ctl VREFI] [list p 0.84 0.15 ${I}_P1 PD ${I}_P2] [list p 0.84 0.15 $out ${I}_CTLB ${I}_P1] \
         [list p 0.84 0.15 ${I}_P2 SAMPD VREFI] [list p 3.43 0.5 $out SAMPDB $vin lvt]
}
# output-stage widths of a half of n units (cells/recsar_dac.py: 3 um / 4 um at 56 units, 0.42 minimum)
proc sz {n} {
    set wn [expr {round(3.0 * $n / 56 * 100) / 100.0}]; set wp [expr {round(4.0 * $n / 56 * 100) / 100.0}]
    list [expr {$wn < 0.42 ? 0.42 : $wn}] [expr {$wp < 0.42 ? 0.42 : $wp}]
}
set UNITS {112 60 32 17 9 5 45 24 13 7 4}
# support devices of the P block (input-unit phase, PDB, LSB-node reset and the P side's switches)
set SUPP_P {
    {n 0.42 0.15 SD1 SAMP SD1A} {n 0.42 0.15 SD1A PDB VSSA} {n 0.42 1.5 SD2 SD1 VSSA} {n 0.42 0.15 SD3 SD2 VSSA}
    {n 0.42 0.15 SAMPD SD3 VSSA} {n 0.42 0.15 SAMPDB SAMPD VSSA} {n 0.84 0.15 PDB PD VSSA}
    {n 0.42 0.15 RSTB SAMP VSSA} {n 0.42 0.15 RSTB PD VSSA} {n 0.42 0.15 RST RSTB VSSA} {n 1 0.5 LTP RST VCM lvt}
    {p 0.42 0.15 SD1 SAMP VREFI} {p 0.42 0.15 SD1 PDB VREFI} {p 0.42 0.15 SD2 SD1 VREFI} {p 0.42 1.5 SD3 SD2 VREFI}
    {p 0.84 0.15 SAMPD SD3 VREFI} {p 0.84 0.15 SAMPDB SAMPD VREFI} {p 1.68 0.15 PDB PD VREFI}
    {p 0.84 0.15 RN1 SAMP VREFI} {p 0.84 0.15 RSTB PD RN1} {p 0.84 0.15 RST RSTB VREFI} {p 1 0.5 LTP RSTB VCM lvt}
}
set SUPP_N {
    {n 1 0.5 LTN RST VCM lvt} {p 1 0.5 LTN RSTB VCM lvt}
}

# ---------------------------------------------------------------- the driver rows
# Slots, left to right, the same in both blocks so that a CTL line is one straight met3 wire: for each
# weight k the P block holds XDAPk and XDBPk and the N block below them XDBNk (also on CTLPk) and XDANk
# (also on CTLNk). The middle slot holds the support devices and the lines common to both blocks.
# A slot's specials: {net kind}; kind conn = met3 line to the other block, out = met3 riser to the
# bus of that net under the array, ltp = met5 up to the LSB-node bus, vssa / vrefi = the rails.
set SL(P) {}; set SL(N) {}
proc slotw {devs nsp} {
    set wn 0.0; set wp 0.0
    foreach d $devs {
        set w [expr {[devw [lindex $d 2]] + 0.27}]
        if {[lindex $d 0] eq "n"} { set wn [expr {$wn + $w}] } else { set wp [expr {$wp + $w}] }
    }
    expr {($wn > $wp ? $wn : $wp) + 0.7 * $nsp + 0.25}
}
foreach i {0 1 2 3 4 5 6 7 8 9 10} {
    set k [expr {10 - $i}]; set n [lindex $UNITS $i]
    set na [expr {($n + 1) / 2}]; set nb [expr {$n / 2}]; set ni [expr {$i == 0 ? 8 : 0}]
    lassign [sz [expr {$na - $ni}]] wna wpa
    lassign [sz [expr {$nb - $ni}]] wnb wpb
    foreach S {P N} O {N P} {
        set A($S) [drva XDA$S$k CTL$S$k BA$S$k $wna $wpa]
        set Bd($S) [drvb XDB$S$k CTL$O$k BB$S$k $wnb $wpb]
    }
    # slot for CTLPk: XDAPk over XDBNk; slot for CTLNk: XDBPk over XDANk
    lappend SL(P) [list $A(P) [list [list CTLP$k conn] [list BAP$k out]]]
    lappend SL(N) [list $Bd(N) [list [list CTLP$k conn] [list BBN$k out]]]
    lappend SL(P) [list $Bd(P) [list [list CTLN$k conn] [list BBP$k out]]]
    lappend SL(N) [list $A(N) [list [list CTLN$k conn] [list BAN$k out]]]
    if {$i == 0} {
        lappend SL(P) [list [drvai XDAIP10 CTLP10 VINP BAIP10] [list [list CTLP10 conn] [list BAIP10 out]]]
        lappend SL(N) [list [drvbi XDBIN10 CTLP10 VINN BBIN10] [list [list CTLP10 conn] [list BBIN10 out]]]
        lappend SL(P) [list [drvbi XDBIP10 CTLN10 VINP BBIP10] [list [list CTLN10 conn] [list BBIP10 out]]]
        lappend SL(N) [list [drvai XDAIN10 CTLN10 VINN BAIN10] [list [list CTLN10 conn] [list BAIN10 out]]]
    }
    if {$i == 5} {
        # the middle: common lines, then the support devices
        set common {{VREFI vrefi} {VSSA vssa} {PD conn} {PDB conn} {SAMPD conn} {SAMPDB conn} {RST conn} {RSTB conn} {VCM conn}}
        lappend SL(P) [list $SUPP_P [concat $common {{LTP ltp}}]]
        lappend SL(N) [list $SUPP_N [concat $common {{LTN ltp}}]]
    }
}
set NSLOT [llength $SL(P)]
set X 2.0
for {set s 0} {$s < $NSLOT} {incr s} {
    set wmax 0
    foreach S {P N} {
        lassign [lindex $SL($S) $s] devs sp
        set w [slotw $devs [llength $sp]]
        if {$w > $wmax} { set wmax $w }
    }
    set SX($s) $X
    set X [expr {$X + $wmax}]
    set SXE($s) $X
}
set XEND $X
set NTR 12
set TRMAX 0
set PY0 [expr {$TR0 + ($NTR - 1) * $TRP + 0.8}]
set YT [expr {$PY0 + $PWMAX + 0.45}]
set RAILY(n) 0.0; set RAILY(p) [expr {$YT + 0.25}]
proc ytr {t} { global TR0 TRP; expr {$TR0 + $t * $TRP} }
# via stack from met1 up to met3 at (x, y): via1, met2 pad, via2
proc up13 {x y} { rc via1 $x $y 0.26 0.26; rc m2 $x $y 0.32 0.48; rc via2 $x $y 0.28 0.28; rc m3 $x $y 0.4 0.6 }

# ---------------------------------------------------------------- the VCM divider (geometry)
# XVC1 (VREFI to VCM) and XVC2 (VCM to VSSA): two equal res_high_po of w = 0.35, each a meander of
# RNL legs, side by side and in the same orientation in the free corner right of the P array, above
# the rails' end. Legs 0 and KD are dummies (xhrpoly with a contact head at each end, both on one
# net), so that every leg of either resistor has a neighbour at the same space. Leg k's left edge is
# at rx(k); every head is at the bottom: XVC1 on legs 1..KV (VREFI at leg 1), XVC2 on legs KV+1..KS
# (VSSA at leg KS), and legs KV and KV+1 joined as VCM.
set RW 0.35                 ;# leg width (the 0p35 resistor)
set RP 0.83                 ;# leg pitch: 0.48 space, as between the kit generator's resistors
set RNL 6                   ;# legs a resistor
set RLEG 49.87              ;# leg length, bottom bend to top bend: 300 um a resistor as extracted
set RHD 2.16                ;# contact head: xpc 0.35 x 2.16 (licon slot 0.19 x 2.0 with li.5 each end)
set KV $RNL; set KS [expr {2 * $RNL}]; set KD [expr {$KS + 1}]
set XR0 [expr {$XEND + 1.3}]
set YRB [expr {$YT + 2.0}]                       ;# bottom of the heads: 1.3 um above the n-well
set YRH [expr {$YRB + $RHD}]; set YRT [expr {$YRH + $RLEG}]
proc rx {k} { global XR0 RP; expr {$XR0 + $k * $RP} }
proc rxc {k} { global RP RW; expr {[rx $k] + ($RP + $RW) / 2.0} }   ;# centre between legs k and k+1
set XRV [rxc $KV]; set XRS [rxc $KS]        ;# the VCM and VSSA risers
# VCM decoupling (XVCA1, XVCA2 to VSSA; XVCB1, XVCB2 to VREFI): four MiM caps of CW x CL (capm), top
# plates on VCM, in two columns in the free corner right of the N array, below the N block: column A
# (bottom plates on VSSA) under the divider, column B (VREFI) beside it. XC is a plate's left edge,
# YCT the plates' top (mirrored: y below the N block).
set CW 11.0; set CL 25.6
set XC(A) $XR0; set XC(B) [expr {$XR0 + $CW + 0.4 + 1.2}]   ;# 1.2 between plates (met3 to capm 1.34)
set YCT [expr {-($YT + 2.4)}]
# the rails reach the VSSA riser and the VREFI straps of column B
set XEND [expr {$XC(B) + $CW + 0.8}]

# Draw block B (P above the rail, N mirrored below it): devices, pins, tracks. Records the track y of
# every channel net in TRY(B,net) and the x of every special in SPX(B,net,kind).
proc draw_block {B} {
    global SL NSLOT SX SXE PINS NY0 PY0 YT NTR TRY SPX FY OY OX XEND
    set OX 0.0; set OY 0.0; set FY [expr {$B eq "P" ? 1 : -1}]
    set PINS($B) {}
    for {set s 0} {$s < $NSLOT} {incr s} {
        lassign [lindex $SL($B) $s] devs sp
        set xn [expr {$SX($s) + 0.2}]; set xp $xn
        foreach d $devs {
            lassign $d row w l dn g sn
            if {$row eq "n"} { dev $B n $xn $w $l $dn $g $sn; set xn [expr {$xn + [devw $l] + 0.27}] } \
            else {
                dev $B p $xp $w $l $dn $g $sn; set xp [expr {$xp + [devw $l] + 0.27}]
            }
        }
        set k 0
        foreach spec $sp {
            lassign $spec net kind
            set x [expr {$SXE($s) - 0.4 - 0.7 * $k}]
            set SPX($B,$net,$kind) $x
            if {$kind ne "vrefi" && $kind ne "vssa"} { lappend PINS($B) [list $net $x s 0] }
            incr k
        }
    }
    # the VCM divider's riser lands on the P block's VCM track
    if {$B eq "P"} { lappend PINS(P) [list VCM $::XRV s 0] }
    # tracks: each channel net one met1 track, by the left-edge rule
    foreach p $PINS($B) {
        lassign $p net x
        if {![info exists XMIN($net)] || $x < $XMIN($net)} { set XMIN($net) $x }
        if {![info exists XMAX($net)] || $x > $XMAX($net)} { set XMAX($net) $x }
    }
    set order [lsort -real -index 1 [lmap n [array names XMIN] {list $n $XMIN($n)}]]
    for {set t 0} {$t < $NTR} {incr t} { set LAST($t) -1e9 }
    foreach e $order {
        set net [lindex $e 0]
        for {set t 0} {$t < $NTR} {incr t} { if {$LAST($t) < $XMIN($net) - 0.6} break }
        if {$t == $NTR} { puts stderr "block $B: more than $NTR tracks"; exit 1 }
        set LAST($t) $XMAX($net); set TRY($B,$net) [ytr $t]
        r m1 [expr {$XMIN($net) - 0.25}] [expr {[ytr $t] - 0.13}] [expr {$XMAX($net) + 0.25}] [expr {[ytr $t] + 0.13}]
    }
    foreach p $PINS($B) {
        lassign $p net x row yp
        set yt $TRY($B,$net)
        if {$yt > $::TRMAX} { set ::TRMAX $yt }
        if {$row eq "n"} {
            r li [expr {$x - 0.085}] $yp [expr {$x + 0.085}] [expr {$yt + 0.17}]
            rc mcon $x $yt 0.17 0.17
        } elseif {$row eq "p"} {
            rc mcon $x $yp 0.17 0.17; rc m1 $x $yp 0.26 0.38; rc via1 $x $yp 0.26 0.26
            r m2 [expr {$x - 0.13}] [expr {$yt - 0.19}] [expr {$x + 0.13}] [expr {$yp + 0.19}]
            rc via1 $x $yt 0.26 0.26
        } else {
            up13 $x $yt
        }
    }
    # rails: VSSA tap (shared, at y = 0) and the VREFI tap in the block's n-well
    r psd 0.0 -0.3 $XEND 0.3; r psc 0.3 -0.085 [expr {$XEND - 0.3}] 0.085
    r li 0.2 -0.1 [expr {$XEND - 0.2}] 0.1; r mcon 0.3 -0.085 [expr {$XEND - 0.3}] 0.085; r m1 0.2 -0.15 [expr {$XEND - 0.2}] 0.15
    set xw $XEND
    r nwell -0.4 [expr {$PY0 - 0.6}] [expr {$xw - 0.2}] [expr {$YT + 0.7}]
    r nsd 0.0 $YT [expr {$xw - 0.6}] [expr {$YT + 0.5}]; r nsc 0.3 [expr {$YT + 0.165}] [expr {$xw - 0.9}] [expr {$YT + 0.335}]
    r li 0.2 [expr {$YT + 0.15}] [expr {$xw - 0.8}] [expr {$YT + 0.35}]; r mcon 0.3 [expr {$YT + 0.165}] [expr {$xw - 0.9}] [expr {$YT + 0.335}]
    r m1 0.2 [expr {$YT + 0.1}] [expr {$xw - 0.8}] [expr {$YT + 0.4}]
}

# ---------------------------------------------------------------- assembly
draw_block P
draw_block N
set OX 0.0; set OY 0.0; set FY 1
set YA [expr {$YT + 0.7 + 1.0 - $BUS0 + 24 * $BUSP}]
# the array sits over the middle slot, its LSB-node bus over the met5 drop
set XA [expr {$SPX(P,LTP,ltp) - ([x0 19] + 1.6)}]
foreach S {P N} {
    set BUSNETS($S) {}
    foreach k {10 9 8 7 6 5 4 3 2 1 0} {
        lappend BUSNETS($S) BA$S$k
        if {$k == 10} { lappend BUSNETS($S) BAI${S}10 }
        lappend BUSNETS($S) BB$S$k
        if {$k == 10} { lappend BUSNETS($S) BBI${S}10 }
    }
    lappend BUSNETS($S) VSSA
    set OX $XA; set FY [expr {$S eq "P" ? 1 : -1}]; set OY [expr {$FY * $YA}]
    array_side $S
    # LSB-node drop: a met4 pad on the bus, via4, met5 down to the driver row
    set xl [expr {[x0 19] + 1.6}]
    r m4 [expr {$xl - 0.8}] 1.7 [expr {$xl + 0.8}] 3.3
    rc via4 $xl 2.5 1.18 1.18
    set OX 0.0; set OY 0.0; set FY 1
    set s [expr {$S eq "P" ? 1 : -1}]
    set x $SPX($S,LT$S,ltp)
    set yt [expr {$s * $TRY($S,LT$S)}]
    r m5 [expr {$x - 0.8}] [expr {$s * ($YA + 3.3)}] [expr {$x + 0.8}] [expr {$yt - $s * 0.8}]
    rc via3 $x $yt 0.32 0.32; rc m4 $x $yt 1.6 1.6; rc via4 $x $yt 1.18 1.18
    # buses: one met2 line a net, from its tracks (under the array) to its driver's riser
    foreach {n xs} [join $TRACKS($S)] { lappend FEET($S,$n) [expr {$XA + $xs}] }
    foreach n $BUSNETS($S) {
        set k [lsearch $BUSNETS($S) $n]
        set yb [expr {$s * ($YA + $BUS0 - $k * $BUSP)}]
        set xs $FEET($S,$n)
        if {$n eq "VSSA"} { lappend xs $SPX(P,VSSA,vssa) }
        if {[info exists SPX($S,$n,out)]} {
            set xr $SPX($S,$n,out); lappend xs $xr
            r m3 [expr {$xr - 0.2}] [expr {$s * $TRY($S,$n)}] [expr {$xr + 0.2}] $yb
            rc via2 $xr $yb 0.28 0.28; rc m3 $xr $yb 0.4 0.4
        }
        set xs [lsort -real $xs]
        r m2 [expr {[lindex $xs 0] - 0.25}] [expr {$yb - 0.14}] [expr {[lindex $xs end] + 0.25}] [expr {$yb + 0.14}]
    }
}
# lines between the blocks
foreach key [array names SPX P,*] {
    lassign [split $key ,] B net kind
    set x $SPX($key)
    switch $kind {
        conn  { r m3 [expr {$x - 0.2}] [expr {-$TRY(N,$net)}] [expr {$x + 0.2}] $TRY(P,$net) }
        vrefi { up13 $x $RAILY(p); up13 $x [expr {-$RAILY(p)}]
                r m3 [expr {$x - 0.2}] [expr {-$RAILY(p)}] [expr {$x + 0.2}] $RAILY(p) }
        vssa  { up13 $x 0.0
                r m3 [expr {$x - 0.2}] [expr {-$YA - 0.5}] [expr {$x + 0.2}] [expr {$YA + 0.5}]
                foreach s {1 -1} {
                    set yb [expr {$s * ($YA + $BUS0 - 24 * $BUSP)}]
                    rc via2 $x $yb 0.28 0.28
                } }
    }
}
# ---------------------------------------------------------------- the VCM divider (drawing)
set OX 0.0; set OY 0.0; set FY 1
if {$XR0 < $XA + [x0 [expr {$NCOL - 1}]] + $PW + 1.0} { puts stderr "VCM divider overlaps the P array"; exit 1 }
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
# VREFI: the heads of legs 0 and 1 drop in li onto the P block's VREFI rail
r li [rx 0] [expr {$YT + 0.15}] [expr {[rx 1] + $RW}] $YRB
dummy 0 [expr {$YRB - 0.45}]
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

# ports, in the order of the subcircuit
set PORTS {}
proc pin {name layer x y} {
    global PORTS
    lab $name $layer $x $y
    lappend PORTS $name
    port make [llength $PORTS]
}
set OX 0.0; set OY 0.0; set FY 1
set xt [expr {$XA + [x0 17] + 1.5}]
set OX $XA; set OY $YA; pin TOPP m4 [expr {[x0 19] + 1.5}] [expr {($TOPY1 + $TOPY2) / 2}]
set FY -1; set OY [expr {-$YA}]; pin TOPN m4 [expr {[x0 19] + 1.5}] [expr {($TOPY1 + $TOPY2) / 2}]
set OX 0.0; set OY 0.0; set FY 1
foreach S {P N} { foreach k {10 9 8 7 6 5 4 3 2 1 0} { pin CTL$S$k m3 $SPX(P,CTL$S$k,conn) 0.0 } }
foreach {net B} {SAMP P PD P VINP P VINN N} {
    set s [expr {$B eq "P" ? 1 : -1}]
    if {[info exists SPX(P,$net,conn)]} { pin $net m3 $SPX(P,$net,conn) 0.0; continue }
    set x [lindex [lsort -real [lmap p $PINS($B) {expr {[lindex $p 0] eq $net ? [lindex $p 1] : 1e9}}]] 0]
    pin $net m1 [expr {$x - 0.2}] [expr {$s * $TRY($B,$net)}]
}
pin VREFI m3 $SPX(P,VREFI,vrefi) 0.0
pin VSSA m1 1.0 0.12
file mkdir $ROOT/build/layout
cd $ROOT/build/layout
save recsar_dac
gds write recsar_dac.gds
cd $ROOT
puts "recsar_dac: [box values] highest track $TRMAX"
quit -noprompt
