"""usage: python3 scripts/pstore_plot.py PARAMS SPEC_FOLDER OUT.png"""
import glob
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from charge import OSDI, finish, read_params  # noqa: E402
from measure.model_bench import figures, model_card  # noqa: E402

VSTORES = [1.8, 2.5, 3.0]
VOCS = [0.2 + 0.1 * i for i in range(29)]
# the whole-circuit benches' operating points (their decks' .param lines)
BENCHES = {"sece": (1.0, 2.5), "vmsece": (2.0, 2.5), "secehi": (1.3, 3.0), "protect": (3.0, 3.0),
           "halfcycle": (0.6, 1.8)}


def model_curves(params):
    """{vstore: [P_STORE in uW at each of VOCS]} from one operating-point run of the model."""
    lines = ["pstore: the model over Voc and VSTORE"]
    for i, vs in enumerate(VSTORES):
        for j, voc in enumerate(VOCS):
            lines += [f"VS{i}_{j} s{i}_{j} 0 {vs}",
                      f"N{i}_{j} s{i}_{j} p{i}_{j} q{i}_{j} 0 h{i}_{j}",
                      model_card(f"h{i}_{j}", dict(params, voc=round(voc, 3)))]
    lines += [".control", f"pre_osdi {OSDI}", "op"]
    lines += [f"print v(p{i}_{j})" for i in range(len(VSTORES)) for j in range(len(VOCS))]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, "p.sp"), "w") as fh:
            fh.write("\n".join(lines))
        proc = subprocess.run(["ngspice", "-b", "p.sp"], cwd=tmp, capture_output=True, text=True)
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"v\((p\d+_\d+)\)\s*=\s*([-+0-9.eE]+)", proc.stdout)}
    if proc.returncode != 0 or len(vals) != len(VSTORES) * len(VOCS):
        raise RuntimeError(f"the model's run failed: {proc.stdout[-400:]}")
    return {vs: [vals[f"p{i}_{j}"] * 1e6 for j in range(len(VOCS))] for i, vs in enumerate(VSTORES)}


def transistor_points(spec):
    """[(voc, vstore, P_STORE uW, bench)] from the whole-circuit runs at tt."""
    points = []
    for bench, (voc, vs) in BENCHES.items():
        for folder in sorted(glob.glob(os.path.join(spec, bench, "tt*"))):
            tag = os.path.basename(folder)
            m = re.search(r"vstore_([0-9.]+)", tag)
            v = float(m.group(1)) if m else vs
            m = re.search(r"voc_([0-9.]+)", tag)
            o = float(m.group(1)) if m else voc
            with open(os.path.join(folder, "post.log")) as fh:
                found = figures(fh.read())
            if "pstore_uw" not in found:
                raise RuntimeError(f"{folder}: no pstore_uw")
            points.append((o, v, found["pstore_uw"], bench))
    if not points:
        raise RuntimeError(f"no whole-circuit run at tt below {spec}")
    return points


def main(params_path, spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = model_curves(read_params(params_path))
    points = transistor_points(spec)
    fig, ax = plt.subplots(figsize=(6, 3.8))
    colors = {1.8: "tab:blue", 2.5: "tab:orange", 3.0: "tab:green"}
    for vs, p in curves.items():
        ax.plot(VOCS, p, color=colors[vs], label=f"model, VSTORE {vs} V")
    for voc, vs, p, bench in points:
        ax.plot([voc], [p], "o", color=colors.get(vs, "k"), mfc="none")
        ax.annotate(bench, (voc, p), fontsize=6, xytext=(3, -8), textcoords="offset points")
    ax.plot(VOCS, [18e-9 * 250 * v * v * 1e6 for v in VOCS], "k:", label="ideal rectifier Cp fP Voc^2")
    finish(fig, ax, "Voc [V]", "P_STORE [uW]",
           "model (lines) and schematic with extracted core (circles), tt", out)
    for voc, vs, p, bench in points:
        print(f"{bench}: Voc {voc} V, VSTORE {vs} V, {p:.4g} uW")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
