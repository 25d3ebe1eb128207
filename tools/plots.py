"""plots.py: the datasheet's PNG plots (tools/datasheet.py calls these), numpy and matplotlib only.

Each function takes data already read from a run (tools/runread.py) and the words naming that run, draws
one figure whose title or footer names the run and the corners, writes it, and returns its path. A file
over SIZE_LIMIT bytes fails: the plots are committed.
"""

import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from runread import DatasheetError  # noqa: E402

SIZE_LIMIT = 150_000
BAND_GHZ = (24.0, 24.25)
CODE_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange",
                  "ff_cold": "tab:cyan"}
DPI = 90


def _save(fig, path, source):
    """Footer naming the data's source, then write PATH and check its size."""
    width = int(fig.get_figwidth() * 19)  # characters of 6.5 pt a line
    fig.text(0.01, 0.005, "\n".join(textwrap.wrap(source, width)), fontsize=6.5, va="bottom", ha="left",
             color="0.25")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over the plots' limit of {SIZE_LIMIT}")
    return path


def tuning(panels, path, title, source):
    """Output frequency against VTUNE for the four codes, one panel a corner, with the band shaded.
    PANELS: [(corner, {code: (vtune array, f GHz array)} lines, {code: (vtune, f)} markers, line label,
    marker label)]."""
    fig, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 5.0), sharey=True, squeeze=False)
    for ax, (corner, lines, marks, line_label, mark_label) in zip(axes[0], panels):
        ax.axhspan(*BAND_GHZ, color="0.85", label="24.00-24.25 GHz")
        for code in sorted(lines):
            vt, f = lines[code]
            ax.plot(vt, f, color=CODE_COLOURS[code], label=f"code {code}: {line_label}")
        for code in sorted(marks):
            vt, f = marks[code]
            ax.plot(vt, f, "o", color=CODE_COLOURS[code], mfc="none", ms=6)
        ax.plot([], [], "o", color="0.3", mfc="none", ms=6, label=f"{mark_label} (the code's colour)")
        ax.set_title(corner)
        ax.set_xlabel("VTUNE (V)")
        ax.set_xlim(0, 1.2)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("output frequency (GHz)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="lower center", ncol=3, bbox_to_anchor=(0.5, 0.07))
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.22, 1, 1))
    return _save(fig, path, source)


def ilft_lock(panels, path, title, source):
    """Detuning of 3 f_VCO from the ILFT's free-running frequency against VTUNE, each code, with the ILFT's
    lock range shaded. PANELS: [(corner, {code: (vtune, 3 f_vco GHz, f_free GHz)}, lock_lo_pct, lock_hi_pct,
    vco label)]."""
    fig, axes = plt.subplots(1, len(panels), figsize=(4.0 * len(panels), 5.0), sharey=True, squeeze=False)
    for ax, (corner, curves, marks, lo, hi, vco_label) in zip(axes[0], panels):
        ax.axhspan(-lo, hi, color="tab:green", alpha=0.15, lw=0, label=f"lock range -{lo:g} / +{hi:g} %")
        for code in sorted(curves):
            vt, f3, free = curves[code]
            ax.plot(vt, (f3 / free - 1) * 100, color=CODE_COLOURS[code], lw=1.6, label=f"code {code}")
        for code in sorted(marks):
            vt, f3, free = marks[code]
            ax.plot(vt, (f3 / free - 1) * 100, "o", color=CODE_COLOURS[code], mfc="none", ms=6)
        ax.plot([], [], "o", color="0.3", mfc="none", ms=6, label="transistor fast run (the code's colour)")
        ax.axhline(0, color="0.4", lw=0.8)
        ax.set_title(corner)
        ax.set_xlabel("VTUNE (V)")
        ax.set_xlim(0, 1.2)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("3 f_VCO / f_ILFT,free - 1 (%)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="lower center", ncol=5, bbox_to_anchor=(0.5, 0.1),
               title=f"3 f_VCO: {vco_label}", title_fontsize=7)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.22, 1, 1))
    return _save(fig, path, source)


def spectrum(freq_ghz, dbm, marks, path, title, source):
    """The output spectrum as lines from the floor; MARKS: [(f GHz, label)] annotated."""
    fig, ax = plt.subplots(figsize=(8, 4.4))
    floor = max(np.min(dbm), np.max(dbm) - 110)
    ax.plot(freq_ghz, np.maximum(dbm, floor), color="tab:blue", lw=0.8)
    for f, label in marks:
        i = int(np.argmin(abs(freq_ghz - f)))
        ax.annotate(label, (freq_ghz[i], dbm[i]), textcoords="offset points", xytext=(4, 4), fontsize=7.5)
    ax.set_xlim(0, freq_ghz[-1])
    ax.set_ylim(floor, np.max(dbm) + 10)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dBm")
    ax.grid(alpha=0.3)
    ax.set_title(title, fontsize=9.5)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    return _save(fig, path, source)


def psr(curves, limits, path, title, source):
    """Rejection against frequency, one curve a corner; LIMITS: [(f_lo, f_hi, dB, label)] drawn as steps."""
    fig, ax = plt.subplots(figsize=(8, 4.4))
    for corner, (f, db) in curves.items():
        ax.semilogx(f, db, color=CORNER_COLOURS.get(corner, None), label=corner)
    for f_lo, f_hi, db, label in limits:
        if f_hi / f_lo < 2:  # a limit at one frequency: a marker
            ax.plot([np.sqrt(f_lo * f_hi)], [db], marker="^", color="tab:red", ms=7)
        else:
            ax.plot([f_lo, f_hi], [db, db], color="tab:red", lw=1.2, ls="--")
        ax.annotate(label, (f_lo, db), textcoords="offset points", xytext=(2, -10), fontsize=7, color="tab:red")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("rejection, VDD to VREG (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    ax.set_title(title, fontsize=9.5)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    return _save(fig, path, source)


def ldo_start(cases, peak_limit, path, title, source):
    """VREG against time for each start-up case (one panel a case), one line a corner.
    CASES: [(case title, {corner: (t s, vreg V)})]."""
    fig, axes = plt.subplots(1, len(cases), figsize=(4.0 * len(cases), 4.2), sharey=True, squeeze=False)
    for ax, (name, runs) in zip(axes[0], cases):
        for corner, (t, v) in runs.items():
            ax.plot(t * 1e6, v, color=CORNER_COLOURS.get(corner, None), lw=1.2, label=corner)
        ax.axhline(peak_limit, color="tab:red", ls="--", lw=1)
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("time (us)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("VREG (V)")
    axes[0][0].annotate(f"row vreg_peak: at most {peak_limit:g} V", (0.5, peak_limit), textcoords="offset points",
                        xytext=(0, -10), fontsize=7, color="tab:red")
    axes[0][0].legend(fontsize=7, loc="lower right")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    return _save(fig, path, source)


def layout(image, size_um, path, title, source):
    """A KLayout rendering (IMAGE, a PNG) with a title and the cell's size, its pixels shown one to one
    (no resampling: the file stays small)."""
    picture = plt.imread(image)
    h, w = picture.shape[:2]
    fig = plt.figure(figsize=(w / DPI, (h + 80) / DPI))
    ax = fig.add_axes((0, 50 / (h + 80), 1, h / (h + 80)))
    ax.imshow(picture, interpolation="none")
    ax.set_axis_off()
    fig.text(0.5, 1 - 4 / (h + 80), f"{title}, {size_um[0]:.1f} x {size_um[1]:.1f} um", fontsize=8.5,
             ha="center", va="top")
    return _save(fig, path, source)
