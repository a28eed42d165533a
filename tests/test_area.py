"""Short tests of the area estimate's arithmetic and netlist reading."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import area  # noqa: E402


def test_device_area_known_answers():
    # one finger 10 x 0.45 um: (10 + 1.2) x (0.45 + 0.6 + 0.6)
    assert area.device_area("sg13_hv_nmos", {"w": "10u", "l": "0.45u"}) == pytest.approx(11.2 * 1.65)
    # two fingers share the middle contact: (5 + 1.2) x (2 x 1.05 + 0.6)
    assert area.device_area("sg13_hv_pmos", {"w": "10u", "l": "0.45u", "ng": "2"}) == pytest.approx(6.2 * 2.7)
    # MIM 10 x 10 um with its 1 um ring
    assert area.device_area("cap_cmim", {"w": "10u", "l": "10u"}) == pytest.approx(144.0)


def test_number_rejects_garbled_values():
    assert area.number("0.45u") == pytest.approx(0.45e-6)
    with pytest.raises(ValueError):
        area.number("{ln1}")
    with pytest.raises(ValueError):
        area.number("4uu")


def test_instance_parameters_reach_the_devices(tmp_path):
    net = tmp_path / "d.spice"
    net.write_text(".subckt drv IN OUT ln=0.45u\nXN OUT IN 0 0 sg13_hv_nmos w=10u l={ln}\n.ends drv\n"
                   ".subckt top A B\nXD1 A B drv ln=1.45u\nXD2 A B drv\n.ends top\n")
    subs = area.read_subckts([str(net)])
    memo = {}
    long_one = area.area("drv", subs, {}, memo, {"ln": "1.45u"})
    short_one = area.area("drv", subs, {}, memo, {})
    assert long_one == pytest.approx(11.2 * 2.65)
    assert short_one == pytest.approx(11.2 * 1.65)
    with pytest.raises(ValueError):
        area.area("top", {"top": [(".params", {}), ("unknown_cell", {})]}, {}, {})
