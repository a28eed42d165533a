"""usage: python3 scripts/charge.py PARAMS OUT.png"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from measure.model_bench import model_card  # noqa: E402

OSDI = os.path.join(ROOT, "build/model/vmsece.osdi")
VOCS = [0.6, 1.0, 2.0]
V_START, V_END, C_STORE = 1.8, 3.0, 47e-6


def read_params(path):
    params = {}
    with open(path) as fh:
        for line in fh:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            m = re.fullmatch(r"([a-z]+)\s*=\s*([-+0-9.eE]+)", line)
            if not m:
                raise ValueError(f"{path}: cannot read '{line}'")
            params[m.group(1)] = float(m.group(2))
    for name in ("vdrop", "vres", "eta", "tdet", "iq"):
        if name not in params:
            raise ValueError(f"{path}: no {name}")
    return params


def charge(voc, params, folder):
    """(t, v) of the store from V_START until it passes V_END."""
    deck = "\n".join([
        f"charge: the model charges 47 uF from {V_START} V, Voc {voc} V",
        f"CST store 0 {C_STORE}",
        "NVM store pout pnet 0 harvester",
        model_card("harvester", dict(params, voc=voc)),
        f".ic v(store)={V_START}",
        ".control",
        f"pre_osdi {OSDI}",
        f"stop when v(store) > {V_END}",
        "tran 10m 600 0 10m uic",
        "wrdata charge.txt v(store)",
        ".endc",
        ".end", ""])
    with open(os.path.join(folder, "charge.sp"), "w") as fh:
        fh.write(deck)
    proc = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed at Voc {voc} V: {proc.stdout[-500:]}")
    t, v = [], []
    with open(os.path.join(folder, "charge.txt")) as fh:
        for line in fh:
            a, b = line.split()[:2]
            t.append(float(a))
            v.append(float(b))
    if not v or v[-1] < V_END:
        raise RuntimeError(f"Voc {voc} V: the store did not reach {V_END} V in 600 s")
    return t, v


def time_to(t, v, level):
    for i in range(1, len(v)):
        if v[i - 1] < level <= v[i]:
            return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    raise RuntimeError(f"no crossing of {level} V")


def main(params_path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = read_params(params_path)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    print("| Voc (V) | 1.8 to 3.0 V (s) | view |")
    print("|---|---|---|")
    with tempfile.TemporaryDirectory() as tmp:
        for voc in VOCS:
            folder = os.path.join(tmp, f"voc{voc}")
            os.makedirs(folder)
            t, v = charge(voc, params, folder)
            print(f"| {voc:.1f} | {time_to(t, v, V_END):.3g} | model |")
            ax.plot(t, v, label=f"Voc {voc:.1f} V")
    finish(fig, ax, "time [s]", "V(VSTORE) [V]", "47 uF charged by the model (typical parameters)",
           out)


def finish(fig, ax, xlabel, ylabel, title, out):
    """Labels, grid and legend, then the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
