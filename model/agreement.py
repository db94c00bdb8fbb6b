#!/usr/bin/env python3
"""recsar model agreement: the model's DC codes against the transistors' in the same dc run

Run after benches/post.py on the dc bench's run.log (in $SIGNOFF_DIR, or the file named). It fits the
blocks at the run's corner (model/fit.py), converts the sixteen inputs vd_k = (k - 7.5) VREF/8 that the
deck converted (its vdlsb_1 .. vdlsb_16 records) with every noise source off, and prints each model code
and model_agreement_lsb = max_k |model code_k - transistor code_k|, the transistor code from the deck's
raw word and the design weights (benches/codes.py).

The blocks are simulated with the run's own cells ($SIGNOFF_NETLIST) and corner. signoff hands a deck's
post script $SIGNOFF_NETLIST but writes no $SIGNOFF_HEADER file for a deck bench, so the header is taken
from the deck signoff ran (run.sp beside the log): its lines before `.include cells.spice`, which are the
corner's models, seed, temperature and parameters. Exits non-zero when a record, the header or a
simulation is missing.
"""
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import codes  # noqa: E402
import fit  # noqa: E402
import post  # noqa: E402
import recsar_model  # noqa: E402


def header_file(rundir):
    """$SIGNOFF_HEADER where signoff wrote it, else the corner's lines of the run's deck."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and pathlib.Path(given).is_file():
        return given
    deck = rundir / "run.sp"
    if not deck.is_file():
        sys.exit(f"agreement: no header file and no {deck}")
    lines = deck.read_text().splitlines()
    cut = next((i for i, l in enumerate(lines) if l.strip().lower() == ".include cells.spice"), None)
    if cut is None or not any(l.startswith(".temp") for l in lines[:cut]):
        sys.exit(f"agreement: {deck} has no corner header before '.include cells.spice'")
    path = rundir / "model_header.spice"
    path.write_text("\n".join(lines[:cut]) + "\n")
    return str(path)


def main():
    log = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    rundir = log.resolve().parent
    found = post.records(log.read_text(errors="replace"))
    missing = [j for j in range(1, 17) if {"rawword", "vdlsb"} - set(found.get(j, {}))]
    if missing:
        sys.exit(f"agreement: no record of conversion(s) {missing} in {log}")
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(rundir / "cells.spice")
    if not pathlib.Path(netlist).is_file():
        sys.exit(f"agreement: no cells netlist {netlist}")
    env = {"header": header_file(rundir), "netlist": netlist, "vdd": float(os.environ["SIGNOFF_VDD"]),
           "vref": float(os.environ.get("SIGNOFF_VREF") or 1.5), "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    try:
        p = fit.fit(env, rundir)
    except fit.SimError as e:
        sys.exit(str(e))
    m = recsar_model.Model(p)
    lsb = 2 * env["vref"] / 1024
    x = np.array([found[j]["vdlsb"] * lsb for j in range(1, 17)])
    model_codes = m.convert(x, rng=None)
    c = codes.weights()
    diffs = []
    for k, j in enumerate(range(1, 17)):
        t = codes.code(int(found[j]["rawword"]), c)
        print(f"model_code_{k} = {model_codes[k]}")
        diffs.append(abs(int(model_codes[k]) - t))
    print(f"model_comp_vos_mv = {p['comp_vos_v'] * 1e3:.4f}")
    print(f"model_agreement_lsb = {max(diffs)}")


if __name__ == "__main__":
    main()
