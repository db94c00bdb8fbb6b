#!/usr/bin/env python3
"""wireloads: routed wire capacitance of each net of the logic netlist, from the flow's extraction.

    python3 logic/wireloads.py JSON SPEF TABLE

JSON is the Yosys netlist of one logic block (recsar_ctrl or recsar_enc) from logic/synth.tcl, the
one logic/gates2spice.py writes the block's SPICE from; SPEF is the final extraction of the same
netlist placed and routed by flow/run.sh (OpenRCX, wiring and coupling capacitance, no pin
capacitance). TABLE (logic/BLOCK.wireloads) gets one line a net of each module of the block's SPICE
that has a cell pin on it, under the name gates2spice gives it:

    MODULE NET CAP_FF SPEF_NET

A net is found by its cell pins (instance path and pin), never by its name, and all its pins must
lie on one routed net. A routed net that crosses from one module to the other (a port net) has its
capacitance shared between the two modules' halves in proportion to their cell pins on it, so that the
halves add up to the routed net. Any net not found, or found on two routed nets, stops the run.
Standard library only.
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gates2spice as g2s  # noqa: E402  (net names and pin orders as the SPICE has them)


def die(msg):
    sys.stderr.write("wireloads: %s\n" % msg)
    sys.exit(1)


def unescape(name):
    """A SPEF or Verilog hierarchical name without its escapes: u_aon/g_iso\\[0\\]\\.x -> u_aon/g_iso[0].x"""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Map (instance path, pin) -> routed net name, routed net -> (total cap in fF, cell pins), and
    instance path -> the cells that its pins name (*D)."""
    names = {}
    masters = {}
    unit_ff = None
    pin_net = {}
    nets = {}
    cur = None
    section = None
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            key = parts[0]
            if key == "*C_UNIT":
                scale = {"PF": 1e3, "FF": 1.0}.get(parts[2].upper())
                if scale is None:
                    die("unknown capacitance unit %s" % parts[2])
                unit_ff = float(parts[1]) * scale
            elif key == "*NAME_MAP":
                section = "map"
            elif section == "map" and re.match(r"^\*\d+$", key) and len(parts) == 2:
                names[key] = unescape(parts[1])
            elif key == "*D_NET":
                section = "net"
                cur = names.get(parts[1], unescape(parts[1]))
                if unit_ff is None:
                    die("no *C_UNIT before the first net")
                nets[cur] = [float(parts[2]) * unit_ff, 0]
            elif key == "*CONN":
                section = "conn"
            elif key in ("*CAP", "*RES"):
                section = "body"
            elif key == "*END":
                cur = None
                section = None
            elif section == "conn" and key == "*I":
                ref, pin = parts[1].rsplit(":", 1)
                inst = names.get(ref, unescape(ref))
                pin_net[(inst, pin)] = cur
                if "*D" in parts:
                    masters.setdefault(inst, set()).add(parts[parts.index("*D") + 1])
                nets[cur][1] += 1
    if not nets:
        die("no nets in %s" % path)
    return pin_net, nets, masters


def module_pins(design):
    """For each module of the block's SPICE: net name -> list of (flat instance path, pin); and
    flat instance path -> cell type."""
    tops = [t for t in g2s.BLOCKS if t in design]
    if len(tops) != 1:
        die("expected one block of %s, found %s" % (sorted(g2s.BLOCKS), tops))
    top = tops[0]
    inst_of = {}
    for iname, c in design[top]["cells"].items():
        inst_of[c["type"]] = iname.lstrip("\\")
    out = {}
    types = {}
    for mname in g2s.BLOCKS[top]["supply"]:
        if mname not in inst_of:
            die("module %s is not instantiated in %s" % (mname, top))
        mod = design[mname]
        names = g2s.bit_names(mod)
        nets = {}
        for cname, c in mod["cells"].items():
            for pin, bits in c["connections"].items():
                if len(bits) != 1 or isinstance(bits[0], str):
                    continue
                path = inst_of[mname] + "/" + cname.lstrip("\\")
                types[path] = c["type"]
                nets.setdefault(names[bits[0]], []).append((path, pin))
        out[mname] = nets
    return out, types


def main():
    if len(sys.argv) != 4:
        die("usage: wireloads.py JSON SPEF TABLE")
    src, spef, dst = sys.argv[1:]
    with open(src) as f:
        design = json.load(f)["modules"]
    pin_net, routed, masters = read_spef(spef)
    mods, types = module_pins(design)
    resized = sorted(i for i in masters if i in types and masters[i] != {types[i]})
    if resized:
        die("the flow changed the netlist: %d cells of another type, e.g. %s %s -> %s"
            % (len(resized), resized[0], types[resized[0]], " ".join(sorted(masters[resized[0]]))))

    # cell pins of each routed net, by module, for the shares of port nets
    pins_in = {}
    rows = []
    top = [t for t in g2s.BLOCKS if t in design][0]
    for mname, nets in mods.items():
        for net, pins in sorted(nets.items()):
            found = set()
            for p in pins:
                if p not in pin_net:
                    die("%s net %s: pin %s:%s is on no routed net" % (mname, net, p[0], p[1]))
                found.add(pin_net[p])
            if len(found) != 1:
                die("%s net %s lies on %d routed nets: %s" % (mname, net, len(found), sorted(found)))
            rnet = found.pop()
            pins_in[(rnet, mname)] = len(pins)
            rows.append((mname, net, rnet))
    known = set(p for nets in mods.values() for pins in nets.values() for p in pins)
    added = sorted(p for p in pin_net if p not in known)
    if added:
        die("the flow changed the netlist: %d routed cell pins are not in it, e.g. %s:%s"
            % ((len(added),) + added[0]))
    used = set(r[2] for r in rows)
    for rnet, (cap, npins) in routed.items():
        if npins and rnet not in used:
            die("routed net %s (%d cell pins) matches no net of the SPICE" % (rnet, npins))

    lines = ["# GENERATED FILE, DO NOT EDIT: written by logic/wireloads.py (run by flow/run.sh) from the",
             "# final extraction (OpenRCX, 6_final.spef) of %s, its netlist of logic/synth.tcl placed" % top,
             "# and routed unchanged by ORFS (flow/config.mk). Routed wiring and coupling capacitance of",
             "# each net of logic/%s.spice, in fF; a port net's capacitance shared between its two" % top,
             "# modules by their cell pins on it.",
             "# module net cap_fF routed_net"]
    for mname, net, rnet in rows:
        cap, npins = routed[rnet]
        share = pins_in[(rnet, mname)] / float(npins)
        lines.append("%s %s %.3f %s" % (mname, net, cap * share, rnet))
    with open(dst, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
