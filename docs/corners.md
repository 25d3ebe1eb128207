# Corners, crossed corners and mismatch

## The five corners
The specification's corners (signoff/lo24.limits.toml, locked) pair process, passives, HBT and supply:
tt (3.3 V, 27 C), ss_hot (ss, res/cap/hbt wcs, 3.0 V, 105 C: least gain, most noise, lowest frequency),
ss_cold (the same at -40 C: least headroom), ff_hot (ff, bcs, 3.6 V, 105 C: most current, avalanche) and
ff_cold (the same at -40 C: highest frequency). Every row holds at all five unless it names fewer. Each
command bench trims at its own corner (code and VTUNE for 24.125 GHz), so the macro's rows are judged in
band at every corner (design review R4.2); the largest swing (code 0, VTUNE 1.2 V) is judged at ff_cold
(bench swing), and a band-code step at 30 ns at ff_cold (bench relock).

`make corners` runs ldo_start, the macro (each corner's own code and VTUNE, 60 ns) and relock at every
corner, and the LDO over 20 seeded mismatch samples at tt, and prints one table (build/corners/table.md,
made by benches/corners.py from the runs; not committed). Its table from a run of 2026-12-22 (00:50 to
01:00 UTC, `make -j6 corners` on commit dc70174, whose circuits are those of the CI run that README.md
names, b7fb2d1, and whose benches differ from it only in the pushing measure; nothing else ran on the
machine), copied:

| Bench | Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| ldo_start | vreg_peak_v | 1.50081 | 1.49977 | 1.49931 | 1.50281 | 1.50153 |
| ldo_start | t_start_us | 13.0595 | 14.7516 | 19.0273 | 8.72333 | 10.7417 |
| ldo_open | vreg_open_v | -7.67633e-07 | 2.22299e-08 | 3.7302e-09 | 1.12533e-07 | 8.921e-09 |
| macro | code | 1 | 0 | 0 | 3 | 3 |
| macro | vtune_v | 0.4221 | 0.4842 | 0.4242 | 0.5438 | 0.4942 |
| macro | locked | 1 | 1 | 1 | 1 | 1 |
| macro | lock_ppm | 0.0932623 | -0.0369829 | 0.165571 | -0.272421 | -0.462057 |
| macro | fout_ghz | 24.1267 | 24.122 | 24.1218 | 24.1189 | 24.1162 |
| macro | pin_mw | 85.76 | 70.4 | 63.79 | 114.2 | 106 |
| macro | vce_on_max_v | 1.265 | 1.175 | 1.277 | 1.224 | 1.355 |
| macro | vbc_max_v | 0.1846 | 0.1309 | 0.1011 | 0.2484 | 0.2214 |
| macro | vreg_dev_mv | 0.1428 | 0.1225 | 0.1226 | 0.1885 | 0.211 |
| macro | iload_step_ua | 19.1 | 5.738 | 13.74 | 21.66 | 29.29 |
| relock | code | 1 | 0 | 0 | 3 | 3 |
| relock | code_after | 0 | 1 | 1 | 2 | 2 |
| relock | locked | 1 | 1 | 1 | 1 | 1 |
| relock | lock_ppm | 0.628394 | -0.607811 | -1.24185 | 0.864267 | 0.188361 |
| relock | vce_on_max_v | 1.284 | 1.175 | 1.277 | 1.26 | 1.352 |
| relock | vbc_max_v | 0.2175 | 0.1309 | 0.1011 | 0.2694 | 0.2417 |

ldo_dc.vreg_v over 20 seeded mismatch samples at tt: least 1.49892, greatest 1.50453, mean 1.50130, sigma 0.00169

Every corner locks in band at its own trimmed code and VTUNE, relocks 10 ns after the band step, and
holds the rail: the macro's vreg_dev_mv over its last 20 ns (40 to 60 ns) is at most 0.211 mV (ff_cold;
push's windows, which open at 24 ns, read at most 0.314 mV in the CI run of 629e995), iload_step_ua at most 29.3 uA.
The input power is 85.8 mW at tt and 114.2 mW at ff_hot (the buffer's 12 mA tail follows NB). t_start_us,
the LDO's start-up, is at most 19.0 us (ss_cold, its 10 us ramp case), inside the plan's 20 us.

## The schematic and the extracted cores at tt (issue 13)
Since issue 13 every bench that runs vco_core or ilft_core runs their merged extracted netlists, with each
tank lead in series with its coil, and the tanks are retrimmed for that path (docs/failures.md 73, 74). The
schematic's figures are kept here for comparison only. The schematic column is `signoff sim
signoff/lo24.toml BENCH --corner tt --samples 0` on commit 3cc827b, the last commit whose rows ran the
schematics (its own tanks: coils 0.6 nH and 150 pH, no leads, fixed cmim 17.05 and 11.04 um), 2026-12-21
about 19:00 UTC, each into build/sch/BENCH of that work tree; the extracted column is the CI run that README.md names (commit 6cbde52). Each trims at
its own code and VTUNE: the trim of issue 13 ranks every code (docs/failures.md 77), and chooses code 1 at
tt where the first trim chose code 2 (on the extracted cores code 2 clears 24.25 GHz by only 0.22 %). The
table was made by
`python3 tools/compare.py --skip 'share_|f_tank|tune_c|code_step|vreg_[0-9]+ns|^r_inj_|cin_cp|rin_cp|swing_max|ic_unit|t_vco_v|_vdsat_mv|^e_|^t_buf|^d_|_osc|^vb_v|^vbi_v|f_eq243|f_bound|tail_unity|fm_vvar|fm_gates|fm_vt|^mute|pout25|spur8_m20|lock25|lock_ppm|f30|f36|line_reg' "schematic (3cc827b)" "build/sch/{bench}/spec" "extracted (CI, 6cbde52)" build/signoff/lo24/spec tt macro band out pn push ilft_lock tails`
(the skipped figures are the benches' inner and intermediate ones) and is copied unchanged:

| Bench | Figure | schematic (3cc827b) | extracted (CI, 6cbde52) |
|---|---|---|---|
| macro | code | 2 | 1 |
| macro | vtune_v | 0.6403 | 0.4218 |
| macro | locked | 1 | 1 |
| macro | fout_ghz | 24.147 | 24.131 |
| macro | pin_mw | 61.66 | 61.64 |
| macro | vce_on_max_v | 1.176 | 1.158 |
| macro | vbc_max_v | 0.2422 | 0.2005 |
| macro | vreg_dev_mv | 0.4197 | 0.3788 |
| macro | iload_step_ua | 27.31 | 20.61 |
| band | code | 2 | 1 |
| band | flo_ghz | 23.03 | 23.689 |
| band | fhi_ghz | 24.355 | 24.97 |
| band | cover_mhz | 104.7 | 311.2 |
| out | code | 2 | 1 |
| out | vtune_v | 0.6403 | 0.4218 |
| out | locked | 1 | 1 |
| out | fout_ghz | 24.146 | 24.131 |
| out | pout_dbm | -9.448 | -10.73 |
| out | spur8_dbc | -20.93 | -19.54 |
| out | spur16_dbc | -84.51 | -46.33 |
| pn | code | 2 | 1 |
| pn | vtune_v | 0.6403 | 0.4218 |
| pn | locked | 1 | 1 |
| pn | fout_ghz | 24.146 | 24.131 |
| pn | vbc_max_v | 0.2422 | 0.2005 |
| pn | q | 9.915 | 11.56 |
| pn | rp_ohm | 291.6 | 337.4 |
| pn | f_db | 3.08 | 3.368 |
| pn | vd_v | 0.5395 | 0.5745 |
| pn | psig_mw | 0.4991 | 0.4891 |
| pn | fm_1m_dbc | -104.2 | -100.5 |
| pn | pn_1m_dbc | -103 | -104 |
| pn | pn_total_1m_dbc | -100.5 | -98.87 |
| push | code | 2 | 1 |
| push | vtune_v | 0.6403 | 0.4218 |
| push | halves_mhz | 0.1946 | 0.02904 |
| push | vreg_dev_mv | 0.5037 | 0.4618 |
| push | pushing_mhz_per_mv | -1.441 | -1.483 |
| push | shift_est_mhz | 1.099 | 1.131 |
| push | vce_on_max_v | 1.176 | 1.158 |
| push | vbc_max_v | 0.2424 | 0.2006 |
| push | iload_step_ua | 26.22 | 19.74 |
| ilft_lock | vco_swing_v | 0.2901 | 0.2823 |
| ilft_lock | vco_ghz | 8.2476 | 8.2181 |
| ilft_lock | f_free_ghz | 24.862 | 24.815 |
| ilft_lock | locked | 1 | 1 |
| ilft_lock | r_inj | 0.74213 | 0.81541 |
| ilft_lock | lock_lo_pct | 2.5 | 2.5 |
| ilft_lock | lock_hi_pct | 2.5 | 2.5 |
| ilft_lock | pout_dbm | -8.4688 | -9.1248 |
| ilft_lock | spur8_dbc | -21.833 | -20.998 |
| ilft_lock | vbc_max_v | 0.28817 | 0.24358 |
| ilft_lock | vce_on_max_v | 1.2291 | 1.2144 |
| tails | vco_t_mv | 76.625 | 76.625 |
| tails | vco_s_mv | 111.56 | 111.56 |
| tails | ilft_t_mv | 75.931 | 75.931 |
| tails | ilft_s_mv | 97.867 | 97.867 |
| tails | inj_t_mv | 69.869 | 69.869 |
| tails | buf_t_mv | 55.716 | 55.716 |
| tails | buf_c_mv | 74.905 | 74.905 |
| tails | inj_s_dc_mv | -7.3844 | -7.3839 |
| tails | inj_s_mv | 126.97 | 105.71 |
| tails | tail_margin_min_mv | 55.716 | 55.716 |

The drawn cores cost the output stage most: the ILFT's 24 GHz swing falls with the wiring on its pair's
bases (design review R5.3), so pout loses 1.3 dB at tt (2.0 dB at ss_hot: -13.14 against -11.40 dBm) and
spur_8g 1.4 dB; issue 14 repairs them. The 16 GHz spur rises from the symmetric schematic's numerical
floor to -46 dBc, the real asymmetry of the drawing. The tails' DC margins are the schematic's: the drawn
tails and switches keep the replicas' 5 um fingers (failure 57).

## Crossed corners (issue 2)
The locked corners pair slow with cold or hot at 3.0 V and fast with hot or cold at 3.6 V. The ranges of
the specification also allow the crossings below; each block's shortest bench was run once at each of them,
outside CI (`signoff sim` through a scratch configuration that adds these corners; signoff accepted them).
The locked corners stay as they are.

| Crossing | process | res, cap | VDD | temp | Benches run |
|---|---|---|---|---|---|
| slow and cold at high supply | ss (hbt wcs) | wcs | 3.6 V | -40 C | LDO: psr, ldo_loop, ldo_step, ldo_start; bias, tails; band |
| fast and hot at low supply | ff (hbt bcs) | bcs | 3.0 V | 105 C | the same |
| slow transistors, fast passives | ss | bcs | 3.0 V | -40 and 105 C (LDO), 105 C (band) | LDO: psr, ldo_loop, ldo_step; bias, tails (hbt bcs); band (hbt wcs) |
| fast transistors, slow passives | ff | wcs | 3.6 V | -40 and 105 C (LDO), -40 C (band) | LDO: psr, ldo_loop, ldo_step; bias, tails (hbt wcs); band (hbt bcs) |

What was found (runs of 2026-12-21, `signoff sim` through scratch configurations; the LDO, bias and tails
runs on the LDO's and bias block's final circuits, band on commit cbab1b4's):
- LDO: nothing stops working or misses a row. psr_all 17.7 to 23.0 dB, ldo_pm 55.1 to 66.8 deg, en_recover
  1 to 12.2 ns, psr_10k at least 52.5 dB, psr_1m at least 34.7 dB at the six crossings; at the two supply
  crossings ldo_start's vreg_peak 1.4993 and 1.5006 V, vreg_open at most 2.2e-7 V.
- Bias and tails: tail_margin 61.8, 62.2, 65.0 and 53.3 mV; VB and VBI settle in at most 1.95 ns. The fast
  transistors with slow passives read 45.4 mV until the ILFT's dummy grew from Nx 4 to 8 (failure 39):
  mended in the design.
- band (the macro locked at both ends of the trimmed code): cover 512.6 MHz (slow and cold, 3.6 V), 518.2
  MHz (slow transistors, fast passives), 510.4 MHz (fast transistors, slow passives). Fast and hot at 3.0 V:
  the macro's operating point failed with every option set of the time (failure 52); with the rshunt set
  since added it converges (a 0.05 ns run of the same deck), but band was not run there again. Listed:
  signoff/pending crossing_ff_hot_lv (the cause, the LDO OTA's enable under gmin stepping, is open). On the
  second pass' circuits band converges there without a retry (below), and the entry is off the list.
The VCO and ILFT cores were judged at these crossings only through band (which runs both, locked, with
the buffer and the LDO); their own short benches (vco, ilft_lock) were not run at the crossings. None
of these crossings was run again on the circuits of issue 7's second pass (the LDO, the buffer and VVAR
changed): issue 2 stays open until they are.

### The crossings again, on the second pass' circuits
Run after the CI run of commit 69e71d2, on its circuits (2026-12-21 from 14:10 UTC, `signoff sim` through a
scratch configuration that adds the crossings below to the locked corners; nothing else on the machine
but these runs): the LDO's decks (ldo_start, ldo_open, ldo_step, ldo_loop, psr), bias and tails at six
crossings, and band and ilft_lock at the two supply crossings. hbt follows the passives here.

| Crossing | process | res, cap, hbt | VDD | temp | What failed |
|---|---|---|---|---|---|
| fast and hot at low supply (ff_hot_lv) | ff | bcs | 3.0 V | 105 C | nothing |
| slow and cold at high supply (ss_cold_hv) | ss | wcs | 3.6 V | -40 C | nothing |
| slow transistors, fast passives, cold (ss_bcs_cold) | ss | bcs | 3.0 V | -40 C | nothing |
| slow transistors, fast passives, hot (ss_bcs_hot) | ss | bcs | 3.0 V | 105 C | nothing |
| fast transistors, slow passives, cold (ff_wcs_cold) | ff | wcs | 3.6 V | -40 C | nothing |
| fast transistors, slow passives, hot (ff_wcs_hot) | ff | wcs | 3.6 V | 105 C | tail_margin 32.1 mV (row: at least 50) |

- LDO: psr_10k at least 50.4 dB, psr_all 16.1 to 18.0 dB (limit 15), psr_1m at least 33.5 dB, ldo_pm 58.0
  to 75.4 deg, vreg_peak at most 1.4967 V, vreg_open at most 1.1e-7 V, en_recover 1 ns at all six.
- Bias and tails: VB and VBI settle in at most 3.4 ns; tail_margin 51.9 (ss_cold_hv) to 60.8 mV, except
  ff_wcs_hot: 32.1 mV, the ILFT's injection-pair switch while driven (inj_s_mv), with the buffer's cascode
  at 39.7 mV and the injection switch's dummy side at 47.6 mV also under 50; every other tail and switch
  keeps at least 59.6 mV. Listed: signoff/pending crossing_ff_wcs_hot.
- band: ff_hot_lv code 3, locked at both ends, 23.440 to 24.824 GHz, cover 560 MHz, with no operating-point
  retry (the failure of cbab1b4's run there is gone with the LDO's new circuit); ss_cold_hv code 0, cover
  512.5 MHz.
- ilft_lock: every lock row met at both (lock at 2.5 % each side and at -20 % drive; VCO swing 0.357 and
  0.221 V a side).
- vco was not run at the crossings (no row uses it; the VCO ran in band's and ilft_lock's runs there).


### The crossings on issue 14's circuits
Run at commit 14a5958, whose circuits are those of the merge c36ec0f (issue 14's bias block with VVAR from VREF and NB from 18 tail units,
the buffer's tuned load; 2026-12-21 from 22:53 UTC, `signoff sim build/cross/cross.toml BENCH --corner C
--samples 0`, a scratch configuration of signoff/lo24.toml with the six crossings above added as corners,
not committed; other runs shared the machine): bias, tails and pushing at the six crossings, band and
ilft_lock at the two supply crossings. The LDO's decks at the crossings: below, on the LDO as merged last.

| Crossing | bias (vb_settle, vbi_settle) | tails (tail_margin) | pushing | band, ilft_lock |
|---|---|---|---|---|
| ff_hot_lv | 2.07, 0 ns | 65.1 mV | 0.049 MHz/mV | code 3, cover 418.9 MHz; lock 2.5 % each side, at -20 % drive |
| ss_cold_hv | 0, 0 ns | 52.9 mV | 0.138 MHz/mV | code 0, cover 475.7 MHz; lock 2.5 % each side, at -20 % drive |
| ss_bcs_cold | 1.10, 0 ns | 56.8 mV | 0.026 MHz/mV | not run |
| ss_bcs_hot | 2.31, 0 ns | 62.0 mV | 0.024 MHz/mV | not run |
| ff_wcs_cold | 0, 0 ns | 55.7 mV | 0.165 MHz/mV | not run |
| ff_wcs_hot | 2.85, 3.35 ns | **26.4 mV** (row: at least 50) | 0.144 MHz/mV | not run |

- ff_wcs_hot still misses tail_margin, by more than before (32.1 mV on the second pass' circuits): the
  injection pair's steering switch while driven (inj_s_mv 26.4 mV), with the injection switch's dummy side
  (d_inj_s_mv 47.5 mV, EN_VCO low) and the buffer's cascode (buf_c_mv 46.1 mV; the buffer's tail is now
  12 mA) also under 50. Listed: signoff/pending crossing_ff_wcs_hot.
- Tried there and not kept: VBI 18 mV higher (the bias block's VBI tap resistor 45.2 to 42.4 um) lifts the
  driven injection switch to 44.0 mV at ff_wcs_hot and from 51.8 to 67.9 mV at ss_hot, but the dummy side
  and the buffer's cascode do not move, and the injection pair's forward Vbc at +20 % drive was not rerun
  at every corner (`signoff sim` of tails at ff_wcs_hot and ss_hot, commit 14a5958 with that one change).

The LDO's decks at the six crossings, on the LDO as merged last (commit 83ba0da: issue 14's noise repair
and Cc 12.7 pF; 2026-12-21 from 23:50 UTC, the same scratch configuration): nothing stops working or
misses a row. psr_10k at least 52.8 dB, psr_all 23.4 to 28.3 dB, psr_1m at least 40.5 dB, ldo_pm 46.1
(ss_cold_hv, the least: the larger Cc costs phase margin, docs/failures.md) to 57.0 deg, en_recover 1 ns,
vreg_noise 17.1 to 29.3 nV/rtHz (ss_bcs_hot the most); at the two supply crossings vreg_peak at most
1.5018 V and vreg_open at most 1.0e-7 V.

## Mismatch
signoff runs a row with `samples = N` at tt N more times, each with its own seed (`.option seed=N`) and
with every model library switched to its mismatch section (signoff's header: `mos_tt_mismatch`,
`res_typ_mismatch`, `cap_typ_mismatch`, `hbt_typ_mismatch`; the diodes have none). What the kit then
draws, as read in its ngspice model files under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/:
- MOS (cornerMOSlv.lib and cornerMOShv.lib include sg13g2_moslv/hv_mismatch.lib and _mod_mismatch.lib):
  every MOS instance draws delvto = agauss(0, delvto_mm / sqrt(m l w), 1), factuo = agauss(1, factuo_mm /
  sqrt(m l w), 1) and w, l offsets (dw_mm, dl_mm), one sigma, Pelgrom-scaled by the device's own area;
  the switch is the subcircuit parameter mm_ok (1 in the mismatch section). lv NMOS 3.9 mV um, lv PMOS
  2.2 mV um; hv NMOS 7 mV um and 0.5 % of mobility, hv PMOS 4.5 mV um and 0.4 %.
- npn13G2 (cornerHBT.lib includes sg13g2_hbt_mod_mismatch.lib): each instance draws qarea = agauss(1, 0.1,
  1), passed as area= to its VBIC element: a 10 % one-sigma emitter-area draw per instance, whatever its Nx.
- Resistors (r3_cmc, sw_mman = 1): the sheet resistance and the width and length drawn (rppd 1.2 %
  of sheet resistance, one sigma, area-scaled); cmim: cap_carea_mm = agauss(1, 0.01, 1), area-scaled.
- ngspice's agauss(nom, avar, sig) is nom + avar/sig x N(0, 1), drawn once per instance from the generator
  that `.option seed` seeds. So a sample draws every device of the run, not one block: the rows below are
  stricter than a draw of the OTA alone. Devices written with m share one draw (tools.md): matched devices
  are separate instances in spice/.
Rows on mismatch: vreg_offset_lo and vreg_offset_hi (VREG within 1.50 V +- 45 mV over 20 samples of the
LDO with its load, bench ldo_dc) and spur16_mismatch (out.spur16_dbc at most -25 dBc over 5 samples of the
whole locked macro, design review R1.5).
