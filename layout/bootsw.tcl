# recsar_bootsw: the drawn bootstrapped sampling switch (one per side; the macro places it twice, mirrored).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bootsw.tcl
# Writes build/layout/recsar_bootsw.mag and .gds. The cell is recsar_bootsw of cells/recsar_bootsw.spice,
# port for port (VIN VOUT SAMP PD VDDAI VSSA). Transistors and MIMs come from the kit's Magic generators.
#
# Floorplan (x right, y up). A device band of twelve columns, each an NMOS below and a PMOS above with the
# same gate net where the circuit pairs them; from the bottom: the VSSA rail on a p-tap, the B track, the
# NMOS row (gate contacts on top), four gate tracks, the PMOS row (gate contacts below), the VDDAI rail on
# an n-tap. Every horizontal track is met2, every drop from a device is met1 (met3 where it joins an NMOS
# drain to a PMOS drain over the gate tracks). Columns, left to right: PD inverter, the SAMP/PD NAND (two
# columns), the S inverter, the SBD inverter, the gate pull-down MNG2/MPNG and its cascode MNG1, MNBL/MPX,
# MNX1, MNX2/MPG, MNB/MPT, and the switch MS at the right end. The bootstrap MIM CB lies over the band,
# its top plate T reached by one met4 strap from the T devices below it; the kick absorber CIN stands to
# the right of both, its top plate on VIN a short strap from the switch.
# Kept short: G (the boosted gate) runs on one gate track from MNG1 to MS, above the NMOS row, and never
# beside VOUT; T is one met2 bar between MPG and MPT and one met4 strap to CB. VOUT is the switch's middle
# diffusion and a 2.8 um met2 drop to the bottom edge, with no other wire beside it. MPG and MPT sit in
# their own n-well, tied to T; every other PMOS in the VDDAI well.
set ROOT [pwd]
drc off
snap internal
cellname rename (UNNAMED) recsar_bootsw

# ---------------------------------------------------------------- drawing helpers (um)
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc rc {layer x y w h} { r $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
# a kit device from Magic's generator, its own origin placed at (x, y)
proc dev {type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type gtmp {*}$args m 1 guard 0
    select cell gtmp
    set def [instance list celldef gtmp]
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    select clear
}
# via1 on a met1 drop at (x, y), met2 beyond
proc v1 {x y} { rc m1 $x $y 0.26 0.38; rc via1 $x $y 0.26 0.26; rc m2 $x $y 0.32 0.26 }
# via2 on a met2 track at (x, y), met3 above
proc v2 {x y} { rc m2 $x $y 0.45 0.28; rc via2 $x $y 0.28 0.28; rc m3 $x $y 0.4 0.4 }
# a stack from a device's met1 strip to met3 at (x, y)
proc up13 {x y} { rc m1 $x $y 0.26 0.38; rc via1 $x $y 0.26 0.26; rc m2 $x $y 0.45 0.45; rc via2 $x $y 0.28 0.28; rc m3 $x $y 0.4 0.4 }
# a met2 track from x1 to x2 at y (0.28 wide)
proc trk {x1 x2 y} { r m2 [expr {$x1 - 0.25}] [expr {$y - 0.14}] [expr {$x2 + 0.25}] [expr {$y + 0.14}] }
# a met1 drop 0.23 wide (a strip's width) at x from y1 to y2
proc drop {x y1 y2} { r m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
# a met3 line 0.4 wide at x from y1 to y2
proc m3v {x y1 y2} { r m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# ---------------------------------------------------------------- rows and tracks (y, um)
set YR 0.0                ;# VSSA rail (met1 on a p-tap)
set YB 1.0                ;# B track (met2)
set YJ1 1.55; set YJ2 1.8 ;# NMOS jumpers (met1), drains joined under the row
set YN 2.2                ;# bottom of every NMOS diffusion (gate contacts on top)
set T0 7.05; set T1 7.6; set T2 8.15; set T3 8.7   ;# gate tracks (met2)
set YP 9.6                ;# bottom of every PMOS diffusion (gate contacts below)
set YPJ1 11.9; set YPJ2 12.15   ;# PMOS jumper (met1)
set YVD 12.9              ;# VDDAI rail (met1 on an n-tap)
# NMOS with its gate contact on top: origin so that the diffusion starts at YN; returns the strip offset
proc nmos {x w l} { dev nfet_01v8 $x [expr {$::YN + 0.155 + $w / 2.0}] w $w l $l nf 1 topc 1 botc 0; expr {$l / 2.0 + 0.145} }
# PMOS (hvt) with its gate contact below: diffusion from YP
proc pmos {x w l} { dev pfet_01v8_hvt $x [expr {$::YP - 0.18 + $w / 2.0}] w $w l $l nf 1 topc 0 botc 1; expr {$l / 2.0 + 0.145} }
# gate contact pads: NMOS top of the pad row, PMOS bottom
proc npad {w} { expr {$::YN + $w + 0.16} }
proc ppad {} { expr {$::YP - 0.205} }

# column centres
array set C {1 1.0 2 2.6 3 4.2 4 5.8 5 7.6 6 9.4 7 11.0 8 12.6 9 14.2 10 15.8 11 17.4 12 19.2}

# ---------------------------------------------------------------- devices
# sizes are the schematic's (cells/recsar_bootsw.spice), where the reason for each stands
set d [nmos $C(1) 0.42 0.15]; set P(1) [pmos $C(1) 0.84 0.25]          ;# MNI1 / MPI1  PD -> PDB
set d [nmos $C(2) 2 0.15];    set P(2) [pmos $C(2) 1 0.25]             ;# MNA2 / MPA2  gate PDB
set d [nmos $C(3) 2 0.15];    set P(3) [pmos $C(3) 2 0.25]             ;# MNA1 / MPA1  gate SAMP
set d [nmos $C(4) 0.5 0.15];  set P(4) [pmos $C(4) 1 0.25]             ;# MNS  / MPS   SB -> S
set d [nmos $C(5) 0.42 0.15]; set P(5) [pmos $C(5) 0.42 1]             ;# MND  / MPD   S -> SBD
set d [nmos $C(6) 4 0.15];    set P(6) [pmos $C(6) 0.42 0.25]          ;# MNG2 / MPNG  gate SB
set d [nmos $C(7) 4 0.15]                                               ;# MNG1 cascode, gate VDDAI
set d [nmos $C(8) 2 0.15];    set P(8) [pmos $C(8) 0.84 0.25]          ;# MNBL (SBD) / MPX (S)
set d [nmos $C(9) 0.84 0.15]                                            ;# MNX1 gate S
set d [nmos $C(10) 0.84 0.15]; set P(10) [pmos $C(10) 0.84 0.25]       ;# MNX2 (G) / MPG (X), T well
set d [nmos $C(11) 1 0.15];   set P(11) [pmos $C(11) 2 0.25]           ;# MNB (G) / MPT (G), T well
# MS: two 4 um fingers, VIN on the outer diffusions, VOUT on the shared middle one
set XS $C(12)
set LS 0.18                   ;# MS gate length (the schematic's reason: hold leakage at ff_hot)
set GS [expr {$LS / 2.0 + 0.165}]   ;# centre of each gate finger from the middle diffusion
set DS [expr {$LS + 0.33}]          ;# outer (VIN) strips from the middle one
# met1 on the VOUT diffusion (the generator's source) only at its foot (viasrc +10), on the VIN ones only
# over their top 30% (viadrn -30), so that no VIN met1 runs beside VOUT's
dev nfet_01v8 $XS [expr {$YN + 2.0}] w 4 l $LS nf 2 topc 1 botc 1 viasrc +10 viadrn -30
set DN 0.22                   ;# NMOS strip offset (l = 0.15)

# ---------------------------------------------------------------- rails, taps and wells
set XEND 20.6
r psd 0.0 -0.3 $XEND 0.3; r psc 0.3 -0.085 [expr {$XEND - 0.3}] 0.085
r li 0.2 -0.1 [expr {$XEND - 0.2}] 0.1; r mcon 0.3 -0.085 [expr {$XEND - 0.3}] 0.085
r m1 0.0 -0.25 $XEND 0.25
# VDDAI well (every PMOS but MPG and MPT) with its n-tap under the VDDAI rail
r nwell 0.0 [expr {$YP - 0.8}] 13.4 [expr {$YVD + 0.6}]
r nsd 0.3 [expr {$YVD - 0.3}] 13.0 [expr {$YVD + 0.3}]; r nsc 0.5 [expr {$YVD - 0.085}] 12.8 [expr {$YVD + 0.085}]
r li 0.4 [expr {$YVD - 0.1}] 12.9 [expr {$YVD + 0.1}]; r mcon 0.5 [expr {$YVD - 0.085}] 12.8 [expr {$YVD + 0.085}]
r m1 0.0 [expr {$YVD - 0.25}] 18.0 [expr {$YVD + 0.25}]
# T well (MPG, MPT) with its n-tap right of MPT, on the T bar
set XTT 18.45
r nwell 15.0 [expr {$YP - 0.8}] 19.0 [expr {$YP + 2.4}]
r nsd [expr {$XTT - 0.25}] [expr {$YP + 0.1}] [expr {$XTT + 0.25}] [expr {$YP + 1.4}]
r nsc [expr {$XTT - 0.085}] [expr {$YP + 0.3}] [expr {$XTT + 0.085}] [expr {$YP + 1.2}]
r li [expr {$XTT - 0.1}] [expr {$YP + 0.2}] [expr {$XTT + 0.1}] [expr {$YP + 1.3}]
r mcon [expr {$XTT - 0.085}] [expr {$YP + 0.3}] [expr {$XTT + 0.085}] [expr {$YP + 1.2}]
r m1 [expr {$XTT - 0.13}] [expr {$YP + 0.2}] [expr {$XTT + 0.13}] [expr {$YP + 1.3}]

# ---------------------------------------------------------------- NMOS drops (below the row)
# VSSA: left strips of MNI1, MNA2, MNS, MND, MNG2, MNBL down to the rail
foreach c {1 2 4 5 6 8} { drop [expr {$C($c) - $DN}] 0.0 [expr {$YN + 0.1}] }
# jumpers: NA (MNA2 - MNA1), NG (MNG2 - MNG1), X (MNX1 - MNX2)
foreach {a b} {2 3 6 7 9 10} {
    set xa [expr {$C($a) + $DN}]; set xb [expr {$C($b) - $DN}]
    drop $xa $YJ1 [expr {$YN + 0.1}]; drop $xb $YJ1 [expr {$YN + 0.1}]
    r m1 [expr {$xa - 0.115}] $YJ1 [expr {$xb + 0.115}] $YJ2
}
# B: MNBL right, MNX1 left, MNX2 right, MNB left down to the B track; CB's bottom plate drops onto it at XB
set XB 12.0
foreach x [list [expr {$C(8) + $DN}] [expr {$C(9) - $DN}] [expr {$C(10) + $DN}] [expr {$C(11) - $DN}]] {
    drop $x $YB [expr {$YN + 0.1}]; v1 $x $YB
}
trk $XB [expr {$C(11) - $DN}] $YB
v2 $XB $YB

# ---------------------------------------------------------------- gate tracks
trk 0.25 $C(1) $T0                                  ;# PD (port at the left edge)
trk [expr {$C(2) + 0.27}] $C(6) $T0                ;# SB
trk [expr {$C(7) + $DN}] [expr {$XS + $GS}] $T0   ;# G
trk 0.25 $C(3) $T1                                  ;# SAMP (port at the left edge)
trk [expr {$C(5) + $DN}] $C(8) $T1                 ;# SBD
trk [expr {$C(1) + 0.245}] $C(2) $T2               ;# PDB
trk [expr {$C(8) + 0.27}] $C(10) $T2               ;# X
trk [expr {$C(4) + 0.245}] $C(9) $T3               ;# S
# shared gates: one met1 line from the NMOS pad to the PMOS pad, via1 on the net's track
foreach {c w t} [list 1 0.42 $T0 2 2 $T2 3 2 $T1 4 0.5 $T0 5 0.42 $T3 6 4 $T0 11 1 $T0] {
    r m1 [expr {$C($c) - 0.13}] [npad $w] [expr {$C($c) + 0.13}] [ppad]
    v1 $C($c) $t
}
# single gates: NMOS pads up to a track, PMOS pads down to one
foreach {c w t} [list 8 2 $T1 9 0.84 $T3 10 0.84 $T0] {
    r m1 [expr {$C($c) - 0.13}] [npad $w] [expr {$C($c) + 0.13}] [expr {$t + 0.19}]
    v1 $C($c) $t
}
foreach {c t} [list 8 $T3 10 $T2] {
    r m1 [expr {$C($c) - 0.13}] [expr {$t - 0.19}] [expr {$C($c) + 0.13}] [ppad]
    v1 $C($c) $t
}
# MNG1's gate to the VDDAI rail, straight up through the empty PMOS slot
r m1 [expr {$C(7) - 0.13}] [npad 4] [expr {$C(7) + 0.13}] $YVD
# MS: the two gate fingers joined by poly above the diffusion; the top contact up to the G track
r poly [expr {$XS - $GS - $LS / 2.0}] [expr {$YN + 4.1}] [expr {$XS + $GS}] [expr {$YN + 4.46}]
r m1 [expr {$XS + $GS - 0.13}] [npad 4] [expr {$XS + $GS + 0.13}] [expr {$T0 + 0.19}]
# the bottom contact of the first finger carries no wire: enough met1 on it for the minimum area
r m1 [expr {$XS - $GS - 0.145}] [expr {$YN - 0.52}] [expr {$XS - $GS + 0.145}] [expr {$YN - 0.16}]
v1 [expr {$XS + $GS}] $T0

# ---------------------------------------------------------------- drain joins over the gate tracks (met3)
# PDB: MNI1 right to MPI1 right, via2 on its track
up13 [expr {$C(1) + $DN}] [expr {$YN + 0.21}]; up13 [expr {$C(1) + $P(1)}] [expr {$YP + 0.42}]
m3v [expr {$C(1) + 0.245}] [expr {$YN + 0.21}] [expr {$YP + 0.42}]; v2 [expr {$C(1) + 0.245}] $T2
# SB: MNA1 right up to its track; MPA2 right down to it (MPA1 left joins MPA2 right above the row)
up13 [expr {$C(3) + $DN}] [expr {$YN + 1.0}]; m3v [expr {$C(3) + $DN}] [expr {$YN + 1.0}] $T0; v2 [expr {$C(3) + $DN}] $T0
up13 [expr {$C(2) + $P(2)}] [expr {$YP + 0.5}]; m3v [expr {$C(2) + $P(2)}] $T0 [expr {$YP + 0.5}]; v2 [expr {$C(2) + $P(2)}] $T0
set xa [expr {$C(2) + $P(2)}]; set xb [expr {$C(3) - $P(3)}]
drop $xa [expr {$YP + 0.9}] $YPJ2; drop $xb [expr {$YP + 1.9}] $YPJ2
r m1 [expr {$xa - 0.115}] $YPJ1 [expr {$xb + 0.115}] $YPJ2
# S: MNS right to MPS right
up13 [expr {$C(4) + $DN}] [expr {$YN + 0.25}]; up13 [expr {$C(4) + $P(4)}] [expr {$YP + 0.5}]
m3v [expr {$C(4) + 0.245}] [expr {$YN + 0.25}] [expr {$YP + 0.5}]; v2 [expr {$C(4) + 0.245}] $T3
# SBD: MND right to MPD right (L = 1, so the PMOS strip sits further out: a met3 jog)
up13 [expr {$C(5) + $DN}] [expr {$YN + 0.21}]; up13 [expr {$C(5) + $P(5)}] [expr {$YP + 0.21}]
m3v [expr {$C(5) + $DN}] [expr {$YN + 0.21}] [expr {$YP + 0.21}]; v2 [expr {$C(5) + $DN}] $T1
r m3 [expr {$C(5) + $DN - 0.2}] [expr {$YP + 0.01}] [expr {$C(5) + $P(5) + 0.2}] [expr {$YP + 0.41}]
# NG: MNG2 right to MPNG right (MNG1 left joins MNG2 right below the row)
up13 [expr {$C(6) + $DN}] [expr {$YN + 2.0}]; up13 [expr {$C(6) + $P(6)}] [expr {$YP + 0.21}]
r m3 [expr {$C(6) + $DN - 0.2}] [expr {$YN + 2.0}] [expr {$C(6) + $P(6) + 0.2}] [expr {$YP + 0.21}]
# G: MNG1 right up to the G track; MPG left down to it
up13 [expr {$C(7) + $DN}] [expr {$YN + 2.0}]; m3v [expr {$C(7) + $DN}] [expr {$YN + 2.0}] $T0; v2 [expr {$C(7) + $DN}] $T0
up13 [expr {$C(10) - $P(10)}] [expr {$YP + 0.42}]; m3v [expr {$C(10) - $P(10)}] $T0 [expr {$YP + 0.42}]; v2 [expr {$C(10) - $P(10)}] $T0
# X: MPX right down to the X track; MNX1 right up to it
up13 [expr {$C(8) + $P(8)}] [expr {$YP + 0.42}]; m3v [expr {$C(8) + $P(8)}] $T2 [expr {$YP + 0.42}]; v2 [expr {$C(8) + $P(8)}] $T2
up13 [expr {$C(9) + $DN}] [expr {$YN + 0.5}]; m3v [expr {$C(9) + $DN}] [expr {$YN + 0.5}] $T2; v2 [expr {$C(9) + $DN}] $T2

# ---------------------------------------------------------------- PMOS drops to VDDAI (above the row)
# left strips (MPA1: its right one; MPT's right strip is on T)
foreach c {1 2 4 5 6 8 11} { drop [expr {$C($c) - $P($c)}] [expr {$YP + 0.1}] $YVD }
drop [expr {$C(3) + $P(3)}] [expr {$YP + 0.1}] $YVD

# ---------------------------------------------------------------- T: MPG right, MPT right, the T-well tap
set YT [expr {$YP + 0.42}]
v1 [expr {$C(10) + $P(10)}] $YT; v1 [expr {$C(11) + $P(11)}] $YT; v1 $XTT $YT
r m2 [expr {$C(10) + $P(10) - 0.16}] [expr {$YT - 0.14}] [expr {$XTT + 0.16}] [expr {$YT + 0.14}]
# one met4 strap from the T bar up to CB's top plate
set XT 16.85
rc via2 $XT $YT 0.28 0.28; rc m3 $XT $YT 0.5 0.5; rc via3 $XT $YT 0.32 0.32
set YCB 13.8                  ;# bottom edge of CB's bottom plate
r m4 [expr {$XT - 0.3}] [expr {$YT - 0.3}] [expr {$XT + 0.3}] [expr {$YCB + 1.0}]

# ---------------------------------------------------------------- MS: VIN strap, VOUT drop
# VIN: MNB's right strip up a met2 jog to the strap across MS's VIN strips, near their top
set YS [expr {$YN + 0.75}]; set YS2 [expr {$YN + 3.6}]
v1 [expr {$C(11) + $DN}] $YS; v1 [expr {$XS - $DS}] $YS2; v1 [expr {$XS + $DS}] $YS2
r m2 [expr {$C(11) + $DN - 0.16}] [expr {$YS - 0.14}] [expr {$C(11) + $DN + 0.16}] [expr {$YS2 + 0.14}]
set XVIN 20.3
r m2 [expr {$C(11) + $DN - 0.16}] [expr {$YS2 - 0.14}] [expr {$XVIN + 0.2}] [expr {$YS2 + 0.14}]
# VOUT: via1 on the middle diffusion's strip, met2 straight down to the bottom edge
rc m1 $XS [expr {$YN + 0.19}] 0.26 0.38; rc via1 $XS [expr {$YN + 0.19}] 0.26 0.26
r m2 [expr {$XS - 0.13}] -0.3 [expr {$XS + 0.13}] [expr {$YN + 0.4}]

# ---------------------------------------------------------------- capacitors
# CB: 20 x 9.8 um over the band, as wide as the band (top plate T, bottom plate B); its bottom plate
# drops to the B track at XB
set CBW 20.0; set CBL 9.8
set XCB [expr {$CBW / 2.0 + 0.93}]
dev cap_mim_m3_1 $XCB [expr {$YCB + $CBL / 2.0 + 0.2}] w $CBW l $CBL
m3v $XB $YB [expr {$YCB + 0.5}]
# CIN: 22 x 22 um right of the band (top plate VIN, bottom plate VSSA)
set XCL [expr {2.0 * $XCB + 1.5}]   ;# CIN's left edge, 1.5 um from CB's plate (capm.11, capm.2b)
set XCI [expr {$XCL + 11.93}]
dev cap_mim_m3_1 $XCI [expr {-0.3 + 11.2}] w 22 l 22
# VIN: the strap's end up to met4 and onto CIN's top plate
rc via2 $XVIN $YS2 0.28 0.28; rc m3 $XVIN $YS2 0.5 0.5; rc via3 $XVIN $YS2 0.32 0.32
r m4 [expr {$XVIN - 0.25}] [expr {$YS2 - 0.3}] [expr {$XCL + 1.0}] [expr {$YS2 + 0.3}]
# VSSA: the rail up to CIN's bottom plate under its bottom-plate contact strip
set XCV [expr {$XCI + 11.67}]
r m1 20.0 -0.25 [expr {$XCV + 0.3}] 0.25   ;# the VSSA rail runs on under CIN to its bottom-plate contact
rc via1 $XCV 0.0 0.26 0.26; rc m2 $XCV 0.0 0.45 0.45; rc via2 $XCV 0.0 0.28 0.28; rc m3 $XCV 0.0 0.5 0.5

# ---------------------------------------------------------------- ports, in the order of the subcircuit
set PORTS {}
proc pin {name layer x y} {
    global PORTS
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2 0 0 0 c $layer
    lappend PORTS $name
    port make [llength $PORTS]
}
pin VIN m4 [expr {$XCL - 0.5}] $YS2
pin VOUT m2 $XS -0.2
pin SAMP m2 0.1 $T1
pin PD m2 0.1 $T0
pin VDDAI m1 0.2 $YVD
pin VSSA m1 0.2 0.0
file mkdir $ROOT/build/layout
cd $ROOT/build/layout
select top cell
puts "recsar_bootsw: [box values]"
save recsar_bootsw
gds write recsar_bootsw.gds
cd $ROOT
quit -noprompt
