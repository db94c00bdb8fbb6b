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

Every figure below comes from `signoff run signoff/recsar.toml` (the project's sign-off tool) in
`.ci/run` on a clean clone of commit f2ef362, which took 4961 s on 8 cores and ended SIGNOFF FAIL
because the four misses marked below were not yet on signoff/pending (they are now; the circuit is
unchanged since, and so are the benches but for the dc deck's active-current window, noted below). Everything is on the transistor-level schematic, the logic as the kit's
standard-cell transistors; the DAC is not drawn yet, so no figure is on an extracted netlist.

| row (specification) | limit | figure | bench |
|---|---|---|---|
| code error, sixteen DC inputs | <= 2 LSB, every corner | 0.95 (tt), 1.45 (ss_cold), **444.9 (ff_hot: no EOC in 2 of 17 conversions; pending)** | dc |
| offset under mismatch | within +-8 LSB, 30 draws at tt | 29 draws from -4.75 to +1.5; **draw 22: 82.25 (a wrong first decision in the first conversion after the operating point; pending)** | offset |
| conversion time (CLK falling to EOC) | <= 320 ns at ss_cold | 171.6 ns (vd = 0 included; 125.7 at tt) | dc |
| first conversion 1 us after release | <= 2 LSB, every corner | 0, 0, 0 LSB | wake |
| active current, VDDA + VREF, 2 MS/s | <= 80 uA at tt | 41.0 uA (37.5 at ss_cold; 66.6 at ff_hot), averaged over conversions 1..17, vd = 0 included; the deck now averages over the sixteen inputs' periods only, which changes no other figure | dc |
| power-down current, VDDA + VREF | <= 5 uA at ff_hot | 0.39 uA (0.048 at tt, 0.032 at ss_cold) | wake |
| SNDR near Nyquist, from the model | >= 58 dB | not built (model, issue 3; pending) | - |
| model against transistors | <= 1 LSB | not built (model, issue 3; pending) | - |
| stretch: first conversion 300 ns after release | <= 2 LSB | 0, 0, 0 LSB | wake |
| stretch: SFDR, from the model | >= 68 dB | not built | - |

| row (project) | limit | figure | bench |
|---|---|---|---|
| code error at tt (this issue's met row) | <= 2 LSB | 0.95 LSB | dc |
| dc conversions that missed EOC | 0 | 0 (tt), 0 (ss_cold), **2 (ff_hot; pending)** | dc |
| code error from vd = -VREF to +VREF | <= 2 LSB | 1.29 (tt), 0.86 (ss_cold), 0.53 (ff_hot); codes 20..999, 23..999, 15..1004 | range |
| LSB nodes of the DAC, lowest | >= 0 V | 0.096 (tt), 0.074 (ss_cold), 0.334 (ff_hot) V | range |
| LSB nodes of the DAC, highest | <= 1.5 V | 1.416 (tt), **1.506 (ss_cold; pending)**, 1.304 (ff_hot) V | range |
| comparator input noise (.noise) | <= 0.45 mV | 0.28 / 0.22 / 0.36 mV at tt / ss_cold / ff_hot | comp |
| comparator decision at 1.5 mV | <= 5 ns | 2.01 / 3.30 / 1.44 ns | comp |
| logic bench failures | 0 | 0 of 611 cases | logic |

The sixteen codes at tt (`make typ`, bench dc, the same run): 50, 112, 172, 234, 296, 357, 418, 480,
541, 601, 663, 725, 786, 847, 908, 970 for vd_0 .. vd_15; fitted offset -1.50 LSB, gain 0.958 code/LSB
(the input units scale the sampled input by about 0.96 so that the range reaches +-VREF; second review,
case 3).

## Use

    make typ      # the whole converter at tt: sixteen codes, offset, gain, code error (about 40 min)
    make test     # what CI runs: generated-file checks, the logic bench, signoff run

Other targets: `make corners` (dc at every corner, offset under 30 mismatch draws), `make wake`,
`make comp`, `make logic` (synthesise the SAR logic and rewrite logic/recsar_ctrl.spice), `make dac`
(rewrite cells/recsar_dac.spice from the weights in rtl/recsar_pkg.sv).

The project needs **signoff**, the sign-off tool on this machine's PATH (`signoff help`). It runs the
benches at the locked corners and limits (signoff/recsar.limits.toml, an equal copy of the lock) and
prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on signoff/pending, which `.ci/run` prints. The project also needs ngspice, Yosys (with
read_slang), Verilator, Python 3 and the SKY130 kit under $PDK_ROOT.

## Simulation cost

Measured with ngspice 45, one thread a run, on `signoff sim` runs of commit ab1cfe4 and on the CI run
named in Results:

- A converter run first spends about 90 s building the netlist: 70 s of subcircuit and parameter
  expansion and 19 s of parsing (`rusage all` on a 200 ns run at tt), because each kit transistor is a
  subcircuit that carries its binned models (about 2,000 of them, 1,400 in the logic's cells).
- **One transistor conversion costs about 2 CPU minutes at tt** (the whole converter, logic included, at
  the time-step control that the flops need: trtol = 1, 1 ns largest step). The dc bench (18 periods)
  took 36 minutes of one core at tt with one other run sharing the machine; the range bench (8 periods)
  18 minutes; one offset draw (4 periods) 9 minutes with seven runs sharing eight cores; the wake bench
  (12 us, 12 converting periods) 27 minutes at ff_hot and 31 at ss_cold.
- So dc at one corner takes more than twice the 15 minutes the plan allows, and a whole `signoff run`
  is about 550 core-minutes: CI's run took 4961 s (83 minutes) on 8 cores, and would take far more on 2. Nothing simulated was
  shrunk; doc/review.md (R9) proposes what to change. `.ci/run` prints the sign-off's wall time.

## Repository

```
cells/     one leaf block a file, hand-written SPICE with each size's reason; recsar_dac.spice is written
           by cells/recsar_dac.py from the weights; recsar.spice is the top level with the decaps
rtl/       recsar_pkg.sv (the weights, once), recsar_ctrl.sv (SAR loop, PD synchroniser, isolation)
logic/     synthesis (Yosys) and the generated gate-level SPICE of the logic, with its generator
tb/        Verilator bench of the logic against a behavioural comparator (prints failures = N)
benches/   converter decks (dc, offset, wake, range; fixture.sp is shared), comp.sp, post.py and
           codes.py (codes from RAW with the design weights); blocks/ holds each block's own decks
signoff/   recsar.limits.toml (lock copy), recsar.toml, pending
doc/       review.md (review table), design_review.rst (second review's cases), failures.md
tests/     check_weights.py (netlist and package against the weights)
```

Not built yet (each on signoff/pending): the encoder and DOUT, the error model (`make model`), the drawn
DAC core (`make layout`), the logic's OpenROAD flow, the datasheet (`make datasheet`).
