"""Short tests of the model bench's own arithmetic and parsing."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from measure import model_bench as mb  # noqa: E402
from measure.waves import MeasureError  # noqa: E402


def test_tdet_known_answer():
    # a 2.0 V peak that has fallen by 1.0 V (half its swing) is a quarter period late
    assert mb.tdet_from_lag(1.0, 2.0, 250.0) == pytest.approx(1e-3, rel=1e-9)
    # 20 mV below a 2.0 V peak: acos(0.98) / (2 pi 250)
    assert mb.tdet_from_lag(0.02, 2.0, 250.0) == pytest.approx(math.acos(0.98) / (500 * math.pi))


def test_tdet_grows_with_lag_and_catches_a_factor_of_two():
    small = mb.tdet_from_lag(0.01, 2.0, 250.0)
    large = mb.tdet_from_lag(0.04, 2.0, 250.0)
    assert large == pytest.approx(2 * small, rel=0.01)


def test_tdet_rejects_bad_input():
    with pytest.raises(MeasureError):
        mb.tdet_from_lag(-0.01, 2.0, 250.0)
    with pytest.raises(MeasureError):
        mb.tdet_from_lag(0.01, 0.0, 250.0)


def test_extraction_time_known_answer():
    # EXT1 a quarter period of 2.2 mH with 18 nF, EXT2 the peak current down at 2.5 V
    t = mb.extraction_time(2.0, 2.5)
    ext1 = math.pi / 2 * math.sqrt(2.2e-3 * 18e-9)
    ext2 = 2.2e-3 * 2.0 * math.sqrt(18e-9 / 2.2e-3) / 2.5
    assert t == pytest.approx(ext1 + ext2, rel=1e-12)
    assert 14e-6 < t < 16e-6
    with pytest.raises(MeasureError):
        mb.extraction_time(2.0, 0.0)


def test_error_pct_both_orders():
    assert mb.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert mb.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert mb.error_pct(10.0, 5.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        mb.error_pct(1.0, 0.0)


def test_figures_and_window_lines():
    text = "noise\ntransfer_pct = 77.93\nwindow 5 peak 1.5 lag_mv 18.0\nwindow 6 peak 2 lag_mv 20.455\nx = 1\nx = 2\n"
    figs = mb.figures(text)
    assert figs["transfer_pct"] == pytest.approx(77.93)
    assert figs["x"] == 2
    assert mb.window_lag(text, 6) == (2.0, pytest.approx(0.020455))
    with pytest.raises(MeasureError):
        mb.window_lag(text, 7)
    with pytest.raises(MeasureError):
        mb.need(figs, "residual_mv", "blk_pwr")


def test_garbled_figure_is_not_read():
    figs = mb.figures("transfer_pct = 7x.9\nresidual_mv =\n")
    assert "transfer_pct" not in figs and "residual_mv" not in figs


def test_set_params_and_missing_name():
    lines = [".param vstore=3.0 vcp={vstore+0.1} tshift=0", ".param r1={rlx+13}"]
    out = mb.set_params(lines, {"vstore": 2.5, "vcp": 2.0})
    assert out[0] == ".param vstore=2.5 vcp=2.0 tshift=0"
    assert out[1] == lines[1]
    with pytest.raises(MeasureError):
        mb.set_params(lines, {"voc": 1.0})


def test_flat_probes_touch_only_the_core():
    out = mb.flat_probes(["meas tran a find v(xc.xp.vt) at=1m", ".save v(xdut.xana.vhi) v(xdut.zen)"])
    assert out == ["meas tran a find v(xc.xp_vt) at=1m", ".save v(xdut.xana.vhi) v(xdut.zen)"]


sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import charge  # noqa: E402
import pstore_plot  # noqa: E402


def test_time_to_known_answer_and_no_crossing():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [1.8, 2.2, 2.6, 3.0]
    assert charge.time_to(t, v, 3.0) == pytest.approx(3.0)
    assert charge.time_to(t, v, 2.0) == pytest.approx(0.5)
    with pytest.raises(RuntimeError):
        charge.time_to(t, v, 3.1)


def test_read_params_missing_and_garbled(tmp_path):
    good = tmp_path / "p.txt"
    good.write_text("# header\nvdrop = 0.002\nvres = 0.004\neta = 0.78\ntdet = 1.3e-4\niq = 3.5e-7\n")
    assert charge.read_params(good)["eta"] == pytest.approx(0.78)
    short = tmp_path / "s.txt"
    short.write_text("vdrop = 0.002\nvres = 0.004\neta = 0.78\ntdet = 1.3e-4\n")
    with pytest.raises(ValueError):
        charge.read_params(short)
    bad = tmp_path / "b.txt"
    bad.write_text("vdrop = 0.002\neta: 0.78\n")
    with pytest.raises(ValueError):
        charge.read_params(bad)


def test_transistor_points_read_the_folder_names(tmp_path):
    for folder, text in [("sece/tt", "pstore_uw = 13.19\n"), ("halfcycle/tt_vstore_3.0", "pstore_uw = 4.76\n"),
                         ("halfcycle/ss_cold_vstore_1.8", "pstore_uw = 9.99\n")]:
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "post.log").write_text(text)
    points = sorted(pstore_plot.transistor_points(str(tmp_path)))
    assert points == [(0.6, 3.0, 4.76, "halfcycle"), (1.0, 2.5, 13.19, "sece")]
    (tmp_path / "vmsece" / "tt").mkdir(parents=True)
    (tmp_path / "vmsece" / "tt" / "post.log").write_text("gain = 3.0\n")
    with pytest.raises(RuntimeError):
        pstore_plot.transistor_points(str(tmp_path))
