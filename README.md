# lo24: 24 GHz local-oscillator hard macro, IHP SG13G2

lo24 is a 24.00 to 24.25 GHz local-oscillator hard macro for an industrial FMCW level-radar sensor chip on
IHP SG13G2. An 8 GHz npn13G2 LC VCO with two band bits and a tuning input drives an injection-locked
frequency tripler (ILFT), whose 24 GHz tank feeds a differential buffer into 50 ohm. The RF core runs from
a 1.5 V rail made by its own capless LDO from the chip's shared 3.0 to 3.6 V input, so the digital
baseband on that input cannot push the carrier; EN_VCO steers the oscillators' tails between their pairs
and dummies, so the rail sees nearly one load whether the oscillators are off, starting or locked. Every block is a
hand-written SPICE subcircuit on the kit's devices (the coils are lumped models). The whole macro is
judged on its schematic at the five corners and under seeded mismatch, with the repairs of the first
cut's review (the rows still missed are on signoff/pending); the VCO and ILFT cores are drawn in Magic and pass DRC, LVS and extraction on their own,
but the macro's rows still run the schematics. The model, the control logic and the datasheet come next
(signoff/pending lists what is open).

```
 VDD 3.0-3.6 V ─┬──────────────────────────────────┐
 VREF 1.2 V ────┤ ldo: ldo_ota, cascoded sg13_hv    │ VREG 1.5 V (internal rail)
 EN_LDO ────────┘ PMOS pass, rsil divider, cmim ────┴───┬──────────────┬───────────────┬──────────┐
 EN_VCO ──────────────────────────────────────────► bias: tails (NB), base biases, steering ENV/ENVB
 B1 B0 VTUNE ──► vco_core ══ CP/CN ══ coil 0.6 nH       ilft_core ══ TP/TN ══ coil 150 pH
                             CP/CN ──► injection pair (in ilft_core) ──► TP/TN ──► outbuf ──► OUTP, OUTN
```

## Results

Run named here: `.ci/run` on a clean clone of commit ed11633 in an empty HOME, on this 8-core machine with
nothing else running, 2026-12-21 00:30 to 01:38 UTC (the CI run of 2026-12-21). Its verdict was **SIGNOFF
OPEN**, which is not a sign-off: every row that failed is on signoff/pending. The table below is copied
unchanged from the file that `signoff run signoff/lo24.toml` wrote in that run
(build/signoff/lo24/spec/table.md; signoff writes it, and it is not committed). Each row holds at all five
corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) unless it names fewer; "Where" is the worst corner. Every
block is still simulated from its schematic: no core is drawn yet, so the rows that the specification
judges on the extracted core (band_cover, phase_noise, pout) are judged on the schematic only. The ILFT
lock-range rows read 5 % because ilft_lock's search stops there: 5 reads "at least 5 %".

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked output covers 24.00 to 24.25 GHz with one band code: that code's least locked margin beyond either edge | at least 0 | 21.79 | MHz | ss_cold | 21.79 | 412.3 | met on the schematic |
| Phase-noise estimate at 1 MHz offset, 24.125 GHz, locked (Leeson at the VCO + 20 log 3) | at most -90 | -101.4 | dBc/Hz | ss_hot | -106.1 | -101.4 | met on the schematic |
| Stretch: phase-noise estimate at 1 MHz offset, typical | at most -96 | -103.6 | dBc/Hz | tt | -103.6 | -103.6 | met on the schematic (stretch) |
| Output power at 24.125 GHz into one 50 ohm load | at least -12 | -13.17 | dBm | ss_hot | -13.17 | -6.473 | missed on the schematic |
| Differential output spur at the VCO frequency (8 GHz) | at most -20 | -22.09 | dBc | ss_hot | -26.24 | -22.09 | met on the schematic |
| Differential output spur at twice the VCO frequency (16 GHz) | at most -25 | -79.98 | dBc | ss_hot | -103.8 | -79.98 | met on the schematic |
| Output frequency shift for input 3.0 to 3.6 V (mean periods over 1,000 cycles, fixed maximum step) | at most 2 |  | MHz |  |  |  | not measured |
| LDO rejection at 10 kHz | at least 40 | 56.583 | dB | ss_hot | 56.583 | 61.27 | met on the schematic |
| LDO rejection, least at any frequency up to 100 MHz | at least 15 | 23.229 | dB | ss_hot | 23.229 | 25.143 | met on the schematic |
| Stretch: LDO rejection at 1 MHz | at least 30 | 37.268 | dB | ss_hot | 37.268 | 43.195 | met on the schematic (stretch) |
| Input power at 3.3 V, typical | at most 130 | 54.37 | mW | tt | 54.37 | 54.37 | met on the schematic |
| Real-number model against the transistors: output frequency at mid-tune (Vtune 0.6 V) | at most 30 |  | MHz |  |  |  | not measured |
| The whole macro locks at 24 GHz into 50 ohm, 60 ns from EN_VCO, rail at its operating point (1 = locked) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VREG never above 1.60 V in any start-up case of the LDO budget (npn13G2 breaks down near 1.6 V) | at most 1.6 | 1.5009 | V | ff_hot | 0.0006383 | 1.5009 | met on the schematic |
| With VREF open, VREG stays under 0.1 V (design review R2.5) | at most 0.1 | 7.0711e-07 | V | ff_hot | 5.2855e-09 | 7.0711e-07 | met on the schematic |
| LDO loop phase margin at 10 and 40 mA of load | at least 45 | 50.792 | deg | ss_hot | 50.792 | 69.256 | met on the schematic |
| Every HBT's Vce while its Ic exceeds 10 % of its peak (BVCEO 1.4 V min), from 1 ns after EN_VCO | at most 1.5 | 1.36 | V | ff_cold | 1.168 | 1.36 | met on the schematic |
| Every HBT's forward base-collector voltage | at most 0.4 | 0.3467 | V | ff_cold | 0.09209 | 0.3467 | met on the schematic |
| Budget of the rail's load change from EN_VCO low to locked (second review, case 3), as seen at VDD | at most 50 | 113.1 | uA | ff_hot | 37.99 | 113.1 | missed on the schematic |
| After the budgeted 50 uA step, VREG back within 0.5 mV before the measuring windows open (20 ns) | at most 20 | 3702 | ns | ss_cold | 14.07 | 3702 | missed on the schematic |
| VREG within 0.5 mV of its operating point over the last 20 ns of the macro run (design review R1.4, R2.4) | at most 0.5 | 1.222 | mV | ff_hot | 0.6794 | 1.222 | missed on the schematic |
| ILFT lock range below its free-running frequency, nominal VCO drive (frequency plan) | at least 2.5 | 5 | % | tt | 5 | 5 | met on the schematic |
| ILFT lock range above its free-running frequency, nominal VCO drive (frequency plan) | at least 2.5 | 5 | % | tt | 5 | 5 | met on the schematic |
| The ILFT still locks at +-2.5 % with the VCO drive 20 % low (design review R1.2, R2.3; 1 = both lock) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

Not met in that run (all on signoff/pending, with what is expected to fix them): pout (-13.17 dBm at
ss_hot), supply_shift (push printed no shift at any corner, because VREG moved 1.6 to 2.4 mV in its window),
load_step (38 to 113 uA; only ss_hot meets 50), en_recover (missed at ss_hot, ss_cold and ff_hot),
rail_window (0.68 to 1.22 mV at every corner), and model_freq (the model is not built). In the same run
`.ci/run` (almost all of it `make check`) took 67.8 minutes of wall time and 510 core-minutes, over the
plan's 200 (signoff/pending: ci_time); one macro run at tt (60 ns, tmax 0.5 ps) took 10.0 minutes alone
(`make typ` on a clean clone of the same commit). A second clean-clone `.ci/run`, on commit b10a493 (comments and
docs changed since ed11633), gave the same table, SIGNOFF OPEN, in 66.9 minutes and 498 core-minutes.

## Two commands

    make typ      # LDO start-up on its own bench, then the whole macro for 60 ns from EN_VCO at tt (trimmed)
    make check    # the tests (pytest), make core, the cores' own sign-off, then `signoff run signoff/lo24.toml`

`make check` is what CI runs: `.ci/run` installs the Python packages the project imports (numpy and
pytest), and make and ngspice if they are missing, then calls `make check`; on a fresh machine run
`.ci/run` in its place. It needs `signoff`, the machine's sign-off command, the IHP SG13G2 kit under
`$PDK_ROOT`, and Magic, KLayout and netgen for the drawn cores. signoff is a tool this project needs: it
judges every row of the specification and of the project, and its last line is the verdict. Only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

Two more targets, outside CI:

    make core     # vco_core and ilft_core drawn in Magic (layout/core.tcl), DRC in Magic and KLayout, LVS and
                  # C-only extraction, and each tank lead's inductance from the drawn geometry
    make corners  # ldo_start, the macro and the band-code step at every corner, the LDO over 20 mismatch
                  # samples: one table, build/corners/table.md (docs/corners.md)

## Where things are

| Path | What |
|---|---|
| spice/ | one block a file: ldo_ota, ldo (level), bias, vco_core, ilft_core, outbuf, coil, lo24 (level) |
| benches/ | plain ngspice decks (ldo_start, ldo_step, ldo_loop, ldo_dc, psr, bias, tails, vco, ilft_lock.sp, vco_core_osc, ilft_core_osc, and macro.sp, the macro run that the command benches make) and the command benches macro, band, pn, out, push, swing, relock and ilft_lock, with their shared code lo24lib.py (running ngspice, raw files, measures, the trim search), phase_noise.py (the estimator) and fm_noise.py (the tuning network's FM term) |
| benches/macro_saves.inc | generated by `python3 benches/lo24lib.py saves` (the SOA probes of every HBT); a test checks it |
| benches/corners.py | the table of `make corners` |
| layout/ | core.tcl (Magic draws both cores), core.mk (`make core`), npn.py (the kit's npn13G2 PCell), gdsfix.py, leads.py, png.py |
| tests/ | pytest: the estimator on an RLC tank of known Q and a noise source of known F; the bench helpers. tests/faults/: the [[fault]] patches, each a deliberate test bug |
| signoff/ | lo24.toml (the project's configuration), lo24.limits.toml (the locked copy of the specification's limits), vco_core.toml and ilft_core.toml (the drawn cores), pending |
| tools/cost.py | writes docs/cost.md from a sign-off run |
| docs/ | review.md (the design-review table), failures.md (each design failure, its cause and fix), corners.md (corners, crossings, mismatch), cost.md (generated), vco_core.png and ilft_core.png (the layouts) |

Phase noise is an estimate, labelled as one: Leeson's 1/f^2 form at the VCO plus 20 log 3, with the
loaded Q, Rp and the noise factor F from the open loop of the VCO (benches/pn.py), valid only while locked.
The project's own rows hold that estimate plus the FM term of the tuning network's resistor noise
(benches/fm_noise.py: each bias node's sensitivity from seeded runs times its .noise density).
The design descends from D. Cabrera, "Low phase noise mm-wave frequency generation for backhauling
applications on BiCMOS technology", doctoral thesis, University of Bordeaux, 2015 (chapters 2.3, 2.4.3,
4.3).
