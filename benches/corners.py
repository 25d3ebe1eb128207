"""The table of `make corners`: the figures of ldo_start, ldo_open, macro and relock at each corner, and the
LDO's mismatch samples, read from the runs that `make corners` made under build/corners/.

Each run folder is signoff's: build/corners/BENCH/CORNER/run/spec/BENCH/CORNER[_sample_N]/ with the bench's log
(run.log of a deck, command.log of a command bench), whose "name = number" lines are the figures. A run
folder without its log, or a log without figures, is an error: the table never shows a gap as a value.
Usage: python3 benches/corners.py build/corners > build/corners/table.md
"""
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BENCHES = {
    "ldo_start": ("vreg_peak_v", "t_start_us"),
    "ldo_open": ("vreg_open_v",),
    "macro": ("code", "vtune_v", "locked", "lock_ppm", "fout_ghz", "pin_mw", "vce_on_max_v", "vbc_max_v",
              "vreg_dev_mv", "iload_step_ua"),
    "relock": ("code", "code_after", "locked", "lock_ppm", "vce_on_max_v", "vbc_max_v"),
}
MISMATCH = ("ldo_dc", "vreg_v")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def figures(folder):
    logs = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise SystemExit(f"corners: no log in {folder}")
    found = {}
    for log in logs:
        for name, value in FIGURE.findall(log.read_text()):
            found.setdefault(name, []).append(float(value))
    # a figure printed more than once (ldo_start prints one for each start-up case) shows its greatest
    return {name: max(values) for name, values in found.items()}


def main(root):
    root = Path(root)
    print("# make corners: ldo_start, ldo_open, macro (each corner's own trimmed code and VTUNE) and relock at")
    print("# every corner, and the LDO's output over seeded mismatch samples at tt. Made by benches/corners.py")
    print(f"# from the runs under {root}.\n")
    print("| Bench | Figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for bench, names in BENCHES.items():
        per = {c: figures(root / bench / c / "run" / "spec" / bench / c) for c in CORNERS}
        for name in names:
            cells = []
            for c in CORNERS:
                if name not in per[c]:
                    raise SystemExit(f"corners: {bench} at {c} printed no {name}")
                cells.append(f"{per[c][name]:.6g}")
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    bench, name = MISMATCH
    samples = sorted((root / bench / "tt" / "run" / "spec" / bench).glob("tt_sample_*"))
    if not samples:
        raise SystemExit(f"corners: no mismatch samples of {bench}")
    values = []
    for folder in samples:
        got = figures(folder)
        if name not in got:
            raise SystemExit(f"corners: {folder} printed no {name}")
        values.append(got[name])
    print(f"\n{bench}.{name} over {len(values)} seeded mismatch samples at tt: least {min(values):.5f}, "
          f"greatest {max(values):.5f}, mean {statistics.mean(values):.5f}, sigma {statistics.stdev(values):.5f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/corners.py build/corners")
    main(sys.argv[1])
