"""usage: python3 scripts/area.py [CORE_GDS]"""
import glob
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SYN_LOG = "build/logic/seq_syn.log"
WIRING = 2.0

# footprint rules (um)
SD = 0.6        # contacted source/drain beside each finger
GATE_EXT = 0.6  # gate extension and diffusion end, each side
RING = 1.0      # spacing ring round a capacitor or resistor

VALUE = re.compile(r"^([-+0-9.eE]+)([fpnumk]?)$")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    m = VALUE.match(text)
    if not m:
        raise ValueError(f"cannot read the value '{text}'")
    return float(m.group(1)) * SCALE[m.group(2)]


def device_area(kind, params):
    """Footprint of one kit device in um^2."""
    w = number(params["w"]) * 1e6
    l = number(params["l"]) * 1e6
    if kind.startswith("sg13_"):
        ng = int(float(params.get("ng", "1")))
        return (w / ng + 2 * GATE_EXT) * (ng * (l + SD) + SD)
    return (w + 2 * RING) * (l + 2 * RING)


def read_subckts(paths):
    """{name: [(kind, params)]} for every subcircuit; params of an instance line, kind its last
    bare word (the device or subcircuit it places). Defaults of a subcircuit's own parameters
    go under the kind ".params"."""
    subckts, name = {}, None
    for path in paths:
        with open(path) as fh:
            text = re.sub(r"\n\+", " ", fh.read())
        for line in text.splitlines():
            line = re.split(r"[;$]", line, 1)[0].strip()
            low = line.lower()
            if low.startswith(".subckt"):
                words = line.split()
                name = words[1]
                subckts[name] = [(".params", dict(x.split("=", 1) for x in words[2:] if "=" in x))]
            elif low.startswith(".ends"):
                name = None
            elif name and line and line[0] in "Xx":
                words = line.split()
                bare = [x for x in words[1:] if "=" not in x]
                params = dict(x.split("=", 1) for x in words[1:] if "=" in x)
                subckts[name].append((bare[-1], params))
    return subckts


def liberty_areas(path):
    areas, cell = {}, None
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if m:
                cell = m.group(1)
            m = re.match(r"\s*area\s*:\s*([0-9.]+)", line)
            if m and cell and cell not in areas:
                areas[cell] = float(m.group(1))
    return areas


def area(name, subckts, stdcells, memo, given=None):
    """Device area (um^2) under one subcircuit, its parameters set where the instance gives them."""
    key = (name, tuple(sorted((given or {}).items())))
    if key in memo:
        return memo[key]
    own = dict(subckts[name][0][1])
    own.update({k: v for k, v in (given or {}).items() if k in own})
    total = 0.0
    for kind, params in subckts[name][1:]:
        params = {k: own.get(v.strip("{}"), v) if v.startswith("{") else v for k, v in params.items()}
        if kind in subckts:
            total += area(kind, subckts, stdcells, memo, params)
        elif kind in stdcells:
            total += stdcells[kind]
        elif kind.startswith(("sg13_", "cap_", "rppd", "rhigh", "rsil")):
            total += device_area(kind, params)
        else:
            raise ValueError(f"{name}: no area for '{kind}'")
    memo[key] = total
    return total


def logic_area(path):
    with open(path) as fh:
        found = re.findall(r"Chip area for module '\\?seq': ([0-9.]+)", fh.read())
    if not found:
        raise ValueError(f"{path}: no chip area (make logic)")
    return float(found[-1])


def gds_area(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    box = layout.top_cell().bbox()
    return box.width() * layout.dbu * box.height() * layout.dbu


def main(argv):
    paths = [p for p in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
             if os.path.basename(p) != "core.spice"]
    subckts = read_subckts(paths)
    stdcells = liberty_areas(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LIB))
    memo = {}
    if "core" in subckts:
        raise ValueError("core has a layout and must not be estimated")
    print("| block | instances | device area (um^2) | estimate x2 (um^2) | view |")
    print("|---|---|---|---|---|")
    total = 0.0
    counts = {}
    blocks = {}
    for top in ("vmsece", "vmsece_ana", "vmsece_pwr"):
        for kind, params in subckts[top][1:]:
            if kind in subckts and not kind.startswith("vmsece") and kind != "core":
                n, a = blocks.get(kind, (0, 0.0))
                blocks[kind] = (n + 1, a + area(kind, subckts, stdcells, memo, params))
            elif kind in stdcells:
                n, a = blocks.get(kind, (0, 0.0))
                blocks[kind] = (n + 1, a + stdcells[kind])
    for block, (n, a) in sorted(blocks.items()):
        total += a * WIRING
        label = "seq_cosim (the sequencer's kit output buffers)" if block == "seq_cosim" else block
        print(f"| {label} | {n} | {a:.0f} | {a * WIRING:.0f} | schematic, estimated |")
    seq = logic_area(os.path.join(ROOT, SYN_LOG))
    total += seq * WIRING
    print(f"| seq (stdcells, Yosys with the typical Liberty) | 1 | {seq:.0f} | {seq * WIRING:.0f} | synthesised netlist, estimated |")
    if len(argv) > 1:
        core = gds_area(argv[1])
        total += core
        print(f"| core (drawn, bounding box) | 1 | | {core:.0f} | extracted layout |")
    print(f"| macro, without pads | | | {total:.0f} | estimated |")


if __name__ == "__main__":
    main(sys.argv)
