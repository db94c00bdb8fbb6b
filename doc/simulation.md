# Simulation settings and cost

What the converter benches (benches/dc.sp, offset.sp, wake.sp, pdmid.sp, ramp.sp, timeout.sp) ask of
ngspice, why, what it costs, and the numerical check that the settings were held to. Every figure here
was measured with ngspice 45 (KLU), one thread a run, on an 8-core machine that other runs shared (up
to seven at once), so the CPU times are upper bounds for a run alone.

## Settings

- `.options klu trtol=3` (benches/fixture.sp; ramp.sp carries its own copy, timeout.sp keeps trtol = 1, below). KLU is a
  third faster than the default solver on this circuit. trtol = 3 (the default is 7) tightens the
  truncation-error control against the default; without the pacer below, trtol = 3 moved codes (run B),
  with it trtol = 3 took the decisions of the tighter settings for 31-38% less CPU (Numerical check of
  trtol = 3). trtol = 1 was the setting until commit ee68cf0.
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


## Numerical check of trtol = 3

The four-conversion check deck (The check deck above) on the circuit of commit f894c60, written from
`signoff sim signoff/recsar.toml dc --corner C` of that tree, run as `ngspice -b run.sp` with five to
eight runs at once on this 8-core machine; the runs differ only in `.options` (and CLK's delay or the
pacer's period where named). Sampled input: the top plates' difference 0.3 ns before the first CLKC
edge of each conversion rises through 50% (the reading at the edge itself, used above, falls on the top
plates' slope as the switches open and moved with the edge's timing, not with the sample). Largest step:
the largest time step while the comparator integrates (CLKC rising to VALIDB falling, 50%), decisions
after the first 4 ns of each window. Margins m_hold m_set m_freeze m_rearm m_rst m_samp in ns
(benches/margins.py).

| corner | run | settings | CPU s | accepted / rejected points | raw words | tconv (ns) | sampled input (mV) | largest step (ps) | margins (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | Qrel | trtol 1, reltol 1e-4 | 1195 | 33,086 / 14,638 | 72 1945 1835 4024 | 152.91 158.61 157.24 156.20 | -1404.45 -0.01 -93.72 1404.46 | 52 | 1.572 0.222 1.951 7.746 2.315 2.918 |
| tt | Q | trtol 1 (previous) | 459 | 12,481 / 5,362 | 72 1945 1835 4024 | 153.16 158.93 157.57 156.53 | -1404.48 -0.01 -93.73 1404.49 | 114 | 1.584 0.223 1.965 7.755 2.335 2.942 |
| tt | T2 | trtol 2 | 378 | 8,723 / 3,402 | 72 1945 1835 4024 | 153.86 159.75 158.53 157.52 | -1404.47 -0.01 -93.72 1404.52 | 143 | 1.595 0.214 1.966 7.790 2.346 2.948 |
| tt | T3 | trtol 3 | 318 | 6,804 / 2,532 | 72 1945 1835 4024 | 154.15 160.11 158.82 157.75 | -1404.51 -0.01 -93.73 1404.51 | 165 | 1.606 0.236 1.996 7.771 2.364 2.970 |
| tt | T3P | trtol 3, pacer period 1.1 ns | 377 | 8,358 / 2,955 | 72 1945 1835 4024 | 154.26 160.09 158.95 157.66 | -1404.51 -0.01 -93.73 1404.51 | 116 | 1.600 0.231 1.979 7.781 2.362 2.960 |
| tt | G | trtol 1, pacer only while integrating | 485 | 11,476 / 5,174 | 72 1945 1835 4024 | 153.07 158.81 157.58 156.35 | -1404.47 -0.01 -93.73 1404.48 | 119 | 1.580 0.211 1.956 7.752 2.328 2.925 |
| ss_cold | Q | trtol 1 (previous) | 576 | 15,250 / 6,101 | 93 1945 1836 4003 | 229.81 237.82 232.29 232.90 | -1404.86 -0.01 -93.73 1404.89 | 107 | 2.819 0.433 3.466 9.743 4.137 5.444 |
| ss_cold | T3 | trtol 3 | 367 | 8,626 / 3,150 | 93 1945 1836 4003 | 231.93 239.91 234.31 235.27 | -1404.90 -0.00 -93.72 1404.90 | 168 | 2.869 0.411 3.507 9.800 4.252 5.549 |
| ss_cold | T3P | trtol 3, pacer period 1.1 ns | 470 | 11,082 / 3,933 | 93 1945 1836 4003 | 230.53 239.21 233.13 234.13 | -1404.84 -0.00 -93.73 1404.94 | 116 | 2.856 0.432 3.479 9.712 4.226 5.523 |
| ff_hot | Qrel | trtol 1, reltol 1e-4 | 1219 | 30,508 / 13,373 | 41 1945 1834 4056 | 134.93 138.67 137.66 136.81 | -1404.10 -0.02 -93.68 1404.11 | 51 | 1.111 0.131 1.476 7.698 1.727 2.255 |
| ff_hot | Q | trtol 1 (previous) | 471 | 11,617 / 4,702 | 41 1945 1834 4056 | 135.21 138.98 138.03 137.16 | -1404.11 -0.02 -93.68 1404.13 | 117 | 1.126 0.127 1.485 7.709 1.738 2.266 |
| ff_hot | Qclk | trtol 1, CLK 3 ps later | 520 | 11,592 / 4,619 | 41 1945 1834 4056 | 135.25 139.01 138.01 137.21 | -1404.11 -0.02 -93.68 1404.12 | 112 | 1.124 0.129 1.487 7.709 1.738 2.266 |
| ff_hot | T3 | trtol 3 | 290 | 6,344 / 2,342 | 40 1945 1834 4056 | 135.71 139.57 138.78 138.01 | -1404.19 -0.02 -93.68 1404.22 | 165 | 1.152 0.148 1.508 7.759 1.776 2.304 |
| ff_hot | T3clk | trtol 3, CLK 3 ps later | 315 | 6,402 / 2,338 | 41 1945 1834 4056 | 136.22 139.58 138.90 138.20 | -1404.18 -0.02 -93.69 1404.19 | 164 | 1.151 0.135 1.502 7.741 1.781 2.309 |
| ff_hot | T3P | trtol 3, pacer period 1.1 ns | 356 | 7,700 / 2,747 | 40 1945 1834 4056 | 135.86 139.87 138.86 138.16 | -1404.17 -0.02 -93.68 1404.21 | 116 | 1.153 0.133 1.503 7.731 1.756 2.281 |

Result:
- trtol = 3 took the raw words of trtol = 1 with reltol / 10 (the reference) in eleven of twelve
  conversions; the twelfth, at ff_hot, differs in its last decision, taken on a residue of 0.07 mV
  (0.18 mV with trtol = 1, averaged over the comparator's integration): the same deck with CLK 3 ps
  later takes it as the reference does, so that decision is a tie that any numerical detail turns, not
  an error of the setting.
- The sampled input is within 0.12 mV of the reference at every corner and input (0.11 mV at ff_hot,
  full scale; at ss_cold within 0.04 mV of trtol = 1); conversion times are up to 1.6 / 2.4 / 1.2 ns
  longer (tt and ff_hot against the reference, ss_cold against trtol = 1), against a bound of 320 ns
  (239.7 ns at ss_cold in the clean-clone CI run of e6d0b1f); the margins move by up to 0.12 ns (m_rst
  and m_samp at ss_cold, larger) and m_set by 0.02 ns either way, against bounds of 0.05-1 ns that each
  margin sits at least 0.08 ns above (m_set at ff_hot, 0.131 ns in the reference).
- The pacer's bound grows with trtol (about sqrt(72 trtol reltol) / w): 165 ps at trtol = 3 with the
  1.6 ns period, against 114 ps at trtol = 1 and the 0.13-0.36 ns that took a wrong decision without
  a pacer (run A). A 1.1 ns period (T3P) holds 116 ps and gave the same raw words as trtol = 3 and the
  same margins within 0.03 ns for 19-28% more CPU; the benches keep the 1.6 ns period.
- Left out: a reltol / 10 reference at ss_cold (trtol = 1 serves there), and the other decks' own
  inputs (offset, wake, timeout, ramp, pdmid, dout), which share the fixture's settings. One offset
  draw (seed 1 at tt, the deck of `signoff sim signoff/recsar.toml offset --corner tt --samples 2`)
  gave the same three raw words at trtol = 3 as at trtol = 1 (3293 794 3294), in 238 s of CPU against
  359 s.
- On the circuit of commit ee68cf0 (the DAC's input units back at their reset levels sooner) the same
  deck at trtol = 3 gave raw words 73 1945 1835 4024 / 93 1945 1836 4003 / 41 1945 1834 4056 (tt /
  ss_cold / ff_hot; the first word's last decision at tt moved, on a residue of 0.21 mV), in 315 / 381 /
  290 CPU-s, m_set 0.194 / 0.396 / 0.117 ns (bound 0.05) and ctl_both 0.0097 / 0.0089 / 0.0117 V
  (bound 0.15).
- The timeout deck stays at trtol = 1: its window_left_ns at ss_cold sits 0.44 ns above its bound of
  30 ns, and trtol = 3 read 28.13 ns there (clean-clone CI run of 5cd1961) against 30.44 ns at trtol = 1
  (`signoff sim signoff/recsar.toml timeout --corner ss_cold`, the same tree with benches/timeout.sp at
  trtol = 1): the longer conversions above, at the deck's twelve timed-out decisions.
- The pacer only while the comparator integrates (run G, trtol = 1) cut 8% of the points and took more
  Newton iterations (77,913 against 70,822): no saving. vntol 1e-5 with abstol 1e-10 saved 3%.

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

## The sign-off at trtol = 3 (clean-clone CI run of 5cd1961)

The benches at trtol = 3 (Numerical check of trtol = 3), on the same kind of 8-core machine with
nothing else running: CI took 87 of its 120 minutes, the sign-off 4940 s and 532.3 CPU-minutes. The
cost record that run printed (.ci/cost.py), in CPU-minutes: offset 173.5 (30 draws, the longest
7.8), dc 123.1 (ss_cold 47.6), dout 68.5 (3 runs, the longest 26.5), wake 66.3 (25.4), model 47.6
(90 runs), timeout 7.0, pdmid 6.7, ramp 6.6, the block benches and faults about 22. Order, from the
runs' folders: dc's three corners and the offset draws from the start (five draws at a time, all
thirty started by about 28 minutes), wake and the model's runs from about 33 minutes, the dout deck
from about 53 minutes; dc at ss_cold ended at about 48 minutes, and from about 60 minutes only the
dout deck's three runs were going, until the end at 82 minutes (read from the running processes
every ten minutes, so each time is within a few minutes). So the sign-off is 2 minutes over the
plan's 80 and the dout deck alone sets its last 20 minutes; started with dc it would end near the
total CPU over eight cores, about 67 minutes (an estimate; no run of that order was made, since signoff
sets the order).

Part of the change from the run of d8bcf8b is the machine: one offset draw at trtol = 1 took 430-454
CPU-s with eight runs at once on the day of this run (the deck of `signoff sim signoff/recsar.toml
offset --corner tt --samples 2`, six copies beside two other runs), against 690-775 s in d8bcf8b's
run; trtol = 3 took it to about 347 s (the mean of the thirty draws here). The one row the run
missed, timeout_left_ns at ss_cold (28.13 ns, bound 30), is the timeout deck's: it stays at trtol = 1
(Design failures, Benches).

The clean-clone CI run of 857d9d4 (the timeout deck back at trtol = 1; the same machine, nothing else
running): CI took 79 of its 120 minutes, the sign-off 4481 s and 493.8 CPU-minutes, within the
plan's 80 minutes on 8 cores, and ended SIGNOFF PASS. Cost record, in CPU-minutes: offset 162.0 (the
longest draw 7.6), dc 115.3 (45.1), dout 61.7 (23.2), wake 61.3 (23.5), model 44.6, timeout 10.1,
ramp 6.7, pdmid 6.5, the block benches and faults about 20. The dout deck started about 49 minutes
in and its three runs alone were going for about the last 20 minutes, as before.
