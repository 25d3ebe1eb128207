# Design failures of lo24

Each design failure met while building the macro: what failed, its cause, its fix. Runs are
`signoff sim signoff/lo24.toml BENCH --corner CORNER` on the block's own bench unless named otherwise.
Attempts at a missed limit of the specification are recorded at the end (what changed, the figure, the run).

## First cut (issue 3)

### LDO (ldo, ldo_ota; benches ldo_start, ldo_step, ldo_loop, psr)
1. Current-buffer mirror fingers of unequal widths gave a 190 mV offset. Cause: the mirror ratio was set by
   fingers of different widths. Fix: equal finger widths.
2. The current buffer's bias, fed from VDD through a resistor, moved the DC balance at the pass gate with
   VDD (psr_10k 45 dB). Fix: a supply-independent Vgs/R reference and a replica balance branch.
3. The cascode gate VC from a resistor divider filtered to VDD: a VDD ramp cut the cascode off, the OTA wound
   the pass gate down, and VREG overshot to 2.1 V (ldo_start, 1 us ramp). Fix: VC two PMOS diode drops under
   VDD with a 1.3 us time constant, and the soft start held by the power-on reset.
4. With VREF open the NMOS-input OTA could not hold the pass device off (VREG 0.54 V). Cause: both inputs
   near VSS leave the OTA's output undefined. Fix: the OTA is enabled only once the soft-started reference
   passes an NMOS threshold.
5. The current-buffer reference, starting together with the OTA, kicked the pass gate and VREG to 1.75 V.
   Fix: it starts first, on the reset's release.
6. A strong start-up device held that reference at several times its current at ss_cold (VREG 1.537 V,
   1.57 V peak at ff_cold). Fix: a weak start-up device and a wide turn-off device.
7. A wide hv buffer device put drain capacitance from the pass gate to VSS (psr_min 19 dB). Cause: the gate
   must ride VDD above the loop's crossover. Fix: an lv device under a narrow hv cascode (25 dB).
8. The soft-start capacitor picked up the pass gate through the OTA input's Cgd (psr_1m 37 dB). Fix: a series
   switch, 1 Mohm and 1.5 pF.
9. The operating point of the LDO benches did not converge at 40 mA. Fix: nodesets on VREG, the feedback,
   the pass gate, the cascode node and its gate (also in the macro deck).

### Bias
10. The VB follower with a large capacitor on VB had -11 deg of phase margin and rang. Fix: compensation at
    its internal node, a small capacitor on VB.
11. A PMOS pass switch from VCAS was too weak, and ENV cut the tails. Fix: NMOS pass switches.
12. One VCAS follower of 25 uA fed both steering levels: the rising level's gates (about 9 pF) pulled VCAS
    down and it recovered with C/gm of 27 ns, so the 195-unit tail array fell from 18.8 to 13.4 mA for
    about 10 ns at each EN_VCO edge (bias bench, tt). Fix: one follower for each level, each sinking one TU
    (100 uA) at the replica's current density, so the level still at VCAS holds the tails' common node
    while the other rises (make before break). Residue: a 0.7 mA dip for about 8 ns while ENV settles
    (bias bench, tt, after the fix).

### VCO (vco_core; bench vco)
13. A first tail of 36 TU (3.4 mA) gave Vd 1.15 V and forward Vbc 0.50 V. Cause: the loaded Q is 13 to 15
    (the coil dominates; the kit's MOS capacitors show no loss), not the budget's 8. Fix: tail set by the
    swing, I = pi Vd/(2 Rp): 19 TU, 1.76 mA.
14. Base coupling a = 0.35 gave a start-up loop gain near 1.9 and starts of 4 to 6 ns; a = 0.5 raised Vbc to
    0.36 V. Fix: a = 0.45 with 19 TU.
15. The start-up noise was first sized 33 times too large (Rp/ts in place of Rp ts). Fix: 4.5 uA held 1 ps in
    the vco bench (1.4 uA held 10 ps in the macro: the same density).
16. The varactor with the kit's rfmode=1 card showed Q about 4 from a fixed gate resistance of about 50 ohm
    whatever the finger count. Fix: the standard card and L = 0.3 um (channel Q estimated at about 25; the
    standard card shows no channel loss, so the tank's Q is optimistic).
17. The bench's ideal injection load (two capacitors in series) left a floating node and a singular
    operating point. Fix: 5 kohm to ground.

### ILFT and buffer (ilft_core, outbuf; bench ilft_lock)
18. The injection pair's third harmonic collapsed (I3 0.32 mA, r 0.2) with 50 fF base coupling. Cause: the
    steering switch puts several hundred fF on the common emitter, so the pair ran class B/C, not square
    wave, and half-sine pulses carry little third harmonic. Fix: 290 fF coupling, so the pulses are narrow
    class C, and VBI 1.15 V to keep Vbc in limits. This departs from the plan's hard-switched pair (design
    review R1.2): the third harmonic now depends on the drive (r 0.65 / 0.80 / 0.94 at -20 % / nominal /
    +20 %), which the lock range tolerates (docs/review.md).
19. With a 3 mA ILFT tail the tank swung +-0.41 V a side and r was 0.36. Cause: the class-C pair's fundamental
    is 1.4 times the square-wave estimate. Fix: ILFT tail 1.5 mA, injection tail 3.5 mA, 600 ohm rppd across
    the tank (loaded Q about 8).
20. The tank first came out at 26.6 GHz. Cause: parasitics underestimated (44 fF differential). Fix:
    capacitors sized from an .ac sweep of the tank.
21. Band switches of 8 um had about 90 ohm on and cost about 1 mS of tank loss each. Fix: 24 and 48 um.
22. The lock test on zero crossings was biased by the 8 GHz spur, which shifts crossings in a three-period
    pattern. Fix: ilft_lock compares the output's phase at 3 f_drive over windows of whole drive periods.
    (The macro's lock test uses mean periods over the last 20 ns, where the pattern cancels over whole
    VCO periods.)

### Macro and benches
23. The macro's operating point failed (timestep too small at the first point) with the LDO's start-up
    logic. Fix: the LDO benches' nodesets in the macro deck.
24. A macro run cost about 3 times the RF blocks alone (10 s a ns at tmax 0.5 ps against 3.3): the LDO's
    46 MOS devices are evaluated at every step. Not a failure of the circuit; it is why the trim search runs
    at tmax 1 ps and leaves the buffer out of the VCO's run (signoff/pending: ci_time).
25. The trim search chose code 3, which cannot reach 24.00 GHz (its VCO tops out at 7.95 GHz). Cause: with
    VVAR = 0.75 V nine tenths of each code's tuning sat below VTUNE 0.6 V, so the code's frequency at 0.6 V
    said little of its range. Fix: VVAR = 0.9 V (bias), and the search runs the nearest code's ends and, where
    a band edge is missed, its neighbour's, before it chooses (benches/lo24lib.py, trim).
26. VTUNE interpolated for 23.99 GHz gave 23.82 GHz (band, tt). Cause: linear interpolation through three
    points of an S-shaped curve. Fix: the chosen code is also run at VTUNE 0.3 and 0.9 V (five points).
27. The macro read "not locked" (35 ppm) while the ILFT followed the VCO. Two causes: (a) the output's 8 GHz
    spur moves its zero crossings in a pattern that repeats every VCO period, and a crossing count that is
    not a whole number of VCO periods biased the mean period by about 20 ppm; fix: the output's cycles are
    counted in threes (lo24lib.mean_period; push counts 1,002 cycles). (b) The VCO drifted 25 MHz through the
    window: the varactors' common node VT, behind 21 kohm, took the swing's rectified DC shift (23 mV) and
    let it go over tens of ns; fix: 2 kohm on the common nodes of both tanks (they carry no differential
    signal), after which the VCO settles within about 4 ns of start-up (rf run at tt).
28. The macro's operating point failed at ff_hot, psr's at ss_cold and ldo_step's at ss_cold (timestep too
    small in the transient op; sign-off run 1). Fix: gmin 1e-10 S in the macro and trim runs, gear in psr,
    reltol 1e-4 in ldo_step. At ss_cold ldo_step's op then comes from the transient op and has not settled
    (VREG 1.480 V at 2 us), which is still open (signoff/pending: en_recover).
29. push failed at VDD 3.6 V at ss_hot and 3.0 V at ff_cold: the macro deck's nodesets used the corner's vdd,
    not the deck's own input. Fix: nodesets from the deck's input.
30. After failure 28's fix, a command bench's macro or trim run failed its operating point at ss_hot with
    gmin 1e-10 S, where the default options converged, while the default failed at ff_hot (as the comment
    in benches/lo24lib.py records from the previous stop's sign-off runs; their logs were not kept). Cause: the macro's DC solution is fragile (the LDO's
    start-up logic, HBTs at trickle current), so no one set of solver options converges at every corner,
    code and input. Fix: lo24lib.run_converging runs again with the next set ("klu", then "klu reltol=1e-4")
    only when the operating point failed, and says so in the bench's log; the circuit and the transient are
    unchanged. This is a fix at the simulator, not at the cause: the cause goes with the LDO start-up
    network that has one DC solution (signoff/pending: en_recover). Seen again in the clean-clone CI run of
    commit b10a493 (2026-12-21, 02:02 to 03:09 UTC): 8 macro runs of the command benches (pn and out at
    ss_hot and ss_cold; push at ss_hot 3.0 V, at ss_cold 3.0 and 3.6 V, at tt 3.6 V) failed the operating
    point with "klu gmin=1e-10" (timestep too small, at the VCO's HBT xqp) and converged with "klu"; the
    plain macro deck converged at every corner with "klu gmin=1e-10".

## Corners and mismatch (issue 7)

### Benches and cost
31. The sign-off cost 510 core-minutes (CI run of 2026-12-21, clean clone of ed11633), not the 188 that
    issue 7 assumed: every command bench ran a 10-run trim search of 10 ns and macro runs of 40 to 66 ns at
    tmax 0.5 ps, and the macro deck ran at every corner. Changes, each with its evidence:
    - Macro runs at a fixed 1 ps step (lo24lib.MACRO_TMAX_PS). The out bench's run at tt (code 2, VTUNE
      0.573 V, 40 ns, circuit of commit 80982ac, `signoff sim` through a scratch bench, 2026-12-21): at 0.5
      and at 1 ps, fout 24.155359 and 24.151147 GHz (-4.2 MHz, -0.017 %), lock -4.21 and -4.30 ppm, pout
      -9.644 and -9.718 dBm, spur8 -23.22 and -23.05 dBc, spur16 -86.62 and -85.88 dBc, Vd 0.5668 and
      0.5665 V; 343 and 217 s of run time on a loaded machine. The frequency error is the trapezoidal rule's
      warping, (w h)^2/12 at the VCO: 0.021 % at 1 ps against 0.005 % at 0.5 ps. Tolerance stated for the 1
      ps runs: lock 0.1 ppm, output frequency 0.02 % (about 5 MHz, low), pout 0.1 dB, spur8 0.2 dB, spur16 1 dB.
    - Command benches' macro runs of 30 ns, lock window 10 to 30 ns (lo24lib.MACRO_NS). The same 1 ps run
      read over 10-30 ns and over 20-40 ns: fout 24.156450 and 24.151147 GHz (5.3 MHz apart: VB's slow
      settling, design review R4.5), +2.54 and -4.30 ppm (locked both), pout -9.707 and -9.718 dBm, spur8
      -23.04 and -23.05 dBc, spur16 -86.58 and -85.88 dBc.
    - Trim runs of 6 ns with a kick (a 2 mA, 20 ps current pulse across each tank, besides the seeded
      noise), frequencies over the last 2.5 ns, against 10 ns grown from noise over the last 3 ns (same
      circuit, tt): code 2 at VTUNE 0, 0.6 and 1.2 V 7.7299, 8.0678 and 8.1820 GHz against 7.7298, 8.0673 and
      8.1819; code 1 at 0.6 V 8.3009 against 8.3004 GHz; free ILFT 24.0867 and 24.7114 against 24.0870 and
      24.7090 GHz: within 0.007 % (VCO) and 0.01 % (ILFT).
    - Codes 1 and 2 are run at 0.6 V and codes 0 and 3 predicted from their step; band leaves out the
      chosen code's VTUNE 0.3 and 0.9 V points (it needs the code, not a VTUNE): band's trim is 4 runs
      instead of 8, the others' 6. Band at tt then gave code 2 and cover_mhz 275.2 (278.6 at 0.5 ps and 40 ns
      in the CI run: the 1 ps step's 0.017 % at the high end).
    - The macro's rows judged in band (soa_vce, soa_vbc, load_step, rail_window) come from push's two runs
      at each corner's own code and VTUNE (design review R4.2), so the macro bench (now trimmed too) is
      judged at tt only (typ_lock, input_power) and `make corners` runs it at every corner.
    The result was not measured in that run (its faults check was stopped); see "ci_time" below.

### LDO
32. ldo_step's and psr's operating point failed at ss_cold (failure 28's workarounds, reltol and gear, only
    moved it to ngspice's transient op, which had not settled). Cause: the benches' ideal 21 mA sink drove
    VREG far below VSS during the gmin steps. Fix: a sink that falls to zero with VREG, as in ldo_start;
    every LDO bench's op now converges from zero with default options and no nodesets at all five corners.
33. The LDO's Vgs/R reference had a zero-current solution, held off by a start-up network of 9 devices
    (the macro's operating point needed option retries, failure 30). Fix: a follower from VREF over 50 um of
    rppd with a reset switch, one DC solution, 8.7 to 13.8 uA over the corners (a resistor from VDD was
    tried first: psr_min fell to 11.4 dB at 2.3 MHz). The macro deck then converged without its nodesets
    with plain "klu" at every corner, both inputs and all four codes (40 of 40; with "klu gmin=1e-10" 32 of
    40; the first-cut LDO 36 of 40), in runs of a 2 ns copy of the deck with the other blocks as they stood
    at 04:30 to 05:15. Still open: the OTA's enable comparator (NAND of EN and the soft-start node above a
    threshold) must jump from "off" to "regulating" during gmin stepping; enabling the OTA on the reset
    alone put VREG at 2.8 to 3.5 V at start-up. lo24lib.run_converging stays until CI shows no retry.
34. en_recover was missed at ss_hot, ff_hot and ss_cold. Cause: after the step the current buffer catches
    VREG at once and the OTA removes the rest with Cc/(beta gm), 20 ns or more with the first cut's 0.25
    mS. Fix: OTA tail 20 to 80 uA and a wider input pair (gm 0.4 to 0.8 mS; about 9 ns at tt), and the
    current buffer 16 to 40 copies (its pole from 110 to about 300 MHz) to keep the phase margin (57.6 deg
    or more at every corner).
35. With the higher OTA current its 8u/2u mirror put VREG 4 mV high at tt (Vsg 1.46 V against Vsd 1.07 V).
    Fix: 32u/2u.
36. ldo_start's open-VREF case could not see a missing pull-down: with the pin on 1e15 or 100 Mohm VREG
    stayed under 0.1 V anyway. Fix: the open pin leaks through 10 Mohm to 1.2 V, so the case fails
    without the pull-down (fault ldo_vref_pulldown_removed: vreg_open 1.20 to 1.32 V).
37. VREG's mismatch was dominated by the 1/40 balance replica (sigma 10.6 mV). Fix: four copies, 6.1 mV.

### Bias and RF tails
38. The RF tails sat at the saturation edge (design review R4.3): 20 um / 1 um units had Vdsat 0.19 V at tt
    while VCAS held their drains at 0.17 to 0.18 V, so the tail current followed the emitters' rise under
    the swing (the rail's load followed the RF amplitude). Fix: 60 um / 1 um units (Vdsat 0.11 to 0.18 V
    over the corners), steering switches 60 um / 0.5 um a unit, and VCAS from a dense switch replica over
    0.85 kohm so the drains' level rises with temperature as Vdsat does (0.18 V at ss_cold, 0.27 V at
    ff_hot). The buffer's tail is no longer steered: its emitters at 0.30 to 0.41 V cannot hold a tail and a
    series switch each 50 mV over Vdsat, and with EN_VCO low nothing drives it. New bench tails (PSP's
    operating-point variable vsat = Vds - vdss, @n.<instance>.nsg13_lv_nmos[vsat]) and row tail_margin:
    the first cut read -16 (tt) to -52 mV (ss_cold); the new tails 58.1 (ss_hot) to 69.9 mV (tt).
39. The injection pair's tail, unsteered in a first try, followed its emitters' rise under drive (+10 %,
    about 0.3 mA of rail load). Fix: steered again; its dummy's base moved from VBI to VB (Nx 10), VBI
    raised to about 1.18 V, the ILFT pair's dummy Nx 4 to 8 (the ff-with-wcs-passives crossing read 45 mV).
40. VB drifted 12 to 17 mV over tens of ns after EN_VCO (R4.5): its flipped follower's loop was compensated
    to 7 MHz. Fix: a PMOS source follower (200 uA for VB, 300 uA for VBI, 4.7 pF on each output, 5.4 pF
    from its gate to VREG), and the steering edges' slow fall cut from about 20 ns to 5 to 9 ns, since the
    base currents move with it. Row vb_settle and vbi_settle (within 1 mV, at most 5 ns): at most 3.3 and
    3.6 ns (ss_hot).
41. VB's tap drifted with process and temperature: an l = 4 um NB copy gave 1.20 V at ss_cold, an l = 1 um
    copy 1.22 V at ff_hot. Fix: half of the tap current from each, 1.242 to 1.264 V at every corner.
42. NB, which carries about 100 pF of tail gates, recovered with a 37 ns time constant after the steering
    edge, and sat about 0.3 mV high through the measuring window: every tail drew about 1 % more when
    locked. Fix: NB from 600 uA into six tail units; load_step at tt went from 98 to 61 to 54 uA with one,
    three and six units (macro at tt, `signoff sim`, schematic).
43. The tuning network's resistor noise frequency-modulated the VCO (R4.1): -94.3 dBc/Hz at 24 GHz and 1
    MHz at tt with the first cut's network (decks of benches/fm_noise.py run by hand). Fix: gate resistors
    21 to 2 kohm (about 7 % more tank loss: Rp 362 ohm on the vco bench), VVAR's capacitor 5 to 20 pF (VVAR
    then follows VREG with 3.8 us, about 30 us to within 1 mV after power-up), VT's resistor 2.1 to 0.3 kohm.
    fm_noise alone at code 2, VTUNE 0.573 V: -101.0 at tt, -98.25 dBc/Hz at ss_hot.

### Drawn cores
44. Magic's IHP MOS generator puts Via1 and Metal2 on every source and drain stripe; horizontal Metal2 straps
    then shorted them (V1.a, M2.b). Fix: the generator's contacts off (viasrc 0 viadrn 0) and the script's
    own straps.
45. npn13G2 cells placed with getcell landed by their bounding box, not their origin: C and B shorted and
    LVS found no npn. Fix: getcell ... child 0 0 parent x y.
46. rppd extracted as no device: Magic writes no EXTBlock (111/0). Fix: layout/gdsfix.py adds it.
47. A tank net was open: TopVia1 and TopVia2 stacked on a 2 um box gave no TopVia2 cut. Fix: side by side.
48. The ILFT varactor's 1.04 um fingers left no room for separate drain and source straps. Fix: one strap
    (drain and source are one net).
49. KLayout's DRC deck crashed (exit 11) on ilft_core: run_drc.py defaults to all cores. Fix: --mp=1
    --density_thr=1.
50. The schematics changed during the drawing (tails three times wider, dummies Nx 8 and 10), and LVS
    failed on sizes. Fix: every size is a number in one block at the top of layout/core.tcl.
51. The extracted cores run 3.6 % (VCO) and 7 % (ILFT) lower than the schematic (wiring and plate
    capacitance: CP/CN 31 and 34 fF, TP/TN 32 and 34 fF, the VCO's varactor gates 60 fF each), and Magic
    extracts one MOS a finger (842 in vco_core, 620 in ilft_core), so a run of the extracted VCO took about
    26 minutes for 10 ns on a loaded machine. Not fixed: the macro's benches still run the schematic
    (signoff/pending: layout_core): the coils and the tanks must be retrimmed for the extracted cores, and
    the wide devices drawn with fewer, wider fingers, before the extracted cores enter the macro's runs.

### Sign-off runs of issue 7
52. The macro's operating point failed with all three option sets ("klu", "klu reltol=1e-4", "klu gmin=1e-10";
    timestep too small in the transient op, trouble at the VCO's HBT xqp) in out's mismatch sample 2 at tt
    (clean-clone run of commit cbab1b4) and in band's low run at the crossing ff, bcs, 105 C, 3.0 V (issue
    2). Cause: as failure 33, the OTA's enable comparator must jump from "off" to "regulating" during gmin
    stepping. Fix at the simulator, not at the cause: "klu rshunt=1e12" (1e12 ohm from every node, 1.5 pA at
    1.5 V) converged both, as did "gmin=1e-10" without KLU for the sample; both sets are added to
    lo24lib.OP_RETRIES. The cause stays open (then listed as crossing_ff_hot_lv; on the LDO of failure 68
    band converges there without a retry: failure 70).
53. tail_margin, vb_settle and vbi_settle could not be judged in that run: their decks run on an ideal 1.5
    V rail and never use {vdd}, which the corners set. Fix: each row says why in its reason.

54. The trim's VTUNE for 24.125 GHz put tt's macro runs at 24.264 GHz (out, pn, push and macro at code 2,
    VTUNE 0.7148 V), 14 MHz above the band, and ss_cold's at 24.192 GHz; ss_hot, ff_hot and ff_cold land
    within 30 MHz. Cause: code 2 at tt rises from 24.01 to 24.31 GHz at the output between the trim points
    at VTUNE 0.6 and 0.9 V, and linear interpolation misses the S-curve's shape there. Not fixed
    (then listed as trim_target): one secant step on a fast run at the interpolated VTUNE would do.
    Fixed since: failure 56.

### Cost, second pass (issue 7)
55. Breakpoints and fixed steps cost more than the circuits did. Each new value of a trrandom source is a
    breakpoint, and after a breakpoint ngspice restarts at a small step. Measured with `signoff sim ...
    --corner tt` and plain ngspice on the run folders' decks (2026-12-21, loaded machine, user seconds):
    - ilft_lock's tank noise was held 1 ps, on a 1 ps maximum step, so every step was a breakpoint: the bench
      took 1,063 s at tt. Held 10 ps with the same density (sigma 1.58 uA), 382 s. The figures: f_free
      24.864 against 24.900 GHz (the trim's kicked free-ILFT run at code 1 reads 24.865), r_inj 0.7359 and
      0.7356, pout -8.530 and -8.551 dBm, spur8 -22.66 and -22.60 dBc, mute -43.24 and -43.28 dBm, lock
      ranges at least 5 % both, lock25_m20 1 both.
    - The macro's tank noise held 10 ps gave 39,005 time points for 30 ns at 1 ps (band's low run at tt,
      code 2, VTUNE 0): 181 s. Held 20 ps with the same density (sigma 0.99 uA): 34,505 points, 148 s; fout
      23.029753 against 23.029971 GHz, lock -0.76 and -0.82 ppm, pout -11.022 and -11.034 dBm, spur8 -21.17
      and -21.16 dBc, spur16 -85.7 and -84.9 dBc (the symmetric netlist's floor). Noise for the first 5 ns
      only, from a seeded table, gave 163 s: not taken. The trim, FM and tails decks now hold it 20 ps too.
    - ldo_start ran five cases of 40 us at a 2 ns maximum step: 164 s. At 10 ns, gear's error control still
      takes the edges in small steps: t_start within 1.2 ns and VREG's peak and final value within 1 uV at
      tt, in 0.26 of the time (45 against 176 s for the deck of five cases); at the five corners vreg_peak
      reads 1.4988 to 1.5016 V and t_start at most 19.36 us, as in the CI run of 95c8d8e (1.5016 V, 19.4 us).
    - The open-VREF case is its own bench, ldo_open, so that the fault on the VREF pull-down reruns one
      run of 40 us, not five. Its operating point, at t = 0 with VDD and EN_LDO at 0 V and VREF on 10 Mohm,
      converges only by ngspice's transient fallback (signoff notes it in the CI run of 69e71d2); the
      figure is VREG 40 us later, after VDD's edge and the EN step, so the start state bears on it only
      through the 10 Mohm node's first microseconds. Not mended: a defined start (VREF's pin at 0 V through
      the leakage at t = 0) would remove the fallback.
    - ilft_lock's lock-range search stops at the budget, 2.5 % each side (one run a side, and one more at
      1.25 % where 2.5 % does not lock), where it went on to 5 %: two to four runs of 12 ns fewer a corner.
      lock_lo_pct and lock_hi_pct now read 2.5 for "at least 2.5"; the width beyond the budget is left to the
      datasheet's lock-range plot.
56. The trim's VTUNE for 24.125 GHz (failure 54) now comes from steps on the tuning curve: the VTUNE
    interpolated through the points run so far, by the inverse of a monotone cubic (Fritsch and Carlson)
    instead of straight lines, is run, and the step is repeated while the run lands over 10 MHz off, at most
    three runs (they replace the fixed points at 0.3 and 0.9 V). On a tanh as wide as tt's code 2 the three
    points alone miss by about 80 MHz; the steps end within 10 MHz (tests/test_benches.py).

### Drawn cores, second pass (issue 7)
Runs: scratch command benches on lo24lib.fast_deck (tt, code 2, VTUNE 0.6 V, ideal 1.5 V rail, kicked, 1 ps)
and model-only decks, through `signoff sim` with scratch configurations, 2026-12-21, on a shared machine.
57. Fewer, wider fingers for the tails and steering switches would break their mirrors: the kit's PSP moves
    Vth with finger width. A 1140 / 1 um tail at the TU's Vgs draws 1.81 mA in 5 um fingers (the TU's own),
    2.69 mA in 15 um and 2.98 mA in 20 um; a steering switch's Vgs at its current falls 32 mV (20 um) to 53 mV
    (50 um) against its 5 um VCAS replica, where the least switch margin is 58 mV. LVS compares the total W
    only. Cause: a mirror or replica holds only between fingers of one width. Fix: the tails and switches
    keep the replicas' 5 um fingers; wider ones need bias.sp's replicas and the buffer's tail moved with them.
58. The drawing of failure 51 had ilft_core's tails in 15, 25, 15 and 10 um fingers against the schematic's
    5 um; LVS passed (total W), but the extracted tails drew about 48 % too much. Fix: redrawn in 5 um
    fingers, which makes ilft_core 120 x 214.5 um (1,872 MOS fingers in Magic's netlist).
59. Magic's one MOS a finger made the extracted cores' transients slow: the fast deck for 0.5 ns took 2.2 s
    on the schematic, 53.5 s on failure 51's drawing and 132.8 s on the 5 um one. Fix: layout/merge.py
    (`make core`) merges each device's fingers into one multi-finger instance in build/merged/CELL.spice:
    about 6 s, within 0.14 % (VCO) and 0.08 % (ILFT) of Magic's netlist in frequency and 0.2 % in loop
    gain; signoff accepted it through its `extracted` key in scratch runs. Not yet used by the macro's rows.
60. Merging the varactor fingers too raised the small-signal resonance 1.1 % (VCO) and 0.35 % (ILFT), also
    with the kit wrapper's own per-finger areas (Magic writes as = 0 on all but one finger where drain and
    source are one net). Not understood; merge.py keeps the varactor fingers. Settled in issue 13 (73): the
    finger netlist is the one that is off, and the varactors are merged too.
61. The extracted cores with their leads in series with the coils ran 4.55 % (VCO) and 6.47 % (ILFT) low:
    about 61 and 39 fF of wiring. Computed retrim for the extracted path: fixed cmim 15.81 and 9.83 um (from
    17.05 and 11.08), coils 0.5327 nH and 141 pH: 8.0048 and 24.228 GHz against the schematic's 8.0031 and
    24.224. Not applied: the macro's rows still run the schematic cores, on which it would put the tanks
    4.8 % and 7.9 % high; and Magic extracts no inductance, so the leads must be explicit inductors in
    series (a lead parameter of the coil model), not only subtracted from the coils.
62. ilft_core is 120 x 214.5 um against the plan's 120 x 120: its six tail and switch devices have 9,420
    um2 of diffusion, 65 % of the cell, and each 5 um row adds ring and gate contact. Open (signoff/pending:
    layout_core).
63. layout/leads.py read the CN strap 6.4 um wide (66.6 pH) where a via stack touched it. Fix: each strap's
    width is read near its pin (67.3 pH).
64. Dummies for the pairs (failure 51 had none: a floating dummy HBT stalls the self-heating): Nx 1
    npn13G2 beside the pairs, two at the ends of the VCO's pair and one beside the ILFT's injection pair,
    each with collector, base and emitter on that pair's emitter net, so no node floats; drawn only (LVS
    drops a shorted device), so the schematics are unchanged.

### Buffer, rail and operating point, second pass (issue 7)
Runs: `signoff sim signoff/lo24.toml BENCH --corner CORNER -j 1` on each change before the merge and on
the merged tree (2026-12-21), and scratch decks on their run folders; each figure names its run.
65. A macro run's operating point could come silently from ngspice's fallback, an operating point by
    transient of 10 us (after gmin and source stepping fail), which run_converging did not see as a failure:
    VVAR (behind 192 kohm) was left at 0.834 V instead of 0.900 V, and the VCO ran 0.75 % high (push at
    ff_cold, 3.6 V: 24.337 against 24.156 GHz at 3.0 V, both locked). An op-only sweep of the macro deck
    (5 corners, 3.0 and 3.6 V, codes 0 and 3) fell back in 4 to 6 of 20 cases. Fix: benches/macro.sp sets
    the fallback's time to 200 us (optran), which settles every node (VVAR 0.9005 V in the same deck), and
    run_converging prints when the fallback was used. The cause, the LDO enable's DC solution under gmin
    stepping, is open: push's run at ff_cold, 3.0 V still needs the option retries (CI run of 69e71d2).
66. The buffer's uncascoded tail made most of the rail's load step: gds about 6 mS while its emitters rise
    35 mV under drive, +207 of +260 uA (ideal-rail scratch deck, ff_cold, 40 to 60 ns). Fix: a 9600 / 0.5
    um cascode on a replica gate bias, bases at 0.86 VREG from an rppd divider, 38 fF couplings: the buffer
    then adds 42 uA. push: ff_cold 121 to 51.6 uA, ff_hot 62 to 39.7 uA.
67. 64 fF couplings (the analysed fix for pout) missed spur_8g at tt, -19.61 dBc (out, tt): the 8 GHz term
    grows with the coupling while the 24 GHz carrier compresses, and Vbc at ff rose to 0.38 to 0.39 V. Fix:
    38 fF (spur8 -20.93 dBc at tt on the merged tree).
68. VREG overshot +0.86 mV at 24 to 28 ns and decayed with about 10 ns through push's window (macro, tt):
    below its crossover the LDO's output impedance is inductive, C_G / (gm_pass gm_ota beta), about 160
    nH, and rang with the rail's 234 pF (16 ohm at 28 MHz) when the oscillators' start drew a 0.6 mA bump
    at 5 ns. Fix: pass device 3000 to 1500 um (half the gate capacitance), a damper on VREG (an hv NMOS gate
    capacitor, about 86 pF, with about 35 ohm of channel in series), Cc 4.2 to 5.4 pF (psr_min at ss_hot
    bounds it: 14.4 dB with 5.9 pF), current buffer 84 copies, balance replica 8: 9.8 ohm at 20 MHz. Costs:
    DC output impedance 0.16 to 0.29 ohm, line regulation 0.37 to 0.78 mV, VREG 1.4956 V at tt (was 1.4998).
    The plan's budget is "cmim on VREG at most 200 pF"; the damper is a MOS capacitor beside that cmim, so
    the rail now carries about 290 pF in all.
69. push's window halves drifted by 0.25 MHz on an ideal rail at tt and 0.67 MHz at ff_cold. Causes: at tt,
    NB settling with about 10 ns after the start (NB held by an ideal source: 0.045 MHz); at ff_cold, VVAR
    recovering from the varactor gates' start-up charge (-1.9 mV, then +0.35 mV through the window). Fix so
    far: VVAR's cmim 20 to 60 pF (0.27 MHz at ff_cold, ideal rail). Open: NB's impedance (12 tail units in
    NB's source gave 0.071 MHz at tt for 0.6 mA more) and a driven VVAR (signoff/pending: supply_shift).

70. At the crossing of fast transistors with slow passives at 105 C and 3.6 V (issue 2; docs/corners.md),
    tail_margin read 32.1 mV: the ILFT's injection-pair switch while driven, with the buffer's new cascode
    at 39.7 mV and the injection switch's dummy side at 47.6 mV (tails, run after the CI run of 69e71d2 on
    its circuits). A likely cause, not checked yet: the locked corners pair slow passives with slow
    transistors, so the switches' gate level (VCAS, which tracks the transistors) and the emitters' level
    (set through rppd and the passives) never met this way there. Not fixed (signoff/pending: crossing_ff_wcs_hot). At the crossing fast and hot at
    3.0 V, where failure 52's operating point failed, band now converges without a retry on the LDO of
    failure 68.

### Checks of the benches (issue 13)
71. `make typ` failed although the macro locked: its success test grepped the log for `^macro tt: locked=1,`,
    but signoff prints a run's figures on one line in the bench's order, and the macro bench now prints code
    and vtune_v first (`macro tt: code=..., vtune_v=..., locked=1, ...`). Cause: the grep depended on the
    figures' order. Fix: benches/typ_check.py reads signoff's figures line of macro at tt and passes only on
    locked = 1 wherever it stands; a missing log, no figures line, a failed run's message, a garbled line or
    locked = 0 fails with its reason (tests/test_typ_check.py, on lines in signoff's format).
72. A truncated raw file failed with numpy's "buffer is smaller than requested size", not the BenchError
    that read_raw meant to raise: its length check came after np.frombuffer, which raises first. So did soa
    on a device whose collector current never rises above zero or on a start after the run's end (an empty
    maximum). Fix: read_raw checks the file's length (and its No. Points and variables) before reading,
    soa checks those cases, and each raises a BenchError that names the file or device
    (tests/test_measures.py).

### The extracted path (issue 13)
Runs: `signoff sim signoff/lo24.toml BENCH --corner tt` on the merged extracted cores and single-device
ngspice decks on the kit's tt models (2026-12-21, a machine shared with other runs).
73. Failure 60 settled: the kit's PSP card sets the outer fringe capacitance as cfrw = 2e-16 / ng, so a
    device's fringe goes as its width over its finger count. Magic's netlist has one device a finger (ng = 1
    each), which gives every finger the fringe that the card means for a whole device: the VCO's 40-finger
    varactor (80 / 0.3 um, VTUNE 0.6 V, gate at 0.9 V, 8 GHz) has 106.0 fF of gate capacitance finger by
    finger, 75.0 fF as one 40-finger device, and 98.3 fF in the schematic (pre_layout = 1, whose overlap and
    charge length are the card's for an unextracted device). The junction areas, which Magic gives all to one
    finger, do not move it (on the varactors' common node). The drawn device is one 40-finger device, so the
    merged netlist is the right one: layout/merge.py now merges the varactors too, half the diffusion as
    drain and half as source, and the macro's runs hold 9 MOS in vco_core and 14 in ilft_core, as the
    schematics do.
74. With the varactors merged and the leads in series (coil plus lead as before, 0.5327 nH + 67.3 pH and
    141 pH + 9.0 pH), the extracted tanks' small-signal resonances at tt, code 2, VTUNE 0.6 V were 7.814 GHz
    (VCO, loaded by the ILFT) and 22.738 GHz (free ILFT), against the schematic's 8.118 and 24.298 GHz: 3.7 %
    and 6.4 % low (wiring on the tanks and the pairs' bases). Retrim: fixed cmim 17.05 to 16.03 um (VCO) and
    11.04 to 9.75 um (ILFT), computed from the tanks' total capacitance, in the schematics and the drawing
    (lo24lib.ac_resonances: 8.123 and 24.336 GHz on the redrawn cores). The schematics now run 4 to 8 % high:
    their figures are kept only for comparison. 9.745 um, the exact figure, put the plate's edge 5 nm off the
    grid and Magic's DRC found M5.f beside it.
75. After the cores' own configurations pointed signoff's extracted key at the merged netlists, `make core`'s
    `signoff extract` wrote that netlist back as build/extracted/CELL.spice, and merge.py, which counted one
    finger a line, merged it again into devices of ng = 1: every tail drew 3.3 times its current (tails at
    tt: the VCO's tail 5.96 mA against 1.79 mA; its switch's margin 10.8 mV against 111.6). Fix: merge.py
    adds each line's ng (a merged netlist merges to itself), and the cores' own configurations keep signoff's
    own extraction, so make core always merges Magic's netlist.
76. The fault tail_narrow patched spice/vco_core.sp only; with the benches on the extracted core the narrowed
    switches never reached a run. Fix: the patch narrows the switches in the schematic and in layout/core.tcl
    alike, and the fault's build redraws and re-extracts the cores (`make core`).
77. The trim ran codes 1 and 2 with a second, free-running ILFT (two 6 ns transients of two circuits) only to
    predict the codes and the ILFT's detuning, and chose among the code nearest mid-band and a neighbour
    only where that code missed a band edge: at tt on the extracted cores it chose code 2, which clears
    24.25 GHz by 0.22 % (band cover 53.7 MHz), where code 1 clears both edges by 0.86 % (out at tt, the
    trim's log). Fix: one .ac run gives both tanks' small-signal resonances at every code and VTUNE 0, 0.6
    and 1.2 V; the free ILFT is its small-signal resonance (the kicked transient read within 0.1 % of it at
    tt); the VCO's large-signal offset from its small-signal resonance is measured on the codes run (0.61,
    1.47 and 0.57 % at VTUNE 0, 0.6 and 1.2 V at tt) and predicts the others, so every code is scored and the
    best is run. At tt the trim now chooses code 1 (out: 24.133 GHz, pout -10.73 dBm, spur8 -19.54 dBc,
    against -11.87 dBm and -18.58 dBc at code 2) with six fast runs and one .ac run, where it made seven
    fast runs, two of them of two circuits (88 s against 112 s, on a loaded machine).

78. The trim's fast runs (6 kicked ns, frequency over the last 2.5 ns) cost more than the trim needs. 4 ns
    with the last 1.5 ns (12 VCO periods) against 6 and 2.5 at tt (scratch command bench through `signoff
    sim`, the same seed): code 1, VTUNE 0.4243 V (the curve's steep part) 8.04406 against 8.04345 GHz
    (+0.008 %, 1.8 MHz at the output), code 1, VTUNE 0 V 7.89273 against 7.89275 GHz; 9.3 against 12.4 s
    a run. The same runs' free-running ILFT read 24.1829 GHz against its small-signal resonance of 24.1876 GHz
    (0.02 %), which the trim now uses (77). Fix: FAST_NS 4, FAST_WINDOW_NS 1.5, no second ILFT in the fast
    deck; fm_noise's sensitivity runs, which grow from noise with no kick, keep their 6 ns (SENS_NS).

79. band_cover read -265.7 MHz at ss_hot on the extracted cores (`signoff run signoff/lo24.toml` in the work
    tree of this change, 2026-12-21 17:44 UTC, before 77 and 78): code 0's high end, VTUNE 1.2 V (24.725 GHz),
    did not lock (-21 ppm over the last 20 ns: the ILFT, free-running near 24.4 GHz there, is at the edge of
    its lock range), and the spare run meant for 24.260 GHz ran at the VTUNE interpolated between the trim's
    points at 0, 0.6 and 1.2 V (0.4335 V), which gave 23.984 GHz on the S-shaped curve: a run inside the band
    read as the margin. Fix: the spare run's VTUNE comes from the trim's steps on fast runs (lo24lib.steps_to,
    the same as for 24.125 GHz): 0.5291 V, 24.262 GHz, locked, cover 12 MHz at ss_hot (`signoff sim` band at
    ss_hot on the merged tree). The high end's own lock at VTUNE 1.2 V is not mended: the specification
    asks for the band with one code, which holds.

80. With 77's trim, band_cover read -22.5 MHz at ff_cold (`signoff run signoff/lo24.toml` in the work tree of
    this change, 2026-12-21 from 18:30 UTC): no code meets both budgets there, and the score (the least of
    the coverage and the ILFT's detuning margin) chose code 2, whose VTUNE 0 V end is 24.022 GHz (score
    -0.10 %: it misses 24.00 GHz, its ILFT is 1.44 % off), over code 3, which reaches both edges by 2 % or
    more but whose ILFT is 2.12 % off (score -0.62 %); the ILFT locks there (its lock range is at least
    2.5 %), and the first trim had chosen code 3 (cover 476 MHz). Fix: a code that reaches both band edges
    ranks above any that does not, then by score (tests/test_benches.py).

## Output power, pushing and the LDO's noise (issue 14, design review R5 part 2)

Three parts were repaired side by side, each in its own work tree, then merged: the LDO's noise (81 to 88,
work tree of branch h_ldo), VVAR and NB (89 to 96, branch h_vvar) and the output buffer (97 to 99, branch
h_buf). "signoff sim" runs are `signoff sim signoff/lo24.toml BENCH --corner C --samples 0` in that work tree;
"scratch" runs are plain ngspice decks on the kit's corner libraries in its build/scratch, not committed (for
the LDO: its decks' load; for VVAR: the follower alone with its divider, 38 pF and the varactor gates as 2 k +
2 pF each, VREG and VREF ideal; for the buffer: the ILFT core's merged extracted netlist on its coil with the
candidate buffer and two 50 ohm loads, the bias block on an ideal rail, an ideal 8 GHz drive of 0.283 V a
side, code 2, VTUNE 0.6 V, 12 ns from seeded tank noise; on the old buffer it read pout -9.69 dBm and spur8
-20.89 dBc at tt against out's -10.73 and -19.54, so it ranked candidates and out judged them).

81. VREG's noise density at 1 MHz was 105.06 nV/rtHz at tt, 142.44 ss_hot, 99.02 ss_cold, 114.28 ff_hot and
    80.85 ff_cold (347.5, 431.2, 340.5, 357.2 and 285.9 at 10 kHz; signoff sim ldo_noise on the circuits of
    commit 699c7a5), against the review's 35. Cause (the .noise run's per-device totals at tt, 1 MHz): the
    current buffer's balance replica, MNP 48.0 % and MPD 35.3 % of the noise power, because MPB mirrored the
    eight-copy replica 10.5 times into the pass gate; then MS 4.7 %, MPB 4.6 %, the soft start's resistor xrss
    2.0 %. A noise current into G reaches VREG divided by the OTA's gm times the divider (about 2 kohm at tt),
    not by Cc's admittance, which is 14 times smaller at 1 MHz. Fix: below.

82. Filtering MPB's gate alone (the review's suggested fix; scratch, an ideal 10 Mohm and 100 pF to VDD) took
    VREG's noise at 1 MHz from 105 to 259 nV/rtHz at tt: the bias chain's noise (NDL 154, MPC 129, MRA 129, RR
    82 nV/rtHz), which reached G through MS and through the balance alike and cancelled, now came through MS
    alone. Filtering MS's and MNP's gate as well left 37 nV/rtHz (MS's and MPB's own noise).

83. The filtered-gate design (2 Mohm rhigh filters on the gates of MS and MNP, of MPB and of Mcb, each with a
    switch closed until the OTA's enable, MPB and MPD degenerated, OTA tail 160 uA; 26.9 nV/rtHz at 1 MHz at
    ss_hot, scratch) sent VREG to 3.43 V at ff_hot in ldo_start's EN_LDO step (scratch): on the start-up ramp
    MPB's filtered gate lagged MS's, the sink won, G fell to 0.2 V and the OTA's tail could not pull it back.
    A switch release delayed by RSTB through 2 Mohm into 4.9 pF still let VREG reach 3.40 V at 6 us (MPB's
    gate, about 15 pF behind its switch, still lagged the fast ramp), and after the release the leakage of
    MS's lv gates through the 2 Mohm filter (15 mV at ff_hot) moved the sink against the slower balance: VREG
    drifted from 1.484 V at 10 us to 1.458 V at 30 us. Fix: no filters; the balance became a full-size replica
    (84 copies, MPB equal to MPD), so the replica's noise reaches G once, not 10.5 times, and the chain's
    noise still cancels; MPD and MPB degenerated, MS, MNP and NDL 6 um long, the OTA's tail tripled.

84. MPD and MPB degenerated by differently drawn rppd (w = 1 um for MPD against 10 um for MPB, l 22.7 and 22
    um) put VREG at 1.542 V at tt and 1.554 V at ff_hot (scratch, operating point): the heads and the width
    offset made the ratio 2 % off, 20 uA of imbalance into G. Fix: 84 identical units for each device (rppd w
    = 0.5 um, l = 50 um, m = 84): VREG 1.499-1.502 V over the corners.

85. The full-size replica, the degeneration, the longer sink (8 um in that run) and the larger OTA tail each
    cost psr_min 0.5 to 0.9 dB in the rejection's minimum (40-100 MHz): 13.4 dB at ss_hot together (scratch
    psr; 16.2 dB before). Mcb's gate was held only by the chain's diodes (tens of kohm). Fix: 9.6 pF of cmim
    from NB2 to VSS: psr_min 24.6-26.2 dB at the five corners (signoff sim psr), 13.7-14.6 dB with that cap
    removed (the new fault ldo_cb_gate_cap_removed, on a patched copy).

86. With the new circuit the fault ldo_cascode_gate_to_vss (the cascode gate's cap to VSS) no longer fails
    psr_all: psr_min 19.4-20.6 dB at the five corners (signoff sim psr on a patched copy). The defect still
    costs 5 dB of rejection near the crossover but the row's 15 dB holds. It stays in, as a listed miss on
    signoff/pending (a test case that no longer fails its row is kept, not swapped); the new fault
    ldo_cb_gate_cap_removed, which psr_all catches at every corner, guards the part that now carries the
    rejection.

87. ldo_start's transient stopped with "Timestep too small" at the OTA's enable (Q falling) in one case at a
    time, a different one for each variant: ramp_1us at ss_cold (soft start 270 kohm rhigh, OTA tail of 24
    fingers of 4 um), ramp_10us at ff_cold (the same with 135 kohm, and with the first soft start), vref_late
    at ff_cold (270 kohm of rppd), ramp_1us at ff_cold (about 1 pF added on VREF); ngspice named node VREF or
    the OTA's mirror node. A smooth load in place of the bench's max(v(vreg), 0) did not cure it. The tail
    drawn as 12 fingers of 8 um (the same 96 um, the same current) ran every case at the five corners (signoff
    sim ldo_start). The cause is not understood; a change near the OTA's enable should rerun ldo_start at
    every corner.

88. The soft start's cap at 6 pF (with 270 kohm, the same 1.6 us) hid the fault ldo_vref_pulldown_removed:
    vreg_open read 8.4e-08 V at tt on the patched copy, because VREF's 10 Mohm leakage then charged REFF too
    slowly to pass the OTA's enable threshold within ldo_open's 40 us. Fix: 540 kohm into 3 pF (the resistor's
    noise at 1 MHz 0.7 of the first cut's 1 Mohm into 1.5 pF, not 0.5): vreg_open 0.48-1.02 V with the fault
    (tt, ss_cold, ff_hot, signoff sim ldo_open on the patched copy).

89. NB through a follower (the reference device's gate driven by an NMOS source follower from its drain, the
    resistor into the drain) puts the follower's Vgs into the reference's law: I = (VREG - Vgs - Vgs_f)/R in
    place of (VREG - Vgs)/R. A tail-unit copy against the six-diode reference, normalised at tt (scratch DC
    runs): ss_hot 1.04, ss_cold 0.79, ff_hot 1.21, ff_cold 0.98, on top of the old law's own spread. Every
    bias that copies NB (VB, VBI, the VCAS chain, the tails) would move with it. Fix: the reference keeps its
    law and gets three times the units, eighteen diode-connected TU at 1.8 mA, the resistor three times as
    wide (1/gm about 36 ohm, about 4 ns with NB's 100 pF; failure 69's twelve units had given 0.071 MHz of
    halves at tt). Through push's windows NB then moved 0.02 mV (macro at ff_cold, 3.6 V, push's code and
    VTUNE, NB and VVAR saved).

90. The first VVAR follower, a plain five-transistor OTA (NMOS pair at 0.5 uA/um, PMOS mirror), coupled VREG
    to VVAR at -24 to -28 dB, about 0.1 MHz/mV of pushing at the output (scratch .ac). Cause: the kit's lv
    NMOS has gm/gds of only about 24 in weak inversion (at l = 0.5 and 1 um; 2 um gained 2 dB), and the input
    device's drain sits on the mirror's diode, which moves with VREG. Fix: the input device under a cascode
    whose gate is VREF: -43 to -50 dB.

91. With that cascode on the input device only, VVAR read 0.890 to 0.895 V against 0.900: the two input drains
    sat 140 mV apart (0.76 against 0.90 V), with gm/gds about 24 a systematic offset of 5-10 mV. Fix: the
    feedback device under a matched cascode at VREF too: 0.900 to 0.902 V at the five corners, VREG to VVAR
    -44 to -50 dB (scratch).

92. The follower's noise sets its size. At a 0.9 mA tail (480 um) it gave 3.0 nV/rtHz at ss_hot and at 0.6 mA
    (360 um) 3.5, against the gate resistors' share of about 4.8 nV/rtHz there (two 2 kohm rppd at 105 C, seen
    together). 1.4 mA (720 um of tail and of each input device) keeps it 2.2-3.5 nV/rtHz over the corners with
    the divider's noise; fm_noise puts VVAR's share 3.5 dB under the gates' at tt and 3.3 dB at ss_hot.

93. The first divider of VREF (4 x 125 kohm rhigh, 2.4 uA, with 500 kohm and 30 pF of filter) drew more than
    the VREF pin's budget, under 1 uA in all. A 14 Mohm divider with 15 pF (40 us at tt) then left push's 3.0
    V run at ss_cold 51 MHz high (shift_mhz 50.7): the macro's DC operating point failed there, with the old
    bias block too (scratch op of the same deck), and ngspice's 200 us transient operating point
    (benches/macro.sp's optran) left VVAR short of its level. A 4 Mohm divider with 16 pF (12 us) settles
    inside 200 us, but see 94.

94. With 4 Mohm of divider on the VREF pin, an open VREF (ldo_open's 10 Mohm path to 1.2 V) sat low by the
    divider ratio (about 0.34 V) without the LDO's pull-down too, so the fault ldo_vref_pulldown_removed no
    longer failed vreg_open (VREG at most 0.12 uV with it at the five corners, ldo_open on a patched copy).
    Fix: a 20 Mohm divider (40-90 nA; an open pin sits at about 0.8 V by the ratio, and only the LDO's pull-
    down holds it low: the fault gives VREG 0.96-1.13 V at the five corners), 8 pF at the tap (30 us at tt, 45
    us at ss_cold; 1.3 nV/rtHz at 1 MHz), and benches/macro.sp's optran time 200 us to 1 ms.

95. ldo_open's operating point at VDD 0 failed at ff_cold ("Transient op failed, timestep too small") once the
    bias block's divider or its cascode gates hung on the VREF pin (either alone failed; the same deck with
    the bias block's VREF on an ideal 1.2 V source converged). Fix: rshunt 1e12 in ldo_open.sp (1.2 pA from
    the pin against the 10 Mohm path's 120 nA); vreg_open is then 0.0 V at every corner.

96. ldo_start's 1 us VDD ramp at ff_cold stopped at 1.6 us on "timestep too small ... trouble with node vref"
    with the 20 Mohm divider's top unit written from VREF to the tap (the other cases and corners ran; the
    same case ran with the divider's top on an ideal 1.2 V source, or with reltol 1e-4). Fix: each rhigh unit
    of the divider written from its lower node, which the kit's resistor model, symmetric at DC, takes without
    the stop.

97. On the extracted cores the 75 ohm rppd loads missed pout and spur_8g (CI run of 6cbde52: pout -13.14 dBm
    at ss_hot, -12.14 at ss_cold; spur8 -18.30 dBc at ff_cold, -18.49 at ff_hot, -19.54 at tt). Cause: a
    resistive load passes the tank's 8 GHz content (the injection pair's fundamental, 23 to 30 mV
    differential, which the extracted wiring did not lower) with the same gain as the 24 GHz carrier, and the
    carrier fell with the ILFT's swing, so no coupling or tail current raises the carrier without the spur.
    Fix: a tuned load, a 0.6 nH centre-tapped coil (Q 15 at 24 GHz) from collector to collector with its
    centre tap on VREG, tuned with 96 fF of cmim a side; its impedance at 8 GHz is about a third of that at 24
    GHz. Scratch deck, tt, 8 mA tail: 0.4 nH and no cmim -10.62 dBm and -28.34 dBc (off tune), 0.8 nH -7.59
    and -25.97, 1.1 nH -6.97 and -24.51, 1.5 nH -6.66 and -23.17 (nearest resonance with the collector's own
    capacitance), 0.8 nH with 54 fF -6.79 and -26.53, 0.6 nH with 96 fF -6.90 and -28.45: a smaller coil with
    more capacitance keeps the power and shunts more of 8 GHz.

98. With the tuned load alone (8 mA tail) pout stayed near the row at ss_hot: -10.95 dBm on the scratch deck
    (spur8 -25.99 dBc). Cause: the pair's output current is near its ft limit. Each base sees the 38 fF
    coupling against its own 50 to 60 fF (Cbe grows with gm), so the base swing is 0.4 of the tank's, and more
    current mostly adds Cbe: a 12 mA tail gave only +1.1 dB (-9.86 dBm), a 12 mA tail on Nx=6 less (-10.59
    dBm, base swing 59 against 80 mV). A larger coupling buys power but loads the ILFT tank: 54 fF with 10 mA
    gave -9.32 dBm at ss_hot and moved the ILFT's resonance down by 133 MHz (0.57 %), 45 fF with 12 mA -9.34
    dBm and 96 MHz, against 38 MHz for 38 fF with 12 mA. Fix: 12 mA (120 units of the tail and 240 of the
    cascode, the same current density, so the cascode's replica bias holds), Nx=4 (peaks 2.8 mA a unit at
    ff_cold on the scratch deck, ICMAX 3.5), coupling kept at 38 fF.

99. At 12 mA the buffer's emitters fell by 41 mV at ss_hot (0.438 to 0.397 V driven, scratch deck): the base
    current grew in the divider's 1.1 k Thevenin resistance and Vbe rose, which takes the cascode's margin
    (buf_c 61 mV at ss_hot before). Fix: bases at 0.88 VREG (rppd 2.0 / 16.2 um, 1.16 k over 8.37 k, Thevenin
    1.0 k, 160 uA a side) in place of 0.86 VREG (1.25 k over 7.6 k); the collectors now sit at VREG, so the
    forward Vbc stays small (buffer at most 0.095 V, out at ff_cold). tails (`signoff sim signoff/lo24.toml
    tails --corner ss_cold` and `--corner ss_hot`, worktree h_buf): buf_t 52.9 and buf_c 108.6 mV at ss_cold,
    56.5 and 70.7 at ss_hot; the row's least is still the injection pair's switch (51.75 mV at ss_hot).

Then the merged design (commit 14a5958) gave push no value at any corner (100 to 104, work tree of branch
h_rail; "dbg runs" are single macro runs at VDD 3.0 or 3.6 V at push's code, VTUNE and stop time, read through
push's own window function, from a scratch configuration with extra saves and a 0 V source in series with the
LDO's output; "LDO-only" runs are scratch transients of the LDO fed with that recorded load current; the rest
are `signoff sim signoff/lo24.toml BENCH --corner C --samples 0` in that work tree).

100. After the merge no corner gave push a shift: the windows' halves differed by 0.114 to 0.230 MHz. Cause:
     the LDO's recovery from the oscillators' start-up load bump (+0.3 to +0.4 mA from 2 to 6 ns, then a tail
     of tens of uA) was underdamped: VREG dipped 2.7 mV at 5 ns (tt, dbg run), overshot +0.67 mV at 16.5 ns
     and fell back through 24 to 40 ns, into the window's first half, and the output ran about 0.3 MHz high at
     20 to 30 ns, following that fall (through the VCO's varactor gates, each at VVAR through 2 kohm in the
     drawn core: the diagnosis run's reading; the coupling itself was not isolated here). Fix: the current
     buffer's Cc from 5.4 to 12.7 pF (cmim 60 to 92 um a side). The pass stage's output conductance gm_pass
     Cc/C_G rises with it, so the overshoot after the dip is 0.16 mV at tt (0.24 at ff_cold) and VREG returns
     slowly and monotonically (0.13 mV at 24.5 ns, 0.04 at 45 ns, tt). dbg runs: halves 0.075 MHz at tt (0.202
     before), 0.064 at ff_cold (0.113). push with this change alone (the worse of its two runs): tt halves
     0.082 MHz, VREG within 0.227 mV, shift_mhz 0.020; ss_cold 0.077, 0.196 mV, 0.102; ff_hot 0.057, 0.294 mV,
     0.087; ff_cold 0.070, 0.314 mV, 0.062; ss_hot 0.1004 MHz, no shift (next note). Cost: ldo_loop's least
     phase margin 49.1 deg at ss_cold (71.4 with 5.4 pF, the merged design's integration run); the rejection
     holds (psr_min 24.41 dB at ss_hot against 24.49, psr_1m 41.85 against 41.78), as does the noise (21.86
     nV/rtHz at tt against 21.91, 27.35 at ss_hot against 27.51). The bound on Cc is now the phase margin, not
     psr_min (failure 68's bound, 14.4 dB at 5.9 pF, was before the 9.6 pF on NB2, 85).

101. Cc 15 pF (cmim 100 um): ldo_loop's least phase margin 43.1 deg at ss_cold and 44.1 at tt, under the row's
     45 (psr_min 24.3 to 28.3 dB, met). Cc 11.1 pF (86 um): halves 0.085 MHz at tt and 0.072 at ff_cold (dbg
     runs), phase margin 55.3 deg at tt, 57.7 ss_hot, 57.7 ff_hot. 12.7 pF: least 49.1 deg (ss_cold).

102. Attempt: a faster OTA (tail and mirror three times, input pair unchanged, 660 uA of tail at tt): the
     overshoot came sooner and larger (+0.99 mV at 12 ns, tt) and its fall still reached 21 ns; halves 0.118
     MHz at tt, 0.028 at ff_cold (dbg runs); least phase margin 48.6 deg (ff_hot). With Cc 12.7 pF, the OTA's
     tail and mirror 1.5 times gave 0.086 MHz at tt (dbg run), no better than 12.7 pF alone. Not taken.

103. Found on the way, not understood: the OTA scaled twice (input pair, mirror and tail), the LDO-only
     transient with a constant load drifts: REFF rises about 1.1 uV/ns from the operating point and VREG with
     it (0.42 mV by 280 ns at tt), faster with reltol 1e-6; with the OTA's tail and mirror raised 2.5 and 3
     times and the input pair unchanged, the same deck holds VREG to 1 uV. The operating point with the larger
     pair is not an equilibrium of the transient; the pair's size was left as it is.

104. With Cc 12.7 pF alone ss_hot stayed void: halves 0.1004 MHz in push's 3.6 V run (0.092 at 3.0 V), against
     0.1. The rail was not the cause there: VREG stayed within 0.08 to 0.12 mV and nearly flat from 16 to 35
     ns, while the output ran +2.8 MHz high at 11 to 16 ns, +0.86 at 16 to 21, +0.33 at 21 to 26 and +0.20 at
     26 to 31 ns (5 ns means against the window's end, push's 3.6 V run). Part of it was VVAR: its follower
     restored the varactor gates' start-up charge with about 5 ns at ss_hot (VVAR 0.42 mV low at 9 ns, 25 uV
     at 24 ns, 8 uV at 30 ns; dbg run at 3.6 V), at 2.8 MHz/mV of the output. Fix: VVAR's cmim 38 to 19 pF
     (160 to 113 um a side): 8 uV low at 24 ns; dbg run at ss_hot, 3.6 V: halves 0.0997 to 0.0696 MHz; tt 3.0
     V 0.075 to 0.072. The follower's output impedance then peaks over its low-frequency value by 5 % at
     ff_cold (62.3 against 59.4 ohm, at 89 MHz), 1.1 % at ff_hot, 0.5 % at tt, under 0.1 % at ss_cold, not at
     ss_hot (scratch .ac of the bias block on an ideal rail; with 38 pF no peak at any corner). push with both
     changes (the worse of its two runs): tt halves 0.077 MHz, VREG within 0.226 mV, shift_mhz 0.018; ss_hot
     0.072, 0.168 mV, 0.105; ss_cold 0.072, 0.196 mV, 0.003; ff_cold 0.066, 0.314 mV, 0.061; ff_hot 0.054,
     0.293 mV, 0.056. pn at ss_hot: vvar_noise 3.279 dB (3.281 before), fm_1m_dbc -93.82 as before.

105. In the CI run of commit 1511f0b (`.ci/run` on a clean clone, 2026-12-22 from 00:06 UTC) ldo_start's 10 us
     VDD ramp at ff_cold stopped at 5.55 us on "timestep too small ... trouble with node vref", and the row
     vreg_peak had no value there (the spec check's only error; every other row of the specification and
     the project was met, model_freq aside). The case ran in the work tree of 100 with VVAR's 38 pF; the
     same numerical stop, in other cases and at other nodes, is 87 and 96, each cured by a change the cause
     of which was not found. Fix: ldo_start runs at reltol 1e-4 (ngspice's default 1e-3): every case at
     the five corners and the two supply crossings (`signoff sim` of ldo_start, vreg_peak at most 1.5028 V
     at ff_hot), where the tighter tolerance only adds accuracy.

106. Read at the review of this change: the DC pushing was measured twice, by the row's bench (lo24lib.pushing:
     two kicked 4 ns trim-search runs, VREG 1.50 and 1.52 V) and by pn's FM term (two seeded 6 ns runs at
     1.48 and 1.52 V, grown from noise), and the two disagreed: at tt +0.030 against +0.102 MHz/mV at the
     output, at ss_hot -0.111 against +0.048 (CI run of 629e995). The 6 ns runs grown from noise had not
     settled their amplitude alike (the kicked runs' central difference about 1.50 V, 1.48 and 1.52 V, reads
     +0.0305 and -0.139 MHz/mV at tt and ss_cold against +0.0304 and -0.138 one-sided: linear and
     repeatable; `signoff sim` of pushing, 2026-12-22). Fix: one measure, lo24lib.pushing as a central
     difference, which pn's FM term now takes for the rail's share (its own two runs go): at ss_hot the
     rail's FM share reads -111.6 dBc/Hz (-113.7 with the old measure) and phase_noise_total -93.20 dBc/Hz
     (-93.22); `signoff sim` of pn at ss_hot.

## Model, control logic and datasheet (issue 8)

107. The model aborted under Icarus 12. The first cut armed its timers (rail, lock, relock) with `fork ...
     join_none` inside an automatic task. Icarus 13 (/usr/local/bin) ran it; Icarus 12.0, which Debian's
     package iverilog installs on a fresh machine (`.ci/run` installs it where iverilog is missing), aborted
     in vvp on `of_JOIN_DETACH`. Cause: a fork in an automatic task, which Icarus 12 does not handle. Fix: one
     plain `always` process for each timer, waiting on its due time (model/lo24_model.sv). Shown by `make
     model`'s testbench under /usr/bin/iverilog and vvp (12.0) on the first tt run's parameters (worktree
     h_model, build/scratch/model/tt1); 27 of 27 pass under both versions since.
108. The model hung in a zero-delay loop: its timers waited `while (now < due) #(due - now)`, and where due -
     now was under half a femtosecond the delay rounded to 0 (precision 1 fs) and time never advanced.
     Fix: `while (now < due - 1 fs)`, the tolerance that the lock and rail tests use. Shown by the same
     testbench, which hung until stopped.
109. The first model's tuning curve was off the transistors by up to 28 MHz between its points. It took f_ss
     from an .ac run on a 0.1 V grid and delta from fast runs at 0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0 and
     1.2 V. A one-off .ac run at tt at the 0.05 V midpoints (scratch, netlist of commit a600d8a) showed the
     monotone cubic through the 0.1 V grid missing the VCO's small-signal resonance by up to 31 MHz at the
     output between 0.45 and 0.65 V (the ILFT's by up to 12.6 MHz), under 0.8 MHz outside 0.4 to 0.7 V; the
     first model at tt (commit 3d3bf53's bench) stood +28.3, -9.8, +20.5 and -14.9 MHz off fast runs at 0.3,
     0.45, 0.55 and 0.65 V (run of commit e494e14). Cause: the small-signal curve rises over 0.4 to 0.7 V
     with sharp bends, and delta = 1 - f_fast/f_ss takes on the same bends. Fix: the .ac grid and the fast
     runs 0.05 V apart from 0.3 to 0.8 V (benches/model.py GRID and DELTA_VTUNES), 0.5 core-minutes more a
     corner. The row's point, 0.6 V, is a measured point in both, so err_mhz did not move (10.34 MHz at tt).
110. A fault copy patched with `git apply` inside the work tree was not patched: a copy under build/scratch
     (inside the worktree's repository) was patched from its own folder, git took it as a subfolder of the
     outer repository and skipped the patch's paths without a word. Caught by grepping the patched line
     before the run. Fix: `git init` in the copy first, then `git apply`.
111. A model bench run failed because the model was edited under it: the bench compiles model/lo24_model.sv
     some two minutes into its run, and a change to the model's table functions met that run's parameter
     file of the earlier form; iverilog stopped it (the bench failed, as it must). Fix: no edit of a tracked
     file while a run is under way; the committed parameter files all come from runs at one commit (e494e14),
     which each file names.
112. The model bench's macro run at ss_hot was not locked: 30 ns long, its 20 ns lock window opened at 10 ns,
     0.4 ns after the macro locked there (9.6 ns), and read -10.07 ppm against 10 (+3.3 ppm over the last
     18 ns; `signoff sim` of model at ss_hot, commit e494e14). err_mhz was then judged on a macro that the
     specification's words do not call locked. Fix: the model bench's macro runs 40 ns (window 20 to 40 ns),
     and the bench fails when that macro is not locked or VREG moves more than 0.5 mV in its window (design
     review R2.4).
113. The control logic's bench: its "write in the lock wait" sequence waited one falling edge more after
     EN_VCO rose before its write. With a one-cycle lock wait (lo_ctrl's T_LOCK_NS set to 5 in a copy: a test
     of the bench, not of the design) READY had already risen, the write became a band change with a relock,
     and the bench reported "READY did not rise after a write in the lock wait". Cause: the sequence assumed
     a lock wait of several cycles. Fix: the write is set up at the first falling edge after EN_VCO's rise
     (tb/tb_lo_ctrl.sv). Shown by iverilog on the changed copy with the model's tt parameters.
114. A trap of the notes, not of the design: the flow's GDS here (ORFS in /opt/orfs/flow, ihp-sg13g2) has its
     pin shapes on IHP's pin datatype 2 (Metal2 10/2, Metal3 30/2, TopMetal 126/2 and 134/2), none on
     datatype 16, so no pin copy is made before the KLayout DRC. The DRC finds an error planted in a copy
     of the final GDS (a 0.1 um Metal2 square: 2 M2.a and 1 M2.d items), so its count of 0 on the real GDS
     is a count of a deck that runs on this layout (run_drc.py --mp=1 --no_density, by hand, 2026-12-22).
115. ldo_start's waveform write for the datasheet, `wrdata vreg_$name.txt ...` inside the deck's `foreach`,
     stopped every case with "Error: name.txt: no such variable" (ngspice reads a variable's name up to the
     next space), and signoff voided the run. Fix: `vreg_{$name}.txt`. With the write, ldo_start's and psr's
     figures equal those of the CI run of b7fb2d1 to the last digit at all five corners (`signoff sim`,
     2026-12-22, worktree h_ds).

## Sequencing documents (issue 21)

116. The datasheet's Sequencing, step 1, said that VREF up for at least 0.4 ms before EN_VCO settles VVAR, and
     that the control logic's rail wait, counted from EN_LDO, could take VREF as settled; lo_ctrl.sv called
     READY "locked output may be used". Issue 21's runs (not benches of the project) stepped EN_LDO with VREF
     long settled and found VVAR off its 0.90 V at EN_VCO, 25 us later, and the locked output off its settled
     frequency at READY until VVAR settled. Cause: the VVAR follower's input device (xmv1, 720 um / 0.5 um,
     spice/bias.sp) hangs on the divider's tap (3.75 Mohm, 8 pF); as the rail starts, its gate charge moves
     the tap, which recovers only with the divider's 30 to 45 us time constant, so VVAR depends on the rail's
     start as well as on VREF's arrival. The 0.4 ms had been worked out from that time constant alone, from
     VREF's arrival; benches/macro.sp starts every macro run from a 1 ms transient operating point, which
     settles VVAR, and no bench steps EN_LDO and watches VVAR. Fix, as the issue asks: the documents only. The
     datasheet's Sequencing and the control logic's counts, and lo_ctrl.sv's comments on READY and T_RAIL_NS,
     now say that the rail wait covers VREG's start only and that VVAR is still settling at EN_VCO and READY.
     No circuit, logic or bench changed.

## Attempts at missed limits

Figures of issue 7 are from the clean-clone run of commit cbab1b4 (2026-12-21, `.ci/run`, its sign-off
table complete) and the CI run that README.md names, which has the same circuits and benches.

### rail_window (VREG within 0.5 mV over the window) and load_step (50 uA budget), second review case 3
- Start (first integration, macro at tt, 30 ns, scratch run): iload_step_ua 956, vreg_dev_mv 29.
- Attempt 1: one VCAS follower for each steering level, 100 uA each (failure 12). Macro at tt, 30 ns
  (`signoff sim signoff/lo24.toml macro --corner tt`, tran 30 ns): iload_step_ua 573, vreg_dev_mv 11.7.
- Attempt 2: dummy HBTs at the pairs' emitter level in every steered tail. CI run of 2026-12-21 (clean
  clone of ed11633, macro over its last 20 ns): 82.2 uA and 1.06 mV at tt, 113 uA and 1.22 mV at ff_hot;
  rail_window missed at every corner, load_step met at ss_hot only (38.0 uA).
- Attempt 3 (issue 7): tails in saturation (failure 38), fast VB and VBI (40), NB from six units (42), a
  faster LDO loop (34), centre-tap filters for the tanks' 16 GHz current (spice/lo24.sp: VREG's ripple 1.2
  to 0.6 mV peak to peak, macro at tt, 40 ns, scratch run); the rows now read push's in-band runs (R4.2).
  load_step: 46.6 uA at tt, 24.8 ss_hot, 45.8 ss_cold (met), 61.9 ff_hot and 121.3 ff_cold (missed).
  rail_window: 0.90 mV at tt, 0.58 to 1.19 mV (missed at every corner). What is left: the rail dips about
  4.5 mV while the oscillators start (5 to 8 ns) and recovers into the window from 24 ns; the buffer's
  unsteered, uncascoded tail follows its emitters under drive (about 25 to 30 uA). Three attempts are
  recorded; both rows stay open (signoff/pending) until the buffer's redesign (a cascoded tail) and a
  smaller start-up transient.
- Attempt 4 (load_step): the cascoded buffer tail (failure 66). push ff_cold 51.6 uA, ff_hot 39.7 (runs
  before the merge). load_step still missed at ff_cold.
- Attempt 4 (rail_window): pass device halved (failure 68). push tt 0.630 mV.
- Attempt 5 (rail_window): the damper, Cc 5.4 pF, current buffer 84 copies. push tt 0.418 mV (met), ff_cold
  0.645 mV (missed).
- Attempt 6 (rail_window): VVAR's cmim 60 pF. push tt 0.412 mV, ff_cold 0.643 mV (runs before
  the merge).

- Issue 13, the extracted cores (no change aimed at the rail): load_step at most 29.5 uA (ff_cold; met at
  every corner), rail_window 0.710 mV at ff_cold and 0.501 at ff_hot, met at the other three (CI run of
  6cbde52). load_step is off the list; rail_window stays open for issue 14.
- Issue 14, attempt 7 (rail_window): VVAR from VREF through a follower and NB from 18 units (89, 90; push
  in worktree h_vvar, old LDO and buffer): 0.485 mV tt, 0.317 ss_hot, 0.475 ss_cold, 0.534 ff_hot, 0.630
  ff_cold. With the tuned buffer (97-99; worktree h_buf, old bias): 0.612 mV at ff_cold, 0.432 at ff_hot.
- Issue 14, attempt 8: everything merged (commit 14a5958, push at the five corners): 0.299 to 0.570 mV
  (ff_hot, ss_hot 0.504 over), and no halves under 0.1 MHz (100). Attempt 9: Cc 12.7 pF and VVAR's cmim 19
  pF (100, 104; worktree h_rail): VREG within 0.168 to 0.314 mV at the five corners. In the CI run of commit 629e995 (`.ci/run` on a clean clone, 2026-12-22 from 00:27 UTC): rail_window at most 0.314 mV (ff_cold),
  load_step at most 28.6 uA (ff_cold). Met; both are off the list.

### pout (at least -12 dBm)
- First cut: -13.17 dBm at ss_hot in the CI run of 2026-12-21 (-9.65 at tt).
- Issue 7, no change aimed at the buffer's gain (its tail lost its steering, R4.3): with the new tails, VB and
  corner's own swing, pout reads -11.85 dBm at ss_hot, -10.52 at ss_cold, -9.74 at tt, -8.01 at ff_hot and
  -6.88 at ff_cold: the specification's -12 is met at every corner, issue 7's -10 (row pout_extracted, 2 dB
  kept for the extracted core) is missed at ss_hot and ss_cold.
- A buffer-alone run with an ideal 24.125 GHz drive at ss_hot (scratch bench, 2026-12-21): at 0.12 V a side
  of drive, 29 fF couplings give -13.6 dBm, 45 fF -11.6, 64 fF -10.4; at 0.15 V -11.8, -9.9 and -8.9 dBm.
  More tail current gave under 1 dB (80 to 110 units) and lowered the emitters. 64 fF lowers the free ILFT
  by 0.76 % at tt (fast run), which a fixed cmim 10.95 instead of 11.08 um square would restore. Not yet
  applied: it changes the ILFT's tank and its drawn layout; next with the buffer's cascode (load_step).
- Attempt with the cascoded tail and 38 fF couplings, ILFT cmim 11.04 um (out, before the merge): -11.38 dBm at
  ss_hot, -10.44 at ss_cold, -9.46 at tt.
- Attempt with 64 fF couplings, ILFT cmim 10.95 um: -9.94, -9.43 and -8.24 dBm, but spur_8g missed at tt
  (-19.61 dBc, failure 67): not taken.

- Issue 13, no change aimed at the buffer: with every row on the extracted cores (the ILFT's pair bases
  carry about 20 to 25 fF of wiring, design review R5.3) pout reads -13.14 dBm at ss_hot and -12.14 at
  ss_cold (-10.73 at tt, code 1; CI run of 6cbde52): the specification's -12 is missed at two corners. Open
  for issue 14 (signoff/pending: pout, pout_extracted).
- Issue 14: the buffer's tuned load, 12 mA tail, bases at 0.88 VREG (97 to 99). out in worktree h_buf:
  -8.59 dBm at ss_hot, -7.41 ss_cold, -5.70 tt, -4.94 ff_hot, -3.69 ff_cold; on the merged design (commit
  14a5958, integration runs of 22:45 UTC): -8.51 dBm at ss_hot, -3.65 at ff_cold. In the CI run of commit 629e995 (`.ci/run` on a clean clone, 2026-12-22 from 00:27 UTC): pout at least -8.51 dBm (ss_hot), so pout and
  pout_extracted are met; both are off the list.

### spur_8g (at most -20 dBc)
- Schematic (issue 7): at most -20.93 dBc (tt; CI run of 69e71d2).
- Issue 13, on the extracted cores, no change aimed at it: -18.30 dBc at ff_cold, -18.49 at ff_hot, -19.54
  at tt (CI run of 6cbde52): the 8 GHz content of the ILFT's tank stays while its 24 GHz swing falls. Open
  for issue 14 (signoff/pending: spur_8g).
- Issue 14, as pout (97 to 99): -28.18 dBc at ss_hot, -29.15 ss_cold, -28.16 tt, -26.74 ff_hot, -27.16
  ff_cold (worktree h_buf); -28.21 at ss_hot and -27.17 at ff_cold on the merged design (commit 14a5958).
  In the CI run of commit 629e995 (`.ci/run` on a clean clone, 2026-12-22 from 00:27 UTC): at most -26.75 dBc (ff_hot), under the -22 dBc design target at every corner. Met; off
  the list.

### en_recover (VREG back within 0.5 mV in 20 ns after the budgeted step)
- First cut (CI run of 2026-12-21): missed at ss_hot (28.2 ns), ff_hot (24.1) and ss_cold (3702 ns, an
  unsettled transient operating point).
- Issue 7: the LDO's operating point converges from zero at every corner (failures 32, 33) and its OTA
  loop is faster (34): 8.3 ns at tt, 11.6 at ss_hot, 6.1 at ss_cold, 10.9 at ff_hot, 6.3 at ff_cold. Met.

### supply_shift (at most 2 MHz)
- First cut: no value at any corner (VREG moved 1.65 to 2.39 mV in push's window).
- Issue 7: still no value, now for two reasons at every corner: VREG moves 0.58 to 1.19 mV in the windows,
  and the windows' halves differ by 0.12 to 0.76 MHz (the R4.5 rule, 0.1 MHz). The shift measured is 0.33
  MHz at tt and 0.86 MHz at ss_hot, and the DC estimate (line regulation x pushing) 0.38 and 0.87 MHz:
  the row's 2 MHz is not in doubt, but the rule that makes the figure valid is not met. Open with
  rail_window.
- Issue 7, second pass (failures 68, 69): halves 0.151, 0.139 and 0.144 MHz at tt over the three LDO and
  VVAR attempts, 0.596 and 0.234 MHz at ff_cold; the would-be shift 0.58 MHz (tt) and 1.19 MHz (ff_cold).
  Still no value (runs before the merge).

- Issue 13, the extracted cores: a value at tt, 1.119 MHz (halves 0.029 MHz, VREG within 0.462 mV); none
  at ss_hot (halves 0.210 MHz), ss_cold (0.108 MHz), ff_hot (VREG 0.501 mV) and ff_cold (0.710 mV, 0.158
  MHz) (CI run of 6cbde52). Open for issue 14 (VVAR and NB driven, design review R5.1).
- Issue 14, VVAR from VREF and NB from 18 units (89 to 96; worktree h_vvar): a shift at tt (0.034 MHz),
  ss_hot (0.039) and ss_cold (0.081); none at ff_hot (VREG 0.534 mV) or ff_cold (0.630 mV, halves 0.112
  MHz). Pushing -1.40 to -2.06 MHz/mV before, 0.030 to 0.138 after (magnitudes).
- Issue 14, merged (commit 14a5958): no value at any corner, halves 0.114 to 0.230 MHz: the LDO's ringing
  recovery after the oscillators' start, through the varactor gates (100).
- Issue 14, Cc 12.7 pF and VVAR's cmim 19 pF (100, 104; worktree h_rail): a value at every corner, 0.003 to
  0.105 MHz (halves at most 0.077 MHz, VREG within 0.314 mV). In the CI run of commit 629e995 (`.ci/run` on a clean clone, 2026-12-22 from 00:27 UTC): a value at every corner,
  0.003 to 0.105 MHz (ss_hot). Met; off the list. ss_cold's 0.003 MHz against its DC estimate of 0.099
  says the figure holds to about 0.1 MHz, well inside the row's 2 MHz.

### ci_time (make check at most 200 core-minutes)
- First cut: 510 core-minutes (CI run of 2026-12-21).
- Issue 7: failure 31's changes; not measured yet (the CI run was stopped in its faults check). The cores' own rows first ran a
  10 ns transient of the extracted VCO at three corners, about 25 minutes each on a loaded machine; they
  now use a small-signal loop gain (seconds).
- Issue 7, second pass: failures 55 and 56 (breakpoints, ldo_start's step, ldo_open, ilft_lock's search,
  the trim's steps). The CI run of commit 69e71d2 (`.ci/run` on a clean clone, alone on the machine, 2026-12-21
  from 13:25 UTC): 225 core-minutes and 34.9 minutes of wall time, against 200 (docs/cost.md: push 54, out
  41 with its five mismatch samples, band 35, pn 30, ilft_lock 27). A second clean-clone run, of commit
  c95628a (docs only after 69e71d2; the same table), took 245 core-minutes and 37.9 minutes: the machine's
  own spread is about 9 %. Still missed: push's two 66 ns runs a corner are a quarter of it
  (signoff/pending: ci_time).
- Issue 13: the macro's rows on the merged extracted cores (varactors merged too: 9 and 14 MOS, as the
  schematics), the trim from one .ac run and fewer, shorter fast runs (77, 78). The CI run of commit 6cbde52 (`.ci/run` on a clean clone, alone on the machine,
  2026-12-21 from 19:13 UTC): 159 core-minutes and 26.4 minutes of wall time (docs/cost.md: push 41, out
  28 with its five mismatch samples, ilft_lock 22, band 20, pn 16); a second clean-clone run, of commit
  5ebff28 (comments and docs after it), 164 core-minutes and 27.5 minutes, and a third, of commit 9da8d35,
  133 core-minutes and 21.7 minutes. Met; ci_time is off the list.
- Issue 21 (documents only; no circuit, bench or logic changed): the clean-clone `.ci/run` of commit f4e2dfd,
  empty HOME, alone on the machine, 2026-12-22 from 16:33 UTC, on a host whose cores run slower: 326
  core-minutes and 75.8 minutes of wall time against 200 and 60, its rows' figures the same as the run of
  3828531's to the digit. Each bench's span is about 2.2 times that run's (push 61.3 against 27.8
  core-minutes, model 46.0 against 20.9), and the flow, which runs no ngspice, took 127 s of CPU against 68.7.
  On signoff/pending again as ci_time; not mended in issue 21, which asks for documents only.
