"""Handshake margins of the SAR loop, from the node waveforms a converter deck writes (wrdata with
wr_singlescale and wr_vecnames: a header of vector names, then one row a time point).

Every margin is a time in ns, the smallest over every decision of every conversion window given, and
nan where an edge it needs is missing (so that a broken run can never pass). For decision i of a
conversion (CLKC pulse i, i = 0 first):

    m_hold    act[i+1] rising minus the take (TKP or TKN) falling: the next decision's latches open
              only after the present take has closed (i = 0..10)
    m_set     the take falling minus the latch that decided (CP[i] or CN[i]) crossing 90% of VDDSW:
              its set input is withdrawn only after the latch holds by itself
    m_freeze  that latch crossing 50% minus FREEZE (CLKC or CLKC delayed) rising: the E latches are
              frozen before any decision of this pulse can reach them
    m_rearm   CLKC rising minus the later of VALIDB rising and both comparator outputs below 10%,
              after the previous pulse (i = 1..11): the comparator has reset before it is re-armed
    m_rst     the first take of a conversion rising minus the loop reset (rstb) crossing 90%: every
              latch holds before the first decision
    m_samp    the first decision's CTL edge (50%) minus the later of the two sampling switches'
              gates falling to 0.3 V above their top plates: the DAC moves only after sampling ends
    clkc_high the shortest CLKC pulse
    tdec_slow the slowest comparator decision (VALIDB falling after CLKC rising) among decisions that
              did not time out and whose residue at CLKC rising is at least 1.5 mV
    ctl_both  the highest level that a weight's CTLP and CTLN reach together (V), over the windows
"""
import math

import numpy as np

LOOP = "v(xdut.xctl.xu_loop.%s)"


def load(path):
    """The wrdata file as a dict of arrays by vector name (time under 'time')."""
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(head) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(head)} names, {data.shape[0]} rows")
    return {name: data[:, k] for k, name in enumerate(head)}


def crossings(t, v, th, rising, a=-math.inf, b=math.inf):
    """Times at which v crosses th (rising or falling) inside [a, b], linearly interpolated."""
    if rising:
        k = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    else:
        k = np.nonzero((v[:-1] > th) & (v[1:] <= th))[0]
    tc = t[k] + (th - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc[(tc >= a) & (tc <= b)]


def first(t, v, th, rising, a, b=math.inf):
    c = crossings(t, v, th, rising, a, b)
    return c[0] if len(c) else math.nan


def latest(*times):
    """The latest of the times, nan if any is nan (a missing edge never yields a margin)."""
    return math.nan if any(x != x for x in times) else max(times)


def at(t, v, x):
    return float(np.interp(x, t, v))


def latch_names():
    """(CP, CN) node of each decision i = 0..11."""
    names = [("v(xdut.ctlp%d)" % (10 - i), "v(xdut.ctln%d)" % (10 - i)) for i in range(11)]
    names.append(("v(xdut.xctl.d11_sw)", LOOP % "cn_11"))
    return names


def conversion(w, ta, tb, vdd):
    """Margins of one conversion window [ta, tb] (CLK falling to just before the next CLK rise)."""
    t = w["time"]
    half, hi90, lo10 = vdd / 2, 0.9 * vdd, 0.1 * vdd
    clkc = w["v(xdut.clkc)"]
    tk = np.maximum(w[LOOP % "tkp"], w[LOOP % "tkn"])
    ups = crossings(t, clkc, half, True, ta, tb)
    out = {k: [] for k in ("hold", "set", "freeze", "rearm", "high", "tdec")}
    out["timeouts"] = 0
    nan = math.nan
    first_tk = nan
    first_ctl = nan
    prev_dn = nan
    for i, up in enumerate(ups[:12]):
        dn = first(t, clkc, half, False, up, tb)
        out["high"].append(dn - up)
        tk_up = first(t, tk, half, True, up - 0.2e-9, dn + 2e-9)
        tk_dn = first(t, tk, half, False, tk_up, tb) if tk_up == tk_up else nan
        if i == 0:
            first_tk = tk_up
        cp, cn = (w[n] for n in latch_names()[i])
        rise = [first(t, x, half, True, up - 0.2e-9, dn + 2e-9) for x in (cp, cn)]
        which = cp if rise[0] == rise[0] and not rise[1] < rise[0] else cn
        t50 = min(r for r in rise if r == r) if any(r == r for r in rise) else nan
        if i == 0:
            first_ctl = t50
        t90 = first(t, which, hi90, True, up - 0.2e-9, tb)
        out["set"].append(tk_dn - t90)
        if i < 11:
            act = w[LOOP % ("act_%d" % (i + 1))]
            out["hold"].append(first(t, act, half, True, up, tb) - tk_dn)
        fr = first(t, w[LOOP % "freeze"], half, True, up - 1e-9, up + 1e-9)
        out["freeze"].append(t50 - fr)
        if i >= 1:
            vb = first(t, w["v(xdut.validb)"], half, True, prev_dn, up)
            quiet = np.maximum(w["v(xdut.outp)"], w["v(xdut.outn)"])
            oq = first(t, quiet, lo10, False, prev_dn, up)
            if quiet[np.searchsorted(t, prev_dn)] < lo10:   # already low when CLKC fell
                oq = prev_dn
            out["rearm"].append(up - latest(vb, oq))
        timed_out = len(crossings(t, w["v(xdut.timeout)"], half, True, up, dn)) > 0
        if timed_out:
            out["timeouts"] += 1
        else:
            res = abs(at(t, w["v(xdut.topp)"], up) - at(t, w["v(xdut.topn)"], up))
            if res >= 1.5e-3:
                out["tdec"].append(first(t, w["v(xdut.validb)"], half, False, up, dn) - up)
        prev_dn = dn
    out["ndec"] = len(ups)
    rst = first(t, w[LOOP % "rstb"], hi90, True, ta - 5e-9, tb)
    out["rst"] = first_tk - rst
    offs = []
    for g, top in (("v(xdut.xswp.g)", "v(xdut.topp)"), ("v(xdut.xswn.g)", "v(xdut.topn)")):
        offs.append(first(t, w[g] - w[top], 0.3, False, ta - 5e-9, tb))
    out["samp"] = first_ctl - latest(*offs)
    sel = (t >= ta) & (t <= tb)
    both = 0.0
    for cpn, cnn in latch_names():
        both = max(both, float(np.max(np.minimum(w[cpn][sel], w[cnn][sel]))))
    out["both"] = both
    return out


def margins(w, windows, vdd):
    """Smallest margins (ns) over the conversion windows [(ta, tb), ...]; ctl_both in V."""
    per = [conversion(w, ta, tb, vdd) for ta, tb in windows]
    fig = {}

    def low(key, scale=1e9):
        vals = [x for p in per for x in (p[key] if isinstance(p[key], list) else [p[key]])]
        if not vals or any(v != v for v in vals):
            return math.nan
        return min(vals) * scale

    for key in ("hold", "set", "freeze", "rearm", "rst", "samp"):
        fig["m_%s_ns" % key] = low(key)
    fig["clkc_high_min_ns"] = low("high")
    tdec = [x for p in per for x in p["tdec"]]
    fig["tdec_slow_ns"] = max(tdec) * 1e9 if tdec and all(x == x for x in tdec) else math.nan
    fig["ctl_both_max_v"] = max(p["both"] for p in per)
    fig["timeouts"] = sum(p["timeouts"] for p in per)
    fig["short_conversions"] = sum(p["ndec"] != 12 for p in per)
    return fig
