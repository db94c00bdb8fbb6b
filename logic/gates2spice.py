#!/usr/bin/env python3
"""gates2spice: Yosys JSON of recsar_ctrl (mapped to sky130_fd_sc_hd) -> SPICE netlist.

    python3 logic/gates2spice.py JSON SPICE KITCELLS

One .subckt per module. Kit cells are instantiated with the pin order of their subcircuits in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (no kit definitions are
copied). Supplies: VPWR/VPB to VDDAI in recsar_ctrl_aon, to VDDSW in recsar_ctrl_loop; VGND/VNB
to VSSA. Bus bits are written NAMEk (CTLP10 .. CTLP0), MSB first. KITCELLS gets the kit cell
names used, one a line. Every signal net of a module gets an estimated wire load to VSSA,
WIRE_FF + PIN_FF for each cell pin on it beyond the first (an estimate for a block of about a hundred
cells, to stand until the routed netlist's capacitances replace it). Standard library only.
"""
import json
import os
import re
import sys

TOP = "recsar_ctrl"
# supply of each module: (power net, ground net)
SUPPLY = {"recsar_ctrl_aon": ("VDDAI", "VSSA"), "recsar_ctrl_loop": ("VDDSW", "VSSA")}
TOP_PORTS = (["CLK", "PD", "VALIDB", "OUTP", "OUTN", "RDY", "TIMEOUT", "SAMP", "CLKC"]
             + ["CTLP%d" % k for k in range(10, -1, -1)]
             + ["CTLN%d" % k for k in range(10, -1, -1)]
             + ["EOC"] + ["RAW%d" % k for k in range(11, -1, -1)]
             + ["VDDAI", "VDDSW", "VSSA"])
KIT_PREFIX = "sky130_fd_sc_hd__"
# estimated wire load of a net: a short route in a block of about 40 x 40 um at about 0.15 fF/um,
# plus a stub to each further pin
WIRE_FF = 1.5
PIN_FF = 0.5
HEADER = ("* GENERATED FILE, DO NOT EDIT: written by `make logic` (yosys -c logic/synth.tcl, then "
          "python3 logic/gates2spice.py) from rtl/recsar_pkg.sv and rtl/recsar_ctrl.sv.")


def die(msg):
    sys.stderr.write("gates2spice: %s\n" % msg)
    sys.exit(1)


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


def main():
    if len(sys.argv) != 4:
        die("usage: gates2spice.py JSON SPICE KITCELLS")
    src, dst, kit_out = sys.argv[1:]
    with open(src) as f:
        design = json.load(f)["modules"]
    orders = kit_pin_orders()
    for m in [TOP] + list(SUPPLY):
        if m not in design:
            die("module %s missing from %s" % (m, src))

    used = set()
    lines = [HEADER,
             "* recsar_ctrl: asynchronous SAR control (gate level, sky130_fd_sc_hd). Needs the kit's",
             "* standard-cell subcircuits (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice).",
             "* recsar_ctrl_aon on VDDAI (always on), recsar_ctrl_loop on VDDSW (gated), both on VSSA.",
             ""]

    for mname, (vdd, vss) in SUPPLY.items():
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
        lines.append("* estimate: wire load of each net, %.1f fF + %.1f fF a further pin (until the "
                     "routed netlist gives real ones)" % (WIRE_FF, PIN_FF))
        for net in sorted(pins):
            lines.append("Cw_%s %s %s %.2ff" % (net, net, vss, WIRE_FF + PIN_FF * (pins[net] - 1)))
        lines.append(".ends %s" % mname)
        lines.append("")

    # top level: the two domains
    top = design[TOP]
    tnames = bit_names(top)
    if port_list(top) + ["VDDAI", "VDDSW", "VSSA"] != TOP_PORTS:
        die("top port list differs from the specified one: %s" % port_list(top))
    if top["cells"] and any(c["type"] not in SUPPLY for c in top["cells"].values()):
        die("the top module holds cells other than the two domains")
    lines.append("* top: %d cells in all" % sum(len(design[m]["cells"]) for m in SUPPLY))
    lines.append(".subckt %s %s" % (TOP, " ".join(TOP_PORTS)))
    for iname, c in sorted(top["cells"].items()):
        sub = design[c["type"]]
        vdd, vss = SUPPLY[c["type"]]
        conns = []
        for pname, p in sub["ports"].items():
            bits = c["connections"][pname]
            for b in reversed(bits):
                if isinstance(b, str):
                    die("top: constant on %s.%s" % (iname, pname))
                conns.append(tnames[b])
        lines.append("X%s %s %s %s %s" % (clean(iname), " ".join(conns), vdd, vss, c["type"]))
    lines.append(".ends %s" % TOP)

    with open(dst, "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(kit_out, "w") as f:
        f.write("# GENERATED FILE, DO NOT EDIT: kit cells used by logic/recsar_ctrl.spice "
                "(written by logic/gates2spice.py, `make logic`).\n")
        for ctype in sorted(used):
            f.write(ctype + "\n")


if __name__ == "__main__":
    main()
