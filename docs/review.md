# lo24 design-review table

The project's own table of the faults found in the plan: each finding of the design review (R1.1 to
R3.5) and each case of the second review (S1 to S3), the bench, run or test that shows it, its figure at
tt now, and its state. Figures are from the first-cut sign-off run of issue 3 (`signoff run
signoff/lo24.toml`, report in build/signoff/lo24/, the table in README.md) unless another run is named.
States: **fixed** (the evidence shows it at the corners named), **fixed at tt** (shown at tt; the other
corners' evidence comes with the corners issue), **open** (on signoff/pending), **not built** (the part
does not exist yet; on signoff/pending).

## Design review (R1 to R3)

| ID | Finding, briefly | Fix in the design | Evidence (bench, row) | Figure at tt | State |
|---|---|---|---|---|---|
| R1.1 | The full-tail noise factor fails the phase-noise row for any design | F from .noise on the open loop with both copies' tails scaled to unity gain; equation 2.43 and the full-tail F printed beside it (benches/pn.py) | pn: f_db, f_eq243_db, f_bound_db; tests/test_phase_noise.py | R11_TT | fixed at tt (ss_hot in this run: R11_SSH) |
| R1.2 | A class-C injection pair cannot reach the injection ratio | Tail-fed injection pair with steered tail (ilft_core). It is not hard-switched: the steering switch's capacitance on the common emitter made a square wave impossible, so it runs narrow class C from a 290 fF coupling (docs/failures.md, 18); r is measured, not assumed | ilft_lock: r_inj, r_inj_m20, r_inj_p20, rows lock_range_lo/hi, lock_low_drive | R12_TT | fixed at tt; the drive dependence the plan wanted to remove remains (r 0.65 to 0.94 for -20 % to +20 % drive), covered by a lock range of at least 5 % |
| R1.3 | VCO tail and swing budget disagree; the pair saturates | Tail from the swing, 19 TU = 1.8 mA for Vd about 0.6 V; base coupling a = 0.45; pn gives no value above vbc_max_v 0.4 V | macro: vbc_max_v (row soa_vbc); pn: vd_v | R13_TT | fixed (all corners in this run: R13_ALL) |
| R1.4 | Figures taken on a recovering rail | All RF tails steered into dummies; dummy HBTs at the pairs' emitter level; trickle; vreg_dev_mv printed; push void above 0.5 mV | macro: vreg_dev_mv, iload_step_ua (rows rail_window, load_step) | R14_TT | open: the rail still moves about 1 mV in the window (signoff/pending) |
| R1.5 | The 16 GHz spur is judged on a symmetric netlist | The mismatch row on out.spur16_dbc is not built yet | out: spur16_dbc without mismatch | R15_TT | not built (signoff/pending: spur16_mismatch) |
| R2.1 | The injection pair conducts at Vce about 1.8 V | Tail-fed pair, emitters near 0.45 V; ILFT swing under 0.3 V a side | macro: vce_on_max_v (row soa_vce) at every corner | R21_TT | fixed (all corners: R21_ALL); the band-step run at 30 ns is not built (signoff/pending) |
| R2.2 | EN_VCO low leaves a zero-current pair and a live carrier | Every RF tail steered into a dummy, 20 uA of trickle per HBT, dummies trickled too | macro's operating point (EN_VCO low) converged at every corner; ilft_lock: mute_dbm (EN low, driven) | R22_TT | fixed at tt for the output; the op converges at every corner in this run |
| R2.3 | The lock range collapses at the slow corners | Injection ratio r about 0.8; code chosen by VCO coverage and ILFT detuning together (lo24lib.trim) | band (row band_cover); ilft_lock | R23_TT | fixed (band_cover met at all corners: R23_ALL) |
| R2.4 | Frequency measured on a recovering rail | As R1.4; push valid only with vreg_dev_mv at most 0.5 mV | push: vreg_dev_mv | R24_TT | open: push gives no shift while VREG moves over 0.5 mV (signoff/pending) |
| R2.5 | Power-up and reference faults untested | VREF pull-down; soft start held by a power-on reset; ldo_start's five cases | ldo_start: vreg_peak_v, vreg_open_v (rows vreg_peak, vreg_open) | R25_TT | fixed (all corners: R25_ALL) |
| R3.1 | The capless LDO cannot reach 15 dB of rejection | Cascoded pass device with its gate two diode drops under VDD, filtered to VDD; current-buffer compensation | psr (rows psr_10k, psr_all, psr_1m); ldo_loop (row ldo_pm) | R31_TT | fixed (all corners: R31_ALL) |
| R3.2 | The rail is not at its operating point during macro runs | As R1.4 | macro: vreg_0ns_v to vreg_60ns_v | R32_TT | open with R1.4 |
| R3.3 | F of 6 dB cannot be met; the tail overdrives the swing | Unity-gain F; tail by the swing; 8 emitter units a side (rb 15 ohm) | pn: f_db and each noise source's share | R33_TT | fixed at tt for F; the share of each noise source is not printed yet (signoff/pending) |
| R3.4 | The injection pair exceeds BVCEO; the lock range is overstated | As R1.2 and R2.1 | ilft_lock; macro vce_on_max_v | as R1.2, R2.1 | as R1.2, R2.1 |
| R3.5 | The simulation budget contradicts CI | Trim by fast runs (tmax 1 ps) and interpolation; macro runs only at the chosen points | time of one tt macro run and of `make check` (closing note of issue 3) | R35_TT | open: `make check` takes about R35_CM core-minutes, over the 200 of the plan (signoff/pending) |

## Second review (issue 5): cases found by reading the plan

| ID | Case, briefly | What was done | Evidence | State |
|---|---|---|---|---|
| S1 | Tank-lead inductance (about 40 pH on a 150 pH ILFT coil) is never simulated and can pull the ILFT out of lock | Held for the plan. The cores are not drawn yet; the rule is in spice/lo24.sp's description: lower each coil by its lead inductance computed from the drawn geometry, and simulate the leads in the extracted runs | none yet | not built (signoff/pending: lead_inductance) |
| S2 | Start-up overshoot, LDO stability and HBT over-voltage are printed but judged by no row | Held for the plan. Rows vreg_peak (at most 1.60 V over all start-up cases), ldo_pm (at least 45 deg), soa_vce (at most 1.5 V), soa_vbc (at most 0.4 V), each at all five corners | ldo_start, ldo_loop, macro | S2_STATE |
| S3 | An LDO that meets its budget can leave supply_shift and model_freq without a value | Held for the plan. Budget of the load change from EN_VCO low to locked: 50 uA (row load_step on macro.iload_step_ua); ldo_step's second case steps 50 uA and row en_recover asks VREG back within 0.5 mV in 20 ns; row rail_window asks VREG within 0.5 mV over the macro's window. Dummy HBTs cut the change from 584 to about 80 uA | ldo_step: en_settle_ns; macro: iload_step_ua, vreg_dev_mv | open: S3_STATE |
