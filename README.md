# recsar

recsar is a 10-bit, 2 MS/s fully differential SAR ADC hard macro on SKY130 for the telemetry channel
of a power-management chip. It sleeps between samples of rail voltages and load currents, and its first
conversion after power-down release is already correct. Inside: constant-VGS bootstrapped sampling
switches, a sub-radix-2 (about 1.86) bridge-split MIM DAC of about 1 pF a side with split-capacitor
switching, a double-tail dynamic comparator, an asynchronous ready detector and settle one-shot, a
per-decision timeout, and asynchronous SAR control in SystemVerilog on sky130_fd_sc_hd, behind a
header power gate. Twelve raw decisions give ten bits; the redundancy absorbs early decisions.

```
 VINP ─1k─┐ (bench)          VREF ─100R─┬─ on-die 100 pF ──────────► DAC drivers (recsar_dac)
          ▼                  VDDA ─100R─┬─ on-die 200 pF ──► always on: switches, PD sync, isolation
   [recsar_bootsw]──TOPP──┬──────────┐             │
                          │ [recsar_dac: bridge-split array, input units, VCM for the LSB nodes]
   [recsar_bootsw]──TOPN──┴──┐       │      [recsar_pgate] header ─► VDDSW (gated)
 VINN ─1k─┘                  ▼       ▼             │
                    [recsar_comp] ─OUTP/OUTN─► [recsar_ready] ─VALIDB, RDY─┐
                        ▲ CLKC              [recsar_delay] ─TIMEOUT────────┤
 CLK, PD ──► [recsar_ctrl: PD synchroniser, isolation (VDDA); SAR loop (VDDSW)] ◄┘
                        ├─ SAMP ─► switches, DAC     ├─ CTLP/CTLN[10:0] ─► DAC drivers
                        └─ EOC, RAW[11:0] (isolated outputs)
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit f3d93b5: `signoff run
signoff/recsar.toml` ended **SIGNOFF OPEN** (every failing item on signoff/pending) after 3771 s on 8
cores and 419.0 CPU minutes, and `signoff run signoff/dac.toml` ended SIGNOFF PASS. Later commits change
documents and signoff/pending only. Everything is on transistors: the logic as the kit's standard
cells simulated from their extracted layout, the DAC core from its drawn layout, extracted (C only);
the other own blocks from their hand-written SPICE. Figures are tt / ss_cold / ff_hot unless a corner
is named.

| row (specification) | limit | figure | bench |
|---|---|---|---|
| code error, sixteen DC inputs | <= 2 LSB | 0.579 / 0.437 / 0.463 | dc |
| offset under mismatch, 30 draws at tt | within +-8 LSB | -1.0 ... +3.0 | offset |
| conversion time (CLK falling to EOC), ss_cold | <= 320 ns | 217.8 ns | dc |
| first conversion 1 us after release | <= 2 LSB | 0 / 0 / 0 | wake |
| active current, VDDA + VREF, 2 MS/s, tt | <= 80 uA | 56.7 uA | dc |
| power-down current, VDDA + VREF, ff_hot | <= 5 uA | 3.23 uA (2.5-2.7 of it the VCM divider) | wake |
| SNDR near Nyquist, from the model | >= 58 dB | not built (pending) | - |
| model against transistors | <= 1 LSB | not built (pending) | - |
| stretch: first conversion 300 ns after release | <= 2 LSB | 0 / 0 / 0 | wake |
| stretch: SFDR, from the model | >= 68 dB | not built | - |

| row (project) | limit | figure | bench |
|---|---|---|---|
| dc conversions that missed EOC | 0 | 0 / 0 / 0 | dc |
| +-VREF against the sixteen-point line | <= 2 LSB | 0.174 / 0.171 / 0.0 | dc |
| +-1.13 VREF: exactly 0 and 1023; vd = 0 after them | 0; <= 2 LSB | 0 / 0 / 0; 0 / 0 / 0 | dc |
| LSB nodes, lowest / highest | >= 0 V; <= 1.5 V | 0.214 / 0.180 / 0.042; 1.268 / 1.291 / 1.414 V | dc |
| handshake margins: hold, set, freeze | >= 0.05 ns | 1.605 / 2.91 / 1.132; 0.257 / 0.485 / 0.166; 1.556 / 2.689 / 1.202 | dc |
| margins: re-arm, reset, sampling | >= 1; >= 0.1; >= 0.1 ns | 7.82 / 9.79 / 7.77; 1.98 / 3.46 / 1.50; 2.60 / 4.76 / 2.03 | dc |
| CTLP and CTLN of one weight together | <= 0.15 V | 0.012 / 0.009 / 0.015 | dc |
| every decision timed out: EOC, word 0, time left | EOC; 0; >= 30 ns | yes; 0; 109.3 / 37.5 / 118.0 ns | timeout |
| PD raised mid-conversion, ss_cold: first conversion; EOC held | <= 2 LSB; 0 | 0; 0 | pdmid |
| supplies ramped from 0, ss_cold: conversion 2 us later | <= 2 LSB | 0 | ramp |
| first conversion after release against the third, 30 draws | <= 2 LSB | 0 in every draw | offset |
| comparator noise (.noise) | <= 0.45 mV | 0.278 / 0.214 / 0.362 | comp |
| comparator decision at 1.5 mV | <= 5 ns | 2.10 / 3.34 / 1.60 | comp |
| comparator offset, converter's loads; under mismatch (30 draws) | +-0.5 mV; sigma <= 4 mV | 0.008 at every corner; 3.31 mV | comp, comp_mm |
| switch pair: Ron; track; droop | <= 300 Ohm; <= 0.25 LSB; <= 0.1 LSB | 102.7 / 106.3 / 119.4; 0.0006 / 0.0005 / 0.017; 0.017 / 0.008 / 0.028 | bootsw |
| **sampled HD3 of the switch pair on the DAC** | <= -72 dBc | -81.7 / **-71.96** / -88.6 (pending; cause found) | bootsw_hd3 |
| timeout one-shot | 8 ... 12 ns | 9.28-9.53 / 9.98-11.02 / 9.63-9.71 | delay |
| settle one-shot after CLKC falls | >= 4 ns, >= 6.5 at ss_cold | 7.24 / 7.97 / 7.45 | ready |
| VDDSW within 1% after release | <= 100 ns | 79.1 / 83.5 / 80.0 | pgate |
| VCM after supplies ramped from 0 | <= 1% | 0.58 / 0.67 / 0.55 | vcm |
| DAC weights, extracted core | <= 0.1 LSB | 0.052 / 0.043 / 0.066 | weights (dac.toml) |
| DAC core area | <= 30000 um2 | 28004 um2 | dac.toml |
| logic bench failures | 0 | 0 | logic |

The sixteen codes at tt in the same run: 36, 99, 162, 226, 290, 353, 416, 480, 543, 607, 670, 734, 797,
861, 924, 987 for vd_0 .. vd_15; fitted offset +0.06 LSB, gain 0.991 code/LSB. Planted faults caught:
the DAC layout slip (by LVS, dac.toml) and the timeout-resistor slip (by the delay row). Own tests: 73
passed, 0 failed. The block benches' figures at each corner and at the crossings of the specification's
ranges are in doc/blocks.md.

## Use

    make typ      # the whole converter at tt: sixteen codes, offset, gain, code error
    make test     # what CI runs: the builds, own tests, the logic bench, the DAC core's sign-off, signoff run

Both commands build what they need from the sources (the DAC netlist and GDS, the logic's gate-level
netlist) on a fresh machine with the tools below; `.ci/run` also installs the Debian packages it needs.
Other targets: `make corners` (dc at every corner, offset under 30 mismatch draws), `make wake`,
`make comp`, `make logic` (synthesise the SAR logic and rewrite logic/recsar_ctrl.spice), `make dac`
(rewrite cells/recsar_dac.spice from the weights in rtl/recsar_pkg.sv), `make layout` (draw the DAC
core, run its DRC, LVS, extraction and weight row through signoff/dac.toml, redraw doc/dac_layout.png).

The project needs **signoff**, the sign-off tool on this machine's PATH (`signoff help`). It runs the
benches at the locked corners and limits (signoff/recsar.limits.toml, an equal copy of the lock) and
prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on signoff/pending, which `.ci/run` prints. The project also needs ngspice, Yosys (with
read_slang), Verilator, Magic, Netgen, KLayout, Python 3 and the SKY130 kit under $PDK_ROOT.

![DAC core layout](doc/dac_layout.png)

## Simulation cost

Every converter deck runs the whole macro on transistors: the logic as the kit's standard cells
simulated from their extracted layout, the DAC core from its extraction (C only). doc/simulation.md
gives the settings and where the time goes. In short (ngspice 45, one thread a run):

- A run starts in about 5 s; the time goes into the decisions, where the error control takes steps of
  tens of ps at every logic edge. A bench-only step pacer in benches/fixture.sp holds the step near
  0.1 ns only from CLK falling to EOC and lets sampling, idle time and power-down run up to 5 ns: the
  same raw words as a 0.1 ns cap everywhere at every corner, for 19-24% less CPU.
- One conversion costs 1.9-2.4 CPU-minutes (four-conversion cut of the dc deck, commit f97cabd),
  against the target of 0.75; the target is **not met** and stands on signoff/pending
  (`simulation_cost`).
- The whole `signoff run` took 3771 s on 8 cores and 419.0 CPU minutes in the CI run of f3d93b5
  (targets: 30 minutes and 180 core-minutes, not met): dc at ss_cold is the longest single run (about
  50 minutes), and the 30 offset draws the largest share. On a 2-core machine those 419 CPU minutes
  alone would need about 3.5 hours (419 / 2 / 60), beyond CI's 120 minutes.

## Repository

```
cells/     one leaf block a file, hand-written SPICE with each size's reason; recsar_dac.spice is written
           by cells/recsar_dac.py from the weights; recsar.spice is the top level with the decaps
rtl/       recsar_pkg.sv (the weights, once), recsar_ctrl.sv (SAR loop, PD synchroniser, isolation)
logic/     synthesis (Yosys) and the generated gate-level SPICE of the logic, with its generator
layout/    dac.tcl (Magic: the drawn DAC core), dac_png.py (the layout picture), layout.mk
tb/        Verilator bench of the logic against a behavioural comparator (prints failures = N)
benches/   converter decks (dc, offset, wake, timeout, pdmid, ramp; fixture.sp is shared), comp.sp,
           post.py, codes.py and margins.py (codes from RAW with the design weights, handshake margins);
           blocks/ holds one deck a block bench
signoff/   recsar.limits.toml (lock copy), recsar.toml (cells, converter benches, project rows),
           blocks.toml (block benches and rows), dac.toml (the drawn DAC core), pending
doc/       blocks.md (how each block works, block-bench figures), design_review.rst (the review table),
           failures.md (design failures, cause and fix), simulation.md (integration settings, cost)
tests/     own tests of the generated netlists and the measurement code (run_tests.py), cases/, and
           faults/ (planted bugs that signoff's [[fault]] entries apply to a copy)
```

Not built yet (each on signoff/pending): the encoder and DOUT, the error model (`make model`) with its
SNDR and model-agreement rows, the logic's OpenROAD flow, the datasheet (`make datasheet`). Until the
encoder exists the benches compute the code from RAW with the design weights (benches/codes.py).
