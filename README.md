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

RESULTS_PLACEHOLDER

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
  (`simulation_cost`). COST_PLACEHOLDER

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
