"""Post scripts of the whole-circuit benches: read the run's waveform table and print the
bench's figures as `name = value` lines.

    python3 -m measure.post harvest    (vmsece, sece, protect, halfcycle)
    python3 -m measure.post events     (growup, pdrel)
    python3 -m measure.post fault      (lopen)
    python3 -m measure.post vddl       (vddl_late)

The table (harvest.txt in $SIGNOFF_DIR, or the folder given as the second argument) holds the
run's settings as monitor columns v(m_voc), v(m_vstore), v(m_tbeam), so the figures use the
values that were simulated. Timeline: the beam starts at a current zero at tbeam (0.45 ms in the benches), its
current zeros (and the extractions) fall at tbeam + k/(2 fP), so the window [tbeam + 3, tbeam + 7] ms runs
from one current peak to the next four half cycles later: the run's second beam period.
"""
import os
import sys

from . import harvest, timing
from .waves import (MeasureError, crossings, integral, mean, peak_mean_abs, read_table, value_at,
                    window)

CP = 18e-9
FP = 250.0
C_STORE = 47e-6
PERIOD = 1 / FP


def second_period(tab):
    """The window of the beam's second period, from one current peak to the next but one."""
    t = tab.t
    t1 = tab["v(m_tbeam)"][0] + 3 * PERIOD / 4
    t2 = t1 + PERIOD
    if t2 > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the run ends at {t[-1]:g} s, before the period's end {t2:g} s")
    return t1, min(t2, t[-1])


def harvest_figures(tab):
    t = tab.t
    voc = tab["v(m_voc)"][0]
    tbeam = tab["v(m_tbeam)"][0]
    vddl = tab["v(m_vddl)"][0]
    t1, t2 = second_period(tab)
    vst = tab["v(vstore)"]
    out = {}
    p = harvest.pstore(t, vst, C_STORE, t1, t2)
    out["pstore_uw"] = p * 1e6
    out["gain"] = p / harvest.p_far(CP, FP, voc)
    win = harvest.half_cycle_windows(tbeam, FP, 2, 2)
    pct = harvest.energy_per_half_cycle_pct(t, vst, C_STORE, CP, voc, win)
    out["energy_pct"] = harvest.worst(pct)
    # extractions = rises of ZEN, FAULTs = rises of FAULT, per beam period (the window)
    zen = tab["v(xdut.zen)"]
    out["extractions_p2"] = len(crossings(t, zen, vddl / 2, "rise", t1, t2))
    out["faults_p2"] = len(crossings(t, tab["v(fault)"], vddl / 2, "rise", t1, t2))
    out["extractions_p1"] = len(crossings(t, zen, vddl / 2, "rise", tbeam, t1))
    # beam stress over the whole run, LX stress once the supplies and the store are up
    vp, vn = tab["v(vp)"], tab["v(vn)"]
    out["vp_peak_v"] = max(abs(a - b) for a, b in zip(vp, vn))
    out["vpn_max_v"] = max(max(vp), max(vn))
    out.update(stress_figures(tab))
    # residual on Cp at each flyback start (ZC falling while ZEN is up)
    res = []
    zc = tab["v(xdut.zc)"]
    for tz in crossings(t, zc, vddl / 2, "fall"):
        if value_at(t, zen, tz) > vddl / 2:
            res.append(abs(value_at(t, vp, tz) - value_at(t, vn, tz)))
    out["vres_max_v"] = max(res) if res else float("nan")
    out["extractions_total"] = len(crossings(t, zen, vddl / 2, "rise"))
    # supply currents, averaged over the window (the probe's current is negative when the
    # source delivers)
    out["ichip_ua"] = -1e6 * mean(t, tab["i(vchip)"], t1, t2)
    out["iddl_ua"] = -1e6 * mean(t, tab["i(vddls)"], t1, t2)
    return out


def supplies_up_at(tab):
    return harvest.supplies_up(tab.t, [
        (tab["v(vchip)"], tab["v(m_vdd)"][0], 0.95),
        (tab["v(vddl)"], tab["v(m_vddl)"][0], 0.95),
        (tab["v(vstore)"], tab["v(m_vstore)"][0], 0.98),
    ])


def event_figures(tab):
    """Extractions and FAULTs in the second beam period and ARMED at the run's end, for the
    runs that judge the sequence rather than the energy (a growing beam, a PD release)."""
    t = tab.t
    vddl = tab["v(m_vddl)"][0]
    t1, t2 = second_period(tab)
    zen = tab["v(xdut.zen)"]
    out = {
        "extractions_p2": len(crossings(t, zen, vddl / 2, "rise", t1, t2)),
        "faults_p2": len(crossings(t, tab["v(fault)"], vddl / 2, "rise", t1, t2)),
        "armed_end": 1 if value_at(t, tab["v(armed)"], t[-1]) > vddl / 2 else 0,
    }
    out.update(stress_figures(tab))
    return out


def fault_figures(tab):
    """A run whose extraction cannot finish: FAULTs, the highest voltage on the beam, LX, VHI
    and store nodes once the supplies are up, and the store's drop from then to the end."""
    t = tab.t
    vddl = tab["v(m_vddl)"][0]
    start = supplies_up_at(tab)
    nodes = ["v(vp)", "v(vn)", "v(lxa)", "v(lxb)", "v(xdut.xana.vhi)", "v(vstore)"]
    highest = max(max(window(t, tab[n], start, t[-1])[1]) for n in nodes)
    vst = tab["v(vstore)"]
    return {
        "faults": len(crossings(t, tab["v(fault)"], vddl / 2, "rise", start, t[-1])),
        "extractions": len(crossings(t, tab["v(xdut.zen)"], vddl / 2, "rise", start, t[-1])),
        "node_max_v": highest,
        "store_drop_mv": 1e3 * (value_at(t, vst, start) - vst[-1]),
    }


def stress_figures(tab):
    """max V(LXB), min V(LXA) and max V(LXA) - V(VHI) from the instant when VCHIP and VDDL
    are at 95 % and the store at 98 % of their settings. Before it the bench's supply ramps
    and store precharge move these nodes, and no extraction has run."""
    t = tab.t
    start = supplies_up_at(tab)
    out = harvest.stress(t, tab["v(lxa)"], tab["v(lxb)"], tab["v(xdut.xana.vhi)"], start)
    out["stress_from_us"] = start * 1e6
    return out


def zcd_figures(tab):
    """Flyback end minus inductor-current zero for each extraction of the run."""
    t = tab.t
    vhi = tab["v(xdut.xana.vhi)"]
    vddl = tab["v(m_vddl)"][0]
    zen = tab["v(xdut.zen)"]
    # each extraction: ZEN high, with 2 us after its fall for the gate's own delay
    ups = crossings(t, zen, vddl / 2, "rise")
    downs = crossings(t, zen, vddl / 2, "fall")
    windows = [(a, min([b for b in downs if b > a], default=t[-1]) + 2e-6) for a in ups]
    if not windows:
        raise MeasureError("no extraction (ZEN never rose)")
    errs = timing.flyback_end_errors(t, tab["i(vli)"], tab["v(xdut.xana.gr)"], max(vhi),
                                     windows)
    out = {"error_ns": 1e9 * sum(errs) / len(errs), "extractions": len(errs)}
    out["error_worst_ns"] = 1e9 * max(errs, key=abs)
    return out


def wakeup_figures(tab):
    """ARMED after PD release; the first extraction after it."""
    t = tab.t
    vddl = tab["v(m_vddl)"][0]
    t_rel = tab["v(m_tpd)"][0]
    out = {"armed_us": 1e6 * timing.first_rise(t, tab["v(armed)"], vddl / 2, t_rel)}
    iref = tab["@n.xdut.xana.xref.x1.xm5.nsg13_hv_nmos[ids]"]
    out["ref_settle_us"] = 1e6 * timing.settle_time(t, iref, t_rel)
    out["iref_na"] = 1e9 * iref[-1]
    zen = tab["v(xdut.zen)"]
    out["extractions"] = len(crossings(t, zen, vddl / 2, "rise", t_rel, t[-1]))
    out["faults"] = len(crossings(t, tab["v(fault)"], vddl / 2, "rise", t_rel, t[-1]))
    return out


PD_WINDOW = 0.4e-3   # s, the settled stretch at the end of a pd run


def pd_figures(tab):
    """Settled power-down currents over the last PD_WINDOW of the run, and the extraction that
    PD entry forced. macro_vddl_na is the macro's own VDDL current; the pd bench
    (measure/pd_bench.py) adds the sequencer's stdcell transistors' to it for ilogic_na."""
    t = tab.t
    vddl = tab["v(m_vddl)"][0]
    t_pd = tab["v(m_tpd)"][0]
    a, b = t[-1] - PD_WINDOW, t[-1]
    if a < t_pd + 0.2e-3:
        raise MeasureError("the run ends too soon after PD to be settled")
    zen = tab["v(xdut.zen)"]
    return {
        "ichip_na": -1e9 * mean(t, tab["i(vchip)"], a, b),
        "macro_vddl_na": -1e9 * mean(t, tab["i(vddls)"], a, b),
        "istore_na": 1e9 * mean(t, tab["i(vstp)"], a, b),
        "extractions_after_pd": len(crossings(t, zen, vddl / 2, "rise", t_pd, b)),
        "armed_end": 1 if value_at(t, tab["v(armed)"], b) > vddl / 2 else 0,
    }


# power switches: (figure, device current vectors); each device's drain current
SWITCHES = (
    ("sw1", ("@n.xdut.xana.xpst.xpwr.xs1pp.nsg13_hv_pmos[ids]",
             "@n.xdut.xana.xpst.xpwr.xs1pn.nsg13_hv_nmos[ids]",
             "@n.xdut.xana.xpst.xpwr.xs1np.nsg13_hv_pmos[ids]",
             "@n.xdut.xana.xpst.xpwr.xs1nn.nsg13_hv_nmos[ids]")),
    ("sw2", ("@n.xdut.xana.xpst.xpwr.xs2.nsg13_hv_nmos[ids]",)),
    ("sw3", ("@n.xdut.xana.xpst.xpwr.xs3.nsg13_hv_nmos[ids]",)),
    ("swr", ("@n.xdut.xana.xpst.xpwr.xsr.nsg13_hv_pmos[ids]",)),
)


def vddl_figures(tab, up=20e-6, quiet=0.5e-3, span=1e-6):
    """The store and the power switches while VDDL is late and after it is lost while armed.

    VCHIP and the store are up by `up`, VDDL rises at tvddl and falls at tvddloff. The store's
    charge is counted from `up`. Peak currents are the largest means over `span` (a switch
    conducting, not a gate's switching charge), taken from `quiet`, once the power-up has
    settled (the inductor current it leaves decays through the parked loop, tau ~50 us); the
    power-up's own peaks are printed apart (pu_*)."""
    t = tab.t
    vddl = tab["v(m_vddl)"][0]
    t_on = tab["v(m_tvddl)"][0]
    t_off = tab["v(m_tvddloff)"][0]
    end = t[-1]
    if not up < quiet < t_on < t_off < end:
        raise MeasureError(f"expected {up:g} < {quiet:g} < tvddl {t_on:g} < tvddloff {t_off:g} "
                           f"< end {end:g}")
    armed = crossings(t, tab["v(armed)"], vddl / 2, "rise", t_on, t_off)
    if not armed:
        raise MeasureError("ARMED did not rise between VDDL's rise and its loss")
    istore = tab["i(vstp)"]
    out = {
        "armed_us": 1e6 * (armed[0] - t_on),
        "store_loss_nc": 1e9 * integral(t, istore, up, end),
        "loss_late_nc": 1e9 * integral(t, istore, up, t_off),
        "loss_lost_nc": 1e9 * integral(t, istore, t_off, end),
        "store_peak_ua": 1e6 * abs(peak_mean_abs(t, istore, quiet, end, span)),
        "pu_store_peak_ua": 1e6 * abs(peak_mean_abs(t, istore, up, quiet, span)),
    }
    for name, vectors in SWITCHES:
        for key, a, b in ((f"{name}_peak_ua", quiet, end), (f"pu_{name}_peak_ua", t[0], quiet)):
            out[key] = 1e6 * max(abs(peak_mean_abs(t, tab[v], a, b, span)) for v in vectors)
    lock = tab["v(xdut.xana.lock)"]
    out["locked_end"] = value_at(t, lock, end) / tab["v(m_vdd)"][0]
    return out


def main(argv):
    modes = {"harvest": harvest_figures, "events": event_figures, "fault": fault_figures,
             "zcd": zcd_figures, "wakeup": wakeup_figures, "vddl": vddl_figures}
    if len(argv) < 2 or argv[1] not in modes:
        print("usage: python3 -m measure.post harvest|events|fault|zcd|wakeup|vddl [RUN_FOLDER]",
              file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        tab = read_table(os.path.join(folder, "harvest.txt"))
        figs = modes[argv[1]](tab)
    except MeasureError as e:
        print(f"measure error: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
