#!/usr/bin/env python3
"""recsar model bench: SNDR and SFDR from the fitted model

The command of the sign-off's `model` bench. At the corner and draw that signoff sets ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_SEED, in $SIGNOFF_DIR), it fits the blocks (model/fit.py), converts a 4096-point
coherent sine at bin 2039 (-0.5 dBFS of +-VREF) with every error source on, and prints the fitted
parameters, sndr_db and sfdr_db. The noise draws come from a fixed seed: the mismatch seed where set,
else 0. Exits non-zero when a simulation or a figure fails.
"""
import json
import os
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import fit  # noqa: E402
import recsar_model  # noqa: E402
import spectrum  # noqa: E402

N, K = 4096, 2039


def report(p):
    lsb = 2 * p["vref"] / 1024
    m = recsar_model.Model(p)
    c = m.c
    g = float(np.dot(m.steps / lsb, c) / np.dot(c, c))
    print(f"dac_gain = {g:.5f}")
    for i, s in enumerate(m.steps):
        print(f"step_{i}_lsb = {s / lsb:.4f}")
    print(f"step_beta_per_v2 = {p['step_beta']:.4g}")
    print(f"ctop_ff = {p['ctop_f'] * 1e15:.1f}")
    print(f"ktc_uv = {m.sigma_ktc * 1e6:.1f}")
    for i, a in enumerate(p["samp_poly"]):
        print(f"samp_a{i} = {a:.6g}")
    x = 0.5 * p["vref"] * 10 ** (-0.5 / 20) * 2
    a = p["samp_poly"]
    # the sampled transfer's harmonics at -0.5 dBFS, from its coefficients (a sine of amplitude x)
    hd2 = (a[2] * x ** 2 / 2 + a[4] * x ** 4 / 2) / (a[1] * x)
    hd3 = (a[3] * x ** 3 / 4 + a[5] * x ** 5 * 5 / 16) / (a[1] * x)
    print(f"samp_hd2_dbc = {20 * np.log10(abs(hd2) + 1e-30):.1f}")
    print(f"samp_hd3_dbc = {20 * np.log10(abs(hd3) + 1e-30):.1f}")
    print(f"samp_resid_uv = {p['samp_resid_v'] * 1e6:.2f}")
    print(f"comp_vos_mv = {p['comp_vos_v'] * 1e3:.4f}")
    print(f"comp_noise_mv = {p['comp_noise_v'] * 1e3:.4f}")
    print(f"comp_tau_ps = {p['comp_tau_s'] * 1e12:.1f}")
    print(f"timeout_ns = {p['timeout_s'] * 1e9:.3f}")
    print(f"comp_vto_uv = {p['comp_vto_v'] * 1e6:.4g}")


def main():
    try:
        env = fit.environment()
        p = fit.fit(env, os.environ["SIGNOFF_DIR"])
    except fit.SimError as e:
        sys.exit(str(e))
    report(p)
    # the run's record of what it fitted (read by nothing in a later run)
    (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "params.json").write_text(json.dumps(p, indent=1))
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    rng = np.random.default_rng(int(seed))
    m = recsar_model.Model(p)
    y = m.convert(recsar_model.sine_input(p["vref"], N, K), rng)
    sndr, sfdr = spectrum.sndr_sfdr(y, K)
    # the run's output spectrum, for the datasheet's plot: each bin in dBFS (a full-scale sine, 512 codes
    # of amplitude, gives 0 dBFS in its bin), at 2 MS/s
    p_fs = 512.0 ** 2 * N ** 2 / 2
    rows = ["frequency_hz,dbfs"] + [f"{b * 2e6 / N:.1f},{10 * np.log10(pb / p_fs + 1e-30):.3f}"
                                   for b, pb in enumerate(spectrum.powers(y))]
    (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "spectrum.csv").write_text("\n".join(rows) + "\n")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    # CPU time of this run and the simulations it started (user + system), for the cost record
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model_cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.1f}")


if __name__ == "__main__":
    main()
