# recsar error model

The Python model of errors and noise (model/recsar_model.py), the block simulations that fit it
(model/fit.py), the sign-off's `model` bench (model/run.py) and the dc bench's agreement figure
(model/agreement.py). `make model` fits at typical and prints SNDR, SFDR and every parameter.

## Equations

Per sample, in differential volts (LSB = 2 VREF/1024 = 2.93 mV):

| block | equation | parameters |
|---|---|---|
| sampler | v_0 = a0 + a1 x + ... + a5 x^5 + e_kTC, e_kTC ~ N(0, 2kT/C_top) | a0..a5: quintic fitted to the switch pair's sampled record on the DAC; C_top: one top plate's whole capacitance (weights, parasitic, switch and comparator) |
| comparator | d_i = [v_i - V_os + e_i > 0], e_i ~ N(0, sigma_n^2) a decision; d_i = 0 when \|v_i - V_os + e_i\| < V_to | V_os: offset in the draw; sigma_n: input noise from .noise (an estimate: the integrating stage only); V_to = 1.5 mV exp(-(T_to - t_1.5)/tau) |
| DAC | v_{i+1} = v_i - (2 d_i - 1) s_i (1 + beta m_i), i = 0..10; decision 11 switches nothing | s_i: each weight's differential step, measured on the extracted DAC at the corner and draw; m_i: the mean of v^2 over the move; beta: the steps' level term (the top plates' junctions and comparator gates are not linear), from the largest weight switched at two levels |
| SAR | code = round(511.5 + sum (2 d_i - 1) c_i + (2 d_11 - 1) c_10/2), clamped to 0..1023 | c_i: the design weights of the weight package (benches/codes.py) |

The code uses the design weights, so a step s_i that is not g c_i (g the common gain) is a code error:
the model carries the weights' mismatch and the top plate's parasitic into INL, DNL and SNDR. The
redundancy (the sub-radix-2 weights) absorbs a decision that is wrong by less than the later weights
can recover (tests/test_model.py: the first decision taken wrong within 20 LSB of its threshold leaves
every code within 1 LSB). The timeout forces a 0; the regeneration time constant puts V_to far below
any noise (about 1e-20 V), so the timeout never decides a code here.

SNDR and SFDR (model/spectrum.py): a 4096-point coherent record at bin 2039, -0.5 dBFS, no window;
SNDR takes bins 0 and 1 (DC and its neighbour) and the signal out and sums every other bin up to N/2;
SFDR is the signal against the largest of them. The noise draws are seeded by the mismatch seed (0 at a
nominal corner).

## Block simulations (model/fit.py)

Every run simulates again through the corner's header and cells; nothing is kept between runs. Three
ngspice runs, one thread each:

- **array**: the switch pair on the extracted DAC with the comparator (in reset) on the top plates,
  SAMP from the logic's and2_1 on the bench clock, VREF behind 100 Ohm with its 100 pF, a -0.5 dBFS
  sine at 750 kHz (bin 3 of 8) through 1 kOhm a side. Eight samples after one period, read 20 ns after
  CLK falls, give the quintic. In the last hold phase each weight switches once (20 ns apart), in the
  direction a conversion of that sample takes: the steps s_i. In an earlier hold phase, that of a sample
  at 0.98 of the amplitude, the largest weight switches alone, far from mid-scale (its CTL falls again
  as the next sampling phase starts, as the loop resets; the next sample follows a conversion, as every
  sample does in the converter): with its step in the last conversion, near mid-scale, it gives beta. Then 10 fC into TOPP gives C_top.
- **comp**: the comparator with the ready block and the logic's gates on its outputs (as the comparator
  mismatch bench): offset by bisection (10 transients, 0.047 mV), decision times at offset + 1.5 mV and
  + 0.15 mV, the timeout one-shot on the same CLKC.
- **noise**: .noise of a copy held in its integrating phase, weighted by sinc^2 of the integration
  time from comp (as the comparator bench).

## Figures

All from the model's code at commit 14e6d1e (73aec14 only adds the printed level term and comments),
run with signoff's ngspice settings.

**SNDR and SFDR** (`signoff sim signoff/recsar.toml model -j 2`, 30 fixed-seed draws at each corner, and
`signoff sim signoff/recsar.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2` for the nominal runs):

| corner | SNDR nominal | SNDR worst of 30 (draw) | SNDR median | SFDR nominal | SFDR worst of 30 (draw) | SFDR median |
|---|---|---|---|---|---|---|
| tt | 59.84 | 59.23 (22) | 59.78 | 80.06 | 70.05 (27) | 77.97 |
| ss_cold | 59.63 | 58.62 (17) | 59.47 | 71.10 | 65.56 (17) | 70.48 |
| ff_hot | 59.76 | 58.90 (27) | 59.59 | 79.96 | 68.04 (27) | 76.88 |

SNDR holds its 58 dB row in all 90 draws, with 0.62 dB to spare at ss_cold draw 17. SFDR (a stretch
row) misses 68 dB in three draws at ss_cold (worst 65.56 dB, draw 17): there the sampler's distortion
(HD3 -79.6 dBc from the fitted quintic at the nominal corner, with higher orders besides) adds to the
weights' mismatch.

These figures predate the wider input-unit gates of the DAC (commit b7816d7), which lowered the
sampler's distortion at ss_cold. In the clean-clone CI run of 55b795e (the model bench of the sign-off,
30 draws at each corner) the worst SNDR was 59.40 / 59.55 / 59.18 dB at tt / ss_cold / ff_hot (draws
7, 26, 7) and the worst SFDR 73.89 / 72.15 / 72.83 dB (draws 9, 28, 9): every draw meets both rows.

**Fitted parameters, nominal** (same nominal run, 73aec14):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC gain g (steps against the design weights; the top plate's parasitic) | 0.94462 | 0.95460 | 0.93137 |
| step_0 .. step_10 (LSB) | 225.22 120.66 64.347 34.204 18.122 10.068 5.2954 2.8119 1.5152 0.8424 0.4573 | 227.60 121.94 65.021 34.549 18.328 10.165 5.3427 2.8438 1.5341 0.8489 0.4634 | 222.05 118.99 63.455 33.723 17.870 9.9312 5.2338 2.7691 1.4883 0.8368 0.4514 |
| level term beta (1/V^2) | -5.83e-4 | -4.82e-4 | -7.62e-4 |
| C_top (fF) | 1135.9 | 1400.1 | 912.4 |
| kT/C, differential (uV rms) | 85.4 | 67.8 | 109.8 |
| sampler a1 | 0.93619 | 0.93693 | 0.93638 |
| sampler HD3 at -0.5 dBFS from a3, a5 (dBc) | -104.0 | -79.6 | -89.8 |
| sampler fit residual (uV rms) | 3.07 | 2.44 | 4.28 |
| comparator offset, no mismatch (mV) | -0.0234 | -0.0234 | -0.0234 |
| comparator noise from .noise (mV rms) | 0.2777 | 0.2135 | 0.3622 |
| regeneration tau (ps) | 96.6 | 145.1 | 47.6 |
| timeout (ns) | 9.527 | 11.010 | 9.713 |
| V_to (uV) | 7e-31 | 2e-20 | 2e-71 |

Over the 30 draws: comparator offset -6.96 .. 5.41 mV (tt), -6.91 .. 5.51 (ss_cold), -7.01 .. 5.60
(ff_hot); comparator noise 0.243 .. 0.344 mV (tt), 0.204 .. 0.222 (ss_cold), 0.354 .. 0.368 (ff_hot);
DAC gain 0.9442 .. 0.9450, 0.9542 .. 0.9550, 0.9310 .. 0.9318.

**Cost**: 17.4 CPU-s a run on average over the 90 draws (1569 CPU-s in all, two at a time on a loaded
machine, signoff's own overhead included); 15.2 CPU-s (user and system) for ss_cold draw 17 alone,
measured with /usr/bin/time. Budget: 20 CPU-s a run. The array deck is most of it (about 12 s at tt).

**Model agreement** (model/agreement.py at 73aec14 on the finished dc runs of the clean-clone CI run,
each with that run's own cells netlist and header, the blocks simulated at its corner): 1 LSB at tt, 0
at ss_cold, 1 at ff_hot (limit 1). Model code minus transistor code, k = 0..15:

    tt       0  1  1  0  0  0  1  0  0  0  0 -1  0 -1  0  0
    ss_cold  0  0  0  0  0  0  0  0  0  0  0  0  0  0  0  0
    ff_hot   1  0  0  1  0  1  0  0  0  0  0  0 -1  0  0 -1

At tt and ff_hot the model's gain is a little higher than the transistors' (positive at the low end,
negative at the high end). The dc bench's post line now runs this script after benches/post.py, so the
sign-off's own dc run prints model_agreement_lsb; the script costs about 16 CPU-s a corner. Run as a post
script under `signoff sim` (a stand-in deck that prints the tt run's sixteen records and instantiates each
block the model simulates, so that the run's cells netlist holds them), it gave the same 1 LSB.

**Interface facts found**: a deck bench's post script gets $SIGNOFF_NETLIST (the run's cells.spice) and
$SIGNOFF_VDD, $SIGNOFF_TEMP, $SIGNOFF_VREF, but $SIGNOFF_HEADER names a file that is not written for a
deck bench; the script therefore takes the corner's header from the lines of the run's run.sp before
`.include cells.spice`. signoff runs ngspice with an init of its own (SPICE_USERINIT_DIR: ngbehavior=hsa
among others); the same deck run without it gave another mismatch draw (comparator offset 2.45 against
2.10 mV at ss_cold draw 17), so figures are taken only from runs with signoff's init.

**Planted fault** (tests/faults/comp_cint_short.patch: the comparator's integration capacitors at
l = 0.15 um; `signoff sim signoff/recsar.toml comp model --corner ff_hot,tt --samples 0 -j 2` on a patched
copy of commit aa52606, before the level term): comp_noise_mv 0.525 at ff_hot (row: at most 0.45,
fails) and 0.399 at tt; the model's SNDR 59.26 (ff_hot, 59.70 unpatched at that commit) and 59.63 (tt,
59.96), its noise 0.5252 and 0.3979 mV, the comparator bench's to four digits. The SNDR
row does not catch this slip; an entry on the model's row would rerun 90 draws (about 26 CPU-minutes a
sign-off) and is not made.

## Design failures of the model

In Design failures, section Error model.

## What the model leaves out

- A level term of any other shape than beta m, one beta for every weight, and VREF's recovery between
  decisions (each step is read 18 ns after its edge).
- The latch's own noise, and the noise of the input units' own sampling; kT/C is 2kT/C_top.
- DAC settling at the decision instant: the steps are read 18 ns after each edge; a decision taken
  before the DAC settles is absorbed by the redundancy in the converter and is not modelled.
- The sampler's memory: the quintic is memoryless, fitted at 750 kHz (the record's bin nearest Nyquist
  with eight samples), not at the 996 kHz of the SNDR row.
