* coil: lumped differential coil of the lo24 tanks, with the drawn core's tank lead in series. It is never
* drawn: Magic extracts no inductance, and the kit has no inductor model, so this is the one block of ideal L
* and R in the macro.
* P and N are the drawn core's tank pins, CT the centre tap (fed from VREG). Each half is l/2 with half of
* the series loss r = 2 pi f0 l / q, so the whole coil has Q = q at f0 and the two halves stay symmetric.
* lead is the drawn core's differential tank lead, from the pins to the pair's collectors: 2 (L - M) of the
* two straps, computed from the drawn geometry by `make core` (layout/leads.py); half of it sits in series at
* each end (1 fH where lead=0, so the element stays well formed). It is lossless here (TopMetal2, a few
* milliohm against the coil's ohm).
.subckt coil P N CT l=0.8n q=15 f0=8e9 lead=0
LP P P1 {lead/2+1e-15}
L1 P1 M1 {l/2}
R1 M1 CT {3.14159265*f0*l/q}
R2 CT M2 {3.14159265*f0*l/q}
L2 M2 N1 {l/2}
LN N1 N {lead/2+1e-15}
.ends coil
