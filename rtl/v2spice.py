#!/usr/bin/env python3
"""Turn the gate-level netlist of clkgen into an ngspice subcircuit of kit standard cells.

Usage: v2spice.py NETLIST.v KIT_STDCELL.spice OUT.spice [PARASITICS.spef]
NETLIST.v: the mapped netlist (rtl/Makefile) or the routed one (rtl/flow.sh), with its SPEF.

The subcircuit has the fixed pin order
  .subckt clkgen clk rst_n mode ckp ckn rp0..rp7 rn0..rn7 up0..up7 un0..un7 rs_n vdd vss
Each cell instance takes its pin order from the kit's spice library; VDD/VSS go to vdd/vss.
`assign` statements merge nets; constants 1'b0/1'b1 go to vss/vdd. Prints the cell counts and the
MOS count of the subcircuit (MOS per cell counted from the kit's spice library). Cells with no
device in the kit (fill) are left out. From a SPEF, capacitance only: each net's total (coupling
included) lumped as one capacitor to vss, no resistance.
"""
import re
import sys
from collections import Counter

PORTS = (["clk", "rst_n", "mode", "ckp", "ckn"]
         + [f"{b}{i}" for b in ("rp", "rn", "up", "un") for i in range(8)] + ["rs_n"])


def kit_cells(path, devices=False):
    """Pin order and MOS count (and device count) of every subcircuit in the kit's spice library."""
    pins, mos, dev, cur = {}, {}, {}, None
    for line in open(path):
        tok = line.split()
        if not tok:
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            pins[cur], mos[cur], dev[cur] = tok[2:], 0, 0
        elif key == ".ends":
            cur = None
        elif cur and key[0] in "xmdcrq":
            dev[cur] += 1
            if key[0] in "xm" and re.search(r"sg13_(lv|hv)_[np]mos", line):
                mos[cur] += 1
    return (pins, mos, dev) if devices else (pins, mos)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)  # attributes
    return re.sub(r"//[^\n]*", "", text)


def net_name(ref):
    """Verilog net reference (name, name[i], \\esc[i] , constant) -> spice node name."""
    ref = ref.strip()
    m = re.fullmatch(r"(\d+)'[bh]([01])", ref)
    if m:
        return "vdd" if m.group(2) == "1" else "vss"
    if ref.startswith("\\"):
        ref = ref[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][\w.$]*)\s*\[(\d+)\]", ref)
    if m:
        base, idx = m.groups()
        if base in ("rp", "rn", "up", "un"):
            return f"{base}{idx}"
        return f"{base}_{idx}".replace(".", "_")
    return re.sub(r"[^\w]", "_", ref)


def parse(path):
    text = strip_comments(open(path).read())
    body = re.search(r"\bmodule\s+clkgen\b.*?;(.*)\bendmodule\b", text, flags=re.S).group(1)
    insts, assigns = [], []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt or re.match(r"(input|output|inout|wire|reg)\b", stmt):
            continue
        m = re.fullmatch(r"assign (.+?) = (.+)", stmt)
        if m:
            lhs, rhs = m.groups()
            lb, rb = expand(lhs), expand(rhs)
            if len(lb) != len(rb):
                sys.exit(f"v2spice: width mismatch in '{stmt}'")
            assigns += list(zip(lb, rb))
            continue
        m = re.fullmatch(r"(\S+) (\\\S+ |\S+) ?\((.*)\)", stmt)
        if not m:
            sys.exit(f"v2spice: cannot read '{stmt}'")
        cell, name, conns = m.groups()
        pins = dict((p, n.strip()) for p, n in re.findall(r"\.(\w+)\(([^()]*)\)", conns))
        insts.append((cell, name.strip(), pins))
    return insts, assigns


def expand(expr):
    """Bit list of a simple assign operand: net, net[i], bus (8 bits), constant or {a, b}."""
    expr = expr.strip()
    if expr.startswith("{"):
        out = []
        for part in expr[1:-1].split(","):
            out += expand(part)
        return out
    m = re.fullmatch(r"(\d+)'b([01]+)", expr)
    if m:
        return [f"1'b{c}" for c in m.group(2)]
    m = re.fullmatch(r"(\\?\S+?)\s*\[(\d+):(\d+)\]", expr)
    if m:
        base, hi, lo = m.group(1), int(m.group(2)), int(m.group(3))
        return [f"{base}[{i}]" for i in range(hi, lo - 1, -1)]
    if expr in ("rp", "rn", "up", "un"):
        return [f"{expr}[{i}]" for i in range(7, -1, -1)]
    return [expr]


def spef_caps(path):
    """Total capacitance (F) of every net in a SPEF, by its name (escapes removed)."""
    text = open(path).read()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, flags=re.M)
    if not unit:
        sys.exit(f"v2spice: {path} has no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit.group(2).upper()]
    names = {}
    head = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(PORTS|D_NET)", text, flags=re.M | re.S)
    if head:
        names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", head.group(1), flags=re.M))
    caps = {}
    for ref, cap in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        caps[re.sub(r"\\(.)", r"\1", names.get(ref, ref))] = float(cap) * scale
    if not caps:
        sys.exit(f"v2spice: {path} has no *D_NET")
    return caps


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    vfile, kit, out = sys.argv[1:4]
    spef = sys.argv[4] if len(sys.argv) == 5 else None
    pins, mos, dev = kit_cells(kit, devices=True)
    insts, assigns = parse(vfile)

    # Union of nets joined by assign; a port or a supply name wins as the node's name.
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    rank = {n: 0 for n in ("vdd", "vss")} | {p: 1 for p in PORTS}
    for lhs, rhs in assigns:
        a, b = find(net_name(lhs)), find(net_name(rhs))
        if a == b:
            continue
        if rank.get(b, 9) < rank.get(a, 9):
            a, b = b, a
        if a in rank and b in rank:
            sys.exit(f"v2spice: assign joins {a} and {b}")
        parent[b] = a

    lines = ["* clkgen: 8-phase re-timed clock generator, kit standard cells (sg13g2_stdcell)",
             f"* generated by rtl/v2spice.py from {vfile}" + (f" and {spef}" if spef else "")
             + "; do not edit",
             ".subckt clkgen " + " ".join(PORTS) + " vdd vss"]
    count, dropped, used = Counter(), Counter(), set()
    for cell, name, conn in insts:
        if cell not in pins:
            sys.exit(f"v2spice: {cell} is not a kit standard cell")
        if not dev[cell]:
            dropped[cell] += 1
            continue
        nodes = []
        for p in pins[cell]:
            if p == "VDD":
                nodes.append("vdd")
            elif p == "VSS":
                nodes.append("vss")
            elif p in conn and conn[p]:
                nodes.append(find(net_name(conn[p])))
                used.add(nodes[-1])
            else:
                sys.exit(f"v2spice: {name} ({cell}) pin {p} unconnected")
        lines.append(f"x{net_name(name)} " + " ".join(nodes) + f" {cell}")
        count[cell] += 1
    wire = 0.0
    if spef:
        # wire capacitance only: each net's total lumped as one capacitor to vss
        lines.append("* wire capacitance (OpenRCX): each net's total lumped to vss, no resistance")
        for net, cap in sorted(spef_caps(spef).items()):
            node = find(net_name(net))
            if node in ("vdd", "vss") or cap <= 0:
                continue
            if node not in used and node not in PORTS:
                sys.exit(f"v2spice: net {net} of {spef} is not in {vfile}")
            lines.append(f"xcw_{node} {node} vss cparasitic c={cap * 1e15:.3f}f")
            wire += cap
    lines.append(".ends clkgen")
    open(out, "w").write("\n".join(lines) + "\n")

    total = sum(mos[c] * n for c, n in count.items())
    for c, n in sorted(count.items()):
        print(f"  {c:24s} {n:3d} x {mos[c]:2d} MOS = {n * mos[c]:4d}")
    for c, n in sorted(dropped.items()):
        print(f"  {c:24s} {n:3d} left out (no device)")
    if spef:
        print(f"  wire capacitance {wire * 1e15:.1f} fF in all")
    print(f"clkgen: {sum(count.values())} cells, mos = {total}")


if __name__ == "__main__":
    main()
