# recsar_comp: the drawn double-tail comparator (cells/recsar_comp.spice, device for device).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comp.tcl
# Writes build/layout/recsar_comp.mag and build/layout/recsar_comp.gds.
#
# Every transistor is a kit device from Magic's generator (magic::gencell sky130::...), placed by its
# diffusion centre; wires are fixed straight tracks. The cell is mirror-symmetric about x = 0: the P half
# (INP, DP, LP, BP, OUTP) on the left is the N half on the right, device for device and wire for wire.
# Devices on the axis in the schematic (tail XT1, latch tail XT2, clock inverter XIP/XIN) are drawn as
# two mirrored halves in parallel, which LVS merges.
#
# Floorplan (y up):
#   VSSA tap rail | input pair (cross-quad, two rows, dummies at the row ends) with the tail halves
#   beside it | VSSA tap rail | NMOS row | channel (gate and drain joins in met1, nets across in met2)
#   | PMOS row | VDDSW tap rail.
# Input pair: four fingers of 3/0.6 (two a side of the schematic's 6/0.6) in a cross-quad: top row
# A B, bottom row B A (A = INP/DP, B = INN/DN), so both devices share one centroid, and the mirror maps
# A onto B. A dummy finger (all terminals on VSSA) ends each row.
set ROOT [pwd]
drc off
snap internal
cellname rename (UNNAMED) recsar_comp

# ---------------------------------------------------------------- drawing helpers (um)
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc rc {layer x y w h} { r $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
# horizontal wire on a layer, centre y, from x1 to x2, width w; vertical likewise
proc hw {layer y x1 x2 {w 0.26}} { r $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vw {layer x y1 y2 {w 0.26}} { r $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# vias: met1-met2 (its met1 0.085 past the cut along the wire: o = v on a vertical wire, h on a
# horizontal one), met2-met3 (met2 0.085 past the cut along a horizontal line, met3 0.085 all round),
# and the stack met1-met3 (o = g on a gate pad next to the diffusion: 0.26 high)
proc v1 {x y {o v}} {
    rc via1 $x $y 0.26 0.26
    if {$o eq "v"} { rc m1 $x $y 0.26 0.32 } else { rc m1 $x $y 0.32 0.26 }
}
proc v2 {x y} { rc via2 $x $y 0.28 0.28; rc m2 $x $y 0.38 0.32; rc m3 $x $y 0.4 0.4 }
proc v13 {x y {o v}} {
    rc via1 $x $y 0.26 0.26
    if {$o eq "v"} { rc m1 $x $y 0.3 0.36 } elseif {$o eq "h"} { rc m1 $x $y 0.36 0.3 } else { rc m1 $x $y 0.36 0.26 }
    v2 $x $y
}

# ---------------------------------------------------------------- devices
# dev TYPE W L NF PADS X YC: a kit transistor (TYPE nfet or pfet, _01v8) with its diffusion centred at
# (X, YC), gate contacts on top (PADS t) or bottom (b). The generator's origin sits 0.155 um (nfet) or
# 0.18 um (pfet) from the diffusion centre, away from the gate contacts.
proc dev {type w l nf pads x yc} {
    global DEFS
    set key "$type $w $l $nf $pads"
    if {![info exists DEFS($key)]} {
        box 0 0 0 0
        set tc [expr {$pads eq "t"}]; set bc [expr {$pads eq "b"}]
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 tmpdev w $w l $l nf $nf guard 0 topc $tc botc $bc
        set DEFS($key) [instance list celldef tmpdev]
        select cell tmpdev; delete
    }
    set off [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set oy [expr {$pads eq "t" ? $yc + $off : $yc - $off}]
    box [format %.3fum $x] [format %.3fum $oy] [format %.3fum $x] [format %.3fum $oy]
    getcell $DEFS($key) child 0 0
}
# geometry of a device: source/drain stripe centres (nf 1: x -+ (l/2 + 0.145); nf 2: 0 and -+(l + 0.29)),
# gate-contact pad centre (nfet: 0.275 beyond the diffusion edge; pfet: 0.32)
proc sd1 {x l side} { expr {$x + $side * ($l / 2.0 + 0.145)} }

# ---------------------------------------------------------------- floorplan (um)
set W2 11.4                     ;# half width of the cell
# input pair block
set WU 3.0                      ;# unit finger width
set XU 1.3                      ;# unit centres at -+XU: drain stripe inside, source stripe outside
set XDU [expr {$XU - 0.445}]; set XSU [expr {$XU + 0.445}]
set XD 3.2                      ;# dummy centres at -+XD
set PBB 2.425; set PBT [expr {$PBB + $WU}]          ;# bottom row diffusion
set PTB [expr {$PBT + 2.2}]; set PTT [expr {$PTB + $WU}]   ;# top row, 2.2 um of channel between
set YPB [expr {($PBB + $PBT) / 2.0}]; set YPT [expr {($PTB + $PTT) / 2.0}]
set YPBG [expr {$PBB - 0.275}]  ;# bottom-row gate pads
set YPTG [expr {$PTT + 0.275}]  ;# top-row gate pads
# channel of the pair: TAIL, DP, DN, TAIL tracks (met2)
set YTB [expr {$PBT + 0.35}]; set YDN [expr {$PBT + 0.85}]; set YDP [expr {$PBT + 1.35}]; set YTA [expr {$PBT + 1.85}]
set YBI1 1.6; set YBI2 1.1      ;# bottom-row gate lines: INP, INN
set XIN 2.2                     ;# INP/INN met3 at -+XIN
set XT1 7.0                     ;# tail halves
set XDR 4.4                     ;# DP/DN risers (met3)
# rails
set YR0 0.35; set YR1 [expr {$PTT + 1.175}]; set YR2 [expr {$YR1 + 9.72}]
# NMOS row (diffusion tops at YNT) and PMOS row (diffusion bottoms at YPR)
set YNT [expr {$YR1 + 2.75}]; set YPR [expr {$YNT + 4.22}]
set YNG [expr {$YNT + 0.275}]; set YPG [expr {$YPR - 0.32}]
# channel lines (met2)
foreach v {YA YB YC YD YE YF} k {0 1 2 3 4 5} { set $v [expr {$YNT + 0.9 + 0.5 * $k}] }
# columns of the NMOS/PMOS rows
set D1 0.8; set D2 2.4; set D3 4.0; set D4 5.6; set D5 7.2; set D6 9.6
set JG 0.6                      ;# drain jog: the drain's channel wire runs 0.6 um outside the gate's

# ---------------------------------------------------------------- rails and wells
proc ptap {yc x1 x2} {
    r psd $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    r psc [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
    r li [expr {$x1 + 0.2}] [expr {$yc - 0.1}] [expr {$x2 - 0.2}] [expr {$yc + 0.1}]
    r mcon [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
    r m1 [expr {$x1 + 0.2}] [expr {$yc - 0.15}] [expr {$x2 - 0.2}] [expr {$yc + 0.15}]
}
ptap $YR0 -$W2 $W2
ptap $YR1 -$W2 $W2
r nwell -10.6 [expr {$YPR - 0.5}] 10.6 [expr {$YR2 + 0.6}]
r nsd -10.2 [expr {$YR2 - 0.3}] 10.2 [expr {$YR2 + 0.3}]
r nsc -9.9 [expr {$YR2 - 0.085}] 9.9 [expr {$YR2 + 0.085}]
r li -10.0 [expr {$YR2 - 0.1}] 10.0 [expr {$YR2 + 0.1}]
r mcon -9.9 [expr {$YR2 - 0.085}] 9.9 [expr {$YR2 + 0.085}]
r m1 -10.0 [expr {$YR2 - 0.15}] 10.0 [expr {$YR2 + 0.15}]

# ---------------------------------------------------------------- input pair (cross-quad)
# units: nf 1, 3/0.6 (the kit's model bin at 1.5 um fingers gave 24% less current at ss_cold than at 6,
# 3 um fingers 13% less); stripes at xc -+ 0.445
foreach s {-1 1} {
    set xu [expr {$s * $XU}]; set xd [expr {$s * $XD}]
    dev nfet $WU 0.6 1 t $xu $YPT
    dev nfet $WU 0.6 1 b $xu $YPB
    dev nfet $WU 0.6 1 t $xd $YPT
    dev nfet $WU 0.6 1 b $xd $YPB
    # dummies: every terminal on VSSA, one met1 sheet from the diffusion over the gate pad to the rail
    r m1 [expr {$xd - 0.6}] $PTB [expr {$xd + 0.6}] $YR1
    r m1 [expr {$xd - 0.6}] $PBT [expr {$xd + 0.6}] $YR0
    # sources (outer stripes) to the TAIL tracks: top row down to YTA, bottom row up to YTB
    set x [expr {$s * $XSU}]
    vw m1 $x [expr {$YTA - 0.13}] $PTB 0.23; v1 $x $YTA
    vw m1 $x $PBT [expr {$YTB + 0.13}] 0.23; v1 $x $YTB
    # drains: the top unit's by met3 down to its own side's track (DP left, DN right), the bottom
    # unit's by met1 up to the other side's track; both reach over both tracks, alike on both sides
    set yown [expr {$s < 0 ? $YDP : $YDN}]
    set yoth [expr {$s < 0 ? $YDN : $YDP}]
    set xdu [expr {$s * $XDU}]
    v13 $xdu [expr {$PTB + 0.225}]
    vw m3 $xdu [expr {$YDN - 0.2}] [expr {$PTB + 0.425}] 0.3
    v2 $xdu $yown
    vw m1 $xdu $PBT [expr {$YDP + 0.13}] 0.23
    v1 $xdu $yoth
    # gates: the top unit to its own side's input riser, the bottom unit to the other side's line
    set xi [expr {$s * $XIN}]
    hw m1 $YPTG $xu $xi 0.26
    v13 $xi $YPTG h
    vw m1 $xu [expr {$YBI2 - 0.13}] $YPBG 0.26
    v1 $xu [expr {$s < 0 ? $YBI2 : $YBI1}]
    # input riser (met3) from the top gate to the cell's bottom edge
    vw m3 $xi 0.0 [expr {$YPTG + 0.2}] 0.4
    v2 $xi [expr {$s < 0 ? $YBI1 : $YBI2}]
    # tail halves (2/0.15 each, schematic XT1 4/0.15): inner stripe TAIL, outer stripe VSSA
    set xt [expr {$s * $XT1}]
    set yt [expr {($PBT + $PTB) / 2.0}]
    dev nfet 2 0.15 1 t $xt $yt
    set xti [sd1 $xt 0.15 [expr {-$s}]]; set xto [sd1 $xt 0.15 $s]
    v1 $xti $YTA; v1 $xti $YTB
    vw m1 $xto $YR0 [expr {$yt - 1.0}] 0.23
    v13 $xt [expr {$yt + 1.0 + 0.275}] g
    # VSSA: the two tap rails joined at the sides
    vw m1 [expr {$s * 8.2}] $YR0 $YR1 0.4
}
# pair tracks (met2)
hw m2 $YTA [expr {-$XT1 + 0.22 - 0.2}] [expr {$XT1 - 0.22 + 0.2}]
hw m2 $YTB [expr {-$XT1 + 0.22 - 0.2}] [expr {$XT1 - 0.22 + 0.2}]
hw m2 $YDP [expr {-$XDR - 0.2}] [expr {$XDU + 0.2}]
hw m2 $YDN [expr {-$XDU - 0.2}] [expr {$XDR + 0.2}]
hw m2 $YBI1 [expr {-$XIN - 0.2}] [expr {$XU + 0.2}]
hw m2 $YBI2 [expr {-$XU - 0.2}] [expr {$XIN + 0.2}]

# ---------------------------------------------------------------- NMOS and PMOS rows, both halves
# nets of a half: its own (o) and the other half's (x)
foreach s {-1 1} {
    set dn [expr {$YNT}]              ;# NMOS diffusion top
    set up [expr {$YPR}]              ;# PMOS diffusion bottom
    # NMOS row (diffusion tops at YNT, gate pads on top)
    foreach {d w l} [list $D1 1 0.3  $D2 2 0.3  $D3 0.42 0.15  $D4 1 0.15  $D5 0.5 0.15] {
        dev nfet $w $l 1 t [expr {$s * $d}] [expr {$YNT - $w / 2.0}]
    }
    dev nfet 1.6 1 2 t [expr {$s * $D6}] [expr {$YNT - 0.8}]
    # PMOS row (diffusion bottoms at YPR, gate pads below)
    foreach {d w l} [list $D1 1 0.3  $D2 1 0.15  $D3 0.84 0.15  $D4 2 0.15  $D5 1 0.15  $D6 1 0.15] {
        dev pfet $w $l 1 b [expr {$s * $d}] [expr {$YPR + $w / 2.0}]
    }
    # NMOS rail stripes down to the VSSA rail: XLN1, XBN1, XBN2, XINh inner; XR1 outer; XCP all three
    foreach {d l side w} [list $D1 0.3 -1 1  $D3 0.15 -1 0.42  $D4 0.15 -1 1  $D5 0.15 -1 0.5  $D2 0.3 1 2] {
        vw m1 [sd1 [expr {$s * $d}] $l [expr {$side * $s}]] $YR1 [expr {$YNT - $w}] 0.23
    }
    foreach dx {-1.29 0 1.29} { vw m1 [expr {$s * $D6 + $dx}] $YR1 [expr {$YNT - 1.6}] 0.23 }
    # PMOS rail stripes up to the VDDSW rail: XT2h outer; XBP1, XBP2, XIPh, XP1 inner
    foreach {d l side w} [list $D2 0.15 1 1  $D3 0.15 -1 0.84  $D4 0.15 -1 2  $D5 0.15 -1 1  $D6 0.15 -1 1] {
        vw m1 [sd1 [expr {$s * $d}] $l [expr {$side * $s}]] [expr {$YPR + $w}] $YR2 0.23
    }
    # LP: XR1's inner stripe to XLN1's outer stripe (met1 across the gap)
    hw m1 [expr {$YNT - 0.425}] [sd1 [expr {$s * $D1}] 0.3 $s] [sd1 [expr {$s * $D2}] 0.3 [expr {-$s}]] 0.45
    # drain joins: outer stripe, jog outward at the diffusion edge, met1 through the channel
    foreach {d ln lp join} [list $D1 0.3 0.3 1  $D3 0.15 0.15 1  $D4 0.15 0.15 1  $D5 0.15 0.15 1  $D6 "" 0.15 0] {
        set xc [expr {$s * $d}]; set xj [expr {$s * ($d + $JG)}]
        set ylo [expr {$join ? $YNT - 0.25 : $YA - 0.13}]
        vw m1 $xj $ylo [expr {$YPR + 0.25}]
        hw m1 [expr {$YPR + 0.125}] [sd1 $xc $lp $s] $xj 0.25
        if {$join} { hw m1 [expr {$YNT - 0.125}] [sd1 $xc $ln $s] $xj 0.25 }
    }
    # gate joins (LN/LP for col 1, LP col 3, BP col 4, CLKC col 5): NMOS pad to PMOS pad in met1
    foreach d [list $D1 $D3 $D4 $D5] { vw m1 [expr {$s * $d}] $YNG $YPG 0.29 }
    # XR1's gate (DP) up to line A; XT2h's gate (CLKB) down to line F
    vw m1 [expr {$s * $D2}] $YNG [expr {$YA + 0.13}] 0.29
    vw m1 [expr {$s * $D2}] [expr {$YF - 0.13}] $YPG 0.29
    # XCP's gate pads (DP) joined, up to line A; XP1's gate (CLKC) down to line E
    hw m1 $YNG [expr {$s * $D6 - 1.125}] [expr {$s * $D6 + 1.125}] 0.23
    vw m1 [expr {$s * $D6}] $YNG [expr {$YA + 0.13}] 0.29
    vw m1 [expr {$s * $D6}] [expr {$YE - 0.13}] $YPG 0.29
    # channel lines of the half
    hw m2 $YA [expr {$s * ($D2 - 0.2)}] [expr {$s * ($D6 + $JG + 0.2)}]        ;# DP
    v1 [expr {$s * $D2}] $YA; v1 [expr {$s * $D6}] $YA; v1 [expr {$s * ($D6 + $JG)}] $YA
    vw m3 [expr {$s * $XDR}] [expr {$YDN - 0.2}] [expr {$YA + 0.2}] 0.4     ;# DP riser
    v2 [expr {$s * $XDR}] $YA
    if {$s < 0} { v2 [expr {$s * $XDR}] $YDP } else { v2 [expr {$s * $XDR}] $YDN }
    hw m2 $YD [expr {$s * ($D1 + $JG - 0.2)}] [expr {$s * ($D3 + 0.2)}]        ;# LP to the buffer
    v1 [expr {$s * ($D1 + $JG)}] $YD; v1 [expr {$s * $D3}] $YD
    hw m2 $YD [expr {$s * ($D3 + $JG - 0.2)}] [expr {$s * ($D4 + 0.2)}]        ;# BP
    v1 [expr {$s * ($D3 + $JG)}] $YD; v1 [expr {$s * $D4}] $YD
    # latch cross: this half's drain (D1 + JG) to the other half's gate (D1); P on line B, N on C.
    # Neither lies next to CLKC or CLKB (line E, F): a clock edge would kick one latch node only
    set yx [expr {$s < 0 ? $YB : $YC}]
    hw m2 $yx [expr {$s * ($D1 + $JG + 0.2)}] [expr {-$s * ($D1 + 0.2)}]
    v1 [expr {$s * ($D1 + $JG)}] $yx; v1 [expr {-$s * $D1}] $yx
    # CLKC: col 5 gates, XP1's gate, the tail's riser; CLKB: col 5 drains, XT2h's gates
    v1 [expr {$s * $D5}] $YE; v1 [expr {$s * $D6}] $YE
    vw m3 [expr {$s * $XT1}] [expr {($PBT + $PTB) / 2.0 + 1.275 - 0.2}] [expr {$YE + 0.2}] 0.4
    v2 [expr {$s * $XT1}] $YE
    v1 [expr {$s * ($D5 + $JG)}] $YF; v1 [expr {$s * $D2}] $YF
    # TL (PMOS row): XT2h's inner stripe and XLP1's inner stripe on one met2 line
    v1 [sd1 [expr {$s * $D2}] 0.15 [expr {-$s}]] [expr {$YPR + 0.5}]
    v1 [sd1 [expr {$s * $D1}] 0.3 [expr {-$s}]] [expr {$YPR + 0.5}]
    # output: the col 4 drain join up to met3 and on to the top edge
    v13 [expr {$s * ($D4 + $JG)}] $YC
    vw m3 [expr {$s * ($D4 + $JG)}] [expr {$YC - 0.2}] [expr {$YR2 + 0.9}] 0.4
}
hw m2 $YE [expr {-$D6 - 0.2}] [expr {$D6 + 0.2}]                              ;# CLKC
hw m2 $YF [expr {-$D5 - $JG - 0.2}] [expr {$D5 + $JG + 0.2}]                  ;# CLKB
hw m2 [expr {$YPR + 0.5}] [expr {-$D2 + 0.22 - 0.2}] [expr {$D2 - 0.22 + 0.2}] ;# TL
# CLKC's pin: met3 from line E to the top edge, on the axis
v2 0.0 $YE
vw m3 0.0 [expr {$YE - 0.2}] [expr {$YR2 + 0.9}] 0.4

# ---------------------------------------------------------------- ports, in the subcircuit's order
set PORTS {}
proc pin {name layer x y} {
    global PORTS
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2 0 0 0 c $layer
    lappend PORTS $name
    port make [llength $PORTS]
}
pin INP m3 -$XIN 0.3
pin INN m3 $XIN 0.3
pin CLKC m3 0.0 [expr {$YR2 + 0.7}]
pin OUTP m3 [expr {-$D4 - $JG}] [expr {$YR2 + 0.7}]
pin OUTN m3 [expr {$D4 + $JG}] [expr {$YR2 + 0.7}]
pin VDDSW m1 -9.95 $YR2
pin VSSA m1 [expr {-$W2 + 0.25}] $YR0

file mkdir $ROOT/build/layout
cd $ROOT/build/layout
select top cell
save recsar_comp
gds write recsar_comp.gds
cd $ROOT
puts "recsar_comp: [box values]"
quit -noprompt
