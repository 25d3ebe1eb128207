"""flow: the control logic rtl/lo_ctrl.sv through OpenROAD-flow-scripts on ihp-sg13g2 (flow/config.mk).

Runs the flow in the run folder ($SIGNOFF_DIR, or the folder given as the first argument): WORK_HOME is that
folder, so results/, logs/, reports/ and objects/ land there, never in $FLOW_HOME or the source tree. FLOW_HOME
defaults to /opt/orfs/flow (CI runs with an empty environment). NUM_CORES is nproc, at most 4. Then:
- setup and hold slack of the final design: OpenSTA (openroad) on 6_final.odb with the flow's extracted
  parasitics (6_final.spef, OpenRCX), flow/lo_ctrl.sdc read with the clock tree built, one session for each
  Liberty corner (slow 1.08 V 125 C, fast 1.32 V -40 C), each alone; the worst of the two;
- drc_violations: the detailed router's final count plus the items of the kit's KLayout DRC (run_drc.py,
  main and extra rules, one thread) on 6_final.gds. Density rules are left out: they are judged on the chip
  with its fill, not on this 140 um block.
Prints setup_slack_ns, hold_slack_ns, drc_violations, router_drc, klayout_drc, cells (standard cells in the
final design, fill and tap cells aside), flow_wall_s and flow_cpu_s. Exits non-zero when a tool is missing,
a step fails, or a figure cannot be read.
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "lo_ctrl"
PLATFORM = "ihp-sg13g2"
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class FlowError(RuntimeError):
    pass


def run(cmd, log, cwd, env=None):
    """Run CMD with its output into LOG; raise FlowError on a non-zero exit."""
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {proc.returncode} (log {log}):\n"
                        + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def cores():
    return max(1, min(4, len(os.sched_getaffinity(0))))


def sta(folder, res, corner, flow_home):
    """Worst setup and hold slack (ns) of the final design at one Liberty corner."""
    lib = Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBS[corner]
    script = folder / f"sta_{corner}.tcl"
    script.write_text(
        f"# {corner} corner alone: the routed design, its extracted parasitics, the project's SDC\n"
        f"read_liberty {lib}\n"
        f"read_db {res / '6_final.odb'}\n"
        "set ::clock_tree_built 1\n"
        f"read_sdc {ROOT / 'flow' / (DESIGN + '.sdc')}\n"
        f"read_spef {res / '6_final.spef'}\n"
        "check_setup -verbose\n"
        "report_checks -path_delay max -format full_clock_expanded -digits 4\n"
        "report_checks -path_delay min -format full_clock_expanded -digits 4\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "exit\n")
    out = run(["openroad", "-no_init", "-exit", str(script)], folder / f"sta_{corner}.log", folder)
    got = {}
    for kind in ("max", "min"):
        m = re.findall(rf"^worst slack {kind} (-?[0-9.]+(?:e-?\d+)?)\s*$", out, re.M)
        if len(m) != 1:
            raise FlowError(f"sta {corner}: no 'worst slack {kind}' line (log {folder / f'sta_{corner}.log'})")
        got[kind] = float(m[0])
    if re.search(r"^\[ERROR", out, re.M):
        raise FlowError(f"sta {corner}: an error in {folder / f'sta_{corner}.log'}")
    return got["max"], got["min"]


def router_drc(logs):
    """The detailed router's count after its last iteration."""
    text = (logs / "5_2_route.log").read_text(errors="replace")
    m = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, re.M)
    if not m:
        raise FlowError(f"no violation count in {logs / '5_2_route.log'}")
    return int(m[-1])


def klayout_drc(folder, gds):
    """Items of the kit's KLayout DRC (main and extra rules, density aside) on the final GDS, one thread."""
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not deck.is_file():
        raise FlowError(f"the kit's DRC script {deck} is missing")
    drc = folder / "drc"
    if drc.exists():
        shutil.rmtree(drc)
    drc.mkdir()
    run([sys.executable, str(deck), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={drc}", "--mp=1",
         "--density_thr=1", "--no_density"], folder / "klayout_drc.log", drc)
    dbs = sorted(drc.glob("*.lyrdb"))
    if not dbs:
        raise FlowError(f"the KLayout DRC wrote no report in {drc}")
    import klayout.rdb as rdb
    items = 0
    for f in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        items += db.num_items()
        for c in db.each_category():
            if c.num_items():
                print(f"klayout drc {f.name}: {c.name()} {c.num_items()}")
    return items


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        print("flow: no run folder (SIGNOFF_DIR is not set)")
        return 1
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            print(f"flow: {tool} is not on PATH")
            return 1
    if not (Path(flow_home) / "Makefile").is_file():
        print(f"flow: no ORFS Makefile in {flow_home}")
        return 1
    env = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp")  # yosys-abc hangs with a long TMPDIR
    n = cores()
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        t0 = time.monotonic()
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={folder}", f"FLOW_HOME={flow_home}", f"NUM_CORES={n}"], folder / "flow.log", folder, env)
        wall = time.monotonic() - t0
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        res = folder / "results" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        for f in ("6_final.odb", "6_final.gds", "6_final.spef"):
            if not (res / f).is_file():
                raise FlowError(f"the flow left no {f} in {res}")
        slacks = {c: sta(folder, res, c, flow_home) for c in LIBS}
        for c, (s, h) in slacks.items():
            print(f"{c} corner: setup slack {s:.4f} ns, hold slack {h:.4f} ns")
        setup = min(s for s, _ in slacks.values())
        hold = min(h for _, h in slacks.values())
        rdrc = router_drc(logs)
        kdrc = klayout_drc(folder, res / "6_final.gds")
        metrics = json.loads((logs / "6_report.json").read_text())
        cells = metrics["finish__design__instance__count__stdcell"]
    except (FlowError, OSError, KeyError, ValueError) as e:
        print(f"flow: {e}")
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"router_drc = {rdrc}")
    print(f"klayout_drc = {kdrc}")
    print(f"drc_violations = {rdrc + kdrc}")
    print(f"cells = {cells}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
