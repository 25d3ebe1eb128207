"""compare.py: one bench's figures at one corner from two runs, side by side, as a markdown table.

Reads the figures that each bench printed ("name = number" lines: a command bench's command.log, a deck's
run.log) in the run folders that `signoff run` (build/signoff/NAME/spec/BENCH/CORNER) or `signoff sim --out
DIR` (DIR/spec/BENCH/CORNER) leave, and prints the figures that both runs printed (five digits).
docs/corners.md's table of the schematic against the extracted cores at tt is its output.
    python3 tools/compare.py [--skip REGEX] A_LABEL A_SPEC_DIR B_LABEL B_SPEC_DIR CORNER BENCH [BENCH ...]
(--skip leaves out the figures whose names match REGEX.)
A SPEC_DIR holds BENCH/CORNER/ folders; a SPEC_DIR containing {bench} has it replaced by each bench's name.
A bench with no log in either run fails: a comparison is never made on one side.
"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^([a-z]\w*) = ([-+\d.eE]+|nan|inf)\s*$")


def figures(spec_dir, bench, corner):
    folder = Path(spec_dir.replace("{bench}", bench)) / bench / corner
    for log in ("command.log", "run.log"):
        if (folder / log).exists():
            return dict(FIGURE.findall((folder / log).read_text()))
    sys.exit(f"compare: no command.log or run.log in {folder}")


def main(a_label, a_dir, b_label, b_dir, corner, *benches, skip=None):
    print(f"| Bench | Figure | {a_label} | {b_label} |")
    print("|---|---|---|---|")
    for bench in benches:
        a, b = figures(a_dir, bench, corner), figures(b_dir, bench, corner)
        for name in a:
            if name in b and not (skip and re.search(skip, name)):
                print(f"| {bench} | {name} | {float(a[name]):.5g} | {float(b[name]):.5g} |")


if __name__ == "__main__":
    args = sys.argv[1:]
    skip = None
    if args[:1] == ["--skip"]:
        skip, args = args[1], args[2:]
    if len(args) < 6:
        sys.exit(__doc__)
    main(*args, skip=skip)
