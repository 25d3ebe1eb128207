"""The success test of `make typ` (benches/typ_check.py) on log text in the format that signoff prints.

The format is the one that `signoff sim` printed on this machine: the ldo_open lines are copied from a real
run (`signoff sim signoff/lo24.toml ldo_open --corner tt`); the macro lines follow those printed for a
stand-in command bench named macro in a scratch project (a script printing the macro's figure names as
lo24lib.figure does, "name = number", with locked 1 or 0, or exiting 1), with made-up values."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import typ_check

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("code=2, vtune_v=0.6123, locked={locked}, lock_ppm=-0.12346, fout_ghz=24.125, pin_mw=59.87, "
           "vce_on_max_v=1.512, vbc_max_v=0.2874, vreg_dev_mv=0.4121, iload_step_ua=38.12, vreg_0ns_v=1.4956, "
           "vreg_20ns_v=1.4958, vreg_40ns_v=1.4957, vreg_60ns_v=1.4957")
TAIL = "row typ_lock, {verdict} on the schematic: {locked} (at least 1) at tt\n" \
       "Not a sign-off. Schematic of bias, ldo_ota, vco_core, ilft_core, outbuf, coil; runs in build/typ/macro/spec\n"
OTHER = "ldo_open tt: vreg_open_v=5.5778e-09\nrow vreg_open, met on the schematic: 5.577798e-09 V (at most 0.1) at tt\n"


def log(locked, verdict="met"):
    return f"macro tt: {FIGURES.format(locked=locked)}\n" + TAIL.format(verdict=verdict, locked=locked)


def test_locked_1_passes():
    typ_check.check(log(1))
    # wherever signoff prints it: after other lines, and with locked not the first figure
    typ_check.check("trim: code 2 chosen\n" + OTHER + log(1))


def test_locked_0_fails():
    with pytest.raises(typ_check.CheckError, match=r"did not lock: locked=0"):
        typ_check.check(log(0, "missed"))


def test_no_locked_figure_fails():
    no_locked = "macro tt: code=2, vtune_v=0.6123, lock_ppm=-0.12346\n"
    with pytest.raises(typ_check.CheckError, match="printed figures but no locked"):
        typ_check.check(no_locked)
    # only another bench's figures, or nothing at all
    with pytest.raises(typ_check.CheckError, match="no line 'macro tt: ...'"):
        typ_check.check(OTHER)
    with pytest.raises(typ_check.CheckError, match="no line 'macro tt: ...'"):
        typ_check.check("")
    # the same figures at another corner are not tt's
    with pytest.raises(typ_check.CheckError, match="no line 'macro tt: ...'"):
        typ_check.check(log(1).replace("macro tt:", "macro ss_hot:"))


def test_failed_run_fails():
    """signoff's line for a command that exited non-zero: a message where the figures would be."""
    failed = ("macro tt: the command of bench macro exited with 1: vreg_60ns_v = 0.01728395046; "
              "see build/typ/macro/spec/macro/tt/command.log\n"
              "row typ_lock, not measured: 1 of 1 runs gave no value: at tt, the command of bench macro exited "
              "with 1: vreg_60ns_v = 0.01728395046; see build/typ/macro/spec/macro/tt/command.log\n")
    with pytest.raises(typ_check.CheckError, match="signoff printed no figures"):
        typ_check.check(failed)


@pytest.mark.parametrize("garbled", [
    "macro tt: code=2, vtune_v=0.6123, locked=, lock_ppm=-0.12346",  # no value
    "macro tt: code=2, vtune_v=0.6123, locked=1 lock_ppm=-0.12346",  # a lost separator
    "macro tt: code=2, vtune_v=0.6123, locked=1x, lock_ppm=-0.12346",  # not a number
    "macro tt: code=2, vtune_v=0.6123, locked=one, lock_ppm=-0.12346",
    "macro tt: code=2, vtune_v=0.6123, lock",  # cut short
    "macro tt: code=2, vtune_v=0.6123, locked=1, , lock_ppm=-0.12346",  # an empty figure
])
def test_garbled_line_fails(garbled):
    with pytest.raises(typ_check.CheckError):
        typ_check.check(garbled + "\n" + TAIL.format(verdict="met", locked=1))


def test_every_locked_must_be_1():
    """Two figures lines (a log holding two runs): one unlocked run fails the test."""
    with pytest.raises(typ_check.CheckError, match="locked=0"):
        typ_check.check(log(1) + log(0, "missed"))


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "typ_check.py"), *args],
                          capture_output=True, text=True, timeout=60)


def test_command_line_status(tmp_path):
    good, bad = tmp_path / "good.log", tmp_path / "bad.log"
    good.write_text(log(1))
    bad.write_text(log(0, "missed"))
    done = run_script(str(good))
    assert done.returncode == 0, done.stderr
    done = run_script(str(bad))
    assert done.returncode != 0 and "did not lock" in done.stderr
    done = run_script(str(tmp_path / "missing.log"))
    assert done.returncode != 0 and "no log" in done.stderr


def test_make_typ_uses_it():
    """The typ target's last step is this test on the log that tee wrote, not a grep."""
    text = (ROOT / "Makefile").read_text()
    recipe = re.search(r"(?m)^typ:[^\n]*\n((?:\t.*\n)+)", text).group(1).splitlines()
    assert "tee build/typ/macro.log" in recipe[-2]
    assert recipe[-1] == "\t$(PYTHON) benches/typ_check.py build/typ/macro.log"
