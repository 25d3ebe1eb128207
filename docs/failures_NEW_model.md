# Failures of the model issue (helper "model"), for docs/failures.md

- **The model aborted under Icarus 12.** The first cut armed its timers (rail, lock, relock) with `fork ...
  join_none` inside an automatic task. Icarus 13 (/usr/local/bin) ran it; Icarus 12.0, which is what
  Debian's apt package iverilog installs on a fresh machine (`.ci/run` installs it where iverilog is
  missing), aborted in vvp on `of_JOIN_DETACH` (an assertion on the automatic context). Cause: a fork in an
  automatic task, which Icarus 12 does not handle. Fix: one plain `always` process for each timer, waiting
  on its due time, which only moves later (model/lo24_model.sv). Shown by `make model`'s testbench compiled
  and run with /usr/bin/iverilog and /usr/bin/vvp (12.0) on the parameters of the first tt run of the model
  bench (build/scratch/model/tt1); it passes 27 of 27 under both versions since.
- **The model hung in a zero-delay loop.** The first plain timers waited `while (now < due) #(due - now)`;
  where due - now was under half a femtosecond, the delay rounded to 0 (the time precision is 1 fs) and
  the loop never advanced time. Cause: comparing real times without the time precision's tolerance. Fix:
  `while (now < due - 1 fs)`, the same tolerance that the lock and rail tests use (model/lo24_model.sv).
  Shown by the same testbench run, which hung until stopped.
- **The first model's tuning curve was off the transistors by up to 28 MHz between its points.** The first
  cut took f_ss from an .ac run on a 0.1 V grid and delta from fast runs at 0, 0.2, 0.4, 0.5, 0.6, 0.7,
  0.8, 1.0 and 1.2 V. A one-off .ac run at tt at the 0.05 V midpoints (scratch, on the netlist of commit
  a600d8a) showed the monotone cubic through the 0.1 V grid missing the VCO's small-signal resonance by up
  to 31 MHz at the output (0.45 to 0.65 V, every code; the ILFT's by up to 12.6 MHz) and by under 0.8 MHz
  outside 0.4 to 0.7 V; and the first model at tt (run build/scratch/model/tt1, commit 3d3bf53's bench)
  stood +28.3, -9.8, +20.5 and -14.9 MHz off the fast runs that the later bench made at 0.3, 0.45, 0.55 and
  0.65 V (run build/scratch/model/final/tt, commit e494e14). Cause: the small-signal curve rises over 0.4
  to 0.7 V with sharp bends, and delta = 1 - f_fast / f_ss takes on the same bends (the large-signal curve
  is smoother), so neither follows on 0.1 or 0.2 V steps. Fix: the .ac grid and the fast runs 0.05 V apart
  from 0.3 to 0.8 V (benches/model.py GRID and DELTA_VTUNES), at 0.5 core-minutes more a corner. The row's
  point, 0.6 V, is a grid and fast-run point in both, so err_mhz did not move (10.34 MHz at tt in both).
- **A fault copy patched with `git apply` inside the work tree was not patched.** A copy of the worktree made
  under build/scratch (itself inside the worktree's git repository) was patched with `git apply` from its
  own folder: git took the copy as a subfolder of the outer repository and skipped the patch's paths without
  a word, so the copy still held the product's model. Caught by grepping the patched line before the run.
  Fix: `git init` in the copy first (its own repository), then `git apply`.
- **A bench run failed because its model was edited under it.** The model bench compiles
  model/lo24_model.sv some two minutes into its run; a change to the model's table functions, made in the
  work tree while the ff_cold run was in its block runs, met that run's parameter file of the earlier form,
  and iverilog stopped it (exit 2; the bench failed, as it must). Fix: no edit of a tracked file while a run
  is under way; the final runs were all made at one commit, which each parameter file names.
