import math
import os
import re
import subprocess
import sys

from .waves import MeasureError

CP = 18e-9
LX = 2.2e-3
FP = 250.0
VOC = 1.0
VSTORE = 2.5
CELLS = ["nvc", "vmdiode", "vhi", "core", "ref", "uvlo", "lsup", "drvn", "drvp", "drvr", "pwr",
         "nclr"]
OSDI = "build/model/vmsece.osdi"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
WINDOW = re.compile(r"^window\s+(\d+)\s+peak\s+([-+0-9.eE]+)\s+lag_mv\s+([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
TIME = re.compile(r"^Total analysis time \(seconds\) = .*$", re.M)


# ---- PARAMETERS FROM BLOCK FIGURES

def tdet_from_lag(lag_v, vpeak, fp):
    """Delay after the peak of Vk/2 (1 - cos wt) at which the wave has fallen by lag_v."""
    if vpeak <= 0 or not 0 <= lag_v < vpeak:
        raise MeasureError(f"lag {lag_v} V against a peak of {vpeak} V")
    return math.acos(1 - 2 * lag_v / vpeak) / (2 * math.pi * fp)


def extraction_time(vext, vstore, cp=CP, lx=LX):
    """EXT1 (a quarter period of L with Cp) plus EXT2 (the peak current ramped down by VSTORE)."""
    if vstore <= 0:
        raise MeasureError(f"VSTORE {vstore} V")
    ipk = vext * math.sqrt(cp / lx)
    return math.pi / 2 * math.sqrt(lx * cp) + lx * ipk / vstore


def error_pct(p_model, p_transistors):
    if p_transistors <= 0:
        raise MeasureError(f"transistor P_STORE {p_transistors} W")
    return abs(p_model - p_transistors) / p_transistors * 100


# ---- PRINTED FIGURES

def figures(text):
    """`name = value` lines of a run's output; the last value of a name wins."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def window_lag(text, window):
    """(peak, lag in V) of one window of the pkd bench's output."""
    for line in text.splitlines():
        m = WINDOW.match(line.strip())
        if m and int(m.group(1)) == window:
            return float(m.group(2)), float(m.group(3)) * 1e-3
    raise MeasureError(f"no line for window {window} in the pkd run")


def need(figs, name, run):
    if name not in figs:
        raise MeasureError(f"the {run} run printed no {name}")
    return figs[name]


# ---- DECKS

def inline(path, root, drop, seen=None):
    """A file's lines with its .include lines resolved: listed cells dropped, the project's own
    files inlined (with $ROOT and $PDK_ROOT put in), outside files included by absolute path."""
    seen = seen if seen is not None else set()
    out = []
    with open(path) as fh:
        lines = fh.read().splitlines()
    for line in lines:
        m = INCLUDE.match(line)
        if not m:
            out.append(line.replace("$ROOT", root))
            continue
        target = m.group(1).strip("\"'").replace("$PDK_ROOT", PDK_ROOT)
        base = os.path.splitext(os.path.basename(target))[0]
        if target.startswith("cells/") and base in drop:
            continue
        full = target if os.path.isabs(target) else os.path.join(root, target)
        if not os.path.exists(full):
            raise MeasureError(f"{path}: no file {target}")
        if full.startswith(root + os.sep):
            if full not in seen:
                seen.add(full)
                out.extend(inline(full, root, drop, seen))
        else:
            out.append(f".include {full}")
    return out


def set_params(lines, params):
    """The deck's own .param lines with the given values put in; a name the deck does not
    define is an error."""
    left = dict(params)
    out = []
    for line in lines:
        if line.lstrip().lower().startswith(".param"):
            for name in list(left):
                pat = re.compile(rf"(?<![A-Za-z0-9_]){name}=(\{{[^}}]*\}}|\S+)")
                if pat.search(line):
                    line = pat.sub(f"{name}={left.pop(name)}", line, count=1)
        out.append(line)
    if left:
        raise MeasureError(f"the deck defines no parameter {', '.join(left)}")
    return out


CORE_PROBE = re.compile(r"\b(xc|xcore)\.(x[a-z0-9]+)\.([a-z0-9_]+)", re.I)


def flat_probes(lines):
    """Probes into the core's blocks (xc.xp.vt) under the extracted core's flat names (xc.xp_vt)."""
    return [CORE_PROBE.sub(r"\1.\2_\3", line) for line in lines]


def assemble(deck, root, header, netlist, params):
    """The deck as signoff would run it: the corner's header and the cells' netlist first, the
    deck's own copies of the listed cells left out, its parameters set."""
    lines = set_params(inline(os.path.join(root, deck), root, set(CELLS)), params)
    with open(netlist) as fh:
        if "extracted" in fh.read(2000):
            lines = flat_probes(lines)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {os.path.join(PDK_ROOT, STDCELL)}"]
                      + lines[1:]) + "\n"


def run(name, deck_text, folder, echo=True):
    """Runs one deck in its own folder; returns its output. A failed run raises."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as fh:
        fh.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(text)
    if echo:
        for line in TIME.findall(text):
            print(f"{name}: {line}")
    bad = [l for l in text.splitlines() if "Timestep too small" in l or l.startswith("Error")]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"the {name} run failed ({folder}/run.log): {bad[:1]}")
    return text


def model_card(name, params):
    """The .model line of the compiled model with these parameters."""
    return f".model {name} vmsece " + " ".join(f"{k}={v:.6g}" for k, v in params.items())


def model_power(osdi, params, folder):
    """P_STORE and net power (W) from the compiled model at VSTORE."""
    deck = "\n".join([
        "model: the Verilog-A model at one operating point",
        f"VST store 0 {VSTORE}",
        "NVM store pout pnet 0 harvester",
        model_card("harvester", params),
        ".control",
        f"pre_osdi {osdi}",
        "op",
        "print v(pout) v(pnet)",
        "rusage time",
        ".endc",
        ".end", ""])
    text = run("model", deck, folder, echo=False)
    vals = {}
    for line in text.splitlines():
        m = re.match(r"^\s*v\((pout|pnet)\)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    if set(vals) != {"pout", "pnet"}:
        raise MeasureError("the model's run printed no v(pout) or v(pnet)")
    return vals["pout"], vals["pnet"]


# ---- THE BENCH

def print_parameters(params):
    print(f"vdrop_mv = {params['vdrop'] * 1e3:.4g}")
    print(f"vres_mv = {params['vres'] * 1e3:.4g}")
    print(f"eta_pct = {params['eta'] * 100:.4g}")
    print(f"tdet_us = {params['tdet'] * 1e6:.4g}")
    print(f"iq_na = {params['iq'] * 1e9:.4g}")


def main(argv):
    parameters_only = "--parameters" in argv[1:]
    root = os.getcwd()
    env = os.environ
    try:
        header, netlist, top = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as err:
        raise MeasureError(f"{err} is not set: run as signoff's command bench model or modelpar")
    osdi = os.path.join(root, OSDI)
    if not os.path.exists(osdi):
        raise MeasureError(f"no {OSDI}: make model")

    def block(name, deck, params=None):
        text = assemble(deck, root, header, netlist, params or {})
        return run(name, text, os.path.join(top, name))

    # detector timing: the pkd bench's 2.0 V window (a half cycle at Voc 1.0 V)
    out = block("pkd", "benches/pkd.sp")
    vpeak, lag = window_lag(out, 6)
    pkd = figures(out)
    tdet = tdet_from_lag(lag, vpeak, FP)

    # extraction: Cp at 2 Voc into the store at VSTORE
    ext = figures(block("blk_pwr", "benches/blk_pwr.sp", {"vstore": VSTORE, "vcp": 2 * VOC}))
    eta = need(ext, "transfer_pct", "blk_pwr") / 100
    vres = need(ext, "residual_mv", "blk_pwr") * 1e-3

    # NVC drop as VM conduction ends
    vmd = figures(block("vmd", "benches/vmd.sp", {"vstore": VSTORE}))
    vdrop = need(vmd, "end_drop_mv", "vmd") * 1e-3

    # quiescent draw: the blocks' own VCHIP currents, and the zcd's while ZEN is high
    nvc = figures(block("nvc", "benches/nvc.sp"))
    vhi = figures(block("blk_vhi", "benches/blk_vhi.sp", {"vstore": VSTORE}))
    zcd = figures(block("core_zcd", "benches/core_zcd.sp", {"vstore": VSTORE}))
    static = (need(pkd, "ichip_na", "pkd") + need(vmd, "comparator_na", "vmd")
              + need(nvc, "ichip_na", "nvc") + need(vhi, "vhi_static_na", "blk_vhi")) * 1e-9
    duty = extraction_time(2 * VOC, VSTORE) * 2 * FP
    iq = static + need(zcd, "zen_ichip_ua", "core_zcd") * 1e-6 * duty

    params = {"voc": VOC, "fp": FP, "vchip": vdd, "vdrop": vdrop, "vres": vres, "eta": eta,
              "tdet": tdet, "iq": iq}
    if parameters_only:
        print_parameters(params)
        return 0
    p_model, p_net = model_power(osdi, params, os.path.join(top, "va"))
    with open(os.path.join(top, "params.txt"), "w") as fh:
        fh.write(f"# the model's parameters at {env.get('SIGNOFF_CORNER', '?')} "
                 "(written by the model bench, python3 -m measure.model_bench)\n")
        for name in ("vchip", "vdrop", "vres", "eta", "tdet", "iq"):
            fh.write(f"{name} = {params[name]:.6g}\n")

    # the transistors: the whole circuit at the same point (the bench sece)
    block("sece", "benches/sece.sp")
    post = subprocess.run([sys.executable, "-m", "measure.post", "harvest", os.path.join(top, "sece")],
                          capture_output=True, text=True, cwd=root)
    if post.returncode != 0:
        raise MeasureError(f"the sece run's post failed: {post.stdout.strip()} {post.stderr.strip()}")
    p_tr = need(figures(post.stdout), "pstore_uw", "sece") * 1e-6

    print_parameters(params)
    print(f"pstore_uw = {p_model * 1e6:.4g}")
    print(f"pnet_uw = {p_net * 1e6:.4g}")
    print(f"transistor_pstore_uw = {p_tr * 1e6:.4g}")
    print(f"error_pct = {error_pct(p_model, p_tr):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as err:
        print(f"model bench: {err}")
        sys.exit(1)
