* recsar_pgate: header power gate for VDDSW
* Diffusion: 0.29 um each side of a gate finger; pd includes the gate edge (permod 1).
.subckt recsar_pgate PD PDB VDDSW VDDAI VSSA

* --- PD input and PDB output ------------------------------------------------------------------
* PDB = NOT PD: W 2/1 drives the few fF of PDB wiring and the two inverters below in ~50 ps.
XMP1 PDB PD VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PDX = NOT PDB (PD polarity) drives the VDDSW pull-down; it falls fast at release so MNPD is off
* before the header conducts.
XMP2 PDX PDB VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 PDX PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --- header gate driver (soft start) -----------------------------------------------------------
* HG = NOT PDB. MPHG strong: at PD rise HG reaches VDDAI and the header is off within ~1 ns.
* MNHG weak (W 0.42, L 1): discharges HG slowly; once HG is below VDDAI - VT the header's drain
* follows at about I(MNHG)/Cgd(MPH), a ramp rather than a step, so the inrush into the VDDSW capacitance is
* a few mA rather than a step. L 1 (not 2): VDDSW within 1% of VDDAI's settled level 83.5 ns after
* release at ss_cold (pgate bench; 103.6 ns with L 2), VDDAI's sag 171 mV.
XMPHG HG PDB VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNHG HG PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- header --------------------------------------------------------------------------------
* 200 fingers of 5 um, L 0.15, hvt: Ron ~5 ohm at ss, -40 C, 1.62 V (1 kohm per finger), so a 2 mA
* pulse drops ~10 mV across it before the local decap answers; off leakage ~0.4 nA a finger at
* ff, 125 C, 1.98 V (0.09 uA in all, budget 0.5 uA; L=0.25 would cut it 100x at ~1.5x the area).
* Its n-well is VDDAI.
XMPH VDDSW HG VDDAI VDDAI sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=200 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- VDDSW pull-down (power-down) ------------------------------------------------------------
* W 2: discharges VDDSW (~50 pF) to VSSA within ~0.5 us of PD rising and holds it there; its off
* leakage at ff_hot in operation is < 1 nA.
XMNPD VDDSW PDX VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- VDDSW decoupling ----------------------------------------------------------------------
* 250 NMOS capacitors of 5 x 4 um (0.158 pF each, 5000 um2): ~40 pF. A 2 pC comparator decision
* takes 2 pC / 40 pF = 50 mV alone; with the header (~5 ohm) refilling from VDDAI's decap the
* droop stays < 20 mV (pgate bench). Channel resistance of a 4 um gate: RC ~ 30 ps.
XMDC VSSA VDDSW VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=4 m=250 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends recsar_pgate
