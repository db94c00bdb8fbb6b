* recsar_bootsw: constant-VGS bootstrapped sampling switch
.subckt recsar_bootsw VIN VOUT SAMP PD VDDAI VSSA

* --- PD isolation and SAMP gating (VDDAI domain) -------------------------------------------
* PDB = NOT PD; minimum inverter, it drives only two gates.
XMPI1 PDB PD VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNI1 PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SB = NAND(SAMP, PDB) = NOT(SAMP AND NOT PD). In power-down MNA2 (gate PDB = 0) is off, so no path
* to VSSA exists whatever SAMP does, and MPA2 holds SB high. Sized 2x for a crisp sampling edge:
* SB rising is the sampling instant (MPA1 pulls it up when SAMP falls).
XMPA1 SB SAMP VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA2 SB PDB VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA1 SB SAMP NA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA2 NA PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S = NOT SB (internal track phase); drives MPX, MNX1 and the SBD delay inverter.
XMPS S SB VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS S SB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --- bootstrap capacitor -----------------------------------------------------------------------
* 196 um2 MIM = 0.40 pF: about 10x the ~40 fF on T and G (switch gate 14 fF, MNB, MNX2, MPT gates,
* junctions, well), so VGS(MS) = 0.93 VDDAI; 20 x 9.8 um, as wide as the devices it lies over (a
* square one left the cell 4.4 um taller). The M3 bottom plate (the larger parasitic) goes on B, which
* is always driven (VSSA or VIN). The cell is drawn (layout/bootsw.tcl): the plate and
* wiring parasitics of B and T, once estimated here as 6 fF and 3 fF, come from its extraction.
XCB T B sky130_fd_pr__cap_mim_m3_1 w=20 l=9.8

* --- precharge (SB high): T to VDDAI, B to VSSA -----------------------------------------------
* MPT: on while G is low; off once G = T in track (VGS = 0). Its n-well is tied to T so the
* p+ drain at VDDAI never forward-biases when T rises above VDDAI. W=2 recharges 0.4 pF in ~1 ns.
XMPT VDDAI G T T sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNBL: B to VSSA while SBD high; sees at most VIN (1.5 V) across it. SBD = NOT S rises a few
* hundred ps after SB (weak MPD; L=1 because the hvt L=0.5 bin fails its parameter check at ss):
* G must drop below VIN + VT (MNB off) before B is grounded, or MNB and MNBL crowbar the 1 kOhm
* source and VIN (and VOUT) dip by tens of mV at the sampling instant.
XMPD SBD S VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND SBD S VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNBL B SBD VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- boost path (track): B to VIN, T to G -------------------------------------------------------
* MNB: ties the cap bottom to VIN, gate G (VGS ~ VDDAI). W=1: B (~60 fF seen through CB) settles in
* well under 1 ns, and the channel charge it kicks into VIN at the sampling instant stays small.
XMNB B G VIN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPG: connects T to G; gate X. W=0.84 charges the ~40 fF gate load in ~1-2 ns, and stays far
* below the G pull-down (MNG), which it fights at the sampling instant until B falls. Well at T.
XMPG G X T T sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* X: held at VDDAI while off (MPG off since T = VDDAI); pulled to B at the start of track by MNX1
* (gate S), then held at B = VIN by MNX2 (gate G), so VSG(MPG) = T - B = the cap voltage.
XMPX X S VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNX1 X S B VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNX2 X G B VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- gate discharge (sampling instant) -------------------------------------------------------
* MNG2 (gate SB) pulls G down through cascode MNG1 (gate VDDAI), which keeps VDS(MNG2) < VDDAI
* while G sits at VIN + VDDAI. W=4 each (~5x MPG's drive): G falls through the switch threshold
* in ~0.1 ns.
XMNG1 G VDDAI NG VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNG2 NG SB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPNG holds NG at VDDAI while tracking (SB low): without it NG leaks down to VDDAI - VT and
* MNG1 sees VDS = 2.2 V at ff_hot (G = VIN + 1.85 V); with it, VDS(MNG1) <= 1.4 V.
XMPNG NG SB VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- sampling switch -----------------------------------------------------------------------
* W=8 in two 4 um fingers, VOUT on the shared middle diffusion: written as the two fingers, since the
* kit's models are binned by finger width and a 4 um finger leaks more than an 8 um device. L=0.18: at
* L=0.15 the two 4 um fingers leak about 1 nA at ff_hot with VGS = 0 and VDS = 0.63 V, a hold droop of
* 0.127 LSB in 350 ns (budget 0.1); L=0.18 gives 0.049 LSB (extracted). Ron at most 128 ohm at ss_cold
* and 144 at ff_hot (budget 300). Load on VOUT when off: the middle diffusion (1.2 um2, 8.6 um) and
* overlap; wiring 1.1 fF in the drawn cell (budget 30 fF with comparator gates and routing).
XMS1 VOUT G VIN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=0.6 as=1.18 pd=4.3 ps=8.59
XMS2 VOUT G VIN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=0.6 as=1.18 pd=4.3 ps=8.59

* --- input kick absorber ------------------------------------------------------------------
* 22 x 22 um MIM = 1.0 pF on VIN: at the sampling instant G's fall kicks T, B and VIN (MNB still on);
* behind the 1 kOhm source VIN alone is ~20 fF and dipped ~90 mV below VSSA at ff_hot with VIN = 0,
* giving a 0.7 LSB bow in the sampled transfer (static HD3 -59 dBc). With 1 pF here: 0.05 LSB.
* Pole with the 1 kOhm source: 80 MHz (linear); tracking tau becomes ~2.3 ns, still ~20 ns to 0.25 LSB.
XCIN VIN VSSA sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends recsar_bootsw
