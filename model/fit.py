#!/usr/bin/env python3
"""recsar model fit: the blocks' parameters from their own simulations

Simulates the blocks, as the converter loads them, through the corner's header ($SIGNOFF_HEADER: models,
temperature, seed) and cells ($SIGNOFF_NETLIST: the drawn DAC's extraction where it has a layout), in
$SIGNOFF_DIR, and returns the parameters of model/recsar_model.py. Nothing is kept between runs: every
call simulates again. Three ngspice runs, one thread each:

  array  the switch pair (recsar_bootsw) on the DAC (recsar_dac) with the comparator (in reset) on the top
         plates, SAMP from the logic's and2_1 on the 2 MHz bench clock (high 150 ns, 2 ns edges), VREF
         behind 100 Ohm with its 100 pF, a -0.5 dBFS sine through 1 kOhm a side, as
         benches/blocks/bootsw_hd3.sp loads them. The sampler: 8 samples of a coherent 750 kHz sine (bin 3
         of 8) after one period, each read 20 ns after CLK falls (the input units back at their reset
         levels, where the first decision is taken); a quintic in the input at the sampling instant is
         fitted to them. The DAC: in the last hold phase each weight switches once, 20 ns apart, in the
         direction a conversion of that sample takes (as benches/blocks/dac_weights.sp, with the real
         switches and comparator on the top plates): its differential step; in an earlier hold phase the
         largest weight switches alone from a sample at 0.98 of the amplitude: the steps' level term.
         The top plate: its whole capacitance from 10 fC injected after the last step.
  comp   the comparator loaded as in the converter (as benches/blocks/comp_offset.sp): its offset in this
         draw by bisection; its decision time at offset + 1.5 mV and offset + 0.15 mV (the regeneration
         time constant); the timeout one-shot (recsar_delay) on the same CLKC.
  noise  the input noise from .noise of a copy held in its integrating phase, weighted by the integration
         time from comp (as benches/comp.sp). An estimate from .noise: it leaves out the latch's own noise.
A simulation that fails, or a figure that is missing or not a number, raises SimError.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import codes  # noqa: E402

NSAMP = 8         # sampler record: samples
KSAMP = 3         # and the sine's bin (coprime with NSAMP: the fundamental, HD2 and HD3 on bins of their own)
NSET = 1          # periods before the record (the first sample after the operating point is 0.07 LSB off)
TPER = 500e-9     # bench clock period
SAMP_ORDER = 5    # sampled transfer: a quintic (eight samples at four levels of each sign, two left over)
TSTEP = 20e-9     # DAC weights: time between CTL edges
TEDGE = 0.3       # and each edge (ns), as the logic's cells drive CTL
PATH_A = 5        # the sample (0.98 of the amplitude) whose conversion's first step gives the level term
TFALL0 = 171e-9   # first CLK falling 50% point
TREAD = 20e-9     # sampled value read this long after CLK falls


class SimError(RuntimeError):
    pass


ARRAY_DECK = """\
recsar model fit: sampled transfer of the switch pair on the DAC, the DAC's steps and its top plate
.options reltol=1e-4 bypass=1
.include {header}
.include {netlist}
.param vdd={vdd} vref={vref}
.param ain={{0.5*vref*10**(-0.5/20)}}
VDD VDDAI 0 {{vdd}}
* VREF behind 100 Ohm with the on-die 100 pF, as the DAC's drivers see it
VREF vref_s 0 {{vref}}
RREF vref_s VREFI 100
CDR VREFI 0 100p
VPD PD 0 0
* bench clock: 2 MHz, high 150 ns, 2 ns edges; first falling 50% point at 171 ns
VCLK CLK 0 pulse(0 {{vdd}} 20n 2n 2n 148n 500n)
* SAMP as the logic makes it (and2_1, EN high), with the logic netlist's wire estimate
XSA CLK VDDAI 0 0 VDDAI VDDAI SAMP sky130_fd_sc_hd__and2_1
CWS SAMP 0 1.5f
* the sine's phase puts the last sample 11.25 degrees past a zero crossing (0.2 of the amplitude, 94 LSB): the
* eight samples then fall at 0.20, 0.56, 0.83 and 0.98 of it, both signs, and the weights are measured on
* the path of a conversion near mid-scale, where the large weights' decisions change
VSP SP 0 sin({{vref/2}} {{ain}} {fin} 0 0 {phase})
VSN SN 0 sin({{vref/2}} {{-ain}} {fin} 0 0 {phase})
RSP SP VINP 1k
RSN SN VINN 1k
XSWP VINP TOPP SAMP PD VDDAI 0 recsar_bootsw
XSWN VINN TOPN SAMP PD VDDAI 0 recsar_bootsw
* the DAC: reset pattern while sampling; in the last hold phase each weight switches once, 0.3 ns logic
* edges from the corner's supply, in the order and direction a conversion of that sample takes
{ctl}
XDAC TOPP TOPN {ctlp} {ctln} SAMP PD VINP VINN VREFI 0 recsar_dac
* the comparator in reset on the top plates
XCMP TOPP TOPN 0 OUTP OUTN VDDAI 0 recsar_comp
* 10 fC into TOPP after the last step: the top plate's whole capacitance
IQ 0 TOPP pulse(0 1u {tq0}n 0.1n 0.1n 9.9n 1)
.control
set num_threads=1
save v(topp) v(topn)
tran 10n {tstop}n
let dd = v(topp) - v(topn)
{reads}
meas tran qa find v(topp) at={tq0m}n
meas tran qb find v(topp) at={tq1}n
let ctop = 10e-15/(qb - qa)
echo "ctop = $&ctop"
.endc
.end
"""

COMP_DECK = """\
recsar model fit: comparator offset, regeneration, timeout and noise
.include {header}
.include {netlist}
.param vdd={vdd} vref={vref}
.csparam vdd={vdd}
.csparam vref={vref}
VSW vsw 0 {{vdd}}
VQ q 0 pulse(0 {{vdd}} 1n 150p 150p 14n 30n)
XB q 0 0 vsw vsw clkc sky130_fd_sc_hd__buf_4
VSP sp 0 {{vref/2}}
VSN sn 0 {{vref/2}}
RP sp inp 1G
RN sn inn 1G
CP inp 0 1p
CN inn 0 1p
X1 inp inn clkc outp outn vsw 0 recsar_comp
XR outp outn clkc vb rdy vsw 0 recsar_ready
* OUTP/OUTN: the logic's nor4b_1, nor2_1, nor3b_1 and a22oi_1 at the levels of a decision in progress,
* and the logic netlist's wiring
XO1 to outp outn rdy 0 0 vsw vsw o1y sky130_fd_sc_hd__nor4b_1
XO2 vb outp 0 0 vsw vsw o2y sky130_fd_sc_hd__nor2_1
XO3 vb outn outp 0 0 vsw vsw o3y sky130_fd_sc_hd__nor3b_1
XO4 vsw 0 o2y outn 0 0 vsw vsw o4y sky130_fd_sc_hd__a22oi_1
CWOP outp 0 2.5f
CWON outn 0 2.5f
XV1 vb 0 0 0 0 vsw vsw v1y sky130_fd_sc_hd__and3_1
XRL1 0 0 rdy 0 0 vsw vsw r1y sky130_fd_sc_hd__a21oi_1
CWV vb 0 2.5f
CWR rdy 0 2f
* the timeout one-shot on the same CLKC, TIMEOUT with the logic's nand2_1 pin and wiring
XD clkc to vsw 0 recsar_delay
XT2 to clkc 0 0 vsw vsw t2y sky130_fd_sc_hd__nand2_1
CWT to 0 2f
.control
set num_threads=1
* offset: bisection over +-24 mV, 10 decisions (resolution 0.047 mV, 0.016 LSB); a 0.1 ns step
* gives the offset of a 20 ps step within 0.023 mV
set lo = -24e-3
set hi = 24e-3
repeat 10
  let mid = ($lo + $hi)/2
  let vp = vref/2 + mid/2
  let vn = vref/2 - mid/2
  set midv = "$&mid"
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  save v(outp) v(outn)
  tran 100p 10.5n
  let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if dec gt 0
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy all
end
let vos = ($lo + $hi)/2
echo "comp_vos = $&vos"
* decision time (CLKC 50% to the winning output at 0.65 VDDSW) at vos + 1.5 mV and vos + 0.15 mV; the
* integration time (CLKC 50% to the DP/DN common mode at VDDSW/2); the timeout (CLKC to TIMEOUT, 50%)
let k = 0
while k < 2
  let dv = 1.5e-3/10^k
  let vp = vref/2 + (vos + dv)/2
  let vn = vref/2 - (vos + dv)/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  save v(clkc) v(outp) v(to) v(x1.dp) v(x1.dn)
  tran 50p 15.5n
  let win = (v(outp) + v(outn) + abs(v(outp) - v(outn)))/2
  meas tran td trig v(clkc) val={{vdd/2}} rise=1 targ win val={{0.65*vdd}} rise=1
  echo "comp_tdec_$&k = $&td"
  if k = 0
    let dcm = (v(x1.dp)+v(x1.dn))/2
    meas tran ti trig v(clkc) val={{vdd/2}} rise=1 targ dcm val={{vdd/2}} fall=1
    meas tran tto trig v(clkc) val={{vdd/2}} rise=1 targ v(to) val={{vdd/2}} rise=1
    set tint_s = "$&ti"
    echo "comp_tint = $&ti"
    echo "timeout = $&tto"
  end
  destroy all
  let k = k + 1
end
.endc
.end
"""

NOISE_DECK = """\
recsar model fit: comparator input noise from .noise
.include {header}
.include {netlist}
.param vdd={vdd} vref={vref}
* noise copy in its integrating phase: DP/DN held at VDDSW/2 through 1 kH (a DC short, open for noise)
VDD2 vdd2 0 {{vdd}}
VCM2 cm2 0 {{vref/2}}
VDN inp2 cm2 dc 0 ac 1
X2 inp2 cm2 vdd2 o2p o2n vdd2 0 recsar_comp
VLIN lin 0 {{vdd/2}}
L1 x2.dp lin 1e3
L2 x2.dn lin 1e3
.control
set num_threads=1
noise v(x2.dp,x2.dn) VDN dec 20 1e4 1e11
setplot noise1
let f = frequency
let n = length(f)
let x = pi*f*{tint}
let y = inoise_spectrum^2*(sin(x)/x)^2
let ya = y[0,n-2]
let yb = y[1,n-1]
let fa = f[0,n-2]
let fb = f[1,n-1]
let v2 = (ya+yb)/2*(fb-fa)
let vn = sqrt(mean(v2)*(n-1))
echo "comp_noise = $&vn"
.endc
.end
"""


def _ngspice(name, deck, workdir):
    path = workdir / f"fit_{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (workdir / f"fit_{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?mi)^\s*(error|.*fatal)", log):
        raise SimError(f"fit: ngspice failed on {path} (see {path.with_suffix('.log')})")
    found = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            found[key] = float(value)
        except ValueError:
            raise SimError(f"fit: {name}: {key} = {value} is not a number")
        if not math.isfinite(found[key]):
            raise SimError(f"fit: {name}: {key} = {value}")
    return found


def _need(found, keys, name):
    missing = [k for k in keys if k not in found]
    if missing:
        raise SimError(f"fit: {name} printed no {', '.join(missing)}")
    return [found[k] for k in keys]


def _sar_path(x, gain, vref):
    """Directions (1: CTLP, 0: CTLN) of the eleven weights for a sample x, by the design weights."""
    c = codes.weights()
    v, d = gain * x / (2 * vref / 1024), []
    for ci in c:
        di = int(v > 0)
        d.append(di)
        v -= (2 * di - 1) * ci
    return d


def _level(v0, v1):
    """Mean of v^2 over a linear move of the top-plate difference from v0 to v1."""
    return (v0 * v0 + v0 * v1 + v1 * v1) / 3


def fit_array(env, workdir):
    """The sampler's fitted transfer, each weight's step and its level term, the top plate's capacitance."""
    fin = KSAMP / NSAMP / TPER
    ain = 0.5 * env["vref"] * 10 ** (-0.5 / 20)
    tfall = [TFALL0 + (NSET + n) * TPER for n in range(NSAMP)]
    phase = (11.25 / 360 - fin * tfall[-1]) % 1.0 * 360      # degrees: the last sample at 11.25 degrees
    # two conversions switch the weights: that of sample PATH_A (0.98 of the amplitude; the largest weight
    # only, which it moves far from mid-scale) and that of the last sample (0.20; all eleven, as a
    # conversion of that sample takes them). Weights switch TSTEP apart from TREAD + 5 ns after CLK falls,
    # each read 2 ns before the next edge (18 ns of settling; the plan's DAC settles to 0.1 LSB in 8 ns at
    # ss_cold); the first conversion's CTL falls 2 ns after the next CLK rising edge, as the loop resets.
    paths = []
    for n, nw in ((PATH_A, 1), (NSAMP - 1, 11)):
        x_n = 2 * ain * math.sin(2 * math.pi * (fin * (tfall[n] + 1e-9) + phase / 360))
        t0 = tfall[n] + TREAD + 5e-9
        reset = tfall[n] + TPER - 150e-9 + 2e-9 if n != NSAMP - 1 else None
        paths.append({"d": _sar_path(x_n, 1.0, env["vref"])[:nw], "edges": [t0 + TSTEP * i for i in range(nw + 1)],
                      "reset": reset})
    ctl = []
    for i in range(11):
        k = 10 - i
        for side, want in (("P", 1), ("N", 0)):
            pts = ["0 0"]
            for q in paths:
                if i < len(q["d"]) and q["d"][i] == want:
                    e = q["edges"][i] * 1e9
                    pts += [f"{e:.3f}n 0", f"{e + TEDGE:.3f}n {{vdd}}"]
                    if q["reset"]:
                        r = q["reset"] * 1e9
                        pts += [f"{r:.3f}n {{vdd}}", f"{r + TEDGE:.3f}n 0"]
            ctl.append(f"VC{side}{k} CTL{side}{k} 0 " + (f"pwl({' '.join(pts)})" if len(pts) > 1 else "0"))
    reads = [f"meas tran y{n} find dd at={(tf + TREAD) * 1e9:.3f}n\necho \"samp_{n} = $&y{n}\""
             for n, tf in enumerate(tfall)]
    for j, q in enumerate(paths):
        reads += [f"meas tran w{j}_{i} find dd at={(e - 2e-9) * 1e9:.3f}n\necho \"w{j}_{i} = $&w{j}_{i}\""
                  for i, e in enumerate(q["edges"])]
    tq0 = paths[-1]["edges"][-1] * 1e9 + 1
    deck = ARRAY_DECK.format(
        fin=f"{fin:.6g}", phase=f"{phase:.4f}", ctl="\n".join(ctl),
        ctlp=" ".join(f"CTLP{10 - i}" for i in range(11)), ctln=" ".join(f"CTLN{10 - i}" for i in range(11)),
        reads="\n".join(reads), tq0=f"{tq0:.3f}", tq0m=f"{tq0 - 1:.3f}", tq1=f"{tq0 + 14:.3f}",
        tstop=f"{tq0 + 15:.3f}", **env)
    found = _ngspice("array", deck, workdir)
    y = np.array(_need(found, [f"samp_{n}" for n in range(NSAMP)], "array"))
    (ctop,) = _need(found, ["ctop"], "array")
    # step i: the top-plate difference that weight i moves when it switches for a 1 (CTLP: down), and
    # the mean square level of the move
    s, m = [], []
    for j, q in enumerate(paths):
        nw = len(q["d"])
        w = _need(found, [f"w{j}_{i}" for i in range(nw + 1)], "array")
        s.append(np.array([(w[i] - w[i + 1]) * (1 if q["d"][i] else -1) for i in range(nw)]))
        m.append(np.array([_level(w[i], w[i + 1]) for i in range(nw)]))
    # level term: s_i = s0_i (1 + beta m), one beta for the array (the top plates' junctions and gates),
    # from the largest weight's two moves
    beta = float((s[0][0] / s[1][0] - 1) / (m[0][0] - m[1][0] * s[0][0] / s[1][0]))
    s0 = s[1] / (1 + beta * m[1])
    s0[0] = (s0[0] + s[0][0] / (1 + beta * m[0][0])) / 2
    # the input at each sampling instant: the fundamental's phase read from the record, its amplitude
    # the source's (so the fitted gain holds the sampler's whole attenuation)
    n = np.arange(NSAMP)
    zf = np.sum(y * np.exp(-2j * np.pi * KSAMP * n / NSAMP))
    x = 2 * ain * np.cos(2 * np.pi * KSAMP * n / NSAMP + np.angle(zf))
    a = np.polyfit(x, y, SAMP_ORDER)[::-1]  # y = a0 + a1 x + ... + a5 x^5
    resid = y - np.polyval(a[::-1], x)
    return {"steps_v": [float(v) for v in s0], "step_beta": beta, "ctop_f": ctop,
            "samp_poly": [float(v) for v in a], "samp_resid_v": float(np.sqrt(np.mean(resid ** 2))),
            "steps_measured_v": [v.tolist() for v in s], "levels_v2": [v.tolist() for v in m]}


def fit_comp(env, workdir):
    found = _ngspice("comp", COMP_DECK.format(**env), workdir)
    vos, t1, t2, tint, tto = _need(found, ["comp_vos", "comp_tdec_0", "comp_tdec_1", "comp_tint", "timeout"],
                                   "comp")
    (vn,) = _need(_ngspice("noise", NOISE_DECK.format(tint=f"{tint:.6g}", **env), workdir), ["comp_noise"],
                  "noise")
    tau = (t2 - t1) / math.log(10)          # regeneration: t = t1 + tau ln(1.5 mV / |v|)
    if not tau > 0:
        raise SimError(f"fit: comp: decision at 0.15 mV ({t2}) not later than at 1.5 mV ({t1})")
    vto = 1.5e-3 * math.exp(-(tto - t1) / tau)
    return {"comp_vos_v": vos, "comp_noise_v": vn, "comp_tint_s": tint, "comp_tau_s": tau,
            "comp_tdec_s": t1, "timeout_s": tto, "comp_vto_v": vto}


def environment():
    """The corner and the files that signoff hands a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(k)]
    if missing:
        raise SimError(f"fit: {', '.join(missing)} not set")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "vref": float(os.environ.get("SIGNOFF_VREF") or 1.5),
            "temp_c": float(os.environ["SIGNOFF_TEMP"])}


def fit(env, workdir):
    """Every block's parameters at the corner and draw of env, simulated in workdir."""
    deck_env = {k: env[k] for k in ("header", "netlist", "vdd", "vref")}
    p = {"vref": env["vref"], "temp_c": env["temp_c"]}
    p.update(fit_array(deck_env, pathlib.Path(workdir)))
    p.update(fit_comp(deck_env, pathlib.Path(workdir)))
    return p
