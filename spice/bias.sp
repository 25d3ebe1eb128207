* bias: bias block of lo24, powered from VREG (1.5 V). Leaf.
* NB   gate of the lv NMOS tail mirror: 600 uA (typ) from a resistor into six diode-connected tail units TU
*      (60 um / 1 um at 100 uA: 1.7 uA/um, so that every tail keeps 50 mV over Vdsat at the pairs'
*      emitters, R4.3).
* VB, VBI  base biases, 1.25 V and 1.18 V nominal (VREG minus a drop set by an NB copy in rppd), each from its
*      own PMOS source follower, 200 uA (VB) and 300 uA (VBI), output resistance about 200 ohm, 4.8 pF:
*      a 10 uA step settles to 1 mV within 4 ns at every corner.
* VVAR varactor gate bias, 0.6 VREG = 0.9 V (rhigh divider, no DC load), decoupled with cmim.
* ENV, ENVB steering gate levels: EN high: ENV = VCAS, ENVB = 0; EN low: the reverse. VCAS is set from a
*      steering-switch replica so that the ON switch holds its tail's drain 55-90 mV over the tail's Vdsat
*      at every corner; an NMOS follower drives it (the ON steering gates of the three steered tails, the
*      VCO's, the ILFT pair's and the injection pair's, are about 20 pF; the buffer's tail is not steered).
* EN is EN_VCO at 0/vdig (1.08-1.32 V). Everything except the steering stays on with EN low (trickle).
* Current from VREG: about 1.6 mA at tt (reference 600 uA, the base-bias followers 200 and 300 uA, the VCAS
* followers 100 uA each, 20-30 uA branches elsewhere), not counting the tails.
.subckt bias VREG VSS EN NB VB VBI VVAR ENV ENVB
* --- reference: (VREG - Vgs)/1.95 k = 600 uA into six diode-connected TU (Vgs 0.32 V at tt). NB carries the
* gates of every tail, about 100 pF, and the steering edges and the pairs' swing couple charge into it
* through the tails' drains; with one TU (1/gm about 370 ohm, 37 ns with that capacitance) NB sat 0.3 mV
* high through the measuring windows and every tail drew about 1 % more locked than at EN_VCO low (the rail's
* load step, R4.3); six TU cut both to a sixth (the macro's load step at tt: 61 uA with three TU; 98 uA
* in an earlier cut with one) ---
xrref VREG NB VSS rppd w=1u l=7.33u
xtu NB NB VSS VSS sg13_lv_nmos w=360u l=1u ng=72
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
* --- VVAR = 0.6 VREG = 0.9 V: 320 k over 480 k rhigh (1.9 uA), 60 pF. At 0.75 V (VREG/2) nine tenths of
* each code's tuning sat at VTUNE 0-0.6 V (the NMOS varactors' threshold); 0.9 V moves the steep part to
* 0.3-0.9 V, so VTUNE 0.6 V sits mid-range and the trim search's code choice holds. VVAR moves both VCO
* varactor gates: above the divider's pole its noise density goes as sqrt(4kT/R)/(2 pi f C), so the cap is
* what sets the FM noise (design review R4.1): 20 pF (5 pF in the first cut) put VVAR's share 12 dB lower,
* 60 pF about 9.5 dB more.
* The cap also holds VVAR against the varactor gates' charge: when the VCO starts, the swing rectified on
* the gates (through 2 k each) pulled 1.9 mV from 20 pF, and the recovery moved VVAR 0.35 mV through push's
* window at ff_cold (the output fell 1.1 MHz, halves 0.67 MHz, on an ideal rail); 60 pF takes both to about
* a third (0.7 mV, halves 0.27 MHz). A driven VVAR would take the rest. VVAR then follows VREG with 11.5 us
* (about 90 us to within 1 mV after the rail comes up). ---
xrv1 VREG VVAR VSS rhigh w=0.5u l=108u
xrv2 VVAR VSS VSS rhigh w=0.5u l=162u
xcv VVAR VSS cap_cmim w=199u l=199u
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
