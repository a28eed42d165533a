"""Short tests of the project's measurements: known answers tight enough to catch a factor
of 2 or a swapped edge or sign, worst-case picks in both orders, and inputs that must fail."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from measure import harvest, post, timing, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402


def ramp(n, t0, t1):
    return [t0 + (t1 - t0) * i / (n - 1) for i in range(n)]


def test_stored_energy_known_answer():
    t = [0.0, 1e-3]
    v = [2.5, 2.6]
    e = harvest.stored_energy(t, v, 47e-6, 0.0, 1e-3)
    assert e == pytest.approx(47e-6 / 2 * (2.6 ** 2 - 2.5 ** 2), rel=1e-9)
    assert harvest.pstore(t, v, 47e-6, 0.0, 1e-3) == pytest.approx(e / 1e-3, rel=1e-9)


def test_stored_energy_sign_follows_direction():
    t = [0.0, 1e-3]
    assert harvest.stored_energy(t, [2.6, 2.5], 47e-6, 0.0, 1e-3) < 0


def test_p_far():
    assert harvest.p_far(18e-9, 250, 1.0) == pytest.approx(4.5e-6, rel=1e-12)


def test_half_cycle_windows_centred_on_current_zeros():
    w = harvest.half_cycle_windows(1e-3, 250, 2, 2)
    assert w[0] == pytest.approx((4e-3, 6e-3))
    assert w[1] == pytest.approx((6e-3, 8e-3))


def staircase(steps):
    # a store voltage that jumps at the middle of each 2 ms window
    t, v = [0.0], [2.5]
    level = 2.5
    for k, dv in enumerate(steps):
        tm = (k + 0.5) * 2e-3
        t += [tm, tm + 1e-6]
        v += [level, level + dv]
        level += dv
    t.append(len(steps) * 2e-3)
    v.append(level)
    return t, v


@pytest.mark.parametrize("steps", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_energy_per_half_cycle_and_worst_both_orders(steps):
    t, v = staircase(steps)
    w = [(0.0, 2e-3), (2e-3, 4e-3)]
    pct = harvest.energy_per_half_cycle_pct(t, v, 47e-6, 18e-9, 0.6, w)
    ideal = 2 * 18e-9 * 0.36
    v1 = 2.5 + steps[0]
    want = [47e-6 / 2 * (v1 ** 2 - 2.5 ** 2) / ideal * 100,
            47e-6 / 2 * ((v1 + steps[1]) ** 2 - v1 ** 2) / ideal * 100]
    assert pct == pytest.approx(want, rel=1e-6)
    assert harvest.worst(pct) == pytest.approx(min(want), rel=1e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        harvest.worst([])


def flyback(t_zero, t_gate, gate_rises=True):
    t = ramp(2001, 0.0, 20e-6)
    il = [7e-3 * (1 - a / t_zero) if a < t_zero else -1e-5 for a in t]
    if gate_rises:
        g = [0.0 if a < t_gate else 3.0 for a in t]
    else:
        g = [3.0 if a < t_gate else 0.0 for a in t]
    return t, il, g


def test_flyback_late_and_early_signs():
    t, il, g = flyback(10e-6, 10.1e-6)
    e = timing.flyback_end_errors(t, il, g, 3.0)
    assert e[0] == pytest.approx(100e-9, abs=15e-9)
    t, il, g = flyback(10e-6, 9.8e-6)
    e = timing.flyback_end_errors(t, il, g, 3.0)
    assert e[0] == pytest.approx(-200e-9, abs=15e-9)


def test_flyback_early_end_with_slow_decay_after_it():
    # the gate rises 300 ns before the ramp's zero; after it the current decays slowly
    # (parked path, tau 50 us) and never crosses zero: the zero is extrapolated on the ramp
    t = ramp(4001, 0.0, 20e-6)
    te = 9.7e-6
    i_te = 7e-3 * (1 - te / 10e-6)
    il = [7e-3 * (1 - a / 10e-6) if a < te else i_te * math.exp(-(a - te) / 50e-6) for a in t]
    g = [0.0 if a < te else 3.0 for a in t]
    e = timing.flyback_end_errors(t, il, g, 3.0)
    assert e[0] == pytest.approx(-300e-9, abs=15e-9)


def test_flyback_windows_drop_rises_outside_extractions():
    t, il, g = flyback(10e-6, 10.1e-6)
    g = [3.0 if a < 1e-6 else v for a, v in zip(t, g)]  # a power-up rise before the window
    g[0] = 0.0
    e = timing.flyback_end_errors(t, il, g, 3.0, windows=[(5e-6, 12e-6)])
    assert len(e) == 1
    assert e[0] == pytest.approx(100e-9, abs=15e-9)
    with pytest.raises(MeasureError):
        timing.flyback_end_errors(t, il, g, 3.0, windows=[(12e-6, 20e-6)])


def test_flyback_swapped_gate_edge_fails():
    t, il, g = flyback(10e-6, 10.1e-6, gate_rises=False)
    with pytest.raises(MeasureError):
        timing.flyback_end_errors(t, il, g, 3.0)


def test_flyback_with_no_current_zero_fails():
    t = ramp(101, 0.0, 20e-6)
    il = [1e-3] * len(t)   # flat: no zero before the end and nothing decaying to extrapolate
    g = [0.0 if a < 10e-6 else 3.0 for a in t]
    with pytest.raises(MeasureError):
        timing.flyback_end_errors(t, il, g, 3.0)


def test_peak_detector_known_delay_and_drop():
    fp = 250.0
    t = ramp(20001, 0.0, 2e-3)
    vd = [2.0 * math.sin(2 * math.pi * fp * a) for a in t]
    t_peak = 1e-3
    t_fire = t_peak + 100e-6
    pk = [1.2 if a >= t_fire else 0.0 for a in t]
    (delay, drop), = timing.peak_detector(t, vd, pk, 1.2, 0.0)
    assert delay == pytest.approx(100e-6, abs=0.5e-6)
    assert drop == pytest.approx(2.0 * (1 - math.cos(2 * math.pi * fp * 100e-6)), rel=0.02)


def test_settle_time_exponential():
    tau = 50e-6
    t = ramp(5001, 0.0, 1e-3)
    y = [0.0 if a < 100e-6 else 20e-9 * (1 - math.exp(-(a - 100e-6) / tau)) for a in t]
    s = timing.settle_time(t, y, 100e-6)
    assert s == pytest.approx(tau * math.log(20), rel=0.02)


def test_settle_never_fails():
    t = ramp(101, 0.0, 1e-3)
    y = [a for a in t]
    y[-1] = 1.0
    with pytest.raises(MeasureError):
        timing.settle_time(t, y, 0.0, final=2.0)


def test_first_rise_and_edge():
    t = ramp(1001, 0.0, 1e-3)
    y = [0.0 if a < 400e-6 else 1.2 for a in t]
    assert timing.first_rise(t, y, 0.6, 10e-6) == pytest.approx(390e-6, abs=2e-6)
    with pytest.raises(MeasureError):
        timing.first_rise(t, [1.2 - a for a in y], 0.6, 10e-6)


def rail(t, top, t_ramp):
    return [top * min(a / t_ramp, 1.0) for a in t]


@pytest.mark.parametrize("late", ["vchip", "store"])
def test_supplies_up_waits_for_the_last_rail(late):
    t = ramp(2001, 0.0, 40e-6)
    vchip = rail(t, 3.0, 20e-6 if late == "vchip" else 10e-6)
    store = rail(t, 2.5, 20e-6 if late == "store" else 5e-6)
    up = harvest.supplies_up(t, [(vchip, 3.0, 0.95), (store, 2.5, 0.98)])
    want = 0.95 * 20e-6 if late == "vchip" else 0.98 * 20e-6
    assert up == pytest.approx(want, abs=0.05e-6)


def test_supplies_up_fails_when_a_rail_stays_low():
    t = ramp(101, 0.0, 40e-6)
    with pytest.raises(MeasureError):
        harvest.supplies_up(t, [(rail(t, 3.0, 10e-6), 3.0, 0.95), (rail(t, 1.0, 10e-6), 1.2, 0.95)])
    with pytest.raises(MeasureError):
        harvest.supplies_up(t, [])


def lx_run(first, second):
    # precharge spike at 3 us (before the start), then two extractions at 50 and 60 us; each
    # entry is (LXB peak, LXA dip, LXA over VHI)
    t = ramp(4001, 0.0, 80e-6)
    lxb, lxa, vhi = [0.0] * len(t), [0.0] * len(t), [3.0] * len(t)
    for centre, (b, a, over) in [(3e-6, (4.1, -0.9, 0.85)), (50e-6, first), (60e-6, second)]:
        for i, x in enumerate(t):
            if abs(x - centre) < 0.2e-6:
                lxb[i], lxa[i] = b, 3.0 + over
            elif abs(x - centre - 1e-6) < 0.2e-6:
                lxa[i] = a
    return t, lxa, lxb, vhi


@pytest.mark.parametrize("order", [0, 1])
def test_stress_after_start_picks_each_extreme(order):
    big, small = (3.4, -0.30, 0.25), (3.1, -0.15, 0.05)
    pair = (big, small) if order == 0 else (small, big)
    t, lxa, lxb, vhi = lx_run(*pair)
    s = harvest.stress(t, lxa, lxb, vhi, 20e-6)
    assert s["lxb_max_v"] == pytest.approx(3.4)
    assert s["lxa_min_v"] == pytest.approx(-0.30)
    assert s["lxa_over_vhi_v"] == pytest.approx(0.25)
    everything = harvest.stress(t, lxa, lxb, vhi, 0.0)
    assert everything["lxb_max_v"] == pytest.approx(4.1)
    assert everything["lxa_over_vhi_v"] == pytest.approx(0.85)


def stress_table(with_vchip=True):
    t, lxa, lxb, vhi = lx_run((3.2, -0.16, 0.1), (3.1, -0.15, 0.05))
    cols = {"time": t, "v(lxa)": lxa, "v(lxb)": lxb, "v(xdut.xana.vhi)": vhi,
            "v(vddl)": rail(t, 1.2, 10e-6), "v(vstore)": rail(t, 3.0, 5e-6),
            "v(m_vdd)": [3.0] * len(t), "v(m_vddl)": [1.2] * len(t), "v(m_vstore)": [3.0] * len(t)}
    if with_vchip:
        cols["v(vchip)"] = rail(t, 3.0, 10e-6)
    return waves.Table(list(cols), cols)


def test_stress_figures_start_when_supplies_and_store_are_up():
    s = post.stress_figures(stress_table())
    assert s["stress_from_us"] == pytest.approx(9.5, abs=0.05)
    assert s["lxb_max_v"] == pytest.approx(3.2)
    assert s["lxa_over_vhi_v"] == pytest.approx(0.1)


def test_stress_figures_without_vchip_fails():
    with pytest.raises(MeasureError):
        post.stress_figures(stress_table(with_vchip=False))


def write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return str(p)


def test_read_table_good(tmp_path):
    p = write(tmp_path, "time v(a) v(b)\n0 1 2\n1e-6 1.5 2.5\n")
    tab = waves.read_table(p)
    assert tab.t == [0.0, 1e-6]
    assert tab["V(A)"] == [1.0, 1.5]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "0 1\n1 2\n2 3\n",
    "time v(a)\n0 1\n1e-6 x\n",
    "time v(a)\n0 1\n1e-6\n",
    "time v(a)\n1e-6 1\n0 2\n",
    "time v(a)\n0 nan\n1e-6 1\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        waves.read_table(write(tmp_path, text))


def test_read_table_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(str(tmp_path / "none.txt"))
    tab = waves.read_table(write(tmp_path, "time v(a)\n0 1\n1e-6 2\n"))
    with pytest.raises(MeasureError):
        tab["v(b)"]


def sequence_table(faults_at, zen_at, armed_end=True, store_end=3.0, spike=None):
    # supplies up by 10 us, the beam from 0.45 ms; FAULT and ZEN pulse at the given instants
    t = ramp(20001, 0.0, 7.5e-3)
    cols = {"time": t,
            "v(vchip)": rail(t, 3.0, 10e-6), "v(vddl)": rail(t, 1.2, 10e-6),
            "v(vstore)": [3.0 if x > 5e-6 else 3.0 * x / 5e-6 for x in t],
            "v(m_vdd)": [3.0] * len(t), "v(m_vddl)": [1.2] * len(t), "v(m_vstore)": [3.0] * len(t),
            "v(m_tbeam)": [0.45e-3] * len(t)}
    cols["v(vstore)"][-1] = store_end
    pulse = lambda times: [1.2 if any(0 <= x - a < 20e-6 for a in times) else 0.0 for x in t]
    cols["v(fault)"] = pulse(faults_at)
    cols["v(xdut.zen)"] = pulse(zen_at)
    cols["v(armed)"] = [1.2 if (x > 0.4e-3 and (armed_end or x < 7e-3)) else 0.0 for x in t]
    for n in ("v(vp)", "v(vn)", "v(lxa)", "v(lxb)"):
        cols[n] = [0.5] * len(t)
    cols["v(xdut.xana.vhi)"] = [3.0] * len(t)
    if spike:
        when, level = spike
        cols["v(lxa)"] = [level if abs(x - when) < 1e-6 else 0.5 for x in t]
    return waves.Table(list(cols), cols)


def test_event_figures_count_in_the_second_period_only():
    tab = sequence_table(faults_at=[1.0e-3, 5.0e-3], zen_at=[2.45e-3, 4.45e-3, 6.45e-3])
    f = post.event_figures(tab)
    assert f["extractions_p2"] == 2
    assert f["faults_p2"] == 1
    assert f["armed_end"] == 1
    assert post.event_figures(sequence_table([], [], armed_end=False))["armed_end"] == 0


def test_event_figures_short_run_fails():
    tab = sequence_table([], [])
    short = waves.Table(tab.names, {k: v[:10000] for k, v in tab.cols.items()})
    with pytest.raises(MeasureError):
        post.event_figures(short)


@pytest.mark.parametrize("order", [0, 1])
def test_fault_figures_highest_node_and_store_drop(order):
    spikes = [(2.0e-3, 3.9), (3.0e-3, 3.4)]
    tab = sequence_table(faults_at=[2.6e-3], zen_at=[2.45e-3], store_end=2.99,
                         spike=spikes[order])
    f = post.fault_figures(tab)
    assert f["faults"] == 1
    assert f["extractions"] == 1
    assert f["node_max_v"] == pytest.approx(spikes[order][1])
    assert f["store_drop_mv"] == pytest.approx(10.0, abs=1e-6)


def test_fault_figures_ignore_the_precharge_and_need_vhi():
    tab = sequence_table([], [], spike=(3e-6, 5.0))
    assert post.fault_figures(tab)["node_max_v"] == pytest.approx(3.0)
    cols = dict(tab.cols)
    del cols["v(xdut.xana.vhi)"]
    with pytest.raises(MeasureError):
        post.fault_figures(waves.Table([n for n in tab.names if n != "v(xdut.xana.vhi)"], cols))


def cpu_tree(tmp_path, logs):
    for rel, text in logs.items():
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return str(tmp_path)


def test_cputime_sums_each_bench(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "cputime", os.path.join(os.path.dirname(__file__), "..", "scripts", "cputime.py"))
    cputime = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cputime)
    top = cpu_tree(tmp_path, {
        "vmsece/spec/zcd/tt_1/run.log": "x\nTotal analysis time (seconds) = 30\n",
        "vmsece/spec/zcd/tt_2/run.log": "Total analysis time (seconds) = 90\n",
        "vmsece/spec/pkd/tt/run.log": "Total analysis time (seconds) = 12.5\n",
    })
    runs = cputime.collect(top)
    assert sorted(runs["vmsece/zcd"]) == [30.0, 90.0]
    assert runs["vmsece/pkd"] == [12.5]
    text = cputime.table(runs)
    assert "| vmsece/zcd | 2 | 30-90 | 2.0 |" in text
    assert "| all | 3 | | 2.2 |" in text
    (tmp_path / "vmsece/spec/pkd/ff/run.log").parent.mkdir(parents=True)
    (tmp_path / "vmsece/spec/pkd/ff/run.log").write_text("stopped early\n")
    with pytest.raises(ValueError):
        cputime.collect(top)

def test_integral_known_answer_and_sign():
    t = ramp(1001, 0.0, 1e-3)
    assert waves.integral(t, [1e-6] * len(t), 0.0, 1e-3) == pytest.approx(1e-9, rel=1e-9)
    tri = [2e-6 * a / 1e-3 for a in t]
    assert waves.integral(t, tri, 0.0, 1e-3) == pytest.approx(1e-9, rel=1e-6)
    assert waves.integral(t, [-a for a in tri], 0.0, 0.5e-3) == pytest.approx(-0.25e-9, rel=1e-3)


@pytest.mark.parametrize("first,second", [(3e-6, -5e-6), (-5e-6, 3e-6)])
def test_peak_mean_abs_picks_the_larger_magnitude_in_both_orders(first, second):
    t = ramp(1001, 0.0, 100e-6)
    y = [first if 20e-6 <= a < 30e-6 else second if 60e-6 <= a < 70e-6 else 0.0 for a in t]
    assert waves.peak_mean_abs(t, y, 0.0, 100e-6, 1e-6) == pytest.approx(-5e-6, rel=1e-6)
    assert waves.peak_mean_abs(t, y, 50e-6, 100e-6, 1e-6) == pytest.approx(second, rel=1e-6)


def test_peak_mean_abs_passes_a_step_and_averages_a_spike():
    t = ramp(10001, 0.0, 100e-6)
    y = [5e-6 if 60e-6 <= a < 70e-6 else 0.0 for a in t]
    y[2000] = 26e-6  # one 10 ns sample at 20 us: 0.26 nC over 1 us would read 0.26 uA
    assert waves.peak_mean_abs(t, y, 0.0, 100e-6, 1e-6) == pytest.approx(5e-6, rel=1e-3)
    assert waves.peak_mean_abs(t, y, 0.0, 50e-6, 1e-6) == pytest.approx(0.26e-6, rel=0.02)
    neg = [-v for v in y]
    assert waves.peak_mean_abs(t, neg, 0.0, 100e-6, 1e-6) == pytest.approx(-5e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        waves.peak_mean_abs(t, y, 0.0, 0.5e-6, 1e-6)


def test_peak_mean_abs_and_integral_need_samples():
    t = ramp(11, 0.0, 10e-6)
    with pytest.raises(MeasureError):
        waves.peak_mean_abs(t, [0.0] * len(t), 20e-6, 30e-6, 1e-6)
    with pytest.raises(MeasureError):
        waves.integral(t, [0.0] * len(t), 20e-6, 30e-6)


SWITCH_VECTORS = [v for _, vs in post.SWITCHES for v in vs]


def vddl_table(tmp_path, armed_at=1.2e-3, store_ua=0.5, swr_peak=2e-6, lock_end=3.0):
    """A vddl_late table (1 us samples): VDDL up at 1 ms and lost at 1.45 ms, the run ends at
    1.6 ms; 50 uA from the store in its precharge, then a constant current with 5 us of -30 uA
    at 0.1 ms (the power-up), and 5 us of SWR current at 0.8 ms."""
    names = ["time", "v(armed)", "i(vstp)", "v(xdut.xana.lock)", "v(m_vddl)", "v(m_vdd)",
             "v(m_tvddl)", "v(m_tvddloff)"] + SWITCH_VECTORS
    rows = []
    for a in ramp(1601, 0.0, 1.6e-3):
        armed = 1.2 if armed_at is not None and armed_at <= a < 1.46e-3 else 0.0
        lock = lock_end if a > 1.5e-3 else 0.0
        row = [a, armed, store_ua * 1e-6 if a >= 18e-6 else 50e-6, lock, 1.2, 3.0, 1e-3, 1.45e-3]
        if 0.1e-3 <= a < 0.105e-3:
            row[2] = -30e-6
        row += [0.0] * len(SWITCH_VECTORS)
        if 0.8e-3 <= a < 0.805e-3:
            row[names.index("@n.xdut.xana.xpst.xpwr.xsr.nsg13_hv_pmos[ids]")] = -swr_peak
        rows.append(row)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in r) for r in rows)
    return waves.read_table(write(tmp_path, text + "\n"))


def test_vddl_figures_known_answer(tmp_path):
    f = post.vddl_figures(vddl_table(tmp_path))
    spike = -30.5e-6 * 5e-6  # the -30 uA plateau against the 0.5 uA it replaces
    assert f["store_loss_nc"] == pytest.approx((0.5e-6 * 1.58e-3 + spike) * 1e9, rel=1e-3)
    assert f["loss_late_nc"] == pytest.approx((0.5e-6 * 1.43e-3 + spike) * 1e9, rel=1e-3)
    assert f["loss_lost_nc"] == pytest.approx(0.5e-6 * 0.15e-3 * 1e9, rel=1e-3)
    assert f["store_peak_ua"] == pytest.approx(0.5, rel=1e-6)
    assert f["pu_store_peak_ua"] == pytest.approx(30, rel=1e-6)
    assert f["swr_peak_ua"] == pytest.approx(2.0, rel=1e-6)
    assert f["pu_swr_peak_ua"] == 0.0
    assert f["sw2_peak_ua"] == 0.0
    assert f["armed_us"] == pytest.approx(200, abs=1.5)
    assert f["locked_end"] == pytest.approx(1.0)


def test_vddl_figures_fail_without_arming_or_a_vector(tmp_path):
    with pytest.raises(MeasureError):
        post.vddl_figures(vddl_table(tmp_path, armed_at=None))
    tab = vddl_table(tmp_path)
    del tab.cols["@n.xdut.xana.xpst.xpwr.xs2.nsg13_hv_nmos[ids]"]
    with pytest.raises(MeasureError):
        post.vddl_figures(tab)
