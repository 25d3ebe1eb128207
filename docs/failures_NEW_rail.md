## The rail's recovery after the oscillators' start (push's window on the merged design)

Runs: `signoff sim signoff/lo24.toml BENCH --corner C --samples 0` in worktree h_rail on main's circuits
(commit 14a5958) and the changes below, 2026-12-21; "dbg runs" are single macro runs at VDD 3.0 V with push's
code and VTUNE and stop time (tt code 1, VTUNE 0.4222 V; ff_cold code 3, 0.4942 V), through push's own
window function, from a scratch configuration with extra saves (a 0 V source in series with the LDO's
output to record the rail's load current); "LDO-only" runs are scratch transients of the LDO with that
recorded load current.

- After the merge no corner gave push a shift: the windows' halves differed by 0.114 to 0.230 MHz. Cause: the
  LDO's recovery from the oscillators' start-up load bump (+0.3 to +0.4 mA from 2 to 6 ns, then a tail of tens
  of uA) was underdamped: VREG dipped 2.7 mV at 5 ns (tt, dbg run), overshot +0.67 mV at 16.5 ns and fell back
  through 24 to 40 ns, into the window's first half, and the output ran about 0.3 MHz high at 20 to 30 ns,
  following that fall (through the VCO's varactor gates, each at VVAR through 2 kohm in the drawn core: the
  diagnosis run's reading; the coupling itself was not isolated here). Fix: the current buffer's Cc from 5.4
  to 12.7 pF (cmim 60 to 92 um a side). The pass stage's output conductance gm_pass Cc/C_G rises with it, so
  the overshoot after the dip is 0.16 mV at tt (0.24 at ff_cold) and VREG returns slowly and monotonically
  (0.13 mV at 24.5 ns, 0.04 at 45 ns, tt). dbg runs: halves 0.075 MHz at tt (0.202 before), 0.064 at ff_cold
  (0.113). push with this change alone (the worse of its two runs): tt halves 0.082 MHz, VREG within 0.227 mV,
  shift_mhz 0.020; ss_cold 0.077, 0.196 mV, 0.102; ff_hot 0.057, 0.294 mV, 0.087; ff_cold 0.070, 0.314 mV,
  0.062; ss_hot 0.1004 MHz, no shift (next note). Cost: ldo_loop's least phase margin 49.1 deg at ss_cold
  (71.4 with 5.4 pF, the merged design's integration run); the rejection holds (psr_min 24.41 dB at ss_hot
  against 24.49, psr_1m 41.85 against 41.78), as does the noise (21.86 nV/rtHz at tt against 21.91, 27.35 at
  ss_hot against 27.51). The bound on Cc is now the phase margin, not psr_min (failure 68's bound, 14.4 dB at
  5.9 pF, was before the 9.6 pF on NB2, 85).
- Cc 15 pF (cmim 100 um): ldo_loop's least phase margin 43.1 deg at ss_cold and 44.1 at tt, under the row's 45
  (psr_min 24.3 to 28.3 dB, met). Cc 11.1 pF (86 um): halves 0.085 MHz at tt and 0.072 at ff_cold (dbg runs),
  phase margin 55.3 deg at tt, 57.7 ss_hot, 57.7 ff_hot. 12.7 pF: least 49.1 deg (ss_cold).
- Attempt: a faster OTA (tail and mirror three times, input pair unchanged, 660 uA of tail at tt): the
  overshoot came sooner and larger (+0.99 mV at 12 ns, tt) and its fall still reached 21 ns; halves 0.118 MHz
  at tt, 0.028 at ff_cold (dbg runs); least phase margin 48.6 deg (ff_hot). With Cc 12.7 pF, the OTA's tail
  and mirror 1.5 times gave 0.086 MHz at tt (dbg run), no better than 12.7 pF alone. Not taken.
- Found on the way, not understood: the OTA scaled twice (input pair, mirror and tail), the LDO-only transient
  with a constant load drifts: REFF rises about 1.1 uV/ns from the operating point and VREG with it (0.42 mV
  by 280 ns at tt), faster with reltol 1e-6; with the OTA's tail and mirror raised 2.5 and 3 times and the
  input pair unchanged, the same deck holds VREG to 1 uV. The operating point with the larger pair is not an
  equilibrium of the transient; the pair's size was left as it is.
- With Cc 12.7 pF alone ss_hot stayed void: halves 0.1004 MHz in push's 3.6 V run (0.092 at 3.0 V), against
  0.1. The rail was not the cause there: VREG stayed within 0.08 to 0.12 mV and nearly flat from 16 to 35 ns,
  while the output ran +2.8 MHz high at 11 to 16 ns, +0.86 at 16 to 21, +0.33 at 21 to 26 and +0.20 at 26 to
  31 ns (5 ns means against the window's end, push's 3.6 V run). Part of it was VVAR: its follower restored
  the varactor gates' start-up charge with about 5 ns at ss_hot (VVAR 0.42 mV low at 9 ns, 25 uV at 24 ns, 8
  uV at 30 ns; dbg run at 3.6 V), at 2.8 MHz/mV of the output. Fix: VVAR's cmim 38 to 19 pF (160 to 113 um a
  side): 8 uV low at 24 ns; dbg run at ss_hot, 3.6 V: halves 0.0997 to 0.0696 MHz; tt 3.0 V 0.075 to 0.072.
  The follower's output impedance then peaks over its low-frequency value by 5 % at ff_cold (62.3 against 59.4
  ohm, at 89 MHz), 1.1 % at ff_hot, 0.5 % at tt, under 0.1 % at ss_cold, not at ss_hot (scratch .ac of the
  bias block on an ideal rail; with 38 pF no peak at any corner). push with both changes (the worse of its two
  runs): tt halves 0.077 MHz, VREG within 0.226 mV, shift_mhz 0.018; ss_hot 0.072, 0.168 mV, 0.105; ss_cold
  0.072, 0.196 mV, 0.003; ff_cold 0.066, 0.314 mV, 0.061; ff_hot 0.054, 0.293 mV, 0.056. pn at ss_hot:
  vvar_noise 3.279 dB (3.281 before), fm_1m_dbc -93.82 as before.
- Checks of this change (worktree h_rail, 2026-12-21, `--samples 0` unless named): ldo_loop pm_deg least 50.2
  (tt), 52.7 (ss_hot), 49.1 (ss_cold), 52.5 (ff_hot), 52.0 (ff_cold); psr_min 24.41 to 27.94 dB, psr_10k 52.7
  to 57.3, psr_1m 41.77 to 42.31; ldo_step en_settle_ns 1 at every corner; ldo_start vreg_peak_v at most
  1.5028 V; ldo_open vreg_open_v at most 1.1e-07 V; ldo_noise 18.58 to 27.35 nV/rtHz at 1 MHz; ldo_dc at tt,
  20 samples, 1.4989 to 1.5045 V. Faults on patched copies: ldo_comp_shrunk (regenerated for the 92 um Cc, the
  same 25 um bug) pm 15.2 deg at tt, 15.7 at ss_hot; ldo_cb_gate_cap_removed psr_min 10.63 dB at tt, 9.29 at
  ss_hot; ldo_noise_replica_shrunk 42.89 and 55.90 nV/rtHz (tt, ss_hot); ldo_vref_pulldown_removed vreg_open
  0.972 V at tt.
- With VVAR's 19 pF as well (worktree h_rail, `--samples 0`): psr_min 26.51 dB at tt and 24.41 at ss_hot,
  ldo_noise 21.86 and 27.35 nV/rtHz, ldo_start vreg_peak_v 1.5008 and 1.4998 V, ldo_step en_settle_ns 1, bias
  vb_settle and vbi_settle 0 ns at tt. The fault bias_vvar_on_vreg_divider was regenerated for the new cap and
  comments; applied to the new bias.sp it gives the same file, byte for byte, as the old patch on the old one.
  All patches in tests/faults apply (`patch -p1 --dry-run`).
