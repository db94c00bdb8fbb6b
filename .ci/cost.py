#!/usr/bin/env python3
"""The sign-off's cost record, by bench: how many runs, their CPU minutes and the longest run.

Reads every run.log (a deck) and command.log (a command bench) under the sign-off's folder (argument; build/signoff/recsar by default). A deck's
CPU is ngspice's own analysis timer, which the decks print at their end (`rusage time`: "Total analysis
time (seconds) = X"; the start, a few seconds a run, is outside it). A command bench prints its own
and its children's CPU as NAME_cpu_s (logic, flow, model). A log with neither is listed by name as
not measured, and the totals are then printed as lower bounds; none measured at all is an error.
"""
import pathlib
import re
import sys

root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/recsar")
if not root.is_dir():
    sys.exit(f"cost: no sign-off folder {root}")

DECK = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
CMD = re.compile(r"^[a-z]+_cpu_s = ([0-9.eE+-]+)\s*$", re.M)

benches = {}
unmeasured = []
for log in sorted(list(root.rglob("run.log")) + list(root.rglob("command.log"))):
    rel = log.relative_to(root).parts
    key = "/".join(rel[:2]) if len(rel) > 2 else rel[0]
    text = log.read_text(errors="replace")
    found = DECK.findall(text) or CMD.findall(text)
    if not found:
        unmeasured.append("/".join(rel[:-1]))
        continue
    # the analysis timer is cumulative within a run: its last print is the run's
    cpu = float(found[-1])
    b = benches.setdefault(key, [0, 0.0, 0.0])
    b[0] += 1
    b[1] += cpu
    b[2] = max(b[2], cpu)

if not benches:
    sys.exit(f"cost: no run under {root} printed its CPU time")
total = sum(b[1] for b in benches.values())
bound = "at least " if unmeasured else ""
print(f"{'bench':28s} {'runs':>5s} {'CPU min':>9s} {'longest run min':>16s}")
for key, (n, cpu, longest) in sorted(benches.items(), key=lambda kv: -kv[1][1]):
    print(f"{key:28s} {n:5d} {cpu / 60:9.1f} {longest / 60:16.1f}")
print(f"{'total':28s} {sum(b[0] for b in benches.values()):5d} {total / 60:9.1f}  ({bound}the runs' own CPU)")
if unmeasured:
    print(f"not measured ({len(unmeasured)} runs: their logs print no CPU time): " + ", ".join(unmeasured))
