import os
import sys

from . import post
from .model_bench import assemble, run
from .waves import MeasureError, mean, read_table

def logic_current_na(tab, t_end):
    """The logic's mean VDDL current (nA) over the macro run's settled window; both runs must
    end at t_end."""
    t = tab.t
    if abs(t[-1] - t_end) > 1e-6 * t_end:
        raise MeasureError(f"the logic run ends at {t[-1]:g} s, the macro run at {t_end:g} s")
    return -1e9 * mean(t, tab["i(vddls)"], t_end - post.PD_WINDOW, t_end)


def combine(macro, logic_na):
    """The logic shares only its supply with the macro, so the two VDDL currents add."""
    if "macro_vddl_na" not in macro:
        raise MeasureError("the macro run's figures lack macro_vddl_na")
    out = dict(macro)
    out["seq_vddl_na"] = logic_na
    out["ilogic_na"] = macro["macro_vddl_na"] + logic_na
    return out


def main():
    root = os.getcwd()
    try:
        header, netlist, top = (os.environ[k] for k in
                                ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as err:
        raise MeasureError(f"{err} is not set: run as signoff's command bench pd")
    folders = {name: os.path.join(top, name) for name in ("macro", "logic")}
    run("pd", assemble("benches/pd.sp", root, header, netlist, {}), folders["macro"])
    run("pd_logic", assemble("benches/pd_logic.sp", root, header, netlist, {}), folders["logic"])
    macro_tab = read_table(os.path.join(folders["macro"], "harvest.txt"))
    macro = post.pd_figures(macro_tab)
    logic_na = logic_current_na(read_table(os.path.join(folders["logic"], "logic.txt")),
                                macro_tab.t[-1])
    for name, value in combine(macro, logic_na).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as err:
        print(f"pd bench: {err}")
        sys.exit(1)
