"""logic: the control logic rtl/lo_ctrl.sv against the real-number model of the macro, at every corner's model.

One Icarus Verilog simulation per corner of signoff/lo24.limits.toml holds tb/tb_lo_ctrl.sv, rtl/lo_ctrl.sv
and model/lo24_model.sv, compiled with that corner's parameter file (LO24_PARAMS = params/lo24_CORNER.svh,
found through -I model) and input supply (VDD_V). The controller's counts are its defaults at every corner:
they must cover the slowest. Each run's log is written in $SIGNOFF_DIR (or the folder given as the first
argument), and the bench prints the failed checks of all corners and their number:

    failures = N     (row logic_failures: at most 0)
    checks = M
    model_rail_us, model_lock_ns, model_relock_ns: the model's longest delays over the corners as the runs
    saw them (EN_LDO to its rail, EN_VCO or the last band change to locked), beside the controller's waits

It exits non-zero when iverilog or vvp fails, a parameter file is missing, or a run prints no count.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/lo_ctrl.sv", "model/lo24_model.sv", "tb/tb_lo_ctrl.sv"]
RESULT = re.compile(r"^RESULT failures (\d+) checks (\d+)\s*$", re.M)
MODEL = re.compile(r"^MODEL rail_us (\S+) lock_ns (\S+) relock_ns (\S+)\s*$", re.M)


def corners():
    """(name, vdd) of each corner of the specification's limits file, in its order."""
    with open(ROOT / "signoff/lo24.limits.toml", "rb") as f:
        limits = tomllib.load(f)
    return [(c["name"], float(c["vdd"])) for c in limits["corner"]]


def run(cmd, log):
    """Run CMD from the project's root, its output into LOG; return the output, or exit 1 on failure."""
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    log.write_text(" ".join(cmd) + "\n" + out)
    if proc.returncode != 0:
        print(out, end="")
        print(f"logic: {cmd[0]} exited {proc.returncode} (log {log})")
        sys.exit(1)
    return out


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("logic: no run folder (SIGNOFF_DIR is not set)")
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    failures = checks = 0
    worst = [0.0, 0.0, 0.0]  # the model's longest rail (us), lock (ns) and relock (ns) delays over the corners
    for name, vdd in corners():
        params = ROOT / "model" / "params" / f"lo24_{name}.svh"
        if not params.is_file():
            print(f"logic: the model's parameter file {params.relative_to(ROOT)} is missing")
            return 1
        vvp = folder / f"tb_{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-I", "model", f'-DLO24_PARAMS="params/lo24_{name}.svh"',
             f"-DVDD_V={vdd}", "-s", "tb_lo_ctrl", "-o", str(vvp)] + SOURCES, folder / f"iverilog_{name}.log")
        out = run(["vvp", "-n", str(vvp)], folder / f"vvp_{name}.log")
        got = RESULT.findall(out)
        if len(got) != 1:
            print(f"logic: corner {name}: the testbench printed {len(got)} count lines, not 1")
            return 1
        f, c = int(got[0][0]), int(got[0][1])
        if c == 0:
            print(f"logic: corner {name}: no check ran")
            return 1
        delays = MODEL.findall(out)
        if len(delays) != 1:
            print(f"logic: corner {name}: the testbench printed no line of the model's delays")
            return 1
        delays = [float(x) for x in delays[0]]
        worst = [max(w, d) for w, d in zip(worst, delays)]
        for line in out.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}")
        print(f"corner {name} (vdd {vdd} V): {f} failed of {c} checks; the model's rail {delays[0]:.3f} us, "
              f"lock {delays[1]:.3f} ns, relock {delays[2]:.3f} ns")
        failures += f
        checks += c
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    # the model's longest delays over the corners, beside the controller's waits (rtl/lo_ctrl.sv's defaults)
    print(f"model_rail_us = {worst[0]:.4f}")
    print(f"model_lock_ns = {worst[1]:.3f}")
    print(f"model_relock_ns = {worst[2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
