# How the blocks work

What each leaf cell in cells/ does and how it is timed. The reasons for each size stay beside the
device in the cell's file; this page holds the rest.

## recsar (cells/recsar.spice): top level

Ports: VINP VINN CLK PD EOC RAW11..RAW0 DOUT9..DOUT0 VDDA VREF VSSA. VDDA and VREF arrive through
100 Ohm on the bench; the ports are the on-die nodes (VDDAI and VREFI of the plan), each with its decap
in this file. The macro `recsar` is two instances: the converter core `recsar_core` (every block but
the encoder; VDDSW, its gated supply, is a pin of it for the encoder) and the encoder `recsar_enc`.
Benches `.include` the top level and the logic's gate-level netlists; signoff lists only the leaves.
The long converter decks (dc, offset, wake, timeout, pdmid, ramp) simulate `recsar_core` and compute the
code from RAW with the design weights (benches/codes.py): the encoder's 3,100 transistors would
more than double their cost. benches/dout.sp runs the core with the encoder joined as the macro joins
them (tests/check_tied.py holds the two alike), at every corner, and prints the macro's active current
(row macro_active_current_ua); benches/wake.sp holds the encoder's always-on part beside the core, so its
power-down current is the macro's (row macro_pd_current_ua). The control's SLEEP and AWAKE join the
core to the encoder: the control's PD synchroniser is the macro's only one.

### Sleep (the macro in power-down)

What draws current while PD is high, and how each node is held (review table, D2, D3, D9, D13):
- VDDSW is pulled to VSSA by recsar_pgate, with the comparator, the ready detector, the timeout one-shot,
  the SAR loop and the encoder's core on it; what leaks into it is the header's off current.
- Always on (VDDAI): the sampling switches (their SAMP isolated by PD inside), the header and its PD
  buffer, the control's always-on part (the PD synchroniser, the isolation flop, SAMP's AND, thirteen
  isolation cells on EOC and RAW) and the encoder's ten isolation cells on DOUT. The two flops are
  clocked by CLKS = CLK OR PD, held high in power-down, so no flop toggles in sleep. At a release
  CLKS either falls with PD (CLK low: a falling edge, which the rising-edge synchroniser ignores and
  the isolation flop, held in reset by EN, ignores too) or stays high (CLK high); its next rising edge
  is a CLK rising edge. A release just before a CLK rising edge leaves CLKS a short low pulse ending at
  that edge, which the synchroniser takes or not, as a release that close to an edge always could.
- VREFI: the DAC's drivers hold their reset pattern by PD and PDB; the input units' plates sit on VIN
  with their output stages open (SAMPD = SAMP OR PD); the VCM divider is opened at its top by XVCS, so
  VCM and the LSB nodes, tied to it in power-down, rest at VSSA; at release VCM comes back through the
  divider with a time constant of about 0.1 us (two resistors of 0.35 x 100 um and 2.25 pF).
Figures of the wake deck on the schematics (`signoff sim signoff/recsar.toml wake --corner C --schematic`,
commit 1a3301a): ipd_ua 0.289 at ff_hot (VDDA 0.130, VREF 0.158, the encoder's isolation cells 0.011)
and 0.110 at ss_cold; a wake draws 71.7 pC from VDDA and 2.4 pC from VREF at ff_hot (51.2 and 1.2 at
ss_cold), most of it VDDSW's refill; the first conversion after the operating point in power-down was
1 LSB from the settled code at ff_hot and 0 at ss_cold. The clean-clone CI run's figures, on the drawn
blocks' extractions, are in the datasheet.

## recsar_bootsw: bootstrapped sampling switch (on VDDAI, always on)

One a side, VIN to the DAC's top plate. The switch MS is an NMOS whose gate G is lifted by a
bootstrap capacitor CB (0.40 pF MIM, precharged to VDDAI) so that its VGS stays about 0.93 VDDAI over
the whole input range. Track while SAMP is high and PD low: CB sits between VIN (its bottom B, through
MNB) and G (its top T, through MPG). SAMP low or PD high: G at VSSA, B at VSSA, T at VDDAI (CB
recharged). SAMP enters only a NAND whose NMOS stack PD cuts off, so a mid-rail or floating SAMP in
power-down draws nothing. SB rising (SAMP falling) is the sampling instant; B is grounded only from
the delayed phase SBD, after G has fallen, so that MNB and the pull-down never short the source.
T and G reach VIN + about 0.93 VDDAI; every device's static VGS and VDS stays within VDDAI (MS's gate
sees VIN + VDDAI over an inverted channel; MNG1 cascodes the gate pull-down MNG2). Transients at
ff_hot with VIN = 1.5 V: VDS(MNG1) peaks at 2.21 V for about 50 ps as G falls, and VSD(MPG) at 2.02 V
at the start of track, both over the 1.98 V rating (open: Design failures, recsar_bootsw). Every PMOS
is pfet_01v8_hvt at L >= 0.25 um (the cell never powers down). Diffusions are 0.29 um each side of a
gate finger (one licon row); pd includes the gate edge.

Linearity. Ron rises from 89.9 Ohm at VIN = 0.25 V to 106.4 Ohm at 1.5 V at ss_cold, the body effect
on MS (`signoff sim signoff/recsar.toml bootsw --corner ss_cold`, commit bb3ee81). The sampled
distortion is judged by benches/blocks/bootsw_hd3.sp: the pair sampling a 937.5 kHz, -0.5 dBFS sine
onto the real DAC and comparator. It prints hd3_dbc from the top plates as the first decision sees
them, and hd3_sw_dbc from the top plates as the switches left them, before the DAC's input units leave
VIN. The switches are not what limits it: see Design failures, recsar_bootsw (sampled HD3).

Layout (layout/bootsw.tcl, `make bootsw-gds`; doc/bootsw_layout.png). 47.4 x 24.4 um, 1157 um2. A
device band of 20.6 x 13.3 um in twelve columns, each an NMOS (gate contact on top) under a PMOS (gate
contact below) where the circuit pairs them, with four met2 gate tracks between the rows, the VSSA rail
on a p-tap below and the VDDAI rail on an n-tap above; met3 joins NMOS and PMOS drains over the gate
tracks. CB (20 x 9.8 um, as wide as the band) lies above it, CIN (22 x 22 um) to the right of both,
1.5 um from CB's plate. MPG and MPT sit in an n-well of their own, tied to T. Kept short: G is one gate
track from MNG1 over MNX2 and MNB to MS, whose two gate fingers are joined in poly; T is one met2 bar
from MPG and MPT to the T-well tap and one met4 strap up to CB's top plate; B is one met3 drop from
CB's bottom plate to the B track. VOUT is MS's middle diffusion, with met1 only at its foot and a met2
drop to the bottom edge, where the DAC's top plate is to be joined; no other wire runs beside it. MS is
drawn at L = 0.18 um (Design failures, recsar_bootsw: hold droop). In the extraction VOUT carries
1.09 fF of wiring (0.59 fF to VIN, 0.34 to VSSA, 0.14 to G) and 1.2 um2 and 8.6 um of junction; the
whole VOUT node, switch off, is 6.7 / 5.5 / 5.0 fF at VOUT = 0 / 0.75 / 1.5 V (tt, .ac at 1 MHz on the
extracted cell alone, by hand). The cell's wiring is 113 fF (recsar_bootsw.wiring_fF), most of it on
VSSA, VIN and the fringes of CB's plates (B to T 18 fF, beside CB's 400 fF). Figures on the
extraction, commit 13b7aeb (the comparator still its schematic in the converter's configuration):

| figure | bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Ron, largest over 0 ... 1.5 V (Ohm) | <= 300 | 127.0 | 128.3 | 144.3 |
| tracking error, 150 ns, 1 kOhm (LSB) | <= 0.25 | 0.0008 | 0.0006 | 0.0174 |
| hold droop over 350 ns (LSB) | <= 0.1 | 0.0171 | 0.0095 | 0.0491 |
| pair's VDDAI current in power-down (uA) | <= 0.5 | 0.00004 | 0.00003 | 0.0020 |
| switch gate in power-down (V) | <= 0.1 | 1.4e-9 | 1.0e-9 | 1.0e-8 |
| sampled HD3, converter's load (dBc) | <= -72 | -86.6 | -80.9 | -87.8 |
| the same, as the switches left the plates (dBc) | - | -82.5 | -77.5 | -82.4 |
| sampled HD3, block sign-off deck (dBc) | <= -72 | -91.3 | -82.8 | -91.6 |

The first five rows are `signoff sim signoff/recsar.toml bootsw --corner C`, the next two `signoff sim
signoff/recsar.toml bootsw_hd3 --corner C`, the last `signoff run signoff/bootsw.toml` (SIGNOFF PASS:
DRC clean in KLayout and Magic, LVS matched, the planted layout slip caught). That block deck replaced
the comparator, then not drawn, by its input capacitance in reset; signoff/bootsw.toml now holds the
drawn comparator and runs benches/blocks/bootsw_hd3.sp, the converter configuration's deck.

## recsar_dac: bridge-split DAC core (drivers on VREFI)

The netlist, cells/recsar_dac.spice, is written by cells/recsar_dac.py from the weights in
rtl/recsar_pkg.sv; its header gives the switching, the isolation, the input units and VCM. The drawn
core is layout/dac.tcl (Magic), signed off alone by signoff/dac.toml (`make layout`: DRC in KLayout and
Magic, LVS, C-only extraction, the weight row, the caps bench, the planted slip, doc/dac_layout.png).

**Floorplan.** The P array sits above the driver blocks and the N array below them, mirrored in y about
the VSSA tap rail; each side has, from the rail out: a driver block (n-row, n-channel, p-channel, p-row,
VREFI rail), the bus region (one met2 bus per bottom-plate net), the switch area and the array (41
columns by 13 rows of 1.3 um MiM units at 3.2 by 3.09 um, a ring of dummies, the LSB group in columns
15-25). The slot of the support devices (SAMPD, PDB, the reset phase) sits under the arrays' centre
column; the VCM divider is right of the P array and its decoupling right of the N array. TOPP and TOPN
leave side by side on the mirror axis at the left edge (y = +0.6 and -0.6 um), where the comparator
sits: each TOP bus runs left past its array to a corridor 3 um left of the driver rows, down (up) to the
axis; the two routes are mirror images. 29249 um2 (`signoff run signoff/dac.toml`, commit c733e75).

**One source.** The transistors are every transistor of the netlist, flattened with its size by
`python3 cells/recsar_dac.py --devices`, each placed from the kit's device generator (magic::gencell);
the unit counts come from its `--units`. Tracks are fixed: in each channel the nets met in many slots
(PD, PDB, SAMPD, SAMPDB, VIN, VCM, VCT) have fixed tracks, a slot's own nets the next ones in order;
a net met in both channels, both blocks or leaving the block has a met3 line at its slot's right end.

**Centroid.** The script checks that every net's centroid is the array's centre (column 20, row 6):
units come in pairs point-symmetric about it, and an odd count ends in three units whose centroid is the
centre (weights 3, 4 and 5; in the LSB group weight 6's and 8's A halves and 9's B half), so no odd
unit sits off the centroid alone. The bridge (rows 2-4 and 8-10 of the centre column) and the
termination (rows 1, 5, 7, 11) are point-symmetric about it; the centre itself is empty.

**Shield.** Each bridge plate (on TOP) has a termination plate (VSSA) or a bridge plate above and below
it and a 2.1 um VSSA met3 line in the 4.2 um column gap on either side; its TOP track runs up the centre
column between two VSSA tracks under a VSSA met2 strip. In the extraction below no LSB bottom plate
couples to TOPP or TOPN by more than 43 aF (weights 6 and 7, whose top-row plates lie 2 um under the TOP
bus; a VSSA met3 sheet under the bus took that under 30 aF but added about 4.5 fF to each top plate).
The LSB node's strips are joined by a met4 bar in the bottom gap; under the strips, in every gap, a
met2 patch on the net of the plate below it (plate-only sites take the unit's below them), so the
strips see their own group's bottom plates, never the substrate, and every unit gains about alike. No
dummy sits on the node. The reset switches (guard rings) sit under the LSB group, fed by met3 lines
from the support slot; LTP and LTN are mirror images and extract alike.

**Capacitances** (`signoff run signoff/dac.toml`, caps bench, tt / ss_cold / ff_hot, commit e8bf35d).
Wiring is each node's extracted capacitance to every other net (the node itself excluded); parasitic
is defined in benches/blocks/dac_caps.py (an LSB node: to all but its own bottom plates and TOP, less the
termination's own strip coupling, plus its reset switches' junctions at the corner).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| TOPP / TOPN wiring (fF) | 137.0 / 137.0 | same | same |
| LTP / LTN wiring (fF) | 51.5 / 51.5 | same | same |
| TOPP / TOPN parasitic (fF) | 69.3 / 69.3 | same | same |
| LTP / LTN parasitic (fF) | 10.62 / 10.62 | 10.67 / 10.67 | 10.56 / 10.56 |
| unit (MiM and its strip, fF) | 4.60 | 5.72 | 3.67 |
| LSB-node parasitic (units; % of the 103-unit LSB group) | 2.31; 2.24% | 1.87; 1.81% | 2.88; 2.80% |
| top plate's parasitic (% of its capacitance, the core alone) | 5.9% | 4.8% | 7.3% |
| largest weight error (LSB) | 0.048 | 0.058 | 0.050 |

CPL_MILLIUNITS is 2307, the tt extraction's 2.306 units. The plan's bounds are not met: the LSB node's
parasitic is 1.8-2.8% of its group against 1%, and the top plate's 4.8-7.3% for the core alone against
3% with the comparator and the switches; both are printed as stretch rows of signoff/dac.toml.
VCM on the drawn core: 0.85% at tt (`signoff sim signoff/recsar.toml vcm --corner tt`, commit e8bf35d);
its met3 line to the switches runs between static lines (PD, an empty place), away from RST. The
switch pair on this extraction: bootsw_hd3_dbc -78.0 dBc at ss_cold (`signoff sim signoff/recsar.toml
bootsw_hd3 --corner ss_cold`, commit e8bf35d). Not run on it: the converter decks (dc, offset, wake, dout).

## recsar_comp: double-tail dynamic comparator

CLKC high is evaluate, CLKC low reset (DP/DN precharged, latch nodes LP = LN = 0, no static current).
The first stage integrates the input difference on DP/DN; the second is a PMOS-tailed latch released
as DP/DN fall. OUTP goes high when INP > INN. Each latch node drives only its own inverter pair,
identical on both sides, so the latch sees equal loads whatever the logic and the ready detector hang
on OUTP and OUTN.

Offset under mismatch: the input pair's threshold mismatch reaches the input 1:1; the DP/DN-driven
devices' reaches it divided by the first stage's gain at their trip (about 12), the latch PMOS' at
0.041 mV/mV, and every other device's at under 0.005 mV/mV (a threshold shift on one device at a time,
tt). With the kit's mismatch model the expected sigma is 2.96 mV, 2.80 of it from the pair; 3.31 mV over
the offset row's 30 draws (`signoff sim signoff/recsar.toml comp_mm --samples 30`, commit 49f93fc). The
pair's area is what the offset costs at the top plates: 7.9 fF a side in reset, 26.6 fF decided (.ac into one input, the other held, tt).

Layout. layout/comp.tcl (Magic, `make comp-gds`) draws the cell in 22.8 x 22.7 um (518.5 um2) from the
kit's device generators, joined by fixed straight tracks. From the bottom: VSSA tap rail; the input
pair with the tail halves beside it; VSSA tap rail; the NMOS row; a channel where each column's gate
and drain joins run in met1 and the nets between columns in met2; the PMOS row in one n-well; the VDDSW
tap rail. The cell is a mirror image about its vertical axis, the P half (INP, DP, LP, BP, OUTP) on
the left, device for device and wire for wire; XT1, XT2, XIP and XIN, one device on the axis in the
schematic, are two mirrored halves that LVS merges. Each input device is two 3/0.6 fingers in a
cross-quad (top row INP INN, bottom row INN INP), every finger's drain on the inner side, with a dummy
finger (all terminals on VSSA) at each row end; the top fingers' drains reach their tracks in met3 and
the bottom ones' in met1, alike on both sides, so DP and DN carry the same wiring. OUTP and OUTN leave on
mirrored met3 risers to the top edge beside CLKC on the axis; INP and INN leave on met3 at the bottom
edge. The one place the halves cannot mirror is the latch cross-coupling: LP crosses on one met2 line,
LN on the next. Extracted wiring (C only, `signoff run signoff/comp.toml`, commit 290a955): 58.8 fF in
all; DP / DN 7.553 / 7.551 fF, LP / LN 4.61 / 4.66 fF (CLKC couples 0.44 / 0.54 fF to them), BP / BN 2.30
/ 2.30 fF, OUTP / OUTN 2.60 / 2.60 fF. The offset that this asymmetry leaves, with no mismatch and the
converter's loads (comp_layout_offset_mv, signoff/comp.toml, bound 0.5 mV): 0.018 / 0.006 / 0.018 mV at
tt / ss_cold / ff_hot (bisection step 0.012 mV). Under mismatch on the extraction: sigma 3.00 mV over the
offset row's 30 draws (`signoff sim signoff/recsar.toml comp_mm --samples 30`, tt, commit 290a955).

On the extraction, in the converter's configuration (`signoff sim signoff/recsar.toml comp --corner C`,
one corner a run, commit 290a955), tt / ss_cold / ff_hot: decision 2.58 / 4.28 / 1.86 ns (the same
design's schematic: 3.33 ns at ss_cold), noise 0.263 / 0.209 / 0.361 mV, offset 0.023 / 0.023 / 0.008
mV, peak kickback 0.086 / 0.082 / 0.083 mV, energy 0.74 / 0.58 / 1.03 pJ a decision. The decision is
slower than the schematic's for two reasons that the schematic does not carry: the kit's model bin of
a 3 um finger gives 13% less current at ss_cold than one 6 um device, and the latch nodes carry about
4.6 fF of wiring each (see Design failures, recsar_comp).

## recsar_ready: decision flag and settle one-shot (on VDDSW)

VALIDB (active low) falls only once OUTP and OUTN have split, one a threshold above the other, never
on their common rise or a metastable plateau, and is back high within 1 ns of CLKC falling. RDY rises
a settle time after CLKC falls (X discharged through R0 into C0 while CLKC is low, detected by a
low-threshold inverter, as in recsar_delay) and falls within 1 ns of CLKC rising (RDY = CLKCB AND Y).
X is recharged while CLKC is high, which after a fast decision lasts only about a nanosecond, so the
precharge device is sized to recharge X within that. No static path when powered.

## recsar_pgate: header power gate (always on, on VDDAI)

Gates VDDSW, the supply of the comparator, the ready and delay cells and the SAR loop. PD high (VDDA
level, asynchronous) is power-down: the header MPH is off and MNPD pulls VDDSW to VSSA. At PD low MNPD
turns off at once; the header's gate HG falls slowly (a weak MNHG, Miller-slewed on the header's
gate-drain capacitance), so VDDSW charges from 0 with a limited inrush. PDB is a buffered NOT PD.
VDDSW's decoupling is inside the cell: thin-oxide NMOS capacitors (gate on VDDSW, channel and body on
VSSA, about 7.9 fF/um2), so a 2 mA, 1 ns comparator pulse droops VDDSW by less than 20 mV. Its PMOS
are pfet_01v8_hvt, since a pfet_01v8 at L = 0.15 um leaks 0.2-0.6 uA a device at ff_hot.

## recsar_delay: timeout one-shot (on VDDSW)

TIMEOUT rises 9-12 ns after CLKC rises if CLKC is still high, and falls within 1 ns of CLKC falling
(TIMEOUT = CLKC AND Y, so the clear does not wait for X). X is precharged to VDDSW while CLKC is low;
CLKC high discharges X through R0 (res_high_po) into C0 (an nfet gate capacitor), and a detector
inverter with a weak PMOS trips low on X. The corners pull against each other: with a gate capacitor
and R0's positive temperature coefficient X falls sooner at ss_cold than at ff_hot, while the
weak-PMOS detector trips later at ss_cold. No static path: R0 carries current only while X
discharges. The timeout is shorter than the architecture plan's 12-18 ns: see the plan notes of
the review table (recsar review table).

## recsar_enc: output encoder (logic; registers on VDDSW, DOUT isolated on VDDAI)

Ports: CLK PD EOC RAW11..RAW0 DOUT9..DOUT0 (rtl/recsar_enc.sv; gate level logic/recsar_enc.spice with
supplies VDDAI VDDSW VSSA). RAW is registered at EOC rising; the code of that register is registered
into DOUT at the next CLK rising edge, which ends the conversion window. The adder thus has from EOC
to that edge (at least 30 ns at ss_cold, the timeout row's window) to settle, and DOUT never takes a
word that the last decision is still carrying (review table, R6). DOUT holds the code of conversion j
from the CLK rising edge after it for one whole period. A window without EOC leaves DOUT at the last
code.

Code. With d_i = RAW[11-i] and the code weights c_i of the package, code = round(511.5 + sum (2 d_i - 1)
c_i + (2 d_11 - 1) c_10 / 2) is floor(2V) with V = sum d_i c_i + d_11 c_10 / 2, because the weights
sum to 512 with c_10 / 2. The encoder adds integers K_i = round(c_i 2^16) and takes bits 24..15 of
the sum. The package's 8-bit copy (CODE_Q8) is too coarse for an exact code: at 8 fraction bits
twenty raw words land exactly on a half, ten truly above it and ten below, so no rounding rule gives
every code of benches/codes.py; at 16 bits every one of the 4096 words is exact (the logic bench)
and the sum of the K_i stays below 1024 codes, so no clamp is built. The K_i are computed at
elaboration from the package's unit counts, and each is checked to round to CODE_Q8 (HALF_LAST_Q8).
Each K_i is added in its non-adjacent signed-digit form, U = sum (d_i ? P_i : N_i) - sum N_i, so
the adder tree holds about a third of the bits instead of a half.

Size (Yosys and abc on the tt liberty, `make logic`, commit 2577a57): 298 cells on VDDSW (22 flops:
12 RAW, 10 DOUT), 10 cells on VDDAI (the ten isolation cells). Commit 1751c39 had 298 cells and 2,970
transistors on VDDSW and 15 cells on VDDAI (the isolation cells, two enable flops, two inverters and a
tie cell). The plain binary sum took
465 cells and 3,814 transistors on VDDSW.

Power domains. The registers and the adder are on VDDSW: they leak nothing in power-down, and their
state is worth nothing there. DOUT leaves through lpflow_inputiso0p cells on VDDAI (X = A AND NOT
SLEEP), so it reads 0 in power-down. SLEEP and AWAKE (its inverse, the registers' reset) come from the
control: its PD synchroniser (set by the first CLK rising edge after PD is seen low, cleared at once by
PD) is the macro's only one, and its isolation flop sets AWAKE at the CLK falling edge after it, where
the first conversion starts. So the registers leave reset at least 150 ns after release, once VDDSW is
up, and before the first EOC, whatever the phase of the release: DOUT reads 0 until the CLK rising
edge after the first conversion, which brings its code. An earlier encoder had a synchroniser of its
own on PD; a release within a flop's setup window of a CLK edge could then end the sleep one edge
later for the encoder than for the control, and the first DOUT after that wake read 0 (review table,
D10). Both always-on flops are clocked by CLK OR PD, held high in power-down, so that neither toggles in
sleep.

Benches.
- The logic bench (tb/run.sh, rows logic_failures and logic_xreset_failures): tb_recsar_enc runs
  every raw word 0..4095 in its own window against a table that tb/run.sh writes from
  benches/codes.py, checks that DOUT changes only at a CLK rising edge or at PD, that a window
  without EOC keeps the last code, and that DOUT is 0 at once when PD rises, through power-down and
  through the first window after release. tb_xreset runs the gate-level netlists of the control and
  the encoder in Icarus on the kit's functional models with supply pins (tb/power_pins.py gives each
  cell its domain's supply), so the gated domain loses its state in power-down and comes back unknown
  100 ns after release; it counts instants with an unknown output after reset and after releases at
  many CLK phases; and, for each of its 107 releases (81 of them 0.05 ns apart within 2 ns of a CLK
  rising edge), that the first EOC's raw word is the DOUT code 20 ns after the CLK rising edge ending
  its window (rows logic_release_failures, logic_release_checks): 0 failures, 107 checks (`bash
  tb/run.sh`, commit 2577a57).
- The dout bench (benches/dout.sp, rows dout_mismatch, dout_pd_bits and macro_active_current_ua, at every corner): the
  converter core with the encoder's gate netlist joined as the macro recsar joins them, four conversions (vd = 0,
  -VREF, +VREF, -1.5 LSB), DOUT against the code of RAW at every conversion, DOUT in power-down, the
  adder's settling after EOC and the encoder's currents (benches/dout_post.py).
Results.
- Logic bench (`signoff sim signoff/recsar.toml logic`, commit 5248599): ctrl_failures 0,
  enc_failures 0 (all 4096 raw words exact), so failures 0; xreset_failures 496, every one on the
  control's outputs, none on DOUT. The 496 instants fall after 4 of the 26 releases, those 0.5, 5,
  48.7 and 97.4 ns before a CLK rising edge: the control's synchroniser sets EN at that edge, which
  opens the isolation of EOC and RAW while VDDSW is still coming up, so EOC, RAW (and CLKC, CTLP,
  CTLN) read unknown until it is. An encoder whose enable was that synchroniser alone gave 4,000
  such instants, DOUT among them (Design failures, recsar_ctrl and recsar_enc: power-down release).
  Since the control's isolation ends at the CLK falling edge after EN rose: xreset_failures 0
  (`make logic-test`, commit 2c373ee; 0 also in the clean-clone CI run of 55b795e).
- dout bench (`signoff sim signoff/recsar.toml dout --corner ss_cold` and `--corner ff_hot`,
  commit 1751c39; the netlist is unchanged since): dout_mismatch 0 and dout_pd_bits 0 at both
  corners. Raw words 2150, 26, 4069, 1941 gave DOUT 511, 10, 1013, 510 at ss_cold; 2150, 0, 4095,
  1941 gave 511, 0, 1023, 510 at ff_hot. EOC came 210-219 ns after CLK fell at ss_cold (128-134 ns
  at ff_hot); the DOUT register's inputs settled 7.85 ns after EOC at the most at ss_cold (4.23 ns at
  ff_hot), 124.7 ns (213.3 ns) before the CLK rising edge that took them. The encoder drew 7.2 uA
  (ss_cold) and 11.7 uA (ff_hot) from VDDAI and VDDSW together, averaged over the four conversion
  periods, and 0.14 uA (ss_cold) and 0.36 uA (ff_hot) from VDDAI in power-down. Each run took about
  30 minutes on one thread (27 at ff_hot, 32 at ss_cold, beside other runs): about 7 CPU-minutes a
  conversion with the encoder. In the clean-clone CI run of 55b795e (after the control's isolation
  flop and the routed wire loads): dout_mismatch 0 and dout_pd_bits 0 at both corners, the register's
  inputs settled 6.06 ns (ss_cold) and 4.00 ns (ff_hot) after EOC, and the encoder drew 6.74 / 11.25 uA
  converting and 0.14 / 0.35 uA in power-down.
- The encoder stays out of the long converter decks (dc, offset, wake, pdmid, ramp, timeout) for
  their cost: about 3,100 more transistors than the control's 884 on every time point. Those decks
  judge the code from RAW with the design weights (benches/codes.py), which the logic bench holds
  the encoder to, word for word.

## Block benches (signoff/blocks.toml)

One deck a block in benches/blocks/, run by signoff at tt, ss_cold (-40 C) and ff_hot (125 C), with the
block loaded as in the converter: the switches on the DAC (the drawn core's extraction) and the
comparator's inputs, SAMP from the logic's and2_1; CLKC from the logic's buf_4 with every load the
converter hangs on it; the logic's own pins and wiring on TIMEOUT, VALIDB, RDY, OUTP and OUTN; the power
gate with the gated domain (comparator, ready, delay, the SAR loop in reset, and a resistor for the
domain's 52 uA in conversion) as load and VDDA through 100 Ohm onto the top level's decap; the VCM
divider inside the DAC with the sampling switches on its top plates and both supplies ramped from 0 V.
Each deck's header defines its figures. The fifteen runs took 197 CPU-s (107 s on two cores). With the
settle one-shot's precharge device set back to 1 um, the ready deck gives 0.17 ns of settle at ss_cold
and 2.0 ns at ff_hot after the 1 ns CLKC pulse (signoff's ss_cold and ff_hot decks of commit c7585ec,
run by hand with that one size changed): the bench shows the recharge that 6 um gives.

Figures of `signoff sim signoff/recsar.toml bootsw delay ready pgate vcm --corner tt,ss_cold,ff_hot -j 2`,
commit b2bad93 (1 LSB = 2.93 mV):

| bench | figure | row bound | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bootsw | Ron, largest over 0 ... 1.5 V (Ohm) | <= 300 | 102.7 | 106.4 | 118.4 |
| bootsw | tracking error after a full-scale step, 150 ns, 1 kOhm (LSB) | <= 0.25 | 0.0024 | 0.0006 | 0.0151 |
| bootsw | hold droop over 350 ns (LSB) | <= 0.1 | 0.0114 | 0.0019 | 0.0282 |
| bootsw | pair's VDDAI current in power-down (uA) | <= 0.5 | 0.00004 | 0.00003 | 0.0020 |
| bootsw | switch gate in power-down (V) | <= 0.1 | 1.4e-9 | 1.0e-9 | 1.0e-8 |
| bootsw | pair's VDDAI current at 2 MS/s (uA) | - | 0.42 | 0.38 | 0.50 |
| delay | timeout after a long reset (ns) | 8 ... 12 | 9.53 | 11.02 | 9.71 |
| delay | timeout after a 6.5 ns reset that follows a timeout (ns) | 8 ... 12 | 9.27 | 9.98 | 9.62 |
| delay | clear (ns) | <= 1 | 0.11 | 0.15 | 0.08 |
| delay | static current (uA) | <= 1 | 0.005 | 0.031 | 0.500 |
| ready | settle after a 24 ns CLKC pulse (ns) | >= 4; >= 6.5 at ss_cold | 7.43 | 8.76 | 7.54 |
| ready | settle after a 1 ns CLKC pulse (ns) | >= 4; >= 6.5 at ss_cold | 7.24 | 7.97 | 7.46 |
| ready | RDY clear (ns) | <= 1 | 0.15 | 0.22 | 0.13 |
| ready | VALIDB reset (ns) | <= 1 | 0.35 | 0.29 | 0.35 |
| ready | lowest VALIDB on a 0.7 VDDSW common plateau (share of VDDSW) | >= 0.9 | 1.000 | 0.999 | 1.000 |
| pgate | release to VDDSW within 1% of VDDAI's settled level (ns) | <= 100 | 79.1 | 83.5 | 80.0 |
| pgate | release to VDDSW at 99% of VDDAI as it is then (ns) | - | 21.3 | 28.3 | 22.6 |
| pgate | VDDAI sag at release (mV) | - | 211 | 171 | 232 |
| pgate | release to VDDAI within 1 mV for good (ns) | <= 400 | 146 | 148 | 150 |
| pgate | power-down current into its VDDAI pin (uA) | <= 0.5 | 0.0006 | 0.0004 | 0.095 |
| pgate | VDDSW droop under a 2 mA, 1 ns pulse (mV) | - | 14.3 | 16.0 | 17.9 |
| vcm | VCM off VREFI/2 from 1.5 to 4 us after a 1 us ramp from 0 V (%; commit 30dd00b, below) | <= 1 | 0.634 | 0.292 | 0.571 |

The vcm row is met on the drawn core's extraction (`signoff sim signoff/recsar.toml vcm --corner
tt,ss_cold,ff_hot -j 1`, commit 30dd00b; 29.5 / 24.0 / 35.0% with the pfet diodes at commit b2bad93).
VCM comes from two equal res_high_po, now of 0.35 x 100 um (meanders of two legs, side by side, a
dummy leg at each end; 0.35 x 300 um, six legs, for the figures of this paragraph) and four equal MiM caps of 11 x 25.6 um, top plates on VCM, two to VSSA and two to
VREFI (2.25 pF): the caps divide VREFI by two while it ramps, the resistors hold the mean. What is
left comes from the first samples after the ramp: the reset switches tie the LSB nodes to VCM at each
SAMP, and the charge they bring back from the ramp moves VCM. The divider draws 2.50 / 2.34 / 2.68 uA from VREFI at tt / ss_cold /
ff_hot (the extracted resistors alone at 1.5 V, an operating point on signoff's models of each
corner), also in power-down: about 3.1 uA with the 0.39 uA that VDDA and VREF drew there at ff_hot
before, under the specification's 5 uA (the wake bench was not rerun with it). The drawn core's
extraction also lists fourteen MiM units with both plates on one LSB node (seven on LTP, seven on
LTN): the LSB group's spare sites of the placement map, drawn as dummies on the LSB node on purpose,
which LVS drops as shorted.

After a timeout the one-shot's node is not fully recharged in the loop's shortest reset: the timeout
that follows a 6.5 ns reset is 1.0 ns shorter at ss_cold than one from a long reset (table above), and
still inside 8 ... 12 ns.

The comparator's offset under mismatch (comp_mm, benches/blocks/comp_offset.sp: bisection to 0.012 mV,
both outputs loaded as in the converter): sigma 4.19 mV over 30 draws at tt, from -8.87 to +7.12 mV,
against the plan's 4 mV; 0.006 mV without mismatch (`signoff sim signoff/recsar.toml comp_mm --samples
30 -j 2` and `--corner tt --samples 0`, commit b2bad93). The 30 draws cost 101 CPU-s.

## Crossings of the specification's ranges

Each block bench was run once, outside CI, at crossings of the supply (1.62 ... 1.98 V), temperature
(-40 ... 125 C), process and passive corners that the three sign-off corners do not take: fast and hot
at low supply (`--corner ff_hot --at vdd=1.62`), slow and hot (`--corner ss_cold --at temp=125`), fast
and cold (`--corner ff_hot --at temp=-40`), and the passives against the transistors (slow transistors
with low resistors and capacitors at 1.62 V, -40 C; fast transistors with high ones at 1.62 V, 125 C),
the last two as corners added to a scratch copy of the configuration. `signoff sim signoff/recsar.toml
bootsw delay ready pgate vcm comp bootsw_hd3`, the tree of commit 76fd566 (the comp and bootsw_hd3
runs of the first two crossings timed out while CI shared the machine and were rerun alone).

| row | bound | ff 1.62 V 125 C | ss 1.62 V 125 C | ff 1.98 V -40 C | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|
| bootsw Ron (Ohm) | <= 300 | 140.7 | 150.1 | 56.9 | 114.9 | 138.5 |
| bootsw droop (LSB) | <= 0.1 | 0.028 | 0.018 | 0.013 | 0.011 | 0.018 |
| sampled HD3 (dBc) | <= -72 | -86.5 | -82.2 | -82.5 | -72.6 | -89.5 |
| timeout, shortest (ns) | >= 8 | 8.57 | 10.14 | 8.52 | **7.85** | 11.21 |
| timeout, longest (ns) | <= 12 | 8.78 | 10.80 | 8.63 | 8.63 | 11.48 |
| settle (ns) | >= 6.5 at ss, >= 4 | 6.66 | 7.96 | 6.61 | **6.30** | 8.67 |
| VDDSW up (ns) | <= 100 | 85.6 | 90.0 | 75.2 | 83.5 | 85.6 |
| VCM start-up (%) | <= 1 | 0.54 | 0.66 | 0.49 | 0.50 | 0.68 |
| comparator noise (mV) | <= 0.45 | 0.390 | 0.368 | 0.218 | 0.214 | 0.390 |
| comparator decision (ns) | <= 5 | 1.44 | 1.95 | 2.42 | 3.34 | 1.44 |

Every other row of these benches (clears, resets, static and power-down currents, the plateau) holds
at every crossing; three tiny currents (below 0.0001 uA) read as "not measured" by signoff's unit trap.
No block stops working. Two one-shots fall short of their own bounds where slow transistors meet fast
(low) poly resistors: the timeout at 7.85 ns (bound 8; it only has to outlast the comparator's slowest
good decision, 3.3 ns at 1.5 mV there) and the settle at 6.30 ns (bound 6.5 at ss; the DAC's largest
half settles to 0.1 LSB in about 3 ns at ss_cold). Both are listed on signoff/pending (crossing_ss_passives_low).

## Flow: the logic placed and routed (flow/)

`bash flow/run.sh [--update]` takes each logic block (recsar_ctrl, recsar_enc) through the kit's stock
OpenROAD flow (ORFS, platform sky130hd, flow/config.mk). The flow is handed the netlist of
logic/synth.tcl itself (SYNTH_NETLIST_FILES, the Yosys JSON written as Verilog), and flow/keep.tcl marks
every cell and net dont_touch before floorplanning, so no cell is resized, buffered, cloned or removed:
the routed nets are the nets of the blocks' SPICE. logic/wireloads.py stops if the extraction holds a
pin or a cell type that the synthesised netlist does not. Two flow traps met on the way: the grid
script skips dont_touch instances when it joins the supply pins (keep.tcl joins them first), and the
clock tree builder stops on a dont_touch clock net (ODB-0370), so the clocks are withheld from it
(flow/cts_pre.tcl, cts_post.tcl): the clock nets (CLK to two pins in the control and eleven in the
encoder, EOC to twelve) are routed as plain nets and timed as propagated. The flow has one supply: the
two domains (VDDAI, VDDSW) are both its VDD.

Timing (flow/report.tcl, one OpenSTA session with the final extraction): the slow kit view ss, -40 C,
1.60 V (20 mV below the specification's least supply) and the fast one ff, 100 C, 1.95 V (the kit's
nearest to ff_hot), every delay derated 5% (late x1.05, early x0.95). Each block's SDC says what is
timed: in the control the PD synchroniser and SAMP (EN's rise within 5 ns of CLK rising); in the
encoder its enable flops and their resets, DOUT, and the RAW register (clocked by EOC, modelled as a
clock rising 30 ns before CLK rising, the least window at ss_cold) through the adder into the DOUT
register on CLK. Not timed, and said so in the SDC: the self-timed loop (the comparator's verdict,
RDY and TIMEOUT into the set latches, the latches and the CLKC latch, the outputs CLKC, CTLP, CTLN, EOC
and RAW) and RAW into the encoder's RAW register, which the transistor benches' margin rows judge.
An unconstrained endpoint counts as a violation unless it is one of these.

`signoff sim signoff/recsar.toml flow` (commit 3141da9): worst setup slack 3.63 ns at the slow view
(the control's SAMP; the encoder's adder arrives 14.3 ns after EOC and keeps 15.23 ns of the 30 ns
window) and 4.49 ns at the fast one; worst hold slack 0.29 ns at the slow view and 0.036 ns at the fast
one (SAMP against CLK falling); no failing or unconstrained endpoint (48 declared untimed), no routing
DRC error, no antenna violation, no stale wire load. Dies of 2,880 um2 (control, 30% utilisation) and
9,609 um2 (encoder). The whole run took 198 s of wall time and 198 CPU-s on one core. The same routed
blocks through flow/report.tcl with the kit views at the other ends of temperature (ss, 100 C, 1.60 V;
ff, -40 C, 1.95 V; commit ebc8003, outside the bench): worst setup 3.66 ns, worst hold 0.028 ns at the
fast view (SAMP again), the encoder's setup 17.09 ns.

**Wire loads.** logic/wireloads.py reads each block's final extraction (OpenRCX, 6_final.spef: wiring
and coupling capacitance, no pin capacitance), finds each net of the SPICE by its cell pins, and writes
logic/recsar_ctrl.wireloads and logic/recsar_enc.wireloads; a port net crossing the two domains has its
capacitance shared between their halves by their cell pins on it. logic/gates2spice.py writes each net's
capacitor from these tables and stops on a net they miss or a line that matches no net, so a changed
netlist needs a fresh `bash flow/run.sh --update`. Port nets include the route to the standalone block's
edge pin; the macro's wiring between blocks is not in them. Against the estimate they replace (1.5 or
2.5 fF a net plus 0.5 fF a further pin):

| block | nets | estimate min / median / max (fF) | routed min / median / max (fF) | total estimate / routed (fF) |
|---|---|---|---|---|
| recsar_ctrl | 133 | 1.50 / 2.50 / 20.0 | 0.07 / 1.28 / 26.0 (rstb) | 344 / 279 |
| recsar_enc | 340 | 2.50 / 3.50 / 13.0 | 0.11 / 1.08 / 27.1 (raw_q bits) | 1204 / 761 |

The timeout bench with every decision timed out (`signoff sim signoff/recsar.toml timeout --corner
ff_hot` and `--corner ss_cold`): with the estimate (commit 370d0cb) the conversion took 231.97 ns at
ff_hot and 312.46 ns at ss_cold, leaving 118.03 and 37.54 ns of the window; with the routed loads
(commit 88b546a) 231.91 and 312.78 ns, leaving 118.09 and 37.22 ns (at least 30 required).
