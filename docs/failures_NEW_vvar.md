# Failure notes of the VVAR and NB change (design review R5.1), to fold into docs/failures.md

Runs named "scratch" are plain ngspice decks on this machine's kit (IHP SG13G2 corner libraries, the
five corners of signoff/lo24.limits.toml) in build/scratch of worktree h_vvar, not committed.

1. NB through a follower (the reference device's gate driven by an NMOS source follower from its drain, the
   resistor into the drain) puts the follower's Vgs into the reference's law: I = (VREG - Vgs - Vgs_f)/R in
   place of (VREG - Vgs)/R. A tail-unit copy against the six-diode reference, normalised at tt (scratch DC
   runs): ss_hot 1.04, ss_cold 0.79, ff_hot 1.21, ff_cold 0.98, on top of the old law's own spread (copy
   current 128-168 uA against 146 at tt). Every bias that copies NB (VB, VBI, the VCAS chain, the tails)
   would move with it. Fix: NB's reference keeps its law and gets three times the units: eighteen
   diode-connected TU at 1.8 mA, the resistor three times as wide (1/gm about 36 ohm, 4 ns with NB's
   100 pF; failure 69's twelve units gave 0.071 MHz of halves at tt).
2. The first VVAR follower, a plain five-transistor OTA (NMOS pair at 0.5 uA/um, PMOS mirror), coupled VREG
   to VVAR at -24 to -28 dB over the corners, about 0.1 MHz/mV of pushing at the output (scratch .ac of the
   follower with its 38 pF and the varactor gates as 2 k + 2 pF each). Cause: the kit's lv NMOS has gm/gds
   of only about 24 in weak inversion (0.5 and 1 um; 2 um gained 2 dB), and the input device's drain sits on
   the mirror's diode, which moves with VREG. Fix: the input device under a cascode whose gate is VREF:
   -43 to -50 dB.
3. With the cascode on the input device only, VVAR read 0.890 to 0.895 V (0.75 VREF is 0.900 V): the two
   input devices' drains sat 140 mV apart (0.76 against 0.90 V), and with gm/gds about 24 that is a
   systematic offset of 5-10 mV. Fix: the feedback device under a matched cascode at VREF too: 0.900 to
   0.902 V at the five corners, VREG to VVAR -42 to -48 dB (scratch).
4. The first divider of VREF (4 x 125 kohm rhigh, 2.4 uA, with 500 kohm and 30 pF of filter) drew more
   than the VREF pin's budget, under 1 uA in all (the pin table of the architecture). Fix: four units of
   about 3.5 Mohm (0.06-0.14 uA over the corners) with 15 pF at the tap, which filters as well: 0.8 nV/rtHz
   of the divider at 1 MHz, the follower's total 2.0-3.1 nV/rtHz at VVAR (scratch .noise).
5. The follower's noise sets its size: at a 0.9 mA tail (480 um) it gave 3.0 nV/rtHz at ss_hot, at 0.6 mA
   (360 um) 3.5, against the gate resistors' share of about 4.8 nV/rtHz there (2 x 2 kohm rppd at 105 C,
   seen together). 1.4 mA (720 um of tail and pair) keeps it 4 dB under at every corner.
