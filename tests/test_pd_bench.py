"""Short tests of the pd bench's sum of the macro's and the logic's VDDL currents."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from measure import pd_bench  # noqa: E402
from measure.waves import MeasureError, read_table  # noqa: E402


def write_table(path, t, i):
    with open(path, "w") as fh:
        fh.write("time i(vddls)\n")
        for a, b in zip(t, i):
            fh.write(f"{a:.9e} {b:.9e}\n")


def test_logic_current_known_answer_and_sign(tmp_path):
    # 20 nA drawn from the supply (the source's current is negative) over the last 0.4 ms,
    # 100 nA before it: only the window counts, and the sign comes out positive
    t = [i * 0.05e-3 for i in range(62)]          # 0 .. 3.05 ms
    i = [-100e-9 if x < 2.65e-3 - 1e-12 else -20e-9 for x in t]
    p = tmp_path / "logic.txt"
    write_table(p, t, i)
    assert pd_bench.logic_current_na(read_table(str(p)), 3.05e-3) == pytest.approx(20.0, rel=0.02)


def test_logic_run_of_another_length_fails(tmp_path):
    t = [i * 0.05e-3 for i in range(60)]          # ends at 2.95 ms
    p = tmp_path / "logic.txt"
    write_table(p, t, [-20e-9] * len(t))
    with pytest.raises(MeasureError):
        pd_bench.logic_current_na(read_table(str(p)), 3.05e-3)


def test_missing_or_garbled_logic_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "none.txt"))
    p = tmp_path / "logic.txt"
    p.write_text("time i(vddls)\n0 -2e-8\n1e-3 x\n")
    with pytest.raises(MeasureError):
        read_table(str(p))


def test_combine_adds_the_two_currents_in_either_size_order():
    a = pd_bench.combine({"macro_vddl_na": 2.5, "ichip_na": 5.0}, 12.0)
    b = pd_bench.combine({"macro_vddl_na": 12.0, "ichip_na": 5.0}, 2.5)
    assert a["ilogic_na"] == pytest.approx(14.5) and b["ilogic_na"] == pytest.approx(14.5)
    assert a["seq_vddl_na"] == 12.0 and a["ichip_na"] == 5.0


def test_combine_without_the_macro_current_fails():
    with pytest.raises(MeasureError):
        pd_bench.combine({"ichip_na": 5.0}, 12.0)
