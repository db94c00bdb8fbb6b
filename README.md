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
                        └─ EOC, RAW[11:0] (isolated) ─► [recsar_enc: weighted sum] ─► DOUT[9:0]
```

## Results

The table below is written by `make datasheet` from one sign-off run, which it names; doc/datasheet.md
gives the same rows with their meaning, corner and source (transistors with the extracted DAC core,
a block's schematic, the model, the flow), and the curves. Everything the converter decks simulate is
on transistors: the logic as the kit's standard cells from their extracted layout with the routed wire
loads of the flow, the DAC core from its drawn layout (C only), the other own blocks from their
hand-written SPICE. The encoder (DOUT) runs on transistors only in its own short deck (dout, at
ss_cold and ff_hot): the longer decks leave it out for cost and compute the code from RAW with the
design weights (benches/codes.py), which the logic bench checks the encoder against for all 4096 raw
words. The block benches' figures at the crossings of the specification's ranges are in doc/blocks.md.

<!-- results: filled in by `make datasheet` -->
<!-- results: end -->

## Use

    make typ      # the whole converter at tt: sixteen codes, offset, gain, code error
    make test     # what CI runs: the builds, own tests, the logic bench, the DAC core's sign-off,
                  # signoff run, and the datasheet from that run

Both commands build what they need from the sources (the DAC netlist and GDS, the logic's gate-level
netlists) on a fresh machine with the tools below; `.ci/run` also installs the Debian packages it needs
(matplotlib for the datasheet's plots among them). Other targets: `make corners` (dc at every corner,
offset under 30 mismatch draws), `make wake`, `make comp`, `make model` (fit the error model at tt from
block simulations and print SNDR, SFDR and the fitted parameters), `make datasheet` (doc/datasheet.md,
its plots and the results table below, from the last sign-off run; runs it first if there is none),
`make logic` (synthesise the control and the encoder and rewrite their gate-level SPICE), `bash
flow/run.sh --update` (the logic through the kit's OpenROAD flow; rewrites the routed wire loads),
`make dac` (rewrite cells/recsar_dac.spice from the weights in rtl/recsar_pkg.sv), `make layout` (draw
the DAC core, run its DRC, LVS, extraction and weight row through signoff/dac.toml, redraw
doc/dac_layout.png).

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
           by cells/recsar_dac.py from the weights; recsar.spice is the top level (the macro recsar and
           its converter core recsar_core) with the decaps
rtl/       recsar_pkg.sv (the weights, once), recsar_ctrl.sv (SAR loop, PD synchroniser, isolation),
           recsar_enc.sv (the output encoder: RAW registered at EOC, DOUT at CLK rising)
logic/     synthesis (Yosys), the generated gate-level SPICE of the control and the encoder with its
           generator, and the routed wire loads (generated by the flow, with logic/wireloads.py)
flow/      the kit's OpenROAD flow on the logic (run.sh, config.mk, SDC, reports)
model/     the error model (recsar_model.py), its block fits (fit.py), the model bench and make model
layout/    dac.tcl (Magic: the drawn DAC core), dac_png.py (the layout picture), layout.mk
tb/        logic bench: Verilator runs of the control against a behavioural comparator and of the
           encoder over every raw word, and an Icarus gate-level reset test (prints failures = N)
benches/   converter decks (dc, offset, wake, timeout, pdmid, ramp, dout; fixture.sp is shared), comp.sp,
           post.py, codes.py and margins.py (codes from RAW with the design weights, handshake margins);
           blocks/ holds one deck a block bench
signoff/   recsar.limits.toml (lock copy), recsar.toml (cells, converter benches, project rows),
           blocks.toml (block benches and rows), dac.toml (the drawn DAC core), pending
doc/       datasheet.md (generated by make datasheet with doc/datasheet.py, with its ds_*.png plots),
           blocks.md (how each block works, block-bench figures, the flow), model.md (the model),
           design_review.rst (the review table), failures.md (design failures, cause and fix),
           simulation.md (integration settings, cost)
tests/     own tests of the generated netlists and the measurement code (run_tests.py), cases/, and
           faults/ (planted bugs that signoff's [[fault]] entries apply to a copy)
```
