# Failure notes of the VVAR and NB change (design review R5.1), to fold into docs/failures.md

Worktree h_vvar. "Scratch" runs are plain ngspice decks on this machine's kit (IHP SG13G2 corner
libraries at the five corners of signoff/lo24.limits.toml) in build/scratch, not committed: the VVAR
follower alone with its divider, 38 pF and the varactor gates as 2 k + 2 pF each, NB from the old
reference, VREG and VREF ideal. Bench runs are `signoff sim signoff/lo24.toml BENCH --corner C --samples 0`.

1. NB through a follower (the reference device's gate driven by an NMOS source follower from its drain, the
   resistor into the drain) puts the follower's Vgs into the reference's law: I = (VREG - Vgs - Vgs_f)/R in
   place of (VREG - Vgs)/R. A tail-unit copy against the six-diode reference, normalised at tt (scratch DC
   runs): ss_hot 1.04, ss_cold 0.79, ff_hot 1.21, ff_cold 0.98, on top of the old law's own spread.
   Every bias that copies NB (VB, VBI, the VCAS chain, the tails) would move with it. Fix: the reference
   keeps its law and gets three times the units, eighteen diode-connected TU at 1.8 mA, the resistor three
   times as wide (1/gm about 36 ohm, about 4 ns with NB's 100 pF; failure 69's twelve units had given
   0.071 MHz of halves at tt). Through push's windows NB then moved 0.02 mV (macro at ff_cold, 3.6 V,
   push's code and VTUNE, NB and VVAR saved).
2. The first VVAR follower, a plain five-transistor OTA (NMOS pair at 0.5 uA/um, PMOS mirror), coupled VREG
   to VVAR at -24 to -28 dB, about 0.1 MHz/mV of pushing at the output (scratch .ac). Cause: the kit's lv
   NMOS has gm/gds of only about 24 in weak inversion (at l = 0.5 and 1 um; 2 um gained 2 dB), and the
   input device's drain sits on the mirror's diode, which moves with VREG. Fix: the input device under a
   cascode whose gate is VREF: -43 to -50 dB.
3. With that cascode on the input device only, VVAR read 0.890 to 0.895 V against 0.900: the two input
   drains sat 140 mV apart (0.76 against 0.90 V), with gm/gds about 24 a systematic offset of 5-10 mV.
   Fix: the feedback device under a matched cascode at VREF too: 0.900 to 0.902 V at the five corners,
   VREG to VVAR -44 to -50 dB (scratch).
4. The follower's noise sets its size. At a 0.9 mA tail (480 um) it gave 3.0 nV/rtHz at ss_hot and at 0.6
   mA (360 um) 3.5, against the gate resistors' share of about 4.8 nV/rtHz there (two 2 kohm rppd at
   105 C, seen together). 1.4 mA (720 um of tail and of each input device) keeps it 2.2-3.5 nV/rtHz over
   the corners with the divider's noise; fm_noise puts VVAR's share 3.5 dB under the gates' at tt and 3.3
   dB at ss_hot.
5. The first divider of VREF (4 x 125 kohm rhigh, 2.4 uA, with 500 kohm and 30 pF of filter) drew more than
   the VREF pin's budget, under 1 uA in all. A 14 Mohm divider with 15 pF (40 us at tt) then left push's
   3.0 V run at ss_cold 51 MHz high (shift_mhz 50.7): the macro's DC operating point failed there, with
   the old bias block too (scratch op of the same deck), and ngspice's 200 us transient operating point
   (benches/macro.sp's optran) left VVAR short of its level. A 4 Mohm divider with 16 pF (12 us) settles
   inside 200 us, but see 6.
6. With 4 Mohm of divider on the VREF pin, an open VREF (ldo_open's 10 Mohm path to 1.2 V) sat low by the
   divider ratio (about 0.34 V) without the LDO's pull-down too, so the fault ldo_vref_pulldown_removed no
   longer failed vreg_open (VREG at most 0.12 uV with it at the five corners, ldo_open on a patched copy).
   Fix: a 20 Mohm divider (40-90 nA; an open pin sits at about 0.8 V by the ratio, and only the LDO's
   pull-down holds it low: the fault gives VREG 0.96-1.13 V at the five corners), 8 pF at the tap (30 us
   at tt, 45 us at ss_cold; 1.3 nV/rtHz at 1 MHz), and benches/macro.sp's optran time 200 us to 1 ms.
7. ldo_open's operating point at VDD 0 failed at ff_cold ("Transient op failed, timestep too small") once
   the bias block's divider or its cascode gates hung on the VREF pin (either alone failed; the same deck
   with the bias block's VREF on an ideal 1.2 V source converged). Fix: rshunt 1e12 in ldo_open.sp (1.2 pA
   from the pin against the 10 Mohm path's 120 nA); vreg_open is then 0.0 V at every corner.
8. Not fixed here: push at ff_cold reads halves 0.110 MHz and VREG within 0.630 mV (over 0.1 and 0.5).
   In a macro run of push's 3.6 V case (code 3, VTUNE 0.4944 V) the output fell 0.17 MHz from 25 to 62 ns
   while NB moved 0.02 mV and VVAR under 0.01 mV; VREG fell 0.32 mV and VB 0.37 mV through the window (the
   LDO's recovery from the start-up load). ff_hot's 3.6 V run reads VREG within 0.534 mV.
9. ldo_start's 1 us VDD ramp at ff_cold stopped at 1.6 us on "timestep too small ... trouble with node
   vref" with the 20 Mohm divider's top unit written from VREF to the tap (the other cases and corners ran;
   the same case ran with the divider's top on an ideal 1.2 V source, or with reltol 1e-4). Fix: each rhigh
   unit of the divider written from its lower node, which the kit's resistor model, symmetric at DC, takes
   without the stop.

Figures after the change (`signoff sim signoff/lo24.toml BENCH --corner C --samples 0`, worktree h_vvar at
commit 6f8df59; f8e3347 only rewrites the divider units from their lower node, and ldo_start, ldo_open
and fm were run again on it with the same figures):
- push, pushing_abs_mhz_per_mv: tt 0.030 (+), ss_hot 0.111 (-), ss_cold 0.138 (-), ff_hot 0.046 (-),
  ff_cold 0.062 (-); with the VVAR divider of VREG put back (the fault patch) 1.486 at tt.
- push, shift_mhz: tt 0.034 (halves 0.068, VREG 0.485 mV), ss_hot 0.039 (0.046, 0.317), ss_cold 0.081
  (0.042, 0.475; run at 6f8df59's circuit before its comment edits); none at ff_hot (VREG 0.534 mV, halves
  0.026) and ff_cold (VREG 0.630 mV, halves 0.112); load_step at most 30.3 uA (ff_cold).
- fm_noise (code 2, VTUNE 0.573 V): VVAR's share -106.9 against the gates' -103.4 dBc/Hz at tt, -103.8
  against -100.5 at ss_hot; pn's total -97.83 at tt and -93.25 at ss_hot (-98.87 and -94.51 in the CI run
  of 6cbde52), VVAR's share there 3.5 and 3.3 dB under the gates'.
- bias: vb_settle 0 / 3.19 / 0 ns, vbi_settle 0 / 3.54 / 0 ns (tt, ss_hot, ff_cold); tails:
  tail_margin_min_mv 55.7 / 51.6 / 58.6; macro at tt: locked, pin_mw 70.07 (61.64 in the CI run).
