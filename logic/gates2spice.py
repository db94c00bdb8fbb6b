#!/usr/bin/env python3
"""gates2spice: Yosys JSON of a logic block (mapped to sky130_fd_sc_hd) -> SPICE netlist.

    python3 logic/gates2spice.py JSON SPICE [JSON SPICE ...] KITCELLS

Blocks: recsar_ctrl (the SAR control) and recsar_enc (the output encoder); each JSON holds one,
written as its own SPICE file. One .subckt per module. Kit cells are instantiated with the pin order of their subcircuits in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (no kit definitions are
copied). Supplies: VPWR/VPB to VDDAI in the always-on module (recsar_ctrl_aon, recsar_enc_aon), to VDDSW
in the gated one (recsar_ctrl_loop, recsar_enc_core); VGND/VNB to VSSA. Bus bits are written
NAMEk (CTLP10 .. CTLP0), MSB first. KITCELLS gets the kit cell names that the blocks use, one a
line. Every signal net of a module gets its routed wire load to VSSA from logic/BLOCK.wireloads
(written by logic/wireloads.py from the flow's extraction of this netlist, placed and routed by
flow/run.sh): a net missing from the table, or a table line that matches no net, stops the build
(the table then needs a fresh flow run, bash flow/run.sh --update). Standard library only.
"""
import json
import os
import re
import sys

# Each block: its supplies by module (power net, ground net), its top's ports in order and the
# header of its file.
BLOCKS = {
    "recsar_ctrl": {
        "supply": {"recsar_ctrl_aon": ("VDDAI", "VSSA"), "recsar_ctrl_loop": ("VDDSW", "VSSA")},
        "ports": (["CLK", "PD", "VALIDB", "OUTP", "OUTN", "RDY", "TIMEOUT", "SAMP", "CLKC"]
                  + ["CTLP%d" % k for k in range(10, -1, -1)]
                  + ["CTLN%d" % k for k in range(10, -1, -1)]
                  + ["EOC"] + ["RAW%d" % k for k in range(11, -1, -1)] + ["SLEEP", "AWAKE"]
                  + ["VDDAI", "VDDSW", "VSSA"]),
        "header": ["* GENERATED FILE, DO NOT EDIT: written by `make logic` (yosys -c logic/synth.tcl, then "
                   "python3 logic/gates2spice.py) from rtl/recsar_pkg.sv and rtl/recsar_ctrl.sv.",
                   "* recsar_ctrl: asynchronous SAR control (gate level, sky130_fd_sc_hd). Needs the kit's",
                   "* standard-cell subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).",
                   "* recsar_ctrl_aon on VDDAI (always on), recsar_ctrl_loop on VDDSW (gated), both on VSSA."],
    },
    "recsar_enc": {
        "supply": {"recsar_enc_aon": ("VDDAI", "VSSA"), "recsar_enc_core": ("VDDSW", "VSSA")},
        "ports": (["CLK", "SLEEP", "AWAKE", "EOC"] + ["RAW%d" % k for k in range(11, -1, -1)]
                  + ["DOUT%d" % k for k in range(9, -1, -1)]
                  + ["VDDAI", "VDDSW", "VSSA"]),
        "header": ["* GENERATED FILE, DO NOT EDIT: written by `make logic` (TOP=recsar_enc yosys -c "
                   "logic/synth.tcl, then python3 logic/gates2spice.py) from rtl/recsar_pkg.sv and "
                   "rtl/recsar_enc.sv.",
                   "* recsar_enc: output encoder (gate level, sky130_fd_sc_hd). Needs the kit's",
                   "* standard-cell subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).",
                   "* recsar_enc_aon on VDDAI (always on), recsar_enc_core on VDDSW (gated), both on VSSA."],
    },
}
KIT_PREFIX = "sky130_fd_sc_hd__"


def die(msg):
    sys.stderr.write("gates2spice: %s\n" % msg)
    sys.exit(1)


def read_wireloads(top):
    """(module, net) -> routed wire capacitance in fF, from logic/TOP.wireloads (logic/wireloads.py)."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), top + ".wireloads")
    if not os.path.exists(path):
        die("%s: no routed wire loads, %s (run bash flow/run.sh --update)" % (top, path))
    caps = {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            mod, net, cap = line.split()[:3]
            caps[(mod, net)] = float(cap)
    return path, caps


def kit_pin_orders():
    root = os.environ.get("PDK_ROOT")
    if not root:
        die("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    orders = {}
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt " + KIT_PREFIX):
                parts = line.split()
                orders[parts[1]] = parts[2:]
    return orders


def clean(name):
    """A SPICE-safe node or instance name."""
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(mod):
    """Map each bit id of a module to one net name: ports first, then public nets."""
    names = {}

    def put(name, bits, is_port):
        for k, b in enumerate(bits):
            if isinstance(b, str):
                continue  # constant
            if b in names:
                continue
            if len(bits) == 1:
                names[b] = clean(name)
            else:
                # bus bit: NAMEk for ports (plain names, as the top's ports), NAME_k inside
                names[b] = clean(name) + ("%d" if is_port else "_%d") % k

    for pname, p in mod["ports"].items():
        put(pname, p["bits"], True)
    for nname, n in sorted(mod["netnames"].items()):
        if not n.get("hide_name", 0):
            put(nname, n["bits"], False)
    for nname, n in sorted(mod["netnames"].items()):
        if n.get("hide_name", 0):
            for b in n["bits"]:
                if not isinstance(b, str) and b not in names:
                    names[b] = "n%d" % b
    return names


def port_list(mod):
    """Port nets of a module, each bus MSB first, in the module's port order."""
    out = []
    names = bit_names(mod)
    for pname, p in mod["ports"].items():
        for b in reversed(p["bits"]):
            out.append(names[b])
    return out


def block_netlist(design, orders, used):
    """SPICE lines of the one block that the Yosys design holds."""
    tops = [t for t in BLOCKS if t in design]
    if len(tops) != 1:
        die("expected one block of %s, found %s" % (sorted(BLOCKS), tops))
    top = tops[0]
    block = BLOCKS[top]
    supply = block["supply"]
    wl_path, wireloads = read_wireloads(top)
    wl_used = set()
    for m in supply:
        if m not in design:
            die("module %s missing" % m)

    lines = block["header"] + [""]
    for mname, (vdd, vss) in supply.items():
        mod = design[mname]
        names = bit_names(mod)
        ports = port_list(mod) + [vdd, vss]
        cells = mod["cells"]
        pins = {}
        lines.append("* %s: %d cells" % (mname, len(cells)))
        lines.append(".subckt %s %s" % (mname, " ".join(ports)))
        for cname, c in sorted(cells.items(), key=lambda kv: clean(kv[0])):
            ctype = c["type"]
            if not ctype.startswith(KIT_PREFIX) or ctype not in orders:
                die("%s: cell %s of type %s is not a kit cell" % (mname, cname, ctype))
            if "lpflow" in ctype and "inputiso0p" not in ctype:
                die("%s: lpflow cell %s other than an isolation cell" % (mname, ctype))
            used.add(ctype)
            conns = []
            for pin in orders[ctype]:
                if pin in ("VPWR", "VPB"):
                    conns.append(vdd)
                elif pin in ("VGND", "VNB"):
                    conns.append(vss)
                else:
                    bits = c["connections"].get(pin)
                    if bits is None:
                        if c["port_directions"].get(pin, "output") != "output":
                            die("%s: %s input %s unconnected" % (mname, cname, pin))
                        conns.append("nc_%s_%s" % (clean(cname), pin))  # unused output
                        continue
                    if len(bits) != 1 or isinstance(bits[0], str):
                        die("%s: %s pin %s tied to a constant (use tie cells)" % (mname, cname, pin))
                    conns.append(names[bits[0]])
                    pins[names[bits[0]]] = pins.get(names[bits[0]], 0) + 1
            lines.append("X%s %s %s" % (clean(cname), " ".join(conns), ctype))
        lines.append("* routed wire load of each net (logic/%s.wireloads, from the flow's extraction)"
                     % top)
        for net in sorted(pins):
            if (mname, net) not in wireloads:
                die("%s: net %s has no routed wire load in %s (run bash flow/run.sh --update)"
                    % (mname, net, wl_path))
            wl_used.add((mname, net))
            lines.append("Cw_%s %s %s %.3ff" % (net, net, vss, wireloads[(mname, net)]))
        lines.append(".ends %s" % mname)
        lines.append("")

    # top level: the two domains
    tmod = design[top]
    tnames = bit_names(tmod)
    # the same ports as specified (Yosys may list them in another order); written in the specified order
    got = port_list(tmod) + ["VDDAI", "VDDSW", "VSSA"]
    if sorted(got) != sorted(block["ports"]) or len(set(got)) != len(got):
        die("%s: top port list differs from the specified one: %s" % (top, port_list(tmod)))
    if tmod["cells"] and any(c["type"] not in supply for c in tmod["cells"].values()):
        die("%s: the top module holds cells other than the two domains" % top)
    lines.append("* top: %d cells in all" % sum(len(design[m]["cells"]) for m in supply))
    lines.append(".subckt %s %s" % (top, " ".join(block["ports"])))
    for iname, c in sorted(tmod["cells"].items()):
        sub = design[c["type"]]
        vdd, vss = supply[c["type"]]
        conns = []
        for pname, p in sub["ports"].items():
            bits = c["connections"][pname]
            for b in reversed(bits):
                if isinstance(b, str):
                    die("%s: constant on %s.%s" % (top, iname, pname))
                conns.append(tnames[b])
        lines.append("X%s %s %s %s %s" % (clean(iname), " ".join(conns), vdd, vss, c["type"]))
    lines.append(".ends %s" % top)
    stale = sorted(set(wireloads) - wl_used)
    if stale:
        die("%d lines of %s match no net, e.g. %s %s (run bash flow/run.sh --update)"
            % ((len(stale), wl_path) + stale[0]))
    return lines


def main():
    args = sys.argv[1:]
    if len(args) < 3 or len(args) % 2 != 1:
        die("usage: gates2spice.py JSON SPICE [JSON SPICE ...] KITCELLS")
    kit_out = args[-1]
    orders = kit_pin_orders()
    used = set()
    for src, dst in zip(args[0:-1:2], args[1:-1:2]):
        with open(src) as f:
            design = json.load(f)["modules"]
        lines = block_netlist(design, orders, used)
        with open(dst, "w") as f:
            f.write("\n".join(lines) + "\n")
    with open(kit_out, "w") as f:
        f.write("# GENERATED FILE, DO NOT EDIT: kit cells used by logic/recsar_ctrl.spice and "
                "logic/recsar_enc.spice (written by logic/gates2spice.py, `make logic`).\n")
        for ctype in sorted(used):
            f.write(ctype + "\n")


if __name__ == "__main__":
    main()
