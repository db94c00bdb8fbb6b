<!-- GENERATED FILE, DO NOT EDIT: written by `make datasheet` (doc/datasheet.py) from the signoff run of commit 857d9d4. -->
# recsar: 10-bit 2 MS/s SAR ADC macro, SKY130

Every figure on this sheet comes from one run: the signoff run of commit 857d9d4, whose verdict was PASS. A row
named on the project's pending list (signoff/pending) is not met or not built; the table says so.

## What it is

recsar converts a fully differential input to a 10-bit code once every 500 ns clock period. You may
keep it in power-down (PD high) between samples: the whole macro then draws 0.4029 uA at ff_hot, and
the first conversion after release is already correct, after a sleep of any length. Inside: two constant-VGS bootstrapped
sampling switches, a sub-radix-2 (1.86) bridge-split MIM DAC of about 1 pF a side with inverter
drivers on VREF, a double-tail dynamic comparator, a NOR ready detector with settle and timeout
one-shots, a header power gate, and asynchronous SAR logic on sky130_fd_sc_hd. Twelve raw decisions
give ten bits; the redundancy absorbs early decisions taken before the DAC or the reference has
settled.

## Pins

| pin | direction | level | what you connect |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62-1.98 V | analog supply, fed through about 100 Ohm; the macro carries its own decoupling |
| VREF | supply | 1.5 V | reference for the DAC drivers only, through about 100 Ohm; on-die decoupling inside |
| VINP, VINN | input | 0 ... VREF each | common mode VREF/2; differential range +-VREF; 1 LSB = 2 VREF/1024 = 2.93 mV |
| CLK | input | VDDA | 2 MHz; high (150 ns) is the sampling phase, the falling edge the sampling instant |
| PD | input | VDDA | high = power-down, asynchronous; release it 5 ns or more after a CLK rising edge |
| DOUT[9:0] | output | VDDA | code of the last conversion, registered at the CLK rising edge that ends its window; low in power-down |
| EOC | output | VDDA | high once the twelve decisions are done; low in power-down |
| RAW[11:0] | output | VDDA | the twelve raw decisions (RAW[11] first), for test |

## Operating conditions

Supply 1.62 to 1.98 V, -40 to 125 C, VREF 1.5 V. Drive each input from a source of 1 kOhm or less:
the switches track a full-scale step to within 0.25 LSB in the 150 ns sampling phase through 1 kOhm.
The corners of every figure: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ff_hot
(ff, 1.98 V, 125 C, passives low).

## Timing

- Sampling: while CLK is high; the input is taken at CLK falling.
- Conversion: the twelve decisions take at most 243.6 ns after CLK falls at ss_cold (the
  specification allows 320 ns); EOC then rises and RAW is final. A decision the comparator does not
  resolve within the timeout is taken as 0 and the redundancy absorbs it.
- Output: DOUT changes at the CLK rising edge that ends the conversion window, so you read the code
  of sample n during the sampling phase of sample n + 1.
- Power-down: raise PD at any time; EOC, RAW and DOUT go low and the gated domain is switched off.
- Wake-up: release PD 5 ns or more after a CLK rising edge. The conversion whose sampling starts at
  the next CLK rising edge (495 ns later) is within 2 LSB of the settled code at every corner; the
  stretch case releases 300 ns before that edge.

## Current

The whole macro draws 73.13 uA from VDDA and VREF together while converting at 2 MS/s at tt
(69.04 uA at ss_cold, 91.51 uA at ff_hot; dout deck, four conversions); the
converter core alone 67.21 uA at tt (dc deck, sixteen conversions). In power-down it draws 0.4029 uA
at ff_hot. At a low sample rate f, with one wake a sample, the average current is
I_sleep + f (Q_wake + Q_conv): Q_wake is the charge a wake draws above the sleep current, from release
to the first sampling edge (VDDSW's refill through the header, VCM's recovery), and Q_conv that of one
500 ns conversion period.

| corner | sleep (uA): all / VDDA / VREF / encoder | wake charge (pC): VDDA / VREF | conversion charge (pC) | average at 1 kS/s (uA) | at 10 kS/s (uA) | at 100 kS/s (uA) |
|---|---|---|---|---|---|---|
| tt | 0.005256 / 0.0009821 / 0.004274 / 0.0001028 | 61.14 / 4.508 | 36.57 | 0.1075 | 1.027 | 10.23 |
| ss_cold | 0.01216 / 0.0005538 / 0.0116 / 5.829e-05 | 51.53 / 4.256 | 34.52 | 0.1025 | 0.9152 | 9.042 |
| ff_hot | 0.4029 / 0.1311 / 0.2718 / 0.01176 | 72.25 / 5.69 | 45.75 | 0.5266 | 1.64 | 12.77 |

![average current](ds_average.png)

## Figures of the specification and of the blocks

Source: "transistors, drawn blocks extracted" is a transistor simulation with the drawn blocks (the
DAC core, the comparator, the sampling switches) from their layouts (C only), the logic's kit cells
from theirs, and the other blocks from their schematics; "transistors, schematic" a block bench on a
block that is still a schematic; "model" the Python model of errors and noise fitted from block
simulations; "extracted layout" a drawn block alone, from its own configuration. "where" is the corner (and draw)
of the worst figure.

| row | limit | figure | unit | where | source | status |
|---|---|---|---|---|---|---|
| largest code error at sixteen DC inputs after removing offset and gain, on transistors | at most 2 | 0.787 | LSB | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| offset under mismatch, on transistors, every one of 30 fixed-seed draws | at least -8, at most 8 | 2 | LSB | tt sample 4 | transistors, drawn blocks extracted | met on the schematic |
| all twelve decisions complete after the end of sampling, on transistors with the extracted DAC | at most 320 | 243.6 | ns | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| first conversion ending 1 us after power-down release against the settled code, on transistors | at most 2 | 0 | LSB | tt | transistors, drawn blocks extracted | met on the schematic |
| VDDA and VREF together at 2 MS/s, on transistors | at most 80 | 67.21 | uA | tt | transistors, drawn blocks extracted | met on the schematic |
| VDDA and VREF together in power-down, on transistors | at most 5 | 0.4029 | uA | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| full-scale (-0.5 dBFS) input near Nyquist, from the model, worst corner and draw | at least 58 | 59.03 | dB | tt sample 12 | model | met on the schematic |
| largest difference between the model's and the transistors' codes at the sixteen DC inputs | at most 1 | 1 | LSB | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| first conversion sampled 300 ns after power-down release against the settled code | at most 2 | 0 | LSB | tt | transistors, drawn blocks extracted | met on the schematic (stretch) |
| full-scale (-0.5 dBFS) input near Nyquist, from the model, worst corner and draw | at least 68 | 68.3 | dB | tt sample 9 | model | met on the schematic (stretch) |
| sampling switch on-resistance, largest over VIN = 0 ... 1.5 V | at most 300 | 142.6 | Ohm | ff_hot | transistors, drawn blocks extracted | met |
| top plate against the input at the end of a 150 ns track phase after a full-scale step, 1 kOhm source, on the DAC | at most 0.25 | 0.02907 | LSB | ff_hot | transistors, drawn blocks extracted | met |
| change of a held top plate over the 350 ns hold, |VDS| = 0 and about 0.6 V either way | at most 0.1 | 0.04018 | LSB | ff_hot | transistors, drawn blocks extracted | met |
| VDDAI current of the switch pair in power-down, SAMP at mid-rail | at most 0.5 | 0.00199 | uA | ff_hot | transistors, drawn blocks extracted | met |
| highest switch gate level in power-down, SAMP at mid-rail | at most 0.1 | 1.037e-08 | V | ff_hot | transistors, drawn blocks extracted | met |
| CLKC rising to TIMEOUT, the shorter of a start from a long reset and from a 6.5 ns reset after a timeout | at least 8 | 9.35 | ns | tt | transistors, schematic | met on the schematic |
| CLKC rising to TIMEOUT, the longer of the same two | at most 12 | 11.29 | ns | ss_cold | transistors, schematic | met on the schematic |
| CLKC falling to TIMEOUT falling | at most 1 | 0.1691 | ns | ss_cold | transistors, schematic | met on the schematic |
| supply current of the one-shot at rest, CLKC high after the timeout and CLKC low | at most 1 | 0.5008 | uA | ff_hot | transistors, schematic | met on the schematic |
| CLKC falling to RDY, the shorter of after a 24 ns and after a 1 ns CLKC pulse | at least 4 | 7.286 | ns | tt | transistors, schematic | met on the schematic |
| the same at the slow corner, where the DAC settles slowest | at least 6.5 | 8.079 | ns | ss_cold | transistors, schematic | met on the schematic |
| CLKC rising to RDY falling | at most 1 | 0.2772 | ns | ss_cold | transistors, schematic | met on the schematic |
| CLKC falling to VALIDB rising | at most 1 | 0.3476 | ns | tt | transistors, schematic | met on the schematic |
| lowest VALIDB, as a share of VDDSW, while OUTP and OUTN sit together at 0.7 VDDSW for 14.5 ns | at least 0.9 | 0.9995 |  | ss_cold | transistors, schematic | met on the schematic |
| PD falling to VDDSW within 1% of VDDAI's settled level for good, the gated domain as load, VDDA through 100 Ohm | at most 100 | 83.48 | ns | ss_cold | transistors, schematic | met on the schematic |
| current into the power gate's VDDAI pin in power-down | at most 0.5 | 0.09457 | uA | ff_hot | transistors, schematic | met on the schematic |
| PD falling to VDDAI back within 1 mV of its settled level for good, after the inrush | at most 400 | 149.7 | ns | ff_hot | transistors, schematic | met on the schematic |
| VCM against half of VREFI from 1.5 us to 4 us after the supplies began a 1 us ramp from 0 V | at most 1 | 0.5615 | % | ff_hot | transistors, schematic | met |
| comparator offset under mismatch, both outputs loaded as in the converter, standard deviation of 30 draws | at most 4 | 2.996 | mV | tt, sigma of 30 samples | transistors, drawn blocks extracted | met on the schematic |
| HD3 of the pair's sampled top plates, 937.5 kHz at -0.5 dBFS through 1 kOhm, on the DAC and the comparator's inputs | at most -72 | -79.7 | dBc | ss_cold | transistors, drawn blocks extracted | met |
| failing cases of the logic bench: the control's RTL against a behavioural comparator and a reference SAR, and the encoder's RTL over all 4096 raw words against the benches' code computation | at most 0 | 0 |  | tt | RTL bench | met |
| instants (0.5 ns apart) with an unknown output of the control or the encoder, gate level with the domains' supplies, after reset and after power-down release at many CLK phases | at most 0 | 0 |  | tt | RTL bench | met |
| releases of power-down (gate level, 0.05 ns apart about a CLK rising edge and spread over the period) whose first EOC's raw word is not the DOUT code at the CLK rising edge ending its window, or that gave no EOC | at most 0 | 0 |  | tt | RTL bench | met |
| releases of power-down whose first DOUT the gate-level bench checked (every release of the bench) | at least 107 | 107 |  | tt | RTL bench | met |
| worst setup slack of the routed control and encoder at the slow kit view (ss, -40 C, 1.60 V), 5% derate, with their extraction | at least 0 | 3.405 | ns | tt | OpenROAD flow | met |
| worst setup slack of the routed control and encoder at the fast kit view (ff, 100 C, 1.95 V), 5% derate | at least 0 | 4.404 | ns | tt | OpenROAD flow | met |
| worst hold slack of the routed control and encoder at the slow kit view, 5% derate | at least 0 | 0.2466 | ns | tt | OpenROAD flow | met |
| worst hold slack of the routed control and encoder at the fast kit view, 5% derate | at least 0 | 0.0264 | ns | tt | OpenROAD flow | met |
| endpoints of either block with negative setup or hold slack at either kit view | at most 0 | 0 |  | tt | OpenROAD flow | met |
| endpoints of either block with no timing constraint, other than those its SDC declares untimed (the self-timed handshakes) | at most 0 | 0 |  | tt | OpenROAD flow | met |
| routing DRC errors of either block after detailed routing | at most 0 | 0 |  | tt | OpenROAD flow | met |
| antenna violations of either routed block | at most 0 | 0 |  | tt | OpenROAD flow | met |
| lines of the committed wire load tables (logic/recsar_ctrl.wireloads, logic/recsar_enc.wireloads) that differ from this flow run's extraction | at most 0 | 0 |  | tt | OpenROAD flow | met |
| comparator input-referred noise from .noise (the plan's budget, below the 0.6 mV named, for SNDR) | at most 0.45 | 0.3613 | mV | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| comparator decision at 1.5 mV input (the plan's budget for the conversion time) | at most 5 | 4.279 | ns | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| comparator offset without mismatch, both outputs loaded as in the converter: equal loads leave no systematic offset (0.5 mV is 0.17 LSB) | at least -0.5, at most 0.5 | 0.02344 | mV | tt | transistors, drawn blocks extracted | met on the schematic |
| conversions of the dout bench (vd = 0, -VREF, +VREF, -1.5 LSB) whose DOUT is not the code of their raw word | at most 0 | 0 |  | tt | transistors, drawn blocks extracted | met on the schematic |
| DOUT bits high 900 ns into a power-down raised after the dout bench's conversions | at most 0 | 0 |  | tt | transistors, drawn blocks extracted | met on the schematic |
| the whole macro's current from VDDA and VREF over the dout deck's four whole CLK periods of converting | at most 80 | 73.13 | uA | tt | transistors, drawn blocks extracted | met on the schematic |
| the whole macro's power-down current (the core and the encoder's always-on part), VDDA and VREF, over 1 us after 2 us in power-down, CLK running; its parts ipd_vdda_ua, ipd_vref_ua and ipd_enc_ua are printed | at most 1.2 | 0.4029 | uA | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| the first conversion after the wake deck's operating point in power-down (a sleep of unbounded length), released 5 ns after a CLK rising edge, against the settled code | at most 2 | 0 | LSB | tt | transistors, drawn blocks extracted | met on the schematic |
| conversions of the dc bench that did not reach EOC before the next sampling phase | at most 0 | 0 |  | tt | transistors, drawn blocks extracted | met on the schematic |
| vd = -VREF and +VREF (each input at 0 V or VREF) against the sixteen-point line, capped at 0 and 1023 | at most 2 | 0 | LSB | tt | transistors, drawn blocks extracted | met on the schematic |
| vd = -1.13 VREF and +1.13 VREF (each input 0.1 V past its range): exactly 0 and 1023 | at most 0 | 0 | LSB | tt | transistors, drawn blocks extracted | met on the schematic |
| vd = 0 converted after the overrange inputs, against vd = 0 before them | at most 2 | 0 | LSB | tt | transistors, drawn blocks extracted | met on the schematic |
| lowest level of either LSB node of the DAC over the dc conversions inside the range: above VSSA | at least 0 | 0.0103 | V | tt | transistors, drawn blocks extracted | met on the schematic |
| highest level of either LSB node over the same conversions: below VREF (1.5 V at every corner) | at most 1.5 | 1.427 | V | tt | transistors, drawn blocks extracted | met on the schematic |
| next decision's latches open after the present take has closed | at least 0.05 | 1.146 | ns | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| a decision latch's set input is withdrawn after the latch holds by itself (90%) | at least 0.05 | 0.1242 | ns | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| the E latches are frozen before a decision of the same CLKC pulse reaches them | at least 0.05 | 1.425 | ns | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| the comparator has reset (VALIDB high, both outputs below 10%) before CLKC rises again | at least 1 | 7.725 | ns | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| the loop reset has released (90%) before the first take of a conversion | at least 0.1 | 1.753 | ns | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| the first CTL edge comes after both sampling switches have opened | at least 0.1 | 2.257 | ns | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| highest level that CTLP and CTLN of one weight reach together (never both set) | at most 0.15 | 0.01215 | V | ff_hot | transistors, drawn blocks extracted | met on the schematic |
| with every decision timed out, EOC comes before the next CLK rising edge | at least 1 | 1 |  | tt | transistors, drawn blocks extracted | met on the schematic |
| with every decision timed out, every decision is 0 | at most 0 | 0 |  | tt | transistors, drawn blocks extracted | met on the schematic |
| with every decision timed out, EOC to the next CLK rising edge: room for the output register (at least 30 ns after EOC at ss_cold) | at least 30 | 30.44 | ns | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| first conversion after a power-down raised mid-conversion and released, against the last one before | at most 2 | 0 | LSB | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| EOC is held low 20 ns after PD rose mid-conversion | at most 0 | 0 |  | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| supplies ramped from 0 over 1 us with PD low and CLK running: the conversion ending 2 us after the ramp began, against the next | at most 2 | 0 | LSB | ss_cold | transistors, drawn blocks extracted | met on the schematic |
| the first conversion after release against the third (the same input), in every draw | at most 2 | 1 | LSB | tt sample 1 | transistors, drawn blocks extracted | met on the schematic |
| LSB node's parasitic (wiring to fixed nets and the reset switches' junctions, extracted), share of the LSB group's 103 units | at most 1 | 2.795 | % | ff_hot | extracted layout | missed |
| top plate's wiring to all but its own MSB bottom plates and LSB node, share of its capacitance (the core alone) | at most 3 | 7.258 | % | ff_hot | extracted layout | missed |
| largest weight error after the gain is removed, extracted DAC loaded and driven as in the converter | at most 0.1 | 0.058 | LSB | ss_cold | extracted layout | met |
| bounding box of the drawn DAC core (both arrays, drivers and support devices) | at most 30000 | 29249 | um2 | the bounding box of recsar_dac | extracted layout | met |
| comparator offset on its extraction with no mismatch (the layout's asymmetry), both outputs loaded as in the converter, inputs on 1 pF floating top plates | at least -0.5, at most 0.5 | 0.01758 | mV | tt | extracted layout | met |
| HD3 of the drawn pair's sampled top plates, 937.5 kHz at -0.5 dBFS through 1 kOhm, on the extracted DAC and comparator | at most -72 | -79.7 | dBc | ss_cold | transistors, drawn blocks extracted | met |

## Curves

Code error at the sixteen DC inputs, each corner (after removing offset and gain):

![code error](ds_code_error.png)

One conversion at tt: the top plates' difference converges while CLKC pulses once a decision:

![conversion](ds_conversion.png)

Wake-up at tt: VDDSW returns within 100 ns of release, then the judged conversion:

![wake-up](ds_wake.png)

The model's output spectrum at its worst corner and draw (tt sample 12, SNDR 59.03 dB):

![spectrum](ds_spectrum.png)

The drawn blocks: the DAC core (both arrays in common centroid, the drivers between them, TOPP and
TOPN leaving side by side on the mirror axis at the left edge), the comparator (mirror halves, the
input pair in a cross-quad with dummies) and one sampling switch (placed twice, mirrored, in the macro):

![DAC layout](dac_layout.png)

![comparator layout](comp_layout.png)

![sampling switch layout](bootsw_layout.png)
