* coil: lumped differential coil of the lo24 tanks. It is never drawn: Magic extracts no inductance, and
* the kit has no inductor model, so this is the one block of ideal L and R in the macro.
* P and N are the tank ends, CT the centre tap (fed from VREG). Each half is l/2 with half of the series
* loss r = 2 pi f0 l / q, so the whole coil has Q = q at f0 and the two halves stay symmetric.
.subckt coil P N CT l=0.8n q=15 f0=8e9
L1 P M1 {l/2}
R1 M1 CT {3.14159265*f0*l/q}
R2 CT M2 {3.14159265*f0*l/q}
L2 M2 N {l/2}
.ends coil
