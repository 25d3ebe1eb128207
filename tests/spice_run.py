"""Runs a small ngspice deck for a test and reads the vectors it prints with wrdata."""
import shutil
import subprocess

import numpy as np


def ngspice(tmp_path, deck, data="out.txt"):
    """Run DECK in TMP_PATH with ngspice in batch mode; return the columns that its wrdata wrote."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH: this test cannot run")
    (tmp_path / "t.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice failed:\n{done.stdout}\n{done.stderr}")
    return np.loadtxt(tmp_path / data, ndmin=2)
