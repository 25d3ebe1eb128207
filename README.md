# lo24: 24 GHz local-oscillator hard macro, IHP SG13G2

lo24 is a 24.00 to 24.25 GHz local-oscillator hard macro for an industrial FMCW level-radar sensor chip on
IHP SG13G2. An 8 GHz npn13G2 LC VCO with two band bits and a tuning input drives an injection-locked
frequency tripler (ILFT), whose 24 GHz tank feeds a differential buffer into 50 ohm. The RF core runs from
a 1.5 V rail made by its own capless LDO from the chip's shared 3.0 to 3.6 V input, so the digital
baseband on that input cannot push the carrier; EN_VCO steers the oscillators' tails between their pairs
and dummies, so the rail sees nearly one load whether the oscillators are off, starting or locked. Every block is a
hand-written SPICE subcircuit on the kit's devices (the coils are lumped models). The VCO and ILFT cores
are drawn in Magic (`make core`) and pass DRC, LVS and C-only extraction; every bench that runs them runs
their extracted netlists, with each device's fingers merged and each tank lead, computed from the drawn
geometry, in series with its coil. The whole macro is judged that way at the five corners and under seeded
mismatch (the rows still missed are on signoff/pending). The model, the control logic and the datasheet
come next (signoff/pending lists what is open).

```
 VDD 3.0-3.6 V ─┬──────────────────────────────────┐
 VREF 1.2 V ────┤ ldo: ldo_ota, cascoded sg13_hv    │ VREG 1.5 V (internal rail)
 EN_LDO ────────┘ PMOS pass, rsil divider, cmim ────┴───┬──────────────┬───────────────┬──────────┐
 VREF, EN_VCO ────────────────────────────────────► bias: tails (NB), base biases, steering ENV/ENVB,
                                                     VVAR = 0.75 VREF through a follower
 B1 B0 VTUNE ──► vco_core ══ CP/CN ══ coil 0.6 nH *     ilft_core ══ TP/TN ══ coil 150 pH *
                             CP/CN ──► injection pair (in ilft_core) ──► TP/TN ──► outbuf ══ coil 0.6 nH
                                                                                  (24 GHz tuned load) ──► OUTP, OUTN
```
(* with the drawn core's tank lead: 0.5327 nH + 67.3 pH and 141 pH + 9.0 pH.)

## Results

Run named here: `.ci/run` on a clean clone of commit 6cbde52 in an empty HOME, 2026-12-21 from 19:13 UTC,
alone on the machine (the CI run of issue 13: every macro row on the extracted cores). `make check` ran the
tests (77 passed), `make core`, the drawn cores' own sign-off (SIGNOFF PASS for vco_core, whose layout
fault its lvs caught, and for ilft_core) and `signoff run signoff/lo24.toml`, which ended SIGNOFF OPEN: its
spec check passed 29 of 35 items, every failure on signoff/pending, and its faults check passed 5 of 5
(each planted fault failed its row). It took 26.4 minutes of wall time and 159 core-minutes of CPU time,
against the plan's 200 core-minutes and 60 minutes (docs/cost.md, generated from this run; a second
clean-clone run, of commit 5ebff28, which changes comments, docs and one row's words after 6cbde52, ended the
same way with the same figures in 27.5 minutes and 164 core-minutes, and a third, of commit 9da8d35, which
adds `make typ`'s prerequisite and docs, in 21.7 minutes and 133 core-minutes). The table is
copied unchanged from the file that run wrote (build/signoff/lo24/spec/table.md; not committed). Each row
holds at all five corners unless it names fewer; "Where" is the worst corner. vco_core and ilft_core run
as their merged extracted netlists, with each tank lead in series with its coil; the LDO, the bias block,
the buffer and the coils are simulated from their schematics (not drawn), which is why signoff's status
reads "on the schematic". ilft_lock's lock-range search stops at the budget: 2.5 reads "at least 2.5 %".
band's cover at ss_hot, 12 MHz, is the margin of its spare run 10 MHz beyond 24.25 GHz (code 0's run at
VTUNE 1.2 V does not lock there; docs/failures.md 79). docs/corners.md sets the schematic's figures at tt
beside the extracted ones.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked output covers 24.00 to 24.25 GHz with one band code: that code's least locked margin beyond either edge | at least 0 | 12 | MHz | ss_hot | 12 | 476 | met on the schematic |
| Phase-noise estimate at 1 MHz offset, 24.125 GHz, locked (Leeson at the VCO + 20 log 3) | at most -90 | -102.1 | dBc/Hz | ss_hot | -105.6 | -102.1 | met on the schematic |
| Stretch: phase-noise estimate at 1 MHz offset, typical | at most -96 | -104 | dBc/Hz | tt | -104 | -104 | met on the schematic (stretch) |
| Output power at 24.125 GHz into one 50 ohm load | at least -12 | -13.14 | dBm | ss_hot | -13.14 | -9.143 | missed on the schematic |
| Differential output spur at the VCO frequency (8 GHz) | at most -20 | -18.3 | dBc | ff_cold | -20.52 | -18.3 | missed on the schematic |
| Differential output spur at twice the VCO frequency (16 GHz) | at most -25 | -43.52 | dBc | ff_cold | -48.71 | -43.52 | met on the schematic |
| Output frequency shift for input 3.0 to 3.6 V (mean periods over 1,000 cycles, fixed maximum step) | at most 2 |  | MHz |  |  |  | not measured |
| LDO rejection at 10 kHz | at least 40 | 49.361 | dB | ss_hot | 49.361 | 54.899 | met on the schematic |
| LDO rejection, least at any frequency up to 100 MHz | at least 15 | 16.201 | dB | ss_hot | 16.201 | 19.199 | met on the schematic |
| Stretch: LDO rejection at 1 MHz | at least 30 | 34.935 | dB | ss_hot | 34.935 | 36.99 | met on the schematic (stretch) |
| Input power at 3.3 V, typical | at most 130 | 61.64 | mW | tt | 61.64 | 61.64 | met on the schematic |
| Real-number model against the transistors: output frequency at mid-tune (Vtune 0.6 V) | at most 30 |  | MHz |  |  |  | not measured |
| The whole macro locks at 24 GHz into 50 ohm, 60 ns from EN_VCO, rail at its operating point (1 = locked) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VREG never above 1.60 V in any start-up case of the LDO budget (npn13G2 breaks down near 1.6 V) | at most 1.6 | 1.4971 | V | ff_cold | 1.4932 | 1.4971 | met on the schematic |
| With VREF open, VREG stays under 0.1 V (design review R2.5) | at most 0.1 | 1.1774e-07 | V | ff_hot | -2.221e-06 | 1.1774e-07 | met on the schematic |
| LDO loop phase margin at 10 and 40 mA of load | at least 45 | 63.674 | deg | ss_cold | 63.674 | 80.917 | met on the schematic |
| Every HBT's Vce while its Ic exceeds 10 % of its peak (BVCEO 1.4 V min), from 1 ns after EN_VCO, in band (push's runs at 3.0 and 3.6 V) | at most 1.5 | 1.257 | V | ff_cold | 1.085 | 1.257 | met on the schematic |
| Every HBT's forward base-collector voltage, in band (push's runs at 3.0 and 3.6 V) | at most 0.4 | 0.2481 | V | ff_hot | 0.143 | 0.2481 | met on the schematic |
| As soa_vce, at the macro's largest swing | at most 1.5 | 1.261 | V | ff_cold | 1.261 | 1.261 | met on the schematic |
| As soa_vbc, at the macro's largest swing | at most 0.4 | 0.3202 | V | ff_cold | 0.3202 | 0.3202 | met on the schematic |
| As soa_vce, through a band-code step at 30 ns and the relock | at most 1.5 | 1.257 | V | ff_cold | 1.257 | 1.257 | met on the schematic |
| Locked again over the last 20 ns, 10 ns after the band-code step (1 = locked) | at least 1 | 1 |  | ff_cold | 1 | 1 | met on the schematic |
| Output power at least -10 dBm on the schematic at every corner, so that the extracted core keeps 2 dB of the specification's -12 (issue 7) | at least -10 | -13.14 | dBm | ss_hot | -13.14 | -9.143 | missed on the schematic |
| Budget of the rail's load change from EN_VCO low to locked (second review, case 3), as seen at VDD, in band (push's runs) | at most 50 | 29.51 | uA | ff_cold | 8.401 | 29.51 | met on the schematic |
| After the budgeted 50 uA step, VREG back within 0.5 mV before the measuring windows open (20 ns) | at most 20 | 1 | ns | tt | 1 | 1 | met on the schematic |
| VREG within 0.5 mV of its operating point over push's 1,002-cycle windows at 3.0 and 3.6 V (design review R1.4, R2.4) | at most 0.5 | 0.7104 | mV | ff_cold | 0.2873 | 0.7104 | missed on the schematic |
| The 16 GHz spur with seeded mismatch of every device, 5 samples at tt (design review R1.5) | at most -25 | -39.27 | dBc | tt sample 5 | -53.38 | -39.27 | met on the schematic |
| ILFT lock range below its free-running frequency, nominal VCO drive (frequency plan) | at least 2.5 | 2.5 | % | tt | 2.5 | 2.5 | met on the schematic |
| ILFT lock range above its free-running frequency, nominal VCO drive (frequency plan) | at least 2.5 | 2.5 | % | tt | 2.5 | 2.5 | met on the schematic |
| The ILFT still locks at +-2.5 % with the VCO drive 20 % low (design review R1.2, R2.3; 1 = both lock) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Phase noise at 1 MHz, 24.125 GHz, locked: Leeson at the VCO plus the FM term of the tuning network's resistor noise, plus 20 log 3 (design review R4.1: 3 dB inside the specification's -90) | at most -93 | -94.51 | dBc/Hz | ss_hot | -100.5 | -94.51 | met on the schematic |
| As phase_noise_total, at tt | at most -96 | -98.87 | dBc/Hz | tt | -98.87 | -98.87 | met on the schematic |
| VREG at least 1.50 V - 45 mV over 20 seeded mismatch samples of the LDO with its load (the plan's budget for the OTA's offset; every device is drawn) | at least 1.455 | 1.4845 | V | tt sample 19 | 1.4845 | 1.5103 | met on the schematic |
| VREG at most 1.50 V + 45 mV over 20 seeded mismatch samples of the LDO with its load (the plan's budget for the OTA's offset; every device is drawn) | at most 1.545 | 1.5103 | V | tt sample 17 | 1.4845 | 1.5103 | met on the schematic |
| Least Vds - Vdsat over every RF tail and steering switch: DC with EN_VCO high and low, the injection pair's switch while driven (design review R4.3) | at least 50 | 51.789 | mV | ss_hot | 51.789 | 59.895 | met on the schematic |
| VB within 1 mV of its final level after EN_VCO rises, the cores' base currents as its load (design review R4.5) | at most 5 | 3.1756 | ns | ss_hot | 0 | 3.1756 | met on the schematic |
| VBI within 1 mV of its final level after EN_VCO rises, the cores' base currents as its load (design review R4.5) | at most 5 | 3.5256 | ns | ss_hot | 0 | 3.5256 | met on the schematic |

Not met (all on signoff/pending): pout (-13.14 dBm at ss_hot, -12.14 at ss_cold) and pout_extracted (issue
7's -10 dBm, now on the extracted cores), spur_8g (-18.30 dBc at ff_cold, -18.49 at ff_hot, -19.54 at tt),
rail_window (0.710 mV at ff_cold, 0.501 at ff_hot), supply_shift (a value at tt only, 1.119 MHz) and
model_freq (not built). Issue 14 (design review R5, part 2) repairs the output stage and the pushing.

## Two commands

    make typ      # make core, LDO start-up on its own bench, then the whole macro for 60 ns from EN_VCO at tt
    make check    # the tests (pytest), make core, the cores' own sign-off, then `signoff run signoff/lo24.toml`

`make check` is what CI runs: `.ci/run` installs the Python packages the project imports (numpy, pytest
and klayout's module), and make, ngspice, KLayout and netgen by apt if they are missing, then calls `make
check`; on a fresh machine run
`.ci/run` in its place. It needs `signoff`, the machine's sign-off command, the IHP SG13G2 kit under
`$PDK_ROOT`, and Magic, KLayout and netgen for the drawn cores. signoff is a tool this project needs: it
judges every row of the specification and of the project, and its last line is the verdict. Only SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

Two more targets, outside CI:

    make core     # vco_core and ilft_core drawn in Magic (layout/core.tcl), DRC in Magic and KLayout, LVS and
                  # C-only extraction, the merged extracted netlists that the benches run (build/merged/), and
                  # each tank lead's inductance, checked against spice/lo24.sp's lead parameters
                  # (`make check` runs it first)
    make corners  # ldo_start, ldo_open, the macro and the band-code step at every corner, the LDO over 20 mismatch
                  # samples: one table, build/corners/table.md (docs/corners.md)

## Where things are

| Path | What |
|---|---|
| spice/ | one block a file: ldo_ota, ldo (level), bias, vco_core, ilft_core, outbuf, coil, lo24 (level) |
| benches/ | plain ngspice decks (ldo_start, ldo_open, ldo_step, ldo_loop, ldo_dc, ldo_noise, psr, bias, tails, vco, ilft_lock.sp, vco_core_osc, ilft_core_osc, and macro.sp, the macro run that the command benches make) and the command benches macro, band, pn, out, push, pushing, swing, relock and ilft_lock, with their shared code lo24lib.py (running ngspice, raw files, measures, the trim search, the pushing measure), phase_noise.py (the estimator) and fm_noise.py (the FM term: the tuning network's resistor noise and VREG's noise times the pushing) |
| benches/macro_saves.inc | generated by `python3 benches/lo24lib.py saves` from spice/*.sp (the SOA probes of every HBT), for benches/macro.sp run alone; a test checks it. The command benches take the saves from their run's own netlist |
| benches/corners.py | the table of `make corners` |
| benches/typ_check.py | the success test of `make typ`: the figure locked of macro at tt is 1 on signoff's figures line |
| layout/ | core.tcl (Magic draws both cores), core.mk (`make core`), npn.py (the kit's npn13G2 PCell), gdsfix.py, leads.py, merge.py (the extracted netlists with each device's fingers merged, couplings under 0.1 fF lumped to ground, devices named as in the schematic), png.py |
| tests/ | pytest: the estimator on an RLC tank of known Q and a noise source of known F; the bench helpers; the measures on known answers, each worst in both orders, and their failures on missing or garbled input (test_measures.py); `make typ`'s success test (test_typ_check.py); the extracted path's code (test_extracted.py). tests/faults/: the [[fault]] patches, each a deliberate test bug |
| signoff/ | lo24.toml (the project's configuration; it names the drawn cores' layouts and merged extracted netlists), lo24.limits.toml (the locked copy of the specification's limits), vco_core.toml and ilft_core.toml (the drawn cores' own DRC, LVS, extraction, a row each and the layout fault), pending |
| tools/cost.py | writes docs/cost.md from a sign-off run |
| tools/compare.py | two runs' figures of a bench at one corner side by side (docs/corners.md's schematic against the extracted cores) |
| docs/ | review.md (the design-review table), failures.md (each design failure, its cause and fix), corners.md (corners, crossings, mismatch), cost.md (generated by tools/cost.py from the CI run), vco_core.png and ilft_core.png (the layouts) |

Phase noise is an estimate, labelled as one: Leeson's 1/f^2 form at the VCO plus 20 log 3, with the
loaded Q, Rp and the noise factor F from the open loop of the VCO (benches/pn.py), valid only while locked.
The project's own rows hold that estimate plus the FM term of the tuning network's resistor noise and of
the rail (benches/fm_noise.py: each bias node's sensitivity from seeded runs times its .noise density, and
VREG's noise from the LDO's own .noise deck times the VCO's pushing at 1 MHz).
The design descends from D. Cabrera, "Low phase noise mm-wave frequency generation for backhauling
applications on BiCMOS technology", doctoral thesis, University of Bordeaux, 2015 (chapters 2.3, 2.4.3,
4.3).
