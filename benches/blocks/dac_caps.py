#!/usr/bin/env python3
"""Command bench of signoff/dac.toml: the top plates' and the LSB nodes' capacitances, from the drawn DAC's
extraction ($SIGNOFF_NETLIST) at the corner ($SIGNOFF_HEADER).

From the extraction's wiring capacitors (Cw, C only):
  NODE_wiring_ff   the node's wiring capacitance to every other net (the node itself excluded), for TOPP, TOPN,
                   LTP, LTN, printed side by side;
  top_par_ff       a top plate's wiring to everything but its own MSB bottom plates and its LSB node (those are
                   the design's capacitors and the bridge), the larger of the two sides;
  lsb_par_ff       an LSB node's capacitance to everything but its own group's bottom plates and its top plate:
                   wiring to fixed nets (VSSA, VREFI, VCM, RST, RSTB, ...) less the termination's own strip
                   coupling (its units are design capacitors), plus the reset switches' drain junctions and
                   overlaps at the corner (an AC deck of the two extracted transistors, biased as in a
                   conversion); the larger of the two sides.
At the corner, from the kit's models: unit_ff, one cap_mim_m3_1 of 1.3 x 1.3 um, plus the per-unit coupling of
the LSB node's strip to its unit's bottom plate (the median over the group's nets), which every unit carries.
Then lsb_par_units (in those units, the measure of CPL_MILLIUNITS in rtl/recsar_pkg.sv), lsb_par_pct (of the
LSB group's 103 units: weights 6-10, termination and bridge) and top_par_pct (of the top plate's capacitance:
its MSB units, the bridge in series with the LSB group, and the parasitic).
"""
import collections
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
header = os.environ["SIGNOFF_HEADER"]
work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
vref = float(os.environ.get("SIGNOFF_VREF") or 1.5)

cw = collections.defaultdict(float)      # (a, b) -> F, both orders
mims = []                                # (top, bottom)
fets = []                                # (line tokens)
text = netlist.read_text()
body = text[text.index(".subckt recsar_dac"):]
body = body[:body.index(".ends")]
for line in body.splitlines():
    t = line.split()
    if not t:
        continue
    if t[0].startswith("Cw"):
        cw[(t[1], t[2])] += float(t[3])
        cw[(t[2], t[1])] += float(t[3])
    elif "cap_mim_m3_1" in line:
        mims.append((t[1], t[2]))
    elif "fet_01v8" in line:
        fets.append(t)


def wiring(node, exclude=()):
    return sum(v for (a, b), v in cw.items() if a == node and b not in exclude)


def ngspice_caps(side_ltp):
    """Unit MiM and the two reset switches on one LSB node, from the kit's models at the corner (fF)."""
    bias = {"vssa": "0", "vrefi": "vrefi", "vcm": "vcm", "rst": "0", "rstb": "vrefi"}
    lines = []
    for t in fets:
        if side_ltp not in (t[1].lower(), t[3].lower()):
            continue
        nets = []
        for n in t[1:5]:
            n = n.lower()
            if n == side_ltp:
                nets.append("lsb")
            elif n in bias:
                nets.append(bias[n])
            else:
                sys.exit(f"dac_caps: the switch on {side_ltp} has a terminal on {n}")
        lines.append(f"X{len(lines)} {' '.join(nets)} {' '.join(t[5:])}")
    if len(lines) != 2:
        sys.exit(f"dac_caps: {len(lines)} transistors on {side_ltp}, want the two reset switches")
    deck = f"""recsar_dac LSB-node switches and a unit MiM at the corner
.include {header}
{chr(10).join(lines)}
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
Vrefi vrefi 0 {vref}
Vvcm vcm 0 {vref / 2}
Vlsb lsb 0 dc {vref / 2} ac 1
Vcu cu 0 dc {vref / 2} ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let csw = -imag(i(vlsb)) / (2 * pi * 1e6) * 1e15
let cu = -imag(i(vcu)) / (2 * pi * 1e6) * 1e15
echo "csw = $&csw"
echo "cu = $&cu"
.endc
.end
"""
    path = work / f"dac_caps_{side_ltp}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"dac_caps_{side_ltp}.log").write_text(log)
    found = dict(re.findall(r"(?m)^(csw|cu) = (\S+)\s*$", log))
    if run.returncode != 0 or len(found) != 2:
        sys.exit(f"dac_caps: ngspice failed on {path}")
    return float(found["csw"]), float(found["cu"])


figures = {}
worst = {}
for side in "PN":
    top, lsb = f"TOP{side}", f"lt{side.lower()}"
    msb_bottoms = {b for a, b in mims if a == top}
    lsb_bottoms = {b for a, b in mims if a == lsb and b not in (top, "VSSA")}
    n_lsb = sum(1 for a, b in mims if a == lsb)
    n_term = sum(1 for a, b in mims if a == lsb and b == "VSSA")
    n_msb = sum(1 for a, b in mims if a == top)
    units = collections.Counter(b for a, b in mims if a == lsb)
    strip = statistics.median(cw[(lsb, b)] / units[b] for b in lsb_bottoms)
    csw, cu = ngspice_caps(lsb)
    unit = cu + strip * 1e15
    lsb_par = (wiring(lsb, lsb_bottoms | {top}) - n_term * strip) * 1e15 + csw
    top_par = wiring(top, msb_bottoms | {lsb}) * 1e15
    figures[f"{top.lower()}_wiring_ff"] = wiring(top) * 1e15
    figures[f"{lsb}_wiring_ff"] = wiring(lsb) * 1e15
    figures[f"{lsb}_par_ff"] = lsb_par
    figures[f"{top.lower()}_par_ff"] = top_par
    n_bridge = sum(1 for a, b in mims if a == lsb and b == top)
    c_lsb = (n_lsb - n_bridge) * unit + lsb_par
    c_top = n_msb * unit + n_bridge * unit * c_lsb / (n_bridge * unit + c_lsb) + top_par
    worst.setdefault("lsb_par_units", []).append(lsb_par / unit)
    worst.setdefault("lsb_par_pct", []).append(100 * lsb_par / (n_lsb * unit))
    worst.setdefault("top_par_pct", []).append(100 * top_par / c_top)
    figures["unit_ff"] = unit
for name in ("topp_wiring_ff", "topn_wiring_ff", "ltp_wiring_ff", "ltn_wiring_ff", "topp_par_ff", "topn_par_ff",
             "ltp_par_ff", "ltn_par_ff", "unit_ff"):
    print(f"{name} = {figures[name]:.3f}")
for name, values in worst.items():
    print(f"{name} = {max(values):.3f}")
# CPU time of this run and the simulations it started (user + system), for the cost record that .ci/run
# prints
ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
print(f"caps_cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.1f}")
