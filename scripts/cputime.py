"""CPU time of a sign-off run, from the analysis time each ngspice run prints (rusage time).

    python3 scripts/cputime.py build/signoff > cpu.md
"""
import os
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(log):
    """The run's analysis time in seconds; a run log without one is an error."""
    with open(log, errors="replace") as fh:
        found = TIME.findall(fh.read())
    if not found:
        raise ValueError(f"{log}: no analysis time")
    return sum(float(x) for x in found)


def group(path, top):
    """config/bench for a run folder below `top` (the bench is the folder under spec/)."""
    parts = os.path.relpath(path, top).split(os.sep)
    if "spec" in parts:
        i = parts.index("spec")
        return f"{parts[0]}/{parts[i + 1]}"
    return "/".join(parts[:2])


def collect(top):
    runs = {}
    for root, _, files in os.walk(top):
        if "run.log" in files:
            runs.setdefault(group(root, top), []).append(run_seconds(os.path.join(root, "run.log")))
    if not runs:
        raise ValueError(f"no run.log below {top}")
    return runs


def table(runs):
    lines = ["| bench | runs | CPU a run (s) | total (CPU-min) |", "|---|---|---|---|"]
    total = 0.0
    for name in sorted(runs):
        s = runs[name]
        total += sum(s)
        spread = f"{min(s):.0f}" if len(s) == 1 else f"{min(s):.0f}-{max(s):.0f}"
        lines.append(f"| {name} | {len(s)} | {spread} | {sum(s) / 60:.1f} |")
    lines.append(f"| all | {sum(len(s) for s in runs.values())} | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/cputime.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(collect(argv[1])))
    except ValueError as e:
        print(f"cputime: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
