# lo24 design-review table

The project's own table of the faults found in the plan and in the first cut: each finding of the design
review (R1.1 to R5.5) and each case of the second review (S1 to S3), the bench, run or test that shows it,
its figure now, and its state. The "Figure at tt" column of R1 to R4 is from the CI run of issue 7's second
pass (`.ci/run` on a clean clone of commit 69e71d2, SIGNOFF OPEN), on the schematics; every state, and
every figure of R5, S1 to S3 and of the states, is from the CI run that README.md names (issue 14:
`.ci/run` on a clean clone of commit b7fb2d1), where every block that is drawn (vco_core, ilft_core) runs as
its extracted netlist. The CI run of issue 8 (commit 3828531, which README.md now names) repeated every row
of that run to the digit and added the model's and the control logic's rows. README.md's table gives every
row's worst figure. Another run is named where one is used.
States: **fixed** (the evidence shows it at the corners named), **fixed at tt**, **open** (on
signoff/pending), **not built** (the part does not exist yet; on signoff/pending).

## Design review (R1 to R3)

| ID | Finding, briefly | Fix in the design | Evidence (bench, row) | Figure at tt | State |
|---|---|---|---|---|---|
| R1.1 | The full-tail noise factor fails the phase-noise row for any design | F from .noise on the open loop with both copies' tails scaled to unity gain; equation 2.43 and the full-tail F printed beside it (benches/pn.py) | pn: f_db, f_eq243_db, f_bound_db; tests/test_phase_noise.py | tt: F 3.08 dB at unity gain, equation 2.43 5.08 dB, full-tail bound 6.32 dB; pn_1m_dbc -103.0 dBc/Hz | fixed (phase_noise at most -102.1 dBc/Hz, ss_hot) |
| R1.2 | A class-C injection pair cannot reach the injection ratio | Tail-fed injection pair with steered tail (ilft_core), narrow class C from a 290 fF coupling (docs/failures.md, 18); r is measured, not assumed | ilft_lock at the corner's own VCO swing (R4.4): r_inj, r_inj_m20, r_inj_p20; rows lock_range_lo/hi, lock_low_drive | tt: r_inj 0.74 (0.57 at -20 % drive, 0.89 at +20 %); locks at 2.5 % each side (the search stops at the budget) | fixed (every corner: r_inj 0.57 at ss_hot to 1.06 at ff_cold; the rows met) |
| R1.3 | VCO tail and swing budget disagree; the pair saturates | Tail from the swing, 19 TU = 1.8 mA for Vd about 0.55 V; base coupling a = 0.45; pn gives no value above vbc_max_v 0.4 V | push: vbc_max_v (row soa_vbc, in band); swing at ff_cold; pn: vd_v | tt: vbc_max_v 0.214 V; Vd 0.55 V (pn) | fixed (soa_vbc at most 0.248 V in band; 0.320 V at the largest swing, ff_cold) |
| R1.4 | Figures taken on a recovering rail | All RF tails steered into dummies; tails in saturation (R4.3); fast VB/VBI (R4.5); faster LDO loop; centre-tap filters for the tanks' 16 GHz current; a cascoded buffer tail (failure 66); the LDO's output-impedance peak damped (failure 68); push void above 0.5 mV or 0.1 MHz between its halves | push: vreg_dev_mv, iload_step_ua, halves_mhz (rows rail_window, load_step) | tt: vreg_dev_mv 0.504 mV, iload_step_ua 26.2 uA, halves 0.195 MHz | fixed (issue 14: the LDO's Cc 12.7 pF, VVAR driven, failures 100, 104): rail_window at most 0.314 mV (ff_cold), load_step at most 28.6 uA (ff_cold) |
| R1.5 | The 16 GHz spur is judged on a symmetric netlist | Row spur16_mismatch: out.spur16_dbc over 5 seeded mismatch samples of every device at tt | out (samples) | samples -49.4, -33.6, -55.5, -59.1, -39.3 dBc | fixed (worst -41.8 dBc against -25) |
| R2.1 | The injection pair conducts at Vce about 1.8 V | Tail-fed pair, emitters near 0.45 V; ILFT swing under 0.3 V a side; band-code step at 30 ns (bench relock) | push: vce_on_max_v (row soa_vce, in band); relock at ff_cold (rows soa_vce_relock, relock_lock); `make corners` runs relock at all five | tt: vce_on_max_v from push; relock at ff_cold (code 3 to 2): 1.282 V, relocked 10 ns after the step | fixed (soa_vce at most 1.355 V in band, 1.353 V at the largest swing and 1.352 V through the band step, ff_cold: the buffer's pair since issue 14) |
| R2.2 | EN_VCO low leaves a zero-current pair and a live carrier | Every RF tail of the VCO and ILFT steered into a dummy, 20 uA of trickle per HBT; the buffer's tail is no longer steered (R4.3), since nothing drives it with the VCO stopped | the macro's operating point (EN_VCO low) at every corner; ilft_lock: mute_dbm (EN low with an ideal 8 GHz drive left on) | ilft_lock mute_dbm -43.3 dBm at tt (-73.5 before the buffer lost its steering): the ILFT's tank still passes the ideal drive's harmonics to the buffer; in the macro the VCO itself stops | fixed for the macro (the VCO stops); ilft_lock's mute case now reads only the leak of a drive that the macro never has with EN_VCO low |
| R2.3 | The lock range collapses at the slow corners | Injection ratio r; code chosen by VCO coverage and ILFT detuning together (lo24lib.trim); ilft_lock driven at each corner's own VCO swing with the bias block (R4.4) | band (row band_cover); ilft_lock (rows lock_range_lo/hi, lock_low_drive) | tt: cover_mhz 104.7 (code 2); r_inj 0.74 at the VCO's 0.29 V | fixed (on the extracted cores: band_cover at least 4.7 MHz, ss_hot, the margin of its spare run beyond 24.25 GHz; lock at 2.5 % each side and at -20 % drive at every corner) |
| R2.4 | Frequency measured on a recovering rail | As R1.4; push valid only with vreg_dev_mv at most 0.5 mV and its halves within 0.1 MHz (R4.5); the model bench's macro run (40 ns) valid only locked and with VREG within 0.5 mV over its window (failure 112) | push; model | tt: 0.504 mV and 0.195 MHz: no shift printed (estimate 1.10 MHz) | fixed (issue 14): a valid shift at every corner, at most 0.105 MHz (ss_hot); the halves at most 0.077 MHz (push in worktree h_rail, failure 104). model_freq (issue 8): the model bench's macro locked at every corner with VREG within 0.16 to 0.35 mV over its window (CI run of 3828531) |
| R2.5 | Power-up and reference faults untested | VREF pull-down; the reference is a follower from VREF with one DC solution (failure 33); ldo_start's cases, the open VREF leaking through 10 Mohm (failure 36) | ldo_start (row vreg_peak); ldo_open (row vreg_open); fault ldo_vref_pulldown_removed | tt: vreg_peak_v 1.4956 V | fixed (vreg_peak at most 1.5028 V; vreg_open at most 1.1e-7 V; the fault caught in the faults check) |
| R3.1 | The capless LDO cannot reach 15 dB of rejection | Cascoded pass device with its gate filtered to VDD; current-buffer compensation, 84 copies, its gate held by 9.6 pF, Cc 12.7 pF (failures 34, 68, 85, 100) | psr (rows psr_10k, psr_all, psr_1m); ldo_loop (row ldo_pm); faults ldo_cb_gate_cap_removed, ldo_comp_shrunk; ldo_cascode_gate_to_vss, no longer caught by psr_all (19.4 to 20.6 dB with it), a listed miss on signoff/pending | tt: psr_10k 52.3 dB, psr_min 17.1 dB, psr_1m 36.4 dB, pm 65.5 deg (the lesser of 10 and 40 mA) | fixed (least psr_10k 52.7 dB, psr_all 24.4 dB at ss_hot, psr_1m 41.8 dB at ff_hot, pm 49.1 deg at ss_cold: the larger Cc of failure 100 took the phase margin from 63.7) |
| R3.2 | The rail is not at its operating point during macro runs | As R1.4 | macro: vreg_0ns_v to vreg_60ns_v | macro tt: vreg_dev_mv 0.42 over 40-60 ns | fixed with R1.4 |
| R3.3 | F of 6 dB cannot be met; the tail overdrives the swing | Unity-gain F; tail by the swing; 8 emitter units a side | pn: f_db; each noise source's share at f0 (share_*_pct, from the .noise run's per-device totals) | tt: F 3.08 dB; shares: the VCO coil 30.2 %, the pair 41.8 %, band switch xms1 8.7 %, replica copy 4.9 %, ILFT 4.3 % | fixed (F and the shares printed at every corner) |
| R3.4 | The injection pair exceeds BVCEO; the lock range is overstated | As R1.2, R2.1 and R4.4 | ilft_lock; push, swing, relock: vce_on_max_v | as R1.2, R2.1 | as R1.2, R2.1 |
| R3.5 | The simulation budget contradicts CI | Macro runs at 1 ps and 30 ns, kicked 6 ns trim runs, codes predicted from two, band without interpolation points, macro rows from push (failure 31); tank noise held 10 and 20 ps, not 1 and 10 ps, ldo_start at a 10 ns step, the open-VREF case as its own bench, ilft_lock's search to the budget (failure 55) | docs/cost.md (the CI run) | 225 core-minutes, 34.9 minutes of wall time (docs/cost.md; 245 and 37.9 in a second clean-clone run with the same table; 510 before issue 7) | open on a slower host (ci_time on signoff/pending): the clean-clone `.ci/run` of f4e2dfd (issue 21) took 326 core-minutes and 75.8 minutes with the same figures; before it, fixed: 113 core-minutes and 19.6 minutes of wall time with the extracted cores (R5.5) |
| R4.1 | The tuning network's resistor noise frequency-modulates the VCO | Gate resistors 21 to 2 kohm, VVAR's capacitor 5 to 20 and then 60 pF, VT's resistor 2.1 to 0.3 kohm (failures 43, 69); pn prints the FM term (benches/fm_noise.py) and Leeson plus FM | pn: fm_1m_dbc, pn_total_1m_dbc (rows phase_noise_total at most -93 at every corner, phase_noise_total_typ at most -96 at tt) | tt: FM -104.2, Leeson -103.0, total -100.5 dBc/Hz | fixed (total at most -93.20 dBc/Hz, ss_hot, with the VVAR driver's and the rail's FM terms of issue 14: FM -93.8 there, the gate resistors -96.5) |
| R4.2 | The macro deck runs tt's band code and VTUNE at every corner | Every command bench trims at its corner; the macro's rail and SOA rows come from push's two in-band runs; bench swing (code 0, VTUNE 1.2 V) at ff_cold | push (rows soa_vce, soa_vbc, load_step, rail_window); swing (rows soa_vce_swing, soa_vbc_swing) | swing at ff_cold: vce 1.289 V, vbc 0.359 V | fixed (soa_vbc at most 0.248 V in band, 0.320 V at the largest swing) |
| R4.3 | The tails and steering switches lack headroom | 60 um tail units, wider switches, temperature-tracking VCAS; the buffer's tail unsteered (failure 38) and cascoded (failure 66), its cascode's margin in the figure | tails: tail_margin_min_mv (row tail_margin, at least 50 mV); fault tail_narrow | tt: 55.7 mV | fixed (at least 51.6 mV, ss_hot, the injection pair's switch while driven) |
| R4.4 | ilft_lock drives and biases the ILFT unlike the macro | ilft_lock.py measures the corner's own VCO swing (code 1, VTUNE 0.6 V) and drives at it and +-20 %, with the bias block and its VVAR; the vco bench runs on the bias block with the ILFT core as its load | ilft_lock (rows lock_range_lo, lock_range_hi, lock_low_drive) | tt: swing 0.29 V a side, r_inj 0.74 (0.57 at -20 %) | fixed (all three rows at every corner; swing 0.216 V at ss_cold to 0.353 V at ff_hot) |
| R4.5 | The output frequency drifts through the measuring windows; pushing three times the plan | PMOS source followers for VB and VBI, shorter steering edges (failure 40); push void unless its halves agree within 0.1 MHz; push prints line regulation x pushing | bias: vb_settle_ns, vbi_settle_ns (rows at most 5 ns); push: halves_mhz, shift_est_mhz | tt: VB within 1 mV throughout; push halves 0.195 MHz, pushing -1.44 MHz/mV, estimate 1.10 MHz | fixed (VB and VBI at most 3.5 ns, ss_hot; push's halves within 0.1 MHz at every corner since issue 14, R5.1) |

## Second review (issue 5): cases found by reading the plan

| ID | Case, briefly | What was done | Evidence | State |
|---|---|---|---|---|
| S1 | Tank-lead inductance (about 40 pH on a 150 pH ILFT coil) is never simulated and can pull the ILFT out of lock | Held for the plan. layout/leads.py computes each tank lead from the drawn geometry (67.3 pH differential for the VCO's 75 um lead, 9.0 pH for the ILFT's 27 um lead, whose tank devices sit by the coil pins); the coil model has a lead parameter in series, spice/lo24.sp carries both leads, and `make core` fails where they differ from the drawing by over 1 %. The coils are lowered by the leads (0.5327 nH, 141 pH) and the fixed cmim retrimmed for the extracted path (16.03 and 9.75 um; docs/failures.md 74) | make core (lead figures and check); every macro bench on the extracted cores | fixed: the leads run in every bench; band_cover and phase_noise met on the extracted cores at every corner (cover at least 4.7 MHz at ss_hot, phase_noise at most -102.1 dBc/Hz); pout met since issue 14 (R5.3) |
| S2 | Start-up overshoot, LDO stability and HBT over-voltage are printed but judged by no row | Held for the plan. Rows vreg_peak (at most 1.60 V over all start-up cases), ldo_pm (at least 45 deg), soa_vce (at most 1.5 V), soa_vbc (at most 0.4 V), at all five corners, now in band (R4.2), with the largest swing and a band step at ff_cold | ldo_start, ldo_loop, push, swing, relock | fixed: vreg_peak at most 1.5028 V, ldo_pm at least 49.1 deg, soa_vce at most 1.355 V, soa_vbc at most 0.320 V (the largest swing) |
| S3 | An LDO that meets its budget can leave supply_shift and model_freq without a value | Held for the plan. Budget of the load change from EN_VCO low to locked: 50 uA (row load_step); ldo_step's second case steps 50 uA and row en_recover asks VREG back within 0.5 mV in 20 ns; row rail_window asks VREG within 0.5 mV over push's windows | ldo_step: en_settle_ns; push: iload_step_ua, vreg_dev_mv | fixed: en_recover 1 ns at every corner; load_step at most 28.6 uA (ff_cold); rail_window at most 0.314 mV (ff_cold); supply_shift has a value at every corner; model_freq has a value at every corner, 6.0 to 16.7 MHz, the model bench's macro locked over its window with VREG within 0.35 mV there (CI run of 3828531, issue 8) |

## R5: review of the drawn cores (issues 13 and 14)

| ID | Finding, briefly | Fix in the design | Evidence (bench, row) | Figure | State |
|---|---|---|---|---|---|
| R5.1 | VVAR, a divider of VREG, makes most of the pushing; the window drifts | VVAR = 0.75 VREF from a divider of VREF through a cascoded OTA follower, 19 pF; NB from 18 tail units (1/gm about 36 ohm); the LDO's Cc 12.7 pF so that VREG returns without ringing into the window (failures 89 to 96, 100, 104) | pushing (row pushing, at most 0.45 MHz/mV; fault bias_vvar_on_vreg_divider); push (rows supply_shift, rail_window, load_step); pn: fm_vvar_below_gates_db (row vvar_noise) | pushing 0.030 MHz/mV at tt (-1.45 before); shift 0.018 MHz at tt (push in worktree h_rail) | fixed: pushing at most 0.139 MHz/mV (ss_cold); a shift at every corner, at most 0.105 MHz; the driver's FM share at least 2.2 dB under the gate resistors' (ff_hot) |
| R5.2 | The LDO's output noise frequency-modulates the carrier | A full-size balance replica mirrored one to one (not 1/10.5 mirrored up), degenerated, with the current buffer's gate held by 9.6 pF (filtering the balance mirror's gate alone doubled the noise: failure 82); pn's FM term adds VREG's noise times the pushing at 1 MHz (benches/fm_noise.py) | ldo_noise (row vreg_noise, at most 35 nV/rtHz; fault ldo_noise_replica_shrunk); pn: fm_vreg_1m_dbc, pn_total_1m_dbc | 21.9 nV/rtHz at tt (105 before) | fixed: at most 27.35 nV/rtHz (ss_hot); VREG's FM share at 1 MHz at most -111.6 dBc/Hz (pn) |
| R5.3 | On the drawn cores the macro misses pout and spur_8g | The buffer's collectors on a 0.6 nH centre-tapped coil tuned to 24 GHz (a third lumped coil beside the drawn core, spice/outbuf.sp), 12 mA tail, bases at 0.88 VREG (failures 97 to 99) | out (rows pout, pout_extracted, spur_8g, spur_16g, spur16_mismatch) | pout -5.70 dBm, spur8 -28.16 dBc at tt (out in worktree h_buf) | fixed: pout at least -8.51 dBm (ss_hot), spur8 at most -26.75 dBc (ff_hot), spur16 at most -45.17 dBc, -41.81 over the mismatch samples; input power 85.8 mW at tt |
| R5.4 | The benches of the binding rows fail on the extracted netlist | Saves from the run's own netlist (lo24lib.saves_text); pn breaks the loop by nets and scales the tail and its switches by a multiplier (pn.open_loop_cell); merged devices named as in the schematic, so the decks' probes read the drawn cores (layout/merge.py); tests/test_extracted.py | pn, out, band, push, macro, swing, relock, ilft_lock, tails, bias on the extracted cores | the CI run: every bench at every corner it runs; outside CI (`signoff sim`, 2026-12-21): vco at all five corners, swing and relock at tt, ss_hot, ss_cold and ff_hot, all complete | fixed |
| R5.5 | With the extracted cores the sign-off costs about twice the budget | Varactors merged too (9 and 14 MOS, as the schematics; docs/failures.md 73), couplings under 0.1 fF lumped to ground, the trim from one .ac run with fewer and shorter fast runs (77, 78) | docs/cost.md (the CI run) | 159 core-minutes, 26.4 minutes of wall time (CI run of 6cbde52) | open on a slower host (ci_time on signoff/pending): the clean-clone `.ci/run` of f4e2dfd (issue 21) took 326 core-minutes and 75.8 minutes with the same figures; before it, fixed: 113 core-minutes and 19.6 minutes of wall time with issue 14's benches and faults (pushing and its fault, ldo_noise and its fault) |

## Later findings

| ID | Finding, briefly | What was done | Evidence | State |
|---|---|---|---|---|
| I21 | The documents had VVAR settled by VREF's lead; the rail's start disturbs it, so it is unsettled at EN_VCO and READY | The datasheet's Sequencing and counts, lo_ctrl's comments | docs/failures.md 116; no bench | fixed in the documents |
