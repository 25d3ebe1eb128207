* bias: bias block of lo24, powered from VREG (1.5 V). Leaf.
* NB   gate of the lv NMOS tail mirror: 1.8 mA (typ) from a resistor into eighteen diode-connected tail
*      units TU (60 um / 1 um at 100 uA: 1.7 uA/um, so that every tail keeps 50 mV over Vdsat at the
*      pairs' emitters, R4.3); 1/gm about 36 ohm, so NB's 100 pF settle in about 4 ns (R5.1).
* VB, VBI  base biases, 1.25 V and 1.18 V nominal (VREG minus a drop set by an NB copy in rppd), each from its
*      own PMOS source follower, 200 uA (VB) and 300 uA (VBI), output resistance about 200 ohm, 4.8 pF:
*      a 10 uA step settles to 1 mV within 4 ns at every corner.
* VVAR varactor gate bias, 0.75 VREF = 0.90 V: an rhigh divider of the user's VREF (60 nA, 8 pF), through
*      a unity-gain OTA follower on VREG (output 59-106 ohm, 19 pF), not a divider of VREG (R5.1).
* ENV, ENVB steering gate levels: EN high: ENV = VCAS, ENVB = 0; EN low: the reverse. VCAS is set from a
*      steering-switch replica so that the ON switch holds its tail's drain 55-90 mV over the tail's Vdsat
*      at every corner; an NMOS follower drives it (the ON steering gates of the three steered tails, the
*      VCO's, the ILFT pair's and the injection pair's, are about 20 pF; the buffer's tail is not steered).
* EN is EN_VCO at 0/vdig (1.08-1.32 V). Everything except the steering stays on with EN low (trickle).
* VREF is the user's 1.20 V reference (the LDO's too): the VVAR divider draws 60 nA from it, and it holds
*      the VVAR OTA's cascode gates (no DC load).
* Current from VREG: about 4.1 mA at tt (reference 1.8 mA, the VVAR follower 1.4 mA, the base-bias followers
* 200 and 300 uA, the VCAS followers 100 uA each, 20-30 uA branches elsewhere), not counting the tails.
.subckt bias VREG VSS VREF EN NB VB VBI VVAR ENV ENVB
* --- reference: (VREG - Vgs)/650 ohm = 1.8 mA into eighteen diode-connected TU (Vgs 0.32 V at tt). NB
* carries the gates of every tail, about 100 pF, and the steering edges and the pairs' swing couple charge
* into it through the tails' drains: it must settle before push's window opens, about 24 ns after EN_VCO.
* Eighteen TU: 1/gm about 36 ohm, 4 ns with that capacitance (six TU: 11 ns, and the output frequency crept
* up through the window, R5.1). Same density as the tails, so NB and the law (VREG - Vgs)/R are unchanged;
* the resistor is the old one three times as wide (7.27 um long: 100 uA a unit, as before) ---
xrref VREG NB VSS rppd w=3u l=7.27u
xtu NB NB VSS VSS sg13_lv_nmos w=1080u l=1u ng=216
* 25 uA units: quarter-TU copies from NB (three 5u fingers of the TU's twelve)
xmpbn pb NB VSS VSS sg13_lv_nmos w=15u l=1u ng=3
xmpbp pb pb VREG VREG sg13_lv_pmos w=10u l=1u ng=2
* --- VB: tap 1.25 V = VREG - 29 uA x 8.5 k (NB copies through rppd: the drop tracks the reference), then a
* PMOS replica diode MRB and a PMOS source follower MOB at about the same current density (200 uA: 8 x
* the pb unit from VREG), so VB sits at the tap. The tap current comes from two NB copies, l = 1 um and
* l = 4 um, about half each: over process and temperature their currents move in opposite senses (the
* long device's threshold rises more at ss and at cold), and VB stays at 1.25-1.26 V at all five corners
* (one l = 4 um copy gave 1.20 V at ss_cold, one l = 1 um copy 1.22 V at ff_hot: the tails' headroom,
* R4.3, needs both ends). No loop: the cores' base currents step by a few uA when EN_VCO moves the tails
* between pairs and dummies, and the follower takes the step at once through its 1/gm (about 200 ohm),
* settling with 4.8 pF on VB in 1-4 ns (1 mV of a 10 uA step, every corner: the first cut's flipped
* follower, with its loop compensated to 7 MHz, took tens of ns and the output frequency drifted 6.9 MHz
* through the measuring windows, design review R4.5). The 4.8 pF also shunts the bases' RF current (the
* 2 f0 common mode of the pairs' bases, which that loop rectified into a 10-20 mV shift of VB). 5.4 pF
* holds the follower's gate to VREG, so its gate charge does not move it. ---
xrtb VREG tb VSS rppd w=1u l=32.8u
xmrb tb vinb vinb VREG sg13_lv_pmos w=40u l=0.5u ng=8
xmsb vinb NB VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xmsb2 vinb NB VSS VSS sg13_lv_nmos w=15u l=4u ng=3
xmob VSS vinb VB VREG sg13_lv_pmos w=347u l=0.5u ng=69
xmbb VB pb VREG VREG sg13_lv_pmos w=80u l=1u ng=16
xcvb vinb VREG cap_cmim w=60u l=60u
xcb VB VSS cap_cmim w=56u l=56u
* --- VBI: the same at 1.18 V (VREG - 28 uA x 11.7 k), its own node: at 1.25 V the injection pair's
* forward Vbc reached about 0.4 V at +20 % VCO drive (ilft_lock); at 1.15 V its steering switch kept only
* 20 mV over Vdsat at ss_hot while driven (benches/tails.sp) ---
xrti VREG ti VSS rppd w=1u l=45.2u
xmri ti vini vini VREG sg13_lv_pmos w=40u l=0.5u ng=8
xmsi vini NB VSS VSS sg13_lv_nmos w=8u l=1u ng=2
xmsi2 vini NB VSS VSS sg13_lv_nmos w=15u l=4u ng=3
xmoi VSS vini VBI VREG sg13_lv_pmos w=520u l=0.5u ng=104
xmbi VBI pb VREG VREG sg13_lv_pmos w=120u l=1u ng=24
xcvi vini VREG cap_cmim w=60u l=60u
xcbi VBI VSS cap_cmim w=56u l=56u
* --- VVAR = 0.75 VREF = 0.90 V. 0.9 V puts the NMOS varactors' steep part at VTUNE 0.3-0.9 V, so VTUNE
* 0.6 V sits mid-range. Both VCO varactor gates hang on VVAR (through 2 k each), at 2-3 MHz/mV of the output:
* a divider of VREG made VVAR most of the supply pushing (R5.1), so VVAR comes from the user's VREF.
* Divider: four equal rhigh units (about 5 Mohm each), one over three: the ratio holds over process and
* temperature, and it draws 40-90 nA from VREF, whose pin takes under 1 uA in all. An open VREF (the
* LDO budget's 10 Mohm path to 1.2 V) still sits near 0.8 V on it, so the LDO's own pull-down is what
* holds the open pin low. 8 pF at the tap with the divider's 3.75 Mohm: 30 us (45 us at ss_cold), so the
* divider's noise falls as sqrt(4kT R)/(2 pi f tau) above 5 kHz, 1.3 nV/rtHz at 1 MHz, and VREF's own
* noise with it; VVAR settles to 10 uV within the macro deck's 1 ms transient operating point. ---
* (each unit is written from its lower node: with the top unit the other way round, ldo_start's 1 us VDD
* ramp at ff_cold stopped on "timestep too small" at VREF)
xrd1 vvin VREF VSS rhigh w=0.5u l=1550u
xrd2 vd2 vvin VSS rhigh w=0.5u l=1550u
xrd3 vd3 vd2 VSS rhigh w=0.5u l=1550u
xrd4 VSS vd3 VSS rhigh w=0.5u l=1550u
xcvf vvin VSS cap_cmim w=73u l=73u
* --- the follower: a five-transistor OTA with VVAR on its inverting input, each input device under a
* cascode at VREF. Its output conductance is about the pair's gm (9-17 mS over the corners), and its noise
* reaches both varactor gates unfiltered at 1 MHz, so the pair is wide (weak inversion, 0.5 uA/um) and
* carries 1.4 mA: 2.2-3.5 nV/rtHz at VVAR at 1 MHz over the corners with the divider's, under the gate
* resistors' 4-5 nV/rtHz share (benches/fm_noise.py). 19 pF on VVAR: the varactor gates' start-up charge
* (a few tens of fC) moves VVAR about a millivolt, and the follower restores it with 59-106 ohm x 23 pF;
* with 38 pF its tail (about 5 ns at ss_hot) left VVAR 25 uV low at 24 ns, in push's window (at 2.8 MHz/mV
* of the output). Single stage, its other poles at the mirror's gate and the cascodes' sources (hundreds of
* MHz): the output impedance peaks at most 5 % over its low-frequency value (ff_cold, 89 MHz). The
* cascodes: the pair's gm/gds is only about 24, and the mirror's diode moves with VREG; under cascodes at
* VREF, VREG reaches VVAR at -44 to -50 dB, and both input drains sit at one level, so VVAR is 0.900-0.902 V
* at every corner. ---
xmvt vvt NB VSS VSS sg13_lv_nmos w=720u l=1u ng=144
xmv1 vvc1 vvin vvt VSS sg13_lv_nmos w=720u l=0.5u ng=144
xmvc1 vvm VREF vvc1 VSS sg13_lv_nmos w=240u l=0.5u ng=48
xmv2 vvc2 VVAR vvt VSS sg13_lv_nmos w=720u l=0.5u ng=144
xmvc2 VVAR VREF vvc2 VSS sg13_lv_nmos w=240u l=0.5u ng=48
xmv3 vvm vvm VREG VREG sg13_lv_pmos w=480u l=1u ng=96
xmv4 VVAR vvm VREG VREG sg13_lv_pmos w=480u l=1u ng=96
xcv VVAR VSS cap_cmim w=113u l=113u
* --- VCAS: 30 uA through a follower replica (MFR) over a dense steering-switch replica (MSR, 2 um at 30
* uA: 15 uA/um against the switches' 1.7 uA/um) over 0.9 k; the follower MF, matched to MFR and wide (weak
* inversion), copies the chain's node to VCAS and sources mA when a steering gate pulls VCAS down. The ON
* switch then holds its tail's drain T at VCAS - Vgs(switch) = 0.9 k x 30 uA + Vgs(MSR) - Vgs(switch):
* the last difference grows with temperature as the tail's Vdsat does, so T sits 60-90 mV over the tail's
* Vdsat and the VCO's and ILFT pair's switches keep 80-110 mV over their own at the pairs' DC emitter level
* at every corner (T = 0.18 V at ss_cold, 0.22 V at tt, 0.27 V at ff_hot; design review R4.3,
* benches/tails.sp). ---
xmpc gf pb VREG VREG sg13_lv_pmos w=10u l=1u ng=2
xmfr gf gf vcr VSS sg13_lv_nmos w=100u l=0.5u ng=20
xmsr vcr vcr ns VSS sg13_lv_nmos w=2u l=0.5u
xrs ns VSS VSS rppd w=1u l=3.3u
xcgf gf VSS cap_cmim w=60u l=60u
* Two followers, one for each steering level: the rising level draws the ON gates' charge (about 9 pF to
* 0.6 V) from its own rail, while the other level, still at VCAS on its own rail, holds the tails' common
* node, so the tails stay saturated through the edge (make before break). Each sinks one TU (100 uA): the
* rail recovers with C/gm, about 6 ns, where 25 uA gave 27 ns and cut the tails for 10 ns.
xmfa VREG gf vcasa VSS sg13_lv_nmos w=320u l=0.5u ng=64
xmfsa vcasa NB VSS VSS sg13_lv_nmos w=60u l=1u ng=12
xcvca vcasa VSS cap_cmim w=80u l=80u
xmfb VREG gf vcasb VSS sg13_lv_nmos w=320u l=0.5u ng=64
xmfsb vcasb NB VSS VSS sg13_lv_nmos w=60u l=1u ng=12
xcvcb vcasb VSS cap_cmim w=80u l=80u
* --- steering levels: EN -> ENBI (ratioed inverter on VREG: its weak PMOS is barely on at EN = vdig)
* -> ENI. Make before break: each output rises fast (an NMOS pass from VCAS, gate at 1.5 V: a PMOS from
* a 0.6 V source would be too weak) and falls more slowly (a weaker NMOS: 5-9 ns to 10 %), so while EN_VCO
* switches both steering switches conduct for a while and the tails' current is never cut. The fall was
* about 20 ns in the first cut; the base currents of the pairs and dummies move with it, and VB and VBI
* could not settle within a few ns of EN_VCO (R4.5) while it lasted. ---
xmep enbi EN VREG VREG sg13_lv_pmos w=0.5u l=1u
xmen enbi EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xmip eni enbi VREG VREG sg13_lv_pmos w=4u l=0.13u
xmin eni enbi VSS VSS sg13_lv_nmos w=2u l=0.13u
xmvp vcasa eni ENV VSS sg13_lv_nmos w=40u l=0.13u ng=8
xmvn ENV enbi VSS VSS sg13_lv_nmos w=4u l=0.5u
xmbp vcasb enbi ENVB VSS sg13_lv_nmos w=40u l=0.13u ng=8
xmbn ENVB eni VSS VSS sg13_lv_nmos w=4u l=0.5u
.ends bias
