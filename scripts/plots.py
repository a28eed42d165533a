"""Draw the datasheet's plots from a bench run's waveform table (generator of docs/img/*.png).

    python3 scripts/plots.py RUN_FOLDER OUT.png TITLE

RUN_FOLDER holds harvest.txt, as the whole-circuit benches write it (signoff sim leaves it in
build/signoff/vmsece.sim.BENCH/spec/BENCH/CORNER/). The plot shows the beam voltage, LXA and
the inductor current over the run, and one extraction enlarged. Needs matplotlib (not used by
CI; the PNGs are committed with this generator).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.waves import crossings, read_table  # noqa: E402


def main(folder, out, title):
    tab = read_table(os.path.join(folder, "harvest.txt"))
    t = [a * 1e3 for a in tab.t]
    vpn = [a - b for a, b in zip(tab["v(vp)"], tab["v(vn)"])]
    fig, ax = plt.subplots(3, 2, figsize=(10, 7), gridspec_kw={"width_ratios": [3, 1]})
    rises = crossings(tab.t, tab["v(xdut.zen)"], tab["v(m_vddl)"][0] / 2, "rise")
    tz = rises[len(rises) // 2] * 1e3 if rises else t[len(t) // 2]
    series = [("V(VP) - V(VN) [V]", vpn), ("V(LXA) [V]", tab["v(lxa)"]),
              ("I(L) [mA]", [a * 1e3 for a in tab["i(vli)"]])]
    for row, (name, y) in enumerate(series):
        ax[row][0].plot(t, y, lw=0.7)
        ax[row][0].set_ylabel(name)
        sel = [(a, b) for a, b in zip(t, y) if tz - 0.01 <= a <= tz + 0.03]
        ax[row][1].plot([(a - tz) * 1e3 for a, _ in sel], [b for _, b in sel], lw=0.9)
        for a in ax[row]:
            a.grid(alpha=0.3)
    ax[2][0].set_xlabel("time [ms]")
    ax[2][1].set_xlabel(f"time after {tz:.3f} ms [us]")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
