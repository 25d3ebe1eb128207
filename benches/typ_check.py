"""The success test of `make typ`: the figure locked of bench macro at tt, read from signoff's output.

`signoff sim CONFIG macro --corner tt` prints the figures of a run on one line, in its own format:

    macro tt: code=2, vtune_v=0.6123, locked=1, lock_ppm=-0.12346, ...

(name=value pairs joined by ", ", in the order the bench printed them), and a message in place of the
figures when the run failed ("macro tt: the command of bench macro exited with 1: ..."). The test passes
only when every such line of the log is a list of figures that holds locked, and each locked there is 1.
A missing log, no such line, a message line, a garbled pair, a locked that is not a number, or a locked
of 0 fails, with a message that says which.
Usage: python3 benches/typ_check.py build/typ/macro.log [BENCH [CORNER]]   (default: macro tt)
"""
import re
import sys
from pathlib import Path

PAIR = re.compile(r"(\w+)=(\S+)")


class CheckError(RuntimeError):
    """The log does not show the bench locked: the message says why."""


def figures_lines(text, bench="macro", corner="tt"):
    """The lines of TEXT that signoff printed for BENCH at CORNER, less their "BENCH CORNER: " head."""
    head = f"{bench} {corner}: "
    return [line.rstrip()[len(head):] for line in text.splitlines() if line.startswith(head)]


def parse_figures(rest, head):
    """[(name, text of value)] of one figures line's REST; CheckError if any part is not name=value."""
    parts = rest.split(", ")
    found = [PAIR.fullmatch(part.strip()) for part in parts]
    if not found[0]:
        raise CheckError(f"signoff printed no figures, but: '{head}{rest}'")
    for part, pair in zip(parts, found):
        if not pair:
            raise CheckError(f"garbled figures line, at '{part}': '{head}{rest}'")
    return [(pair.group(1), pair.group(2)) for pair in found]


def locked_values(text, bench="macro", corner="tt"):
    """Every value of the figure locked that signoff printed for BENCH at CORNER in TEXT, as numbers."""
    head = f"{bench} {corner}: "
    lines = figures_lines(text, bench, corner)
    if not lines:
        raise CheckError(f"no line '{head}...' in the log: signoff printed no figures of {bench} at {corner}")
    values = []
    for rest in lines:
        for name, value in parse_figures(rest, head):
            if name != "locked":
                continue
            try:
                values.append(float(value))
            except ValueError:
                raise CheckError(f"{bench} at {corner}: locked={value} is not a number") from None
    if not values:
        raise CheckError(f"{bench} at {corner} printed figures but no locked")
    return values


def check(text, bench="macro", corner="tt"):
    """Raise CheckError unless the log TEXT shows BENCH locked at CORNER (every locked printed is 1)."""
    for value in locked_values(text, bench, corner):
        if value != 1:
            raise CheckError(f"{bench} at {corner} did not lock: locked={value:g}, not 1")


def main(argv):
    if not 1 <= len(argv) <= 3:
        sys.exit("usage: python3 benches/typ_check.py LOG [BENCH [CORNER]]")
    log = Path(argv[0])
    bench = argv[1] if len(argv) > 1 else "macro"
    corner = argv[2] if len(argv) > 2 else "tt"
    if not log.is_file():
        sys.exit(f"typ_check: FAIL: no log {log}")
    try:
        check(log.read_text(errors="replace"), bench, corner)
    except CheckError as error:
        sys.exit(f"typ_check: FAIL: {error} (in {log})")
    print(f"typ_check: {bench} at {corner} locked ({log})")


if __name__ == "__main__":
    main(sys.argv[1:])
