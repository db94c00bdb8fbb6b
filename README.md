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

Figures from `signoff sim` runs while designing, each named by its commit; the README is brought up to
the clean-clone CI run of the last commit once that run has ended. Everything is on transistors: the logic
as the kit's standard cells from their extracted layout, the DAC core from its drawn layout, extracted
(C only). The block benches' figures are in doc/blocks.md.

| row | limit | figure | run |
|---|---|---|---|
| code error, sixteen DC inputs, ss_cold | <= 2 LSB | 2.759 before the DAC's mid-rail gates became low-Vt; after: inputs 4..9 within 0.76 LSB of the same line (a six-conversion cut of the dc deck) | dc, commit 03fa479; cut deck on commit 7ff65f4 |
| conversion time at ss_cold | <= 320 ns | 215.6 ns | dc, commit 03fa479 |
| timeout: EOC to the next CLK edge | >= 30 ns | 37.6 (ss_cold), 118.0 (ff_hot) | timeout, commit 03fa479 |
| offset and first conversion, 2 draws | +-8 LSB; 2 LSB | -0.5, +0.5; 0, 0 | offset --samples 2, commit 4a6e543 |
| wake-up, power-down current at ff_hot | <= 2 LSB; <= 5 uA | 0 LSB; 0.40 uA (before the VCM divider's 2.5 uA) | wake, commit 4a6e543 |
| VCM start-up after a supply ramp | <= 1% | 0.634 / 0.292 / 0.571% | vcm, commit 30dd00b |
| comparator offset sigma, 30 draws | <= 4 mV | 3.31 mV | comp_mm, commit 49f93fc |
| sampled HD3 of the switch pair at ss_cold | <= -72 dBc | **-71.96 (pending)** | bootsw_hd3, commit 7ff65f4 |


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
