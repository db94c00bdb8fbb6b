"""Synthetic handshake waveforms for the tests of benches/margins.py and of post.py's dc mode.

Writes the file that benches/dc.sp's wrdata line writes (wr_singlescale, wr_vecnames: a header line of
vector names, 'time' first, then one row a time point in ngspice's '% .8e' format), with the names read
from that wrdata line itself, so that a node the margins need and the deck does not write shows up.

Every node is piecewise linear and the time grid holds every breakpoint of every node, so a threshold
crossing that margins.py interpolates lies exactly where the edge was placed. Conversion j's window
starts at CLK falling, 171 + 500 j ns (the fixture's clock); its twelve CLKC pulses rise at
ta + 10 + i * period ns. Each edge is given by the time at which it crosses the threshold that
margins.py reads for it (50%, or 90% / 10% where the margin says so), so each margin comes out at the
value set here:

    m_hold    = hold          (act[i+1] rising 50% after the take falling 50%)
    m_set     = set           (take falling 50% after the deciding latch's 90%)
    m_freeze  = tlat - tfr    (latch 50% after CLKC; freeze 50% after CLKC)
    m_rearm   = period - high - max(vb, oq)  (after CLKC falling: VALIDB rising 50%, outputs below 10%)
    m_rst     = rst           (first take rising 50% after rstb's 90%)
    m_samp    = samp          (first latch 50% after the later gate's g - top = 0.3 V)
    clkc_high = high, tdec_slow = max(tdec), ctl_both = both level
A value may be one number or a list with one entry a decision. The 'no_*' keys drop an edge.
"""
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
TR = 0.5e-9          # full swing ramp of every edge
NS = 1e-9
LOOP = "v(xdut.xctl.xu_loop.%s)"

DEFAULT = dict(
    period=20.0, high=6.0, tfr=0.3, ttk=0.5, tlat=2.0, set=0.7, hold=1.1, tdec=1.5, vb=1.0, oq=1.4,
    rst=2.2, samp=3.4, gate_gap=1.0, later_gate="n", residue=10e-3, bits=None, both=None,
    no_tk_fall=(), no_act=(), no_freeze=(), no_vb_rise=(), no_quiet=(), no_gate="", no_rstb=False,
    no_validb_fall=(), no_latch=(), timeout=(),
)


def names():
    """The vector names of benches/dc.sp's wrdata line, 'time' (the scale) first."""
    text = (ROOT / "benches/dc.sp").read_text()
    line = re.search(r"(?m)^wrdata\s+dc_wave\.txt\s+(.*)$", text)[1]
    return ["time"] + line.split()


def latch_pair(i):
    if i < 11:
        return "v(xdut.ctlp%d)" % (10 - i), "v(xdut.ctln%d)" % (10 - i)
    return "v(xdut.xctl.d11_sw)", LOOP % "cn_11"


class Wave:
    def __init__(self):
        self.sig = {}

    def point(self, name, t, v):
        pts = self.sig.setdefault(name, [(0.0, 0.0)])
        if t < pts[-1][0]:
            raise ValueError(f"{name}: point at {t} before {pts[-1][0]}")
        pts.append((t, v))

    def start(self, name, v):
        self.sig[name] = [(0.0, v)]

    def edge(self, name, t_cross, frac, rising, lo=0.0, hi=VDD):
        """A ramp of TR between lo and hi that crosses lo + frac (hi - lo) at t_cross."""
        t0 = t_cross - (frac if rising else 1 - frac) * TR
        self.point(name, t0, lo if rising else hi)
        self.point(name, t0 + TR, hi if rising else lo)

    def write(self, path, cols, t_end):
        grid = sorted({0.0, t_end} | {t for pts in self.sig.values() for t, _ in pts})
        grid = np.array(grid)
        data = [grid]
        for name in cols[1:]:
            pts = self.sig.get(name, [(0.0, 0.0)])
            data.append(np.interp(grid, [p[0] for p in pts], [p[1] for p in pts]))
        with open(path, "w") as f:
            f.write("".join(" %-15s" % n for n in cols) + "\n")
            np.savetxt(f, np.column_stack(data), fmt="% .8e")


def per(p, key, i):
    v = p[key]
    return v[i] if isinstance(v, (list, tuple)) else v


def build(convs, path, cols=None):
    """Write the waveform of conversions j = 1..len(convs) (each a dict of overrides of DEFAULT) to
    path; return the windows [(ta, tb)] in s, as post.py's dc mode sets them."""
    cols = cols or names()
    w = Wave()
    w.start("v(xdut.validb)", VDD)
    for g in ("v(xdut.xswp.g)", "v(xdut.xswn.g)"):
        w.start(g, 0.75 + 2.0)
    w.start("v(xdut.topp)", 0.75)
    w.start("v(xdut.topn)", 0.75)
    windows = []
    for j, over in enumerate(convs, start=1):
        p = dict(DEFAULT, **over)
        ta = (171 + 500 * j) * NS
        tb = (516 + 500 * j) * NS
        windows.append((ta, tb))
        tres = ta + 400 * NS           # the loop's reset, after the window (sampling phase)
        bits = p["bits"] or [1, 0] * 6
        # clock: falls at ta, rises 150 ns before the next window
        w.edge("v(clk)", ta - 150 * NS, 0.5, True)
        w.edge("v(clk)", ta, 0.5, False)
        ups = [ta + (10 + i * p["period"]) * NS for i in range(12)]
        first_tk = ups[0] + p["ttk"] * NS
        first_ctl = ups[0] + per(p, "tlat", 0) * NS
        # loop reset released before the first take
        if not p["no_rstb"]:
            w.edge(LOOP % "rstb", first_tk - p["rst"] * NS, 0.9, True)
            w.edge(LOOP % "rstb", tres, 0.5, False)
        # sampling switches: gate minus top falls through 0.3 V, the later one samp before first_ctl
        late = first_ctl - p["samp"] * NS
        early = late - p["gate_gap"] * NS
        top = 0.75
        for side in "pn":
            g = "v(xdut.xsw%s.g)" % side
            if p["no_gate"] == side:
                continue
            t_off = late if p["later_gate"] == side else early
            vt = top + (p["residue"] / 2 if side == "p" else -p["residue"] / 2)   # this side's top plate
            w.edge(g, t_off, (0.3 + 0.5) / 2.5, False, lo=vt - 0.5, hi=vt + 2.0)
            w.edge(g, tres, 0.5, True, lo=vt - 0.5, hi=vt + 2.0)
        # the residue on the top plates for the whole window
        w.point("v(xdut.topp)", ta, top)
        w.point("v(xdut.topp)", ta + 1 * NS, top + p["residue"] / 2)
        w.point("v(xdut.topp)", tres, top + p["residue"] / 2)
        w.point("v(xdut.topp)", tres + 1 * NS, top)
        w.point("v(xdut.topn)", ta, top)
        w.point("v(xdut.topn)", ta + 1 * NS, top - p["residue"] / 2)
        w.point("v(xdut.topn)", tres, top - p["residue"] / 2)
        w.point("v(xdut.topn)", tres + 1 * NS, top)
        w.edge(LOOP % "act_0", ta + 2 * NS, 0.5, True)
        stuck = set()                  # nodes held to the reset by a dropped edge
        for i, up in enumerate(ups):
            dn = up + per(p, "high", i) * NS
            w.edge("v(xdut.clkc)", up, 0.5, True)
            w.edge("v(xdut.clkc)", dn, 0.5, False)
            if i not in p["no_freeze"]:
                w.edge(LOOP % "freeze", up + per(p, "tfr", i) * NS, 0.5, True)
                w.edge(LOOP % "freeze", dn + per(p, "tfr", i) * NS, 0.5, False)
            if i in p["timeout"]:
                w.edge("v(xdut.timeout)", up + 3 * NS, 0.5, True)
                w.edge("v(xdut.timeout)", dn - 1 * NS, 0.5, False)
            side = "p" if bits[i] else "n"
            # comparator: VALIDB falls on the decision, rises after CLKC falls; one output rises
            out = "v(xdut.out%s)" % side
            if i not in p["no_validb_fall"]:
                if out not in stuck:
                    w.edge(out, up + (per(p, "tdec", i) - 0.1) * NS, 0.5, True)
                    if i in p["no_quiet"]:
                        w.edge(out, tres, 0.5, False)
                        stuck.add(out)
                    else:
                        w.edge(out, dn + per(p, "oq", i) * NS, 0.1, False)
                if "validb" not in stuck:
                    w.edge("v(xdut.validb)", up + per(p, "tdec", i) * NS, 0.5, False)
                    if i in p["no_vb_rise"]:
                        w.edge("v(xdut.validb)", tres, 0.5, True)
                        stuck.add("validb")
                    else:
                        w.edge("v(xdut.validb)", dn + per(p, "vb", i) * NS, 0.5, True)
            # the deciding latch, and the take that set it
            t50 = up + per(p, "tlat", i) * NS
            t90 = t50 + 0.4 * TR
            if i not in p["no_latch"]:
                cp, cn = latch_pair(i)
                w.edge(cp if bits[i] else cn, t50, 0.5, True)
                w.edge(cp if bits[i] else cn, tres, 0.5, False)
                if p["both"] and p["both"][0] == i:
                    other = cn if bits[i] else cp
                    w.edge(other, t50 + 1 * NS, 1.0, True, hi=p["both"][1])
                    w.edge(other, tres, 0.0, False, hi=p["both"][1])
            tk = LOOP % ("tk" + side)
            if tk in stuck:
                continue
            w.edge(tk, up + p["ttk"] * NS, 0.5, True)
            tk_dn = t90 + per(p, "set", i) * NS
            if i in p["no_tk_fall"]:
                w.edge(tk, tres, 0.5, False)
                stuck.add(tk)
                continue
            w.edge(tk, tk_dn, 0.5, False)
            if i < 11 and (i + 1) not in p["no_act"]:
                act = LOOP % ("act_%d" % (i + 1))
                w.edge(act, tk_dn + per(p, "hold", i) * NS, 0.5, True)
                w.edge(act, tres, 0.5, False)
        w.edge(LOOP % "act_0", tres, 0.5, False)
    t_end = (171 + 500 * (len(convs) + 1)) * NS
    w.write(path, cols, t_end)
    return windows


def expected(over=None):
    """The margins (ns) that one conversion of these settings gives, from the formulas above."""
    p = dict(DEFAULT, **(over or {}))
    vals = lambda key, n=12: [per(p, key, i) for i in range(n)]
    rearm = [p["period"] - per(p, "high", i - 1) - max(per(p, "vb", i - 1), per(p, "oq", i - 1))
             for i in range(1, 12)]
    return {
        "m_hold_ns": min(vals("hold", 11)),
        "m_set_ns": min(vals("set")),
        "m_freeze_ns": min(a - b for a, b in zip(vals("tlat"), vals("tfr"))),
        "m_rearm_ns": min(rearm),
        "m_rst_ns": p["rst"],
        "m_samp_ns": p["samp"],
        "clkc_high_min_ns": min(vals("high")),
        "tdec_slow_ns": max(vals("tdec")),
    }


if __name__ == "__main__":
    import sys
    build([{}] * 22, pathlib.Path(sys.argv[1]))
