# Failure notes of the datasheet (helper ds), to fold into docs/failures.md

- ldo_start's waveform write: `wrdata vreg_$name.txt v(vreg) v(vdd)` inside the deck's `foreach` stopped
  every case with "Error: name.txt: no such variable" (ngspice reads the variable's name up to the next
  space, so `$name.txt` names a variable "name.txt"); signoff voided the run and vreg_peak had no value
  (`signoff sim signoff/lo24.toml ldo_start --corner tt --samples 0`, 2026-12-22, build/scratch/ds). Cause:
  the control language's variable syntax. Fix: `vreg_{$name}.txt`, which ngspice expands (a two-line test
  deck printed `foo.txt`). With the write, ldo_start's and psr's figures are the CI run's of b7fb2d1 to the
  last digit at all five corners (their run.log figure lines compared).
