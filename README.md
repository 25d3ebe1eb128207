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
mismatch. A real-number SystemVerilog model (model/lo24_model.sv) takes its parameters from each corner's
block runs and is judged against the transistor macro (row model_freq); the control logic (rtl/lo_ctrl.sv)
sequences EN_LDO, EN_VCO, the band code and READY, is checked against that model and goes through its own
OpenROAD flow on the kit's 1.2 V cells; `make datasheet` writes docs/datasheet.md from a sign-off run.
signoff/pending lists what is open.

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

Run named here: `.ci/run` on a clean clone of commit 3828531 in an empty HOME, 2026-12-22 from 02:45 UTC,
alone on the machine (the CI run of issue 8: the real-number model, the control logic and the datasheet).
`make check` ran the tests (103 passed), `make model` (27 of 27 checks passed at each of the five
corners' parameters), `make core`, the drawn cores' own sign-off (SIGNOFF PASS for vco_core, whose layout
fault its lvs caught, and for ilft_core, each with its area rows) and `signoff run signoff/lo24.toml`, which
ended SIGNOFF OPEN: its spec check passed 43 of 43 items, and its faults check 9 of 10, the one miss,
ldo_cascode_gate_to_vss, listed on signoff/pending (issue 14's LDO meets psr_all with that planted bug:
19.4 to 20.6 dB against 15). Then `make datasheet` wrote docs/datasheet.md from that run. It took 37.1
minutes of wall time and 153 core-minutes of CPU time, against the plan's 200 core-minutes and 60 minutes
(docs/cost.md, generated from this run). A second clean-clone `.ci/run`, of commit 9702cda (the docs of
this run, and benches/macro.sp's own setting for a run alone), ended the same way with every figure the
same, in 36.2 minutes and 148 core-minutes; so did a third, of commit e4d243b (the model's Icarus runs
bounded in simulated time), in 36.6 minutes and 148 core-minutes. `make typ` on a clean clone of each of
the two locked at tt. The clean-clone `.ci/run` of commit f4e2dfd (issue 21, documents only; 2026-12-22
from 16:33 UTC, alone on a host with slower cores) ended the same way with every row's figure the same,
but took 75.8 minutes and 326 core-minutes: ci_time is on signoff/pending; `make typ` on a clean clone of
ff62af4 locked at tt (24.127 GHz, code 1, VTUNE 0.422 V). The table below is copied
unchanged from the file that the run of 3828531 wrote (build/signoff/lo24/spec/table.md; not committed);
docs/datasheet.md gives every row at every corner with its margin. Each row holds at all five corners
unless it names fewer; "Where" is the worst corner. vco_core
and ilft_core run as their merged extracted netlists, with each tank lead in series with its coil; the LDO,
the bias block, the buffer and the coils are simulated from their schematics (not drawn), which is why
signoff's status reads "on the schematic". ilft_lock's lock-range search stops at the budget: 2.5 reads "at
least 2.5 %". band's cover at ss_hot, 4.7 MHz, is the margin of its spare run 10 MHz beyond 24.25 GHz (code
0's run at VTUNE 1.2 V does not lock there; docs/failures.md 79). docs/corners.md sets the schematic's
figures at tt beside the extracted ones of issue 13.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked output covers 24.00 to 24.25 GHz with one band code: that code's least locked margin beyond either edge | at least 0 | 4.741 | MHz | ss_hot | 4.741 | 476.7 | met on the schematic |
| Phase-noise estimate at 1 MHz offset, 24.125 GHz, locked (Leeson at the VCO + 20 log 3) | at most -90 | -102.1 | dBc/Hz | ss_hot | -105.6 | -102.1 | met on the schematic |
| Stretch: phase-noise estimate at 1 MHz offset, typical | at most -96 | -104 | dBc/Hz | tt | -104 | -104 | met on the schematic (stretch) |
| Output power at 24.125 GHz into one 50 ohm load | at least -12 | -8.512 | dBm | ss_hot | -8.512 | -3.655 | met on the schematic |
| Differential output spur at the VCO frequency (8 GHz) | at most -20 | -26.75 | dBc | ff_hot | -29.15 | -26.75 | met on the schematic |
| Differential output spur at twice the VCO frequency (16 GHz) | at most -25 | -45.17 | dBc | ff_cold | -50.33 | -45.17 | met on the schematic |
| Output frequency shift for input 3.0 to 3.6 V (mean periods over 1,000 cycles, fixed maximum step) | at most 2 | 0.1048 | MHz | ss_hot | 0.003293 | 0.1048 | met on the schematic |
| LDO rejection at 10 kHz | at least 40 | 52.7 | dB | ss_hot | 52.7 | 57.276 | met on the schematic |
| LDO rejection, least at any frequency up to 100 MHz | at least 15 | 24.412 | dB | ss_hot | 24.412 | 27.938 | met on the schematic |
| Stretch: LDO rejection at 1 MHz | at least 30 | 41.77 | dB | ff_hot | 41.77 | 42.305 | met on the schematic (stretch) |
| Input power at 3.3 V, typical | at most 130 | 85.76 | mW | tt | 85.76 | 85.76 | met on the schematic |
| Real-number model against the transistors: output frequency at mid-tune (Vtune 0.6 V) | at most 30 | 16.74 | MHz | ff_cold | 6.006 | 16.74 | met on the schematic |
| The whole macro locks at 24 GHz into 50 ohm, 60 ns from EN_VCO, rail at its operating point (1 = locked) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VREG never above 1.60 V in any start-up case of the LDO budget (npn13G2 breaks down near 1.6 V) | at most 1.6 | 1.5028 | V | ff_hot | 1.4993 | 1.5028 | met on the schematic |
| With VREF open, VREG stays under 0.1 V (design review R2.5) | at most 0.1 | 1.1253e-07 | V | ff_hot | -7.6763e-07 | 1.1253e-07 | met on the schematic |
| LDO loop phase margin at 10 and 40 mA of load | at least 45 | 49.064 | deg | ss_cold | 49.064 | 66.061 | met on the schematic |
| Every HBT's Vce while its Ic exceeds 10 % of its peak (BVCEO 1.4 V min), from 1 ns after EN_VCO, in band (push's runs at 3.0 and 3.6 V) | at most 1.5 | 1.355 | V | ff_cold | 1.176 | 1.355 | met on the schematic |
| Every HBT's forward base-collector voltage, in band (push's runs at 3.0 and 3.6 V) | at most 0.4 | 0.2484 | V | ff_hot | 0.1013 | 0.2484 | met on the schematic |
| As soa_vce, at the macro's largest swing | at most 1.5 | 1.353 | V | ff_cold | 1.353 | 1.353 | met on the schematic |
| As soa_vbc, at the macro's largest swing | at most 0.4 | 0.3202 | V | ff_cold | 0.3202 | 0.3202 | met on the schematic |
| As soa_vce, through a band-code step at 30 ns and the relock | at most 1.5 | 1.352 | V | ff_cold | 1.352 | 1.352 | met on the schematic |
| Locked again over the last 20 ns, 10 ns after the band-code step (1 = locked) | at least 1 | 1 |  | ff_cold | 1 | 1 | met on the schematic |
| Output power at least -10 dBm on the extracted cores at every corner: 2 dB on the specification's -12 (issue 7; design review R5.3) | at least -10 | -8.512 | dBm | ss_hot | -8.512 | -3.655 | met on the schematic |
| Budget of the rail's load change from EN_VCO low to locked (second review, case 3), as seen at VDD, in band (push's runs) | at most 50 | 28.58 | uA | ff_cold | 5.36 | 28.58 | met on the schematic |
| After the budgeted 50 uA step, VREG back within 0.5 mV before the measuring windows open (20 ns) | at most 20 | 1 | ns | tt | 1 | 1 | met on the schematic |
| VREG within 0.5 mV of its operating point over push's 1,002-cycle windows at 3.0 and 3.6 V (design review R1.4, R2.4) | at most 0.5 | 0.3139 | mV | ff_cold | 0.1683 | 0.3139 | met on the schematic |
| Supply pushing at the output, magnitude: the VCO on an ideal rail at the trimmed point, VREG 1.48 to 1.52 V, times 3 (the plan's budget; design review R5.1) | at most 0.45 | 0.1392 | MHz/mV | ss_cold | 0.03048 | 0.1392 | met on the schematic |
| The 16 GHz spur with seeded mismatch of every device, 5 samples at tt (design review R1.5) | at most -25 | -41.81 | dBc | tt sample 2 | -60.04 | -41.81 | met on the schematic |
| ILFT lock range below its free-running frequency, nominal VCO drive (frequency plan) | at least 2.5 | 2.5 | % | tt | 2.5 | 2.5 | met on the schematic |
| ILFT lock range above its free-running frequency, nominal VCO drive (frequency plan) | at least 2.5 | 2.5 | % | tt | 2.5 | 2.5 | met on the schematic |
| The ILFT still locks at +-2.5 % with the VCO drive 20 % low (design review R1.2, R2.3; 1 = both lock) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Phase noise at 1 MHz, 24.125 GHz, locked: Leeson at the VCO plus the FM term of the tuning network's resistor noise, plus 20 log 3 (design review R4.1: 3 dB inside the specification's -90) | at most -93 | -93.2 | dBc/Hz | ss_hot | -99.41 | -93.2 | met on the schematic |
| As phase_noise_total, at tt | at most -96 | -97.82 | dBc/Hz | tt | -97.82 | -97.82 | met on the schematic |
| The VVAR driver's FM noise at 1 MHz under the varactor gate resistors' share (design review R5.1: the driver's noise reaches the gates unfiltered) | at least 0 | 2.16 | dB | ff_hot | 2.16 | 4.603 | met on the schematic |
| VREG's noise density at 1 MHz with the rail's load: it frequency-modulates the VCO through its pushing (design review R5.2) | at most 35 | 27.35 | nV/rtHz | ss_hot | 18.582 | 27.35 | met on the schematic |
| VREG at least 1.50 V - 45 mV over 20 seeded mismatch samples of the LDO with its load (the plan's budget for the OTA's offset; every device is drawn) | at least 1.455 | 1.4989 | V | tt sample 2 | 1.4989 | 1.5045 | met on the schematic |
| VREG at most 1.50 V + 45 mV over 20 seeded mismatch samples of the LDO with its load (the plan's budget for the OTA's offset; every device is drawn) | at most 1.545 | 1.5045 | V | tt sample 17 | 1.4989 | 1.5045 | met on the schematic |
| Least Vds - Vdsat over every RF tail and steering switch: DC with EN_VCO high and low, the injection pair's switch while driven (design review R4.3) | at least 50 | 51.605 | mV | ss_hot | 51.605 | 65.107 | met on the schematic |
| VB within 1 mV of its final level after EN_VCO rises, the cores' base currents as its load (design review R4.5) | at most 5 | 3.1855 | ns | ss_hot | 0 | 3.1855 | met on the schematic |
| VBI within 1 mV of its final level after EN_VCO rises, the cores' base currents as its load (design review R4.5) | at most 5 | 3.5355 | ns | ss_hot | 0 | 3.5355 | met on the schematic |
| Real-number model against the transistors: lock delay from EN_VCO, the model's (its lock run's) against the whole macro's at mid-tune, by one measure (output within 0.1 % of 3 x the VCO over 3 VCO periods): a quarter of the 50 MHz reference clock's period, whole cycles of which the control logic counts | at most 5 | 0.168 | ns | ff_hot | 0.1224 | 0.168 | met on the schematic |
| Control logic against the real-number model at its five corners' parameters: power-up, band change, disable, re-enable, reset in mid-sequence, writes while not ready (failed checks) | at most 0 | 0 | count | tt | 0 | 0 | met |
| Control logic's setup slack at 50 MHz on the routed layout (OpenSTA on 6_final.odb with its extracted parasitics, worst of the slow and fast Liberty corners) | at least 0 | 8.9228 | ns | tt | 8.9228 | 8.9228 | met |
| Control logic's hold slack on the routed layout (as logic_setup_slack) | at least 0 | 0.091 | ns | tt | 0.091 | 0.091 | met |
| Control logic's layout: the router's final DRC count plus the kit's KLayout DRC on the final GDS (violations) | at most 0 | 0 | count | tt | 0 | 0 | met |

Every row is met. The closest margins: phase_noise_total -93.20 dBc/Hz at ss_hot against -93 (the FM term
of the varactor gate resistors, -96.5 there, is most of it), tail_margin 51.6 mV at ss_hot against 50,
ldo_pm 49.1 deg at ss_cold against 45, band_cover 4.7 MHz at ss_hot. The model reads 6.0 to 16.7 MHz above
the transistor macro at mid-tune (model_freq, at most 30), and its lock delay stands within 0.17 ns of the
macro's. The figures of the rows that issue 14's run also had are that run's (commit b7fb2d1), to the digit.

## Two commands

    make typ      # make core, LDO start-up on its own bench, then the whole macro for 60 ns from EN_VCO at tt
    make check    # the tests (pytest), make core, the cores' own sign-off, then `signoff run signoff/lo24.toml`

`make check` is what CI runs: `.ci/run` installs the Python packages the project imports (numpy, pytest,
matplotlib and klayout's module), and make, ngspice, KLayout, netgen and Icarus Verilog by apt if they are
missing, then calls `make check`, then `make datasheet` on the run that it made; on a fresh machine run
`.ci/run` in its place. It needs `signoff`, the machine's sign-off command, the IHP SG13G2 kit under
`$PDK_ROOT`, Magic, KLayout and netgen for the drawn cores, and Yosys, OpenROAD and OpenROAD-flow-scripts
(`$FLOW_HOME`, default /opt/orfs/flow) for the control logic's flow. `make check` runs, in order: the tests,
`make model`, `make core`, the cores' own sign-off and `signoff run signoff/lo24.toml`. signoff is a tool this project needs: it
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
    make model    # the model's own testbench under Icarus at each corner's committed parameters: a pass/fail
                  # count (`make check` runs it)
    make model_params MODEL_RUNS=DIR   # copy each corner's parameter file from model bench runs (DIR/CORNER,
                  # signoff sim's --out) into model/params/
    make logic    # the control logic against the model, every corner's parameters (signoff's bench logic)
    make flow     # the control logic's OpenROAD flow in build/flow (signoff's bench flow)
    make datasheet RUN=build/signoff/lo24 RUN_NAME="..."   # docs/datasheet.md and docs/plots/ from a sign-off run

## Where things are

| Path | What |
|---|---|
| spice/ | one block a file: ldo_ota, ldo (level), bias, vco_core, ilft_core, outbuf, coil, lo24 (level) |
| benches/ | plain ngspice decks (ldo_start, ldo_open, ldo_step, ldo_loop, ldo_dc, ldo_noise, psr, bias, tails, vco, ilft_lock.sp, vco_core_osc, ilft_core_osc, and macro.sp, the macro run that the command benches make) and the command benches macro, band, pn, out, push, pushing, swing, relock, ilft_lock, model (with modellib.py: the model's block runs, Icarus and its parameter file), logic and flow, with their shared code lo24lib.py (running ngspice, raw files, measures, the trim search, the pushing measure), phase_noise.py (the estimator) and fm_noise.py (the FM term: the tuning network's resistor noise and VREG's noise times the pushing) |
| benches/macro_saves.inc | generated by `python3 benches/lo24lib.py saves` from spice/*.sp (the SOA probes of every HBT), for benches/macro.sp run alone; a test checks it. The command benches take the saves from their run's own netlist |
| benches/corners.py | the table of `make corners` |
| benches/typ_check.py | the success test of `make typ`: the figure locked of macro at tt is 1 on signoff's figures line |
| layout/ | core.tcl (Magic draws both cores), core.mk (`make core`), npn.py (the kit's npn13G2 PCell), gdsfix.py, leads.py, merge.py (the extracted netlists with each device's fingers merged, couplings under 0.1 fF lumped to ground, devices named as in the schematic), png.py |
| tests/ | pytest: the estimator on an RLC tank of known Q and a noise source of known F; the bench helpers; the measures on known answers, each worst in both orders, and their failures on missing or garbled input (test_measures.py); `make typ`'s success test (test_typ_check.py); the extracted path's code (test_extracted.py). tests/faults/: the [[fault]] patches, each a deliberate test bug |
| signoff/ | lo24.toml (the project's configuration; it names the drawn cores' layouts and merged extracted netlists), lo24.limits.toml (the locked copy of the specification's limits), vco_core.toml and ilft_core.toml (the drawn cores' own DRC, LVS, extraction, a row each and the layout fault), pending |
| model/ | lo24_model.sv (the real-number model: f_out against VTUNE, code and VDD, the start-up and relock delays), tb_lo24_model.sv (`make model`), run_lo24_model.sv (the model bench's driver), params/lo24_CORNER.svh (generated by benches/model.py from that corner's block runs; each names its run) |
| rtl/, tb/ | lo_ctrl.sv (the control logic, synthesisable SystemVerilog on the reference clock) and tb_lo_ctrl.sv (its bench, one simulation holding the logic and the model) |
| flow/ | the control logic's OpenROAD-flow-scripts configuration on ihp-sg13g2 (config.mk, lo_ctrl.sdc and its Tcl hooks); benches/flow.py runs it |
| tools/datasheet.py | `make datasheet`: docs/datasheet.md from docs/datasheet.in.md (its prose) and a sign-off run, with tools/runread.py (reading the run's files) and tools/plots.py (the plots, docs/plots/) |
| tools/cost.py | writes docs/cost.md from a sign-off run |
| tools/compare.py | two runs' figures of a bench at one corner side by side (docs/corners.md's schematic against the extracted cores) |
| docs/ | datasheet.md (generated by `make datasheet`) and plots/ (its PNGs, generated with it: the tuning curves, the ILFT's lock range, the output spectrum, the LDO's rejection and start-up, the three layouts), review.md (the design-review table), failures.md (each design failure, its cause and fix), corners.md (corners, crossings, mismatch), cost.md (generated by tools/cost.py from the CI run) |

Phase noise is an estimate, labelled as one: Leeson's 1/f^2 form at the VCO plus 20 log 3, with the
loaded Q, Rp and the noise factor F from the open loop of the VCO (benches/pn.py), valid only while locked.
The project's own rows hold that estimate plus the FM term of the tuning network's resistor noise and of
the rail (benches/fm_noise.py: each bias node's sensitivity from seeded runs times its .noise density, and
VREG's noise from the LDO's own .noise deck times the VCO's pushing at 1 MHz).
The design descends from D. Cabrera, "Low phase noise mm-wave frequency generation for backhauling
applications on BiCMOS technology", doctoral thesis, University of Bordeaux, 2015 (chapters 2.3, 2.4.3,
4.3).
