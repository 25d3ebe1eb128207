* bias: bias block of lo24, powered from VREG (1.5 V). Leaf.
* NB   gate of the lv NMOS tail mirror: 100 uA (typ) from a resistor into one diode-connected tail unit TU.
* VB, VBI  base biases, 1.25 V and 1.15 V nominal (VREG minus a drop set by an NB copy in rppd), each from its
*      own flipped voltage follower (DC output resistance about 60 ohm: 30 uA of base current move it
*      about 2 mV).
* VVAR varactor gate bias, 0.6 VREG = 0.9 V (rhigh divider, no DC load), decoupled with cmim.
* ENV, ENVB steering gate levels: EN high: ENV = VCAS, ENVB = 0; EN low: the reverse. VCAS = 0.2 V plus the
*      Vgs of a steering-switch replica at the switch unit's current density, so the ON switch holds its tail
*      unit at Vds = 0.2 V; an NMOS follower drives it (the ON steering gates of the tails are about 9 pF).
* EN is EN_VCO at 0/vdig (1.08-1.32 V). Everything except the steering stays on with EN low (trickle).
* Current from VREG: about 0.29 mA (reference 100 uA, 20-30 uA branches elsewhere), not counting the tails.
.subckt bias VREG VSS EN NB VB VBI VVAR ENV ENVB
* --- reference: (VREG - Vgs)/10.3 k into the diode-connected TU ---
xrref VREG NB VSS rppd w=1u l=40u
xtu NB NB VSS VSS sg13_lv_nmos w=20u l=1u ng=4
* 25 uA units: quarter-TU copies from NB (one 5u finger of the TU)
xmpbn pb NB VSS VSS sg13_lv_nmos w=5u l=1u
xmpbp pb pb VREG VREG sg13_lv_pmos w=10u l=1u ng=2
* --- VB: tap 1.25 V = VREG - 20 uA x 12.4 k (an NB copy through rppd: the drop tracks the reference) ---
xrtb VREG tb VSS rppd w=1u l=48u
xmrb tb vinb vinb VREG sg13_lv_pmos w=40u l=2u ng=8
xmsb vinb NB VSS VSS sg13_lv_nmos w=10u l=4u ng=2
* flipped voltage follower: M1 (replica of MRB, same current) senses VB, M2 supplies it. Its loop (44 dB)
* is compensated at X: 9.6 pF from X to VREG makes X the dominant pole (crossover about 7 MHz, margin
* about 70 deg); VB itself carries only 0.9 pF (a large cap on VB puts its pole next to X's: it rang).
xm1b xb vinb VB VREG sg13_lv_pmos w=40u l=2u ng=8
xmib xb NB VSS VSS sg13_lv_nmos w=10u l=4u ng=2
xm2b VB xb VREG VREG sg13_lv_pmos w=20u l=0.5u ng=4
xcxb xb VREG cap_cmim w=80u l=80u
xcb VB VSS cap_cmim w=25u l=25u
* --- VBI: the same at 1.15 V (VREG - 20 uA x 17.4 k), its own node: at 1.25 V the injection pair's
* forward Vbc reached about 0.4 V at +20 % VCO drive (ilft_lock) ---
xrti VREG ti VSS rppd w=1u l=67u
xmri ti vini vini VREG sg13_lv_pmos w=40u l=2u ng=8
xmsi vini NB VSS VSS sg13_lv_nmos w=10u l=4u ng=2
xm1i xi vini VBI VREG sg13_lv_pmos w=40u l=2u ng=8
xmii xi NB VSS VSS sg13_lv_nmos w=10u l=4u ng=2
xm2i VBI xi VREG VREG sg13_lv_pmos w=20u l=0.5u ng=4
xcxi xi VREG cap_cmim w=80u l=80u
xcbi VBI VSS cap_cmim w=25u l=25u
* --- VVAR = 0.6 VREG = 0.9 V: 320 k over 480 k rhigh (1.9 uA), 5 pF. At 0.75 V (VREG/2) nine tenths of
* each code's tuning sat at VTUNE 0-0.6 V (the NMOS varactors' threshold); 0.9 V moves the steep part to
* 0.3-0.9 V, so VTUNE 0.6 V sits mid-range and the trim search's code choice holds ---
xrv1 VREG VVAR VSS rhigh w=0.5u l=108u
xrv2 VVAR VSS VSS rhigh w=0.5u l=162u
xcv VVAR VSS cap_cmim w=58u l=58u
* --- VCAS: 30 uA through a follower replica (MFR) over a steering-switch replica (MSR, one SU finger)
* over 5 k (about 0.15 V, trimmed so the unit's TU sits at Vds 0.2 V at tt); the follower MF, matched to
* MFR and wide (weak inversion), copies the chain's node to VCAS and sources mA when a steering gate
* pulls VCAS down ---
xmpc gf pb VREG VREG sg13_lv_pmos w=10u l=1u ng=2
xmfr gf gf vcr VSS sg13_lv_nmos w=100u l=0.5u ng=20
xmsr vcr vcr ns VSS sg13_lv_nmos w=5u l=0.5u
xrs ns VSS VSS rppd w=1u l=19u
xcgf gf VSS cap_cmim w=60u l=60u
* Two followers, one for each steering level: the rising level draws the ON gates' charge (about 9 pF to
* 0.6 V) from its own rail, while the other level, still at VCAS on its own rail, holds the tails' common
* node, so the tails stay saturated through the edge (make before break). Each sinks one TU (100 uA): the
* rail recovers with C/gm, about 6 ns, where 25 uA gave 27 ns and cut the tails for 10 ns.
xmfa VREG gf vcasa VSS sg13_lv_nmos w=320u l=0.5u ng=64
xmfsa vcasa NB VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xcvca vcasa VSS cap_cmim w=80u l=80u
xmfb VREG gf vcasb VSS sg13_lv_nmos w=320u l=0.5u ng=64
xmfsb vcasb NB VSS VSS sg13_lv_nmos w=20u l=1u ng=4
xcvcb vcasb VSS cap_cmim w=80u l=80u
* --- steering levels: EN -> ENBI (ratioed inverter on VREG: its weak PMOS is barely on at EN = vdig)
* -> ENI. Make before break: each output rises fast (an NMOS pass from VCAS, gate at 1.5 V: a PMOS from
* a 0.6 V source would be too weak) and falls slowly (weak NMOS, about 20 ns), so while EN_VCO switches
* both steering switches conduct for a while and the tails' current is never cut. ---
xmep enbi EN VREG VREG sg13_lv_pmos w=0.5u l=1u
xmen enbi EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xmip eni enbi VREG VREG sg13_lv_pmos w=4u l=0.13u
xmin eni enbi VSS VSS sg13_lv_nmos w=2u l=0.13u
xmvp vcasa eni ENV VSS sg13_lv_nmos w=40u l=0.13u ng=8
xmvn ENV enbi VSS VSS sg13_lv_nmos w=1u l=0.5u
xmbp vcasb enbi ENVB VSS sg13_lv_nmos w=40u l=0.13u ng=8
xmbn ENVB eni VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends bias
