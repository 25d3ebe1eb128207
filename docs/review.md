# lo24 design-review table

The project's own table of the faults found in the plan: each finding of the design review (R1.1 to
R3.5) and each case of the second review (S1 to S3), the bench, run or test that shows it, its figure at
tt now, and its state. Figures are from the CI run of 2026-12-21 (`.ci/run` on a clean clone of commit
ed11633, whose `signoff run signoff/lo24.toml` ended SIGNOFF OPEN; its table is in README.md) unless
another run is named. Every block was simulated from its schematic in that run.
States: **fixed** (the evidence shows it at the corners named), **fixed at tt** (shown at tt; the other
corners' evidence comes with the corners issue), **open** (on signoff/pending), **not built** (the part
does not exist yet; on signoff/pending).

## Design review (R1 to R3)

| ID | Finding, briefly | Fix in the design | Evidence (bench, row) | Figure at tt | State |
|---|---|---|---|---|---|
| R1.1 | The full-tail noise factor fails the phase-noise row for any design | F from .noise on the open loop with both copies' tails scaled to unity gain; equation 2.43 and the full-tail F printed beside it (benches/pn.py) | pn: f_db, f_eq243_db, f_bound_db; tests/test_phase_noise.py | tt: F 3.23 dB at unity gain (tail 0.60 mA), equation 2.43 5.15 dB, full-tail bound 6.49 dB; pn_1m_dbc -103.6 dBc/Hz | fixed at tt (ss_hot in this run: F 3.37, 4.42 and 5.33 dB; -101.4 dBc/Hz) |
| R1.2 | A class-C injection pair cannot reach the injection ratio | Tail-fed injection pair with steered tail (ilft_core). It is not hard-switched: the steering switch's capacitance on the common emitter made a square wave impossible, so it runs narrow class C from a 290 fF coupling (docs/failures.md, 18); r is measured, not assumed | ilft_lock: r_inj, r_inj_m20, r_inj_p20, rows lock_range_lo/hi, lock_low_drive | tt: r_inj 0.81 (0.65 at -20 % drive, 0.94 at +20 %); lock range at least 5 % each side (the search stops at 5 %); lock25_m20 1 | fixed at tt; the drive dependence the plan wanted to remove remains (r 0.65 to 0.94 for -20 % to +20 % drive), covered by a lock range of at least 5 % |
| R1.3 | VCO tail and swing budget disagree; the pair saturates | Tail from the swing, 19 TU = 1.8 mA for Vd about 0.6 V; base coupling a = 0.45; pn gives no value above vbc_max_v 0.4 V | macro: vbc_max_v (row soa_vbc); pn: vd_v | tt: vbc_max_v 0.221 V (macro); Vd 0.57 V (pn vd_v) | fixed (all corners in this run: vbc_max_v at most 0.347 V, ff_cold) |
| R1.4 | Figures taken on a recovering rail | All RF tails steered into dummies; dummy HBTs at the pairs' emitter level; trickle; vreg_dev_mv printed; push void above 0.5 mV | macro: vreg_dev_mv, iload_step_ua (rows rail_window, load_step) | tt: vreg_dev_mv 1.06 mV (limit 0.5), iload_step_ua 82.2 uA (budget 50) | open: the rail moves 0.68 (ff_cold) to 1.22 mV (ff_hot) in the window; the load step is 38 (ss_hot) to 113 uA (ff_hot) (signoff/pending) |
| R1.5 | The 16 GHz spur is judged on a symmetric netlist | The mismatch row on out.spur16_dbc is not built yet | out: spur16_dbc without mismatch | tt: spur16_dbc -86.4 dBc without mismatch (-80.0 dBc at ss_hot, the worst corner) | not built (signoff/pending: spur16_mismatch) |
| R2.1 | The injection pair conducts at Vce about 1.8 V | Tail-fed pair, emitters near 0.45 V; ILFT swing under 0.3 V a side | macro: vce_on_max_v (row soa_vce) at every corner | tt: vce_on_max_v 1.27 V (macro), 1.26 V (ilft_lock) | fixed (all corners: at most 1.36 V, ff_cold); the band-step run at 30 ns is not built (signoff/pending) |
| R2.2 | EN_VCO low leaves a zero-current pair and a live carrier | Every RF tail steered into a dummy, 20 uA of trickle per HBT, dummies trickled too | macro's operating point (EN_VCO low) converged at every corner; ilft_lock: mute_dbm (EN low, driven) | tt: mute_dbm -73.5 dBm (ilft_lock, EN low with the VCO drive on); -72.2 to -74.7 dBm over the corners | fixed at tt for the output; the op converges at every corner in this run |
| R2.3 | The lock range collapses at the slow corners | Injection ratio r about 0.8; code chosen by VCO coverage and ILFT detuning together (lo24lib.trim) | band (row band_cover); ilft_lock | tt: cover_mhz 278.6 MHz with code 2 (band) | fixed (band_cover met at all corners: least 21.8 MHz, ss_cold, code 1) |
| R2.4 | Frequency measured on a recovering rail | As R1.4; push valid only with vreg_dev_mv at most 0.5 mV | push: vreg_dev_mv | tt: push's vreg_dev_mv 2.39 mV (limit 0.5), so no shift_mhz is printed | open: push gives no shift at any corner (VREG moves 1.65 to 2.39 mV in its window; signoff/pending) |
| R2.5 | Power-up and reference faults untested | VREF pull-down; soft start held by a power-on reset; ldo_start's five cases | ldo_start: vreg_peak_v, vreg_open_v (rows vreg_peak, vreg_open) | tt: vreg_peak_v 1.49998 V over the start-up cases, vreg_open_v 9.1e-9 V | fixed (all corners: vreg_peak_v at most 1.5009 V at ff_hot, vreg_open_v at most 7.1e-7 V) |
| R3.1 | The capless LDO cannot reach 15 dB of rejection | Cascoded pass device with its gate two diode drops under VDD, filtered to VDD; current-buffer compensation | psr (rows psr_10k, psr_all, psr_1m); ldo_loop (row ldo_pm) | tt: psr_10k_db 59.5 dB, psr_min_db 25.1 dB, psr_1m_db 42.5 dB, pm_deg 54.0 deg (least of the two loads) | fixed (all corners: least psr_10k 56.6 dB, psr_min 23.2 dB, psr_1m 37.3 dB and pm 50.8 deg, all at ss_hot) |
| R3.2 | The rail is not at its operating point during macro runs | As R1.4 | macro: vreg_0ns_v to vreg_60ns_v | tt: VREG 1.501, 1.499, 1.501 and 1.502 V at 0, 20, 40 and 60 ns | open with R1.4 |
| R3.3 | F of 6 dB cannot be met; the tail overdrives the swing | Unity-gain F; tail by the swing; 8 emitter units a side (rb 15 ohm) | pn: f_db and each noise source's share | tt: F 3.23 dB (unity-gain, tail 0.60 mA); no per-source share | fixed at tt for F; the share of each noise source is not printed yet (signoff/pending) |
| R3.4 | The injection pair exceeds BVCEO; the lock range is overstated | As R1.2 and R2.1 | ilft_lock; macro vce_on_max_v | as R1.2, R2.1 | as R1.2, R2.1 |
| R3.5 | The simulation budget contradicts CI | Trim by fast runs (tmax 1 ps) and interpolation; macro runs only at the chosen points | time of one tt macro run and of `make check` (closing note of issue 3) | one tt macro run (60 ns, tmax 0.5 ps) 10.0 min alone (`make typ` on a clean clone of ed11633); `make check` 67.8 min wall, 510 core-minutes (CI run of 2026-12-21) | open: `make check` takes 510 core-minutes, over the 200 of the plan: push 145, band 97, pn 65, out 64, ilft_lock 63, macro 55, ldo_start 18, ldo_step 5, the rest under 1 (signoff/pending: ci_time) |

## Second review (issue 5): cases found by reading the plan

| ID | Case, briefly | What was done | Evidence | State |
|---|---|---|---|---|
| S1 | Tank-lead inductance (about 40 pH on a 150 pH ILFT coil) is never simulated and can pull the ILFT out of lock | Held for the plan. The cores are not drawn yet; the rule is in spice/lo24.sp's description: lower each coil by its lead inductance computed from the drawn geometry, and simulate the leads in the extracted runs | none yet | not built (signoff/pending: lead_inductance) |
| S2 | Start-up overshoot, LDO stability and HBT over-voltage are printed but judged by no row | Held for the plan. Rows vreg_peak (at most 1.60 V over all start-up cases), ldo_pm (at least 45 deg), soa_vce (at most 1.5 V), soa_vbc (at most 0.4 V), each at all five corners | ldo_start, ldo_loop, macro | fixed: vreg_peak (at most 1.5009 V), ldo_pm (at least 50.8 deg), soa_vce (at most 1.36 V) and soa_vbc (at most 0.347 V) met at all five corners in the CI run of 2026-12-21 |
| S3 | An LDO that meets its budget can leave supply_shift and model_freq without a value | Held for the plan. Budget of the load change from EN_VCO low to locked: 50 uA (row load_step on macro.iload_step_ua); ldo_step's second case steps 50 uA and row en_recover asks VREG back within 0.5 mV in 20 ns; row rail_window asks VREG within 0.5 mV over the macro's window. Dummy HBTs cut the change from 584 to about 80 uA | ldo_step: en_settle_ns; macro: iload_step_ua, vreg_dev_mv | open: load_step 38 to 113 uA (met at ss_hot only); en_recover met at tt (19.0 ns) and ff_cold, missed at ss_hot (28.2 ns), ff_hot (24.1 ns) and ss_cold (3702 ns, an unsettled operating point); rail_window 0.68 to 1.22 mV, missed at every corner (signoff/pending) |
