# Simulation settings and cost

What the converter benches (benches/dc.sp, offset.sp, wake.sp, pdmid.sp, ramp.sp, timeout.sp) ask of
ngspice, why, what it costs, and the numerical check that the settings were held to. Every figure here
was measured with ngspice 45 (KLU), one thread a run, on an 8-core machine that other runs shared (up
to seven at once), so the CPU times are upper bounds for a run alone.

## Settings

- `.options klu trtol=1` (benches/fixture.sp; timeout.sp and ramp.sp carry their own copy). KLU is a
  third faster than the default solver on this circuit. trtol = 1 (the default is 7) tightens the
  truncation-error control seven times: looser settings moved the result (table below).
- `tran 1n T 0 5n`: the largest step is 5 ns, which only the quiet phases reach (sampling, the idle
  time after EOC, power-down).
- A step pacer, in the fixture (and in timeout.sp and ramp.sp): two 1 pF capacitors on ideal
  behavioural sources, v(pgate) sin(2 pi t / 1.6 ns) and v(pgate) cos(2 pi t / 1.6 ns), where pgate
  is 1 from CLK falling (90 %) until EOC rises while the loop is enabled (the enable of the PD
  synchroniser, xdut.xctl.en) and 0 otherwise. The truncation error of those capacitors bounds the
  step near 0.1 ns while the loop decides, and nowhere else; the sources read CLK, EOC and the enable
  and load none of them. With trapezoidal integration the bound is about sqrt(72 trtol reltol) / w
  (w = 2 pi / 1.6 ns), so a tighter reltol tightens it too.

Why the decisions need about 0.1 ns: the comparator integrates for one to two nanoseconds before its
latch regenerates, and the difference it integrates is that of a few millivolts on the top plates.
The truncation-error control watches each device's charge, not that difference, and lets the step
grow to 0.13-0.36 ns in that interval; with a uniform 5 ns cap and no pacer, decision 10 of the fourth
check conversion at tt (top plates 1.8 to 2.0 mV apart, the negative side higher, from 0.5 ns to 2 ns after CLKC rose) was taken as a 1
(run A below). A uniform 0.1 ns cap, the previous setting, holds the step there but also through
sampling, the idle time and power-down, where it is not needed.

## The check deck

All figures below come from a four-conversion cut of the dc deck: the run.sp that
`signoff sim signoff/recsar.toml dc --corner C --out DIR` writes (the corner's models, temperature and
cells from signoff), with four edits: the inputs of conversions 1 to 4 are k = 0, 7.5 (vd = 0), 7 and
15 (`Vk kidx 0 pwl(0 0 680n 0 681n 7.5 1180n 7.5 1181n 7 1680n 7 1681n 15)`), the transient is
`tran 1n 2520n 0 TMAX` followed by `rusage all`, the measure loop runs to j = 4 and the current
average ends at 2020 ns. It runs as `ngspice -b run.sp` in that folder with signoff's .spiceinit, and
benches/margins.py reads its dc_wave.txt over the windows (171 + 500 j, 516 + 500 j) ns, j = 1..4.
The circuit is that of commit 03fa479; the fixture is that of commit f97cabd for the runs with the
pacer, and that of 03fa479 (with TMAX and options edited) for the others.

## Where the time goes

Settings tried, at tt (CPU seconds of the whole run; raw words and codes of conversions 1 to 4):

| run | settings | CPU s | accepted / rejected points | Newton iterations | raw words | codes |
|---|---|---|---|---|---|---|
| base | 0.1 ns cap (previous) | 684 | 30,243 / 3,675 | 107,427 | 107 2150 1836 3988 | 37 511 480 986 |
| t1 | 1 ns cap | 407 | 11,059 / 4,086 | 73,284 | 105 1943 1837 3988 | 36 511 480 986 |
| A | 5 ns cap | 387 | 9,577 / 4,125 | 71,165 | 107 1945 1837 3990 | 37 512 480 987 |
| A, reltol / 10 | 5 ns cap, reltol = 1e-4 | 837 | 25,116 / 11,508 | 136,940 | 107 2150 1836 3988 | 37 511 480 986 |
| A, CLK + 3 ps | 5 ns cap, clkdel = 3p | 394 | 9,578 / 4,131 | 70,945 | 107 1945 1838 3988 | 37 512 481 986 |
| B | 5 ns cap, trtol = 3 | 264 | 5,073 / 2,246 | 49,140 | 112 1941 1833 3995 | 38 510 478 989 |
| C | 5 ns cap, bypass = 1 | 359 | 9,556 / 4,114 | 70,473 | 112 1942 1836 3988 | 38 511 480 986 |
| P | 5 ns cap, pacer of 2 ns period | 502 | 15,168 / 6,205 | 78,422 | 107 2150 1836 3988 | 37 511 480 986 |

- Start-up is small: loading 0.4-0.8 s, subcircuit and parameter expansion 2.3-3.1 s, parsing
  0.9-1.0 s, about 5 s a run with the operating point.
- 70-75 % of the CPU is device evaluation (the transient's load time), at 3.2 (base) to 5.2 (A)
  Newton iterations an attempted point.
- Points a period (conversions 1 to 4, mean): base 1,536 in sampling (21-171 ns of the period),
  2,804 in the decisions (171-330 ns) and 1,910 in the idle time (330-521 ns); A 103, 2,187 and 45.
  With A, 94 % of the points are in the decisions, where the truncation-error control, not the cap,
  sets the step (tens of ps at every logic edge).
- B (trtol = 3) moved the sampled differential by up to 2.7 mV (top plates at the first CLKC edge,
  against base) and every code by 1 to 3 LSB. C (bypass) saved 7 % and changed the first
  raw word. A took a wrong decision (above). P gave base's raw words and codes, every handshake margin
  within 7 ps of base's, for 27 % less CPU; its largest step in the decisions was 0.135 ns, so the
  benches use a 1.6 ns period (the bound scales with the period).

## Numerical check

The settings of commit f97cabd (trtol = 1, 5 ns largest step, pacer of 1.6 ns period), run once at
each corner on the check deck (run Q), again with `.options klu trtol=1 reltol=1e-4` (reltol / 10,
run Qrel) and again with `.param ... clkdel=3p` (CLK 3 ps later, run Qclk). Margins (ns) from
benches/margins.py; "first residue" is the top-plate difference (mV) at the first CLKC edge of each
conversion, that is the sampled input; "largest step" is the largest step (ps) inside the decision
windows (4 ns after CLK falls to EOC).

| corner | run | CPU s | accepted / rejected points | iterations | raw words | codes | tconv (ns) | first residue (mV) | largest step (ps) | m_hold m_set m_freeze m_rearm m_rst m_samp clkc_high (ns), ctl_both (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | Q | 551 | 12,569 / 5,164 | 71,214 | 107 2150 1836 3988 | 37 511 480 986 | 144.40 146.01 146.01 145.76 | -1402.730 0.015 -93.309 1402.783 | 114 | 1.6111 0.2598 1.5668 7.8783 1.9741 2.6043 2.7169 0.0102 |
| tt | Qrel | 1247 | 32,808 / 14,617 | 164,185 | 107 2150 1836 3988 | 37 511 480 986 | 144.16 145.88 145.84 145.52 | -1403.858 0.015 -93.578 1403.920 | 53 | 1.6043 0.2594 1.5649 7.8693 1.9634 2.5903 2.7158 0.0100 |
| tt | Qclk | 392 | 12,612 / 5,164 | 71,535 | 107 2150 1836 3988 | 37 511 480 986 | 144.41 146.01 146.02 145.68 | -1402.747 0.014 -93.309 1402.781 | 115 | 1.6117 0.2567 1.5708 7.8757 1.9729 2.6027 2.7204 0.0101 |
| ss_cold | Q | 579 | 14,892 / 6,136 | 82,881 | 138 1941 1831 3957 | 42 510 478 981 | 207.89 216.73 214.59 215.59 | -1404.569 0.015 -93.649 1404.611 | 116 | 2.9116 0.4873 2.7068 9.8761 3.4532 4.7571 4.7541 0.0090 |
| ss_cold | Qrel | 1517 | 39,097 / 17,876 | 195,620 | 138 1941 1831 3957 | 42 510 478 981 | 207.61 216.60 214.31 215.34 | -1404.845 0.015 -93.712 1404.897 | 54 | 2.9169 0.4950 2.7017 9.8724 3.4401 4.7377 4.7355 0.0090 |
| ss_cold | Qclk | 481 | 14,930 / 6,175 | 83,050 | 138 1941 1831 3957 | 42 510 478 981 | 207.85 216.82 214.53 215.64 | -1404.568 0.014 -93.576 1404.741 | 118 | 2.9166 0.4861 2.7102 9.8802 3.4529 4.7564 4.7538 0.0090 |
| ff_hot | Q | 446 | 11,936 / 4,939 | 67,265 | 87 2150 1835 4009 | 30 511 479 994 | 128.52 129.51 130.35 130.01 | -1398.794 0.027 -92.875 1398.846 | 113 | 1.1325 0.1719 1.2025 7.8099 1.4735 1.9982 2.0938 0.0117 |
| ff_hot | Qrel | 1144 | 30,681 / 13,393 | 150,574 | 87 2150 1835 4009 | 30 511 479 994 | 128.28 129.38 130.06 129.75 | -1399.235 0.027 -92.936 1399.319 | 51 | 1.1238 0.1684 1.1881 7.8029 1.4607 1.9840 2.0760 0.0121 |
| ff_hot | Qclk | 346 | 11,947 / 4,998 | 67,143 | 87 2150 1835 4009 | 30 511 479 994 | 128.50 129.55 130.34 130.01 | -1398.695 0.027 -92.809 1398.744 | 115 | 1.1345 0.1720 1.2026 7.8098 1.4735 1.9973 2.0934 0.0117 |

Changes against Q (ps), reltol / 10:

| corner | m_hold | m_set | m_freeze | m_rearm | m_rst | m_samp | clkc_high |
|---|---|---|---|---|---|---|---|
| tt | -6.8 | -0.4 | -1.9 | -9.0 | -10.7 | -14.0 | -1.1 |
| ss_cold | +5.2 | +7.7 | -5.1 | -3.7 | -13.0 | -19.4 | -18.6 |
| ff_hot | -8.7 | -3.5 | -14.4 | -7.0 | -12.8 | -14.1 | -17.8 |

Result:
- reltol / 10: the same raw words at every corner; every margin within 20 ps (the smallest margin,
  m_set, within 8 ps), conversion times within 0.3 ns, the sampled input within 1.2 mV at full scale
  (0.08 %, the size of reltol itself) and 0.3 mV elsewhere. The previous setting (0.1 ns cap, run
  base) stands as far from the same reference at tt: the same raw words, m_samp 11.9 ps and m_rst
  11.3 ps away. So the margins carry an uncertainty of about 20 ps from the tolerances themselves,
  well under the rows' bounds (0.05 ns, 0.1 ns, 1 ns) but more than "a few ps"; no row sits within
  20 ps of its bound (smallest: m_set 0.17 ns at ff_hot, bound 0.05 ns).
- CLK 3 ps later: the same raw words at every corner; every margin within 5 ps, conversion times within
  0.1 ns, the sampled input within 0.13 mV.
- The CPU time of one run depends on the machine's load: Qclk did the same work as Q (71,535 against
  71,214 iterations at tt) in 392 s against 551 s. The figures below take Q's, the larger.


## Cost per conversion

CPU of the check deck's run Q divided by its four conversions (the start, about 5 s, and the released
idle period before conversion 1 included): tt 138 s (2.30 CPU-minutes), ss_cold 145 s (2.41), ff_hot
112 s (1.86); Qclk's, with the same iterations, were 98, 120 and 87 s. The previous settings (run base) took 171 s (2.85) at tt. The budget of the review
(0.75 CPU-minute a conversion at every corner) is not met: 94 % of the time steps fall in the
decisions, where the truncation-error control at trtol = 1 sets them at every logic edge, and the
levers that cut them (trtol = 3, bypass, a larger step in the comparator's integration) failed the
comparison above. The rest is the number of transistors that switch in a decision.

The timeout bench through signoff (`signoff sim signoff/recsar.toml timeout --corner tt`, commit
f97cabd) took 192 s of wall time at one thread (222 s at 03fa479), with tconv_to_ns 240.76 and
window_left_ns 109.24 (240.69 and 109.31 at 03fa479).

## Attempts at the cost target

The target (one conversion at most 0.75 CPU-minute at every corner; the sign-off at most 180
core-minutes and 30 minutes on 8 cores, 210 and 35 with the model and the flow) is not met after
three recorded attempts, each kept because it passed the comparison above:

1. A leaner loop (Design review, lean loop L1-L6; Design failures, Lean loop): 93 cells, about 700
   transistors in place of 47 flops; the 2 to 4 CPU-minutes a conversion of the first converter (recsar plan: design review, Review of the first cut, C5) became 2.85 at tt
   with the same settings (run base above).
2. Integration settings: a largest step of 5 ns with the step pacer in place of a uniform 0.1 ns
   (runs t1, A and P above): 2.30 CPU-minutes at tt (run Q), 19-24 % less at every corner.
3. Looser error control: trtol = 3 (run B, 31 % less CPU) and bypass = 1 (run C, 7 % less) each
   changed codes or raw words against the reference, so neither was taken.

The clean-clone CI run of 55b795e, with the model, the encoder's dout deck and the flow, took 460.3
CPU-minutes and 4598 s on 8 cores. CPU by bench there (each run's start of deck to end of log, summed):
offset 164 minutes (30 draws), dc 121 (ss_cold alone 45), wake 60, dout 55 (ss_cold 30, ff_hot 25),
model 24 (90 runs of 16 s), timeout 7, pdmid 6, ramp 6, flow 3.4, the block benches about 10. The dout
deck started only after the longer benches had taken the cores, and its ss_cold run set the end.

What stands in the way, from the figures above: the rows need about 204 transistor conversions a
sign-off (dc 3 x 22, offset 30 x 3, wake 3 x 11, the timeout, pdmid and ramp decks about 15, the
encoder's DOUT deck 2 x 4), and 94 % of a conversion's time steps fall in the decisions, where the
error control at trtol = 1 sets steps of tens of ps at every logic edge of about 2,000 transistors.
At the measured 1.9-2.4 CPU-minutes a conversion that is about 390-490 CPU-minutes; the target's
180 would need about 0.9 CPU-minute a conversion on average, below what the settings that passed the
numerical check give, and the logic is already the lean loop. The remaining levers lower fidelity
(fewer conversions than the rows name, the logic off transistors, looser tolerances), which the
specification rules out. The target stays on signoff/pending with the measured figures.

## Sign-off estimate

From the per-conversion CPU above, each run counted as its converting periods (power-down and idle
periods, which the pacer leaves alone, counted as free; the timeout run as two conversions): this
machine, one thread a run.

| bench | runs | conversions a run | CPU a run (min) | CPU (min) |
|---|---|---|---|---|
| dc | tt, ss_cold, ff_hot | 22 | 50.5 (tt), 53.1 (ss_cold), 40.9 (ff_hot) | 144 |
| offset | tt x 30 | 3 | 6.9 (tt) | 207 |
| wake | tt, ss_cold, ff_hot | 11 | 25.3 (tt), 26.5 (ss_cold), 20.4 (ff_hot) | 72 |
| timeout | tt, ss_cold, ff_hot | 2 | 4.6 (tt), 4.8 (ss_cold), 3.7 (ff_hot) | 13 |
| pdmid | ss_cold | 4 | 9.7 (ss_cold) | 10 |
| ramp | ss_cold | 5 | 12.1 (ss_cold) | 12 |
| total | | | | 458 |

The previous settings give 171 s a conversion at tt here, 1.24 times the new; CI's last run took about
378 CPU-minutes, so the same sign-off on CI's machine would take about 378 / 1.24 = 305 CPU-minutes,
if every bench scales as the check deck does. Either way the target of 180 core-minutes and 30
minutes of wall time is not met: the offset draws alone take about 207 CPU-minutes here, and dc at
ss_cold, the longest single run, about 53 minutes.

Each [[bench]]'s `minutes` in signoff/recsar.toml is about three times its estimated run at its
slowest corner here: dc 160, offset 25, wake 80, timeout 20, pdmid 30, ramp 40.


## The sign-off past CI's 120 minutes (clean-clone CI run of e6d0b1f)

That run's `signoff run` took 8191 s on 8 cores and 909.7 CPU-minutes, and CI did not finish: the
offset draws took 600-668 s each (328 s in the run of 55b795e), dc 4005-4993 s a corner, wake and the
dout deck 2023-2681 s a corner, and the dout deck, then listed after the offset draws, started about
90 minutes in. What was run and read to find the cause, on an 8-core machine with up to four runs at
once (one offset draw, `signoff sim CONFIG offset --corner tt --samples 0 -j 1`, wall time by
/usr/bin/time):

| run | circuit | wall s |
|---|---|---|
| base | this tree before the changes below (comparator and switches drawn, extracted) | 564 |
| no comparator layout | the same configuration without recsar_comp's layout key (its schematic) | 556 |
| no switch layout | without recsar_bootsw's layout key | 572 |
| neither | without both | 548 |
| e07c5f3 | the commit whose CI run passed in 99 minutes, two runs at once | 483 |
| this tree, XVCS as three fingers | the same time, beside it (the divider's resistors still 300 um) | 521 |

So the drawn comparator and switches cost next to nothing, and the circuit of e6d0b1f is about 8%
slower a conversion than that of e07c5f3; the rest of the doubling is the machine (load: the same deck
took about 500 s with two runs at once, 550-570 s with four, 600-668 s with eight in that CI run).
One offset draw spends 95% of its 13,532 steps (9,444 accepted) in its three conversions, about 3,000
each (step density from the time vector of a full draw). Two shortened runs (the draw's run.sp cut
to 700 ns, three at once) priced the extractions: the DAC core's schematic in place of its extraction
took 58.5 s of analysis against 68.8 s, and the kit cells' SPICE in place of their extraction 64.9 s
(more iterations, fewer milliseconds each); neither was taken, since both lower the fidelity that the
rows are judged at.

Changes: the long runs are listed first in signoff/recsar.toml (dc, dout, wake, then the offset
draws), so that none would start late and set the end alone; signoff did not follow that order (in
the clean-clone CI run of d8bcf8b it started dc and the offset draws first, the order of the rows that
name them, and the locked rows come first). Every deck prints ngspice's analysis
time at its end (`rusage time`), and the command benches their own and their children's CPU
(logic_cpu_s, flow_cpu_s, model_cpu_s), from which .ci/cost.py prints each bench's runs and CPU
minutes after the sign-off (the cost record). The cost target stays unmet (Attempts at the cost
target above) and stands on signoff/pending with the figures of the last clean-clone CI run.

The clean-clone CI run of d8bcf8b (on 8 cores, nothing else running): the sign-off's simulations
started at 17:16 with dc's three corners and five offset draws; the draws took 11.5-12.9 minutes of
CPU each (349.8 CPU-minutes for the 30), dc 254.3 (ss_cold 97.1, ending at 18:53); wake started at
18:25 and the dout deck at 19:00, 104 minutes in, after the draws, the model and the block benches,
in the order of the rows that name them. The whole CI passed its 120 minutes at 19:06 with the dout
deck still running; at 19:45 two dout runs were still going, with more than 940.9 CPU-minutes
spent (.ci/cost.py's record of that run's folder, fixed to read the command benches'
logs too; the record that run printed itself leaves the command benches out).
