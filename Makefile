# lo24: make typ (the main job), make check (what CI runs: the tests, then the sign-off).
# signoff is the project's sign-off command (installed on the machine); only SIGNOFF PASS is signed off.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lo24.toml

.PHONY: typ test check clean

# LDO start-up from enable on its own bench, then the whole macro for 60 ns from EN_VCO at tt, with the
# rail at its operating point, printing its figures.
# The job succeeds when the macro run locks; its other figures are printed and judged by make check (some
# of its rows are still open, so signoff sim's own exit status is not the job's: the pipe's status is tee's).
typ:
	$(SIGNOFF) sim $(CONFIG) ldo_start --corner tt --out build/typ/ldo_start
	mkdir -p build/typ
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/typ/macro | tee build/typ/macro.log
	grep -q '^macro tt: locked=1,' build/typ/macro.log

test:
	$(PYTHON) -m pytest -q tests

# The tests, then every row at every corner. signoff exits 1 on SIGNOFF FAIL and 2 on ERROR, and 0 on
# PASS or OPEN (all that failed is on signoff/pending), so make fails exactly on FAIL or ERROR.
check: test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
