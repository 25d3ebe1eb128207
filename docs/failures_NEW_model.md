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
