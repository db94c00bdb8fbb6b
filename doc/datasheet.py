#!/usr/bin/env python3
"""recsar datasheet writer: doc/datasheet.md and its plots from one `signoff run`.

    python3 doc/datasheet.py [--run build/signoff/recsar] [--dac build/signoff/recsar_dac] [--name TEXT]

Reads what signoff left in the run folder (spec/table.md, spec/values.csv, report.json and the run
folders of the dc, wake and model benches) and the configurations in signoff/, and writes
doc/datasheet.md with doc/ds_*.png, and the results table of README.md (between its markers). --name names the run in every figure and table (default: the
signoff run of the checked-out commit). Needs matplotlib (Debian python3-matplotlib). It stops with
an error when a file, a row's value or a plot's data is missing: a datasheet is never written from
part of a run.
"""
import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the benches whose deck runs the whole converter (the DAC core from its extracted layout)
CONVERTER = {"dc", "offset", "wake", "timeout", "pdmid", "ramp", "dout", "bootsw_hd3"}


def die(msg):
    sys.exit(f"datasheet: {msg}")


def read(path):
    if not path.exists():
        die(f"{path} is missing: run `make test` (or `signoff run signoff/recsar.toml`) first")
    return path.read_text()


def configs(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    seen = seen if seen is not None else []
    data = tomllib.loads(read(ROOT / path))
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        configs(p, seen)
    for row in data.get("spec", []):
        seen.append(row)
    return seen


def source(figure):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL bench"
    if bench == "flow":
        return "OpenROAD flow"
    # the drawn blocks' own configurations (signoff/dac.toml, comp.toml, bootsw.toml)
    if bench in ("recsar_dac", "weights", "caps", "recsar_comp", "recsar_bootsw") or figure == "offset.offset_mv":
        return "extracted layout"
    if bench in CONVERTER or bench in ("comp", "comp_mm", "bootsw"):
        return "transistors, drawn blocks extracted"
    return "transistors, schematic"


def table_rows(run):
    """{about text: [(limit, worst, unit, where, status), ...]} from spec/table.md, in the table's order
    (two rows may share a text: the model's SNDR and SFDR)."""
    rows = {}
    for line in read(run / "spec/table.md").splitlines()[2:]:
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            die(f"unparsed line in {run}/spec/table.md: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        rows.setdefault(about, []).append((limit, worst, unit, where, status))
    return rows


def row_of(rows, spec):
    """The table's next row for this [[spec]] (rows of one text are taken in order)."""
    if not rows.get(spec["about"]):
        die(f"row {spec['name']} is not in the run's table")
    return rows[spec["about"]].pop(0)


def values(run):
    out = {}
    with open(run / "spec/values.csv") as f:
        for r in csv.DictReader(f):
            out.setdefault(r["row"], []).append(r)
    return out


def fmt(x):
    try:
        v = float(x)
    except ValueError:
        return x
    return f"{v:.0f}" if abs(v) >= 1000 else f"{v:.4g}"


def dc_codes(log):
    text = read(log)
    rec = {}
    for name, j, v in re.findall(r"(?m)^(rawword|vdlsb)_(\d+) = (\S+)", text):
        rec.setdefault(int(j), {})[name] = float(v)
    if any({"rawword", "vdlsb"} - set(rec.get(j, {})) for j in range(1, 17)):
        die(f"{log} lacks a record of the sixteen DC inputs")
    c = codes.weights()
    xs = [rec[j]["vdlsb"] for j in range(1, 17)]
    ys = [codes.code(int(rec[j]["rawword"]), c) for j in range(1, 17)]
    a, b = codes.fit(xs, ys)
    return xs, [y - (a + b * x) for x, y in zip(xs, ys)]


def columns(path, names):
    """A wrdata file (time, value pairs) or a table with a header line: {name: list}."""
    lines = read(path).splitlines()
    if lines and lines[0].split()[0] == "time":
        head = lines[0].split()
        idx = [head.index(n) for n in names]
        rows = [line.split() for line in lines[1:]]
        return {n: [float(r[i]) for r in rows] for n, i in zip(names, idx)}
    rows = [line.split() for line in lines]
    out = {"time": [float(r[0]) for r in rows]}
    for k, n in enumerate(names[1:]):
        out[n] = [float(r[2 * k + 1]) for r in rows]
    return out


def window(d, t0, t1):
    keep = [i for i, t in enumerate(d["time"]) if t0 <= t <= t1]
    if not keep:
        die("a plot window holds no data")
    return {k: [v[i] for i in keep] for k, v in d.items()}


def per_corner(rs):
    """A row's values: each corner in order, or the range over the draws."""
    draws = {}
    for r in rs:
        if " sample " in r["where"]:
            draws.setdefault(r["where"].split()[0], []).append(float(r["value"]))
    if draws:
        return " / ".join(f"{fmt(min(xs))} ... {fmt(max(xs))} ({len(xs)} draws, {c})" for c, xs in draws.items())
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    rs = sorted(rs, key=lambda r: order.get(r["where"], 3))
    one = len(rs) == 1
    return " / ".join(f"{fmt(r['value'])}" + (f" ({r['where']})" if one or r["where"] not in order else "")
                      for r in rs)


def readme_results(specs, table, vals, name, verdict):
    out = [f"<!-- results: GENERATED by `make datasheet` (doc/datasheet.py) from the {name}; do not edit -->",
           f"Every figure in this table comes from the {name}: `signoff run signoff/recsar.toml` ended",
           f"**{verdict}**; signoff/pending lists what is not met. Figures are tt / ss_cold / ff_hot where",
           "three are given; a row judged at one corner or over mismatch draws names it. The datasheet has",
           "the same rows with each row's meaning and source.", "",
           "| row | limit | figure | bench |", "|---|---|---|---|"]
    rows = {k: list(v) for k, v in table.items()}
    for s in specs:
        limit, _, unit, _, status = row_of(rows, s)
        rs = vals.get(s["name"], [])
        fig = per_corner(rs) if rs else "not measured"
        miss = "" if ("met" in status and "missed" not in status) or not rs else " (missed)"
        out.append(f"| {s['name']} | {limit} {unit} | {fig}{miss} | {s['figure'].split('.')[0]} |")
    out.append("<!-- results: end -->")
    return "\n".join(out)


def printed_in(run, bench, corner, fig):
    """A figure that a bench printed at a corner (run.log of that run)."""
    m = re.search(rf"(?m)^{fig} = (\S+)", read(run / f"spec/{bench}/{corner}/run.log"))
    if not m:
        die(f"{bench} at {corner} printed no {fig}")
    return float(m[1])


def sleep_figures(run, corner):
    """The whole macro's sleep current (uA), a wake's charge and a conversion's charge (pC) at a corner:
    the wake deck's ipd_ua and q_wake_vdda_pc + q_wake_vref_pc, and the dout deck's macro_iactive_ua
    over one 500 ns period."""
    i_sleep = printed_in(run, "wake", corner, "ipd_ua")
    q_wake = printed_in(run, "wake", corner, "q_wake_vdda_pc") + printed_in(run, "wake", corner, "q_wake_vref_pc")
    q_conv = printed_in(run, "dout", corner, "macro_iactive_ua") * 0.5     # uA x 500 ns = pC
    return i_sleep, q_wake, q_conv


def plots(run, name, corners_run):
    made = []
    # code error against input at each corner (dc)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for corner in corners_run:
        xs, err = dc_codes(run / f"spec/dc/{corner}/run.log")
        ax.plot([x * 2 * 1.5 / 1024 for x in xs], err, "o-", ms=3, label=corner)
    ax.axhline(2, color="r", lw=0.8); ax.axhline(-2, color="r", lw=0.8)
    ax.set_xlabel("differential input vd (V)"); ax.set_ylabel("code - line (LSB)")
    ax.set_title(f"Code error at the sixteen DC inputs ({name})", fontsize=8)
    ax.legend(fontsize=7); ax.grid(alpha=0.3); fig.tight_layout()
    fig.savefig(ROOT / "doc/ds_code_error.png", dpi=90); plt.close(fig); made.append("ds_code_error.png")

    # one conversion at tt: top plates, comparator clock, settle (RDY) (dc, conversion 14: k = 13)
    d = columns(run / "spec/dc/tt/dc_wave.txt", ["time", "v(clk)", "v(xdut.topp)", "v(xdut.topn)",
                                                "v(xdut.clkc)", "v(xdut.rdy)"])
    t0 = 21e-9 + 14 * 500e-9
    w = window(d, t0 + 140e-9, t0 + 360e-9)
    t = [(x - t0) * 1e9 for x in w["time"]]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    a1.plot(t, [(p - n) * 1e3 for p, n in zip(w["v(xdut.topp)"], w["v(xdut.topn)"])], lw=0.8)
    a1.set_ylabel("TOPP - TOPN (mV)"); a1.set_ylim(-300, 300); a1.grid(alpha=0.3)
    a2.plot(t, w["v(clk)"], lw=0.8, label="CLK"); a2.plot(t, w["v(xdut.clkc)"], lw=0.8, label="CLKC")
    a2.plot(t, w["v(xdut.rdy)"], lw=0.8, label="RDY")
    a2.set_xlabel("time after CLK rising (ns)"); a2.set_ylabel("V"); a2.legend(fontsize=7, ncol=3)
    a2.grid(alpha=0.3)
    a1.set_title(f"A conversion at tt, vd = 5.5 VREF/8 ({name})", fontsize=8)
    fig.tight_layout(); fig.savefig(ROOT / "doc/ds_conversion.png", dpi=90); plt.close(fig)
    made.append("ds_conversion.png")

    # wake-up at tt: PD, VDDSW, supply current, EOC around the release at 4026 ns
    d = columns(run / "spec/wake/tt/wake_wave.txt", ["time", "clk", "pd", "vddsw", "eoc", "isup"])
    w = window(d, 3.8e-6, 5.6e-6)
    t = [x * 1e6 for x in w["time"]]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    a1.plot(t, w["pd"], lw=0.8, label="PD"); a1.plot(t, w["vddsw"], lw=0.8, label="VDDSW")
    a1.plot(t, w["eoc"], lw=0.8, label="EOC"); a1.set_ylabel("V"); a1.legend(fontsize=7, ncol=3)
    a1.grid(alpha=0.3)
    a2.plot(t, [-i * 1e6 for i in w["isup"]], lw=0.6)
    a2.set_ylabel("VDDA + VREF (uA)"); a2.set_xlabel("time (us)"); a2.grid(alpha=0.3)
    a1.set_title(f"Wake-up at tt: release 4.026 us, judged sampling edge 4.521 us ({name})", fontsize=8)
    fig.tight_layout(); fig.savefig(ROOT / "doc/ds_wake.png", dpi=90); plt.close(fig)
    made.append("ds_wake.png")

    # average current against the sample rate, one wake a sample (wake and dout decks, every corner)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    fs = [10 ** (2 + 0.05 * k) for k in range(81)]        # 100 S/s ... 1 MS/s
    for corner in corners_run:
        i_sleep, q_wake, q_conv = sleep_figures(run, corner)
        ax.loglog(fs, [i_sleep + f * (q_wake + q_conv) * 1e-6 for f in fs], lw=0.9, label=corner)
    ax.set_xlabel("sample rate f (S/s), one wake a sample"); ax.set_ylabel("average current (uA)")
    ax.set_title(f"I_sleep + f (Q_wake + Q_conv), the whole macro ({name})", fontsize=8)
    ax.legend(fontsize=7); ax.grid(alpha=0.3, which="both"); fig.tight_layout()
    fig.savefig(ROOT / "doc/ds_average.png", dpi=90); plt.close(fig); made.append("ds_average.png")

    # the model's output spectrum at its worst corner and draw
    sndr = [r for r in values(run).get("sndr_db", []) if r["value"] not in ("", "nan")]
    if not sndr:
        die("no SNDR value in the run: the model's spectrum cannot be drawn")
    worst = min(sndr, key=lambda r: float(r["value"]))
    where = worst["where"].replace(" sample ", "_sample_")
    spec = run / f"spec/model/{where}/spectrum.csv"
    rows = list(csv.reader(read(spec).splitlines()))[1:]
    f = [float(r[0]) for r in rows]; p = [float(r[1]) for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot([x / 1e3 for x in f], p, lw=0.6)
    ax.set_xlabel("frequency (kHz)"); ax.set_ylabel("dBFS"); ax.set_ylim(-140, 5); ax.grid(alpha=0.3)
    ax.set_title(f"Model output spectrum, 4096 points, {worst['where']}: SNDR {float(worst['value']):.2f} dB "
                 f"({name})", fontsize=8)
    fig.tight_layout(); fig.savefig(ROOT / "doc/ds_spectrum.png", dpi=90); plt.close(fig)
    made.append("ds_spectrum.png")
    return made, worst


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="build/signoff/recsar")
    ap.add_argument("--dac", default="build/signoff/recsar_dac")
    ap.add_argument("--comp", default="build/signoff/recsar_comp")
    ap.add_argument("--bootsw", default="build/signoff/recsar_bootsw")
    ap.add_argument("--name", default="")
    args = ap.parse_args()
    run, dac = ROOT / args.run, ROOT / args.dac
    blocks = [(dac, "signoff/dac.toml"), (ROOT / args.comp, "signoff/comp.toml"),
              (ROOT / args.bootsw, "signoff/bootsw.toml")]
    report = json.loads(read(run / "report.json"))
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    name = args.name or f"signoff run of commit {commit}"
    last = read(run / "report.json") and report.get("verdict", "")

    specs = configs("signoff/recsar.toml")
    rows = table_rows(run)
    vals = values(run)
    for folder, config in blocks:
        specs += configs(config)
        rows.update(table_rows(folder))
        vals.update(values(folder))
    table = ["| row | limit | figure | unit | where | source | status |", "|---|---|---|---|---|---|---|"]
    left = {k: list(v) for k, v in rows.items()}
    for s in specs:
        limit, worst, unit, where, status = row_of(left, s)
        src = source(s["figure"])
        table.append(f"| {s['about']} | {limit} | {fmt(worst) or 'not measured'} | {unit} | {where} | {src} "
                     f"| {status} |")
    made, worst = plots(run, name, ["tt", "ss_cold", "ff_hot"])

    def v(row, where=None):
        rs = [r for r in vals.get(row, []) if where is None or r["where"] == where]
        if not rs:
            die(f"no value of {row} at {where}")
        return fmt(rs[0]["value"])

    def printed(bench, corner, fig):
        return fmt(printed_in(run, bench, corner, fig))

    corners = ["tt", "ss_cold", "ff_hot"]
    sleep = ["| corner | sleep (uA): all / VDDA / VREF / encoder | wake charge (pC): VDDA / VREF "
             "| conversion charge (pC) | average at 1 kS/s (uA) | at 10 kS/s (uA) | at 100 kS/s (uA) |",
             "|---|---|---|---|---|---|---|"]
    for c in corners:
        i_sleep, q_wake, q_conv = sleep_figures(run, c)
        avg = [fmt(i_sleep + f * (q_wake + q_conv) * 1e-6) for f in (1e3, 1e4, 1e5)]
        sleep.append(f"| {c} | {printed('wake', c, 'ipd_ua')} / {printed('wake', c, 'ipd_vdda_ua')} / "
                     f"{printed('wake', c, 'ipd_vref_ua')} / {printed('wake', c, 'ipd_enc_ua')} | "
                     f"{printed('wake', c, 'q_wake_vdda_pc')} / {printed('wake', c, 'q_wake_vref_pc')} | "
                     f"{fmt(q_conv)} | {avg[0]} | {avg[1]} | {avg[2]} |")
    text = TEMPLATE.format(name=name, verdict=last, table="\n".join(table), sleep="\n".join(sleep),
                           iact_macro=printed("dout", "tt", "macro_iactive_ua"),
                           iact_macro_ss=printed("dout", "ss_cold", "macro_iactive_ua"),
                           iact_macro_ff=printed("dout", "ff_hot", "macro_iactive_ua"),
                           conv=v("conv_time_ns", "ss_cold"), iact=v("active_current_ua", "tt"),
                           ipd=v("pd_current_ua", "ff_hot"), sndr=fmt(worst["value"]), sndr_where=worst["where"])
    (ROOT / "doc/datasheet.md").write_text(text)
    readme = read(ROOT / "README.md")
    m = re.search(r"(?s)<!-- results: .*?<!-- results: end -->", readme)
    if not m:
        die("README.md has no results section between its markers")
    (ROOT / "README.md").write_text(readme[:m.start()] + readme_results(specs, rows, vals, name, last)
                                    + readme[m.end():])
    print("datasheet: wrote doc/datasheet.md, the results of README.md and "
          + ", ".join("doc/" + m for m in made))


TEMPLATE = """\
<!-- GENERATED FILE, DO NOT EDIT: written by `make datasheet` (doc/datasheet.py) from the {name}. -->
# recsar: 10-bit 2 MS/s SAR ADC macro, SKY130

Every figure on this sheet comes from one run: the {name}, whose verdict was {verdict}. A row
named on the project's pending list (signoff/pending) is not met or not built; the table says so.

## What it is

recsar converts a fully differential input to a 10-bit code once every 500 ns clock period. You may
keep it in power-down (PD high) between samples: the whole macro then draws {ipd} uA at ff_hot, and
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
- Conversion: the twelve decisions take at most {conv} ns after CLK falls at ss_cold (the
  specification allows 320 ns); EOC then rises and RAW is final. A decision the comparator does not
  resolve within the timeout is taken as 0 and the redundancy absorbs it.
- Output: DOUT changes at the CLK rising edge that ends the conversion window, so you read the code
  of sample n during the sampling phase of sample n + 1.
- Power-down: raise PD at any time; EOC, RAW and DOUT go low and the gated domain is switched off.
- Wake-up: release PD 5 ns or more after a CLK rising edge. The conversion whose sampling starts at
  the next CLK rising edge (495 ns later) is within 2 LSB of the settled code at every corner; the
  stretch case releases 300 ns before that edge.

## Current

The whole macro draws {iact_macro} uA from VDDA and VREF together while converting at 2 MS/s at tt
({iact_macro_ss} uA at ss_cold, {iact_macro_ff} uA at ff_hot; dout deck, four conversions); the
converter core alone {iact} uA at tt (dc deck, sixteen conversions). In power-down it draws {ipd} uA
at ff_hot. At a low sample rate f, with one wake a sample, the average current is
I_sleep + f (Q_wake + Q_conv): Q_wake is the charge a wake draws above the sleep current, from release
to the first sampling edge (VDDSW's refill through the header, VCM's recovery), and Q_conv that of one
500 ns conversion period.

{sleep}

![average current](ds_average.png)

## Figures of the specification and of the blocks

Source: "transistors, drawn blocks extracted" is a transistor simulation with the drawn blocks (the
DAC core, the comparator, the sampling switches) from their layouts (C only), the logic's kit cells
from theirs, and the other blocks from their schematics; "transistors, schematic" a block bench on a
block that is still a schematic; "model" the Python model of errors and noise fitted from block
simulations; "extracted layout" a drawn block alone, from its own configuration. "where" is the corner (and draw)
of the worst figure.

{table}

## Curves

Code error at the sixteen DC inputs, each corner (after removing offset and gain):

![code error](ds_code_error.png)

One conversion at tt: the top plates' difference converges while CLKC pulses once a decision:

![conversion](ds_conversion.png)

Wake-up at tt: VDDSW returns within 100 ns of release, then the judged conversion:

![wake-up](ds_wake.png)

The model's output spectrum at its worst corner and draw ({sndr_where}, SNDR {sndr} dB):

![spectrum](ds_spectrum.png)

The drawn blocks: the DAC core (both arrays in common centroid, the drivers between them, TOPP and
TOPN leaving side by side on the mirror axis at the left edge), the comparator (mirror halves, the
input pair in a cross-quad with dummies) and one sampling switch (placed twice, mirrored, in the macro):

![DAC layout](dac_layout.png)

![comparator layout](comp_layout.png)

![sampling switch layout](bootsw_layout.png)
"""

if __name__ == "__main__":
    main()
