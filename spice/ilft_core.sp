* ilft_core: injection-locked frequency tripler core of lo24 (first cut, schematic).
* Tank TP/TN: the coil (141 pH and the drawn core's 9 pH lead, outside the block, centre tap on VREG) with fixed cmim, 2-bit
* switched cmim, a small AC-coupled MOS varactor and the devices' parasitics: about 290 fF differential.
* Oscillator: npn13G2 cross-coupled pair on a steered lv NMOS tail. Injection: a tail-fed npn13G2
* differential pair driven by the VCO tank CP/CN at 8 GHz, collectors on TP/TN, after the current-biased
* harmonic generator of the reference thesis (Cabrera 2015, chapter 4.3.2).
* The steering switch puts several hundred fF on each pair's common emitter, which holds that node over an
* RF cycle: the pairs run class C (narrow current pulses at the base peaks), not as hard-switched square
* waves. Measured on ilft_lock at tt: the injection pair's I3 is 0.29 of its tail current a side at the
* nominal drive (0.22 and 0.35 at -20 and +20 % drive), the ILFT pair's fundamental 0.83 of its tail.
* Hence a smaller ILFT tail than the square-wave budget: r = I3,inj / I1,ILFT stays above 0.45 at -20 %
* drive and the tank stays inside +-0.3 V a side at +20 % drive.
* All RF tails are steered by ENV/ENVB into the pair or into a dummy on VREG, so the rail current does not
* depend on EN_VCO; trickle devices keep about 20 uA in every HBT.
.subckt ilft_core TP TN CP CN VREG VSS NB VB VBI ENV ENVB B0 B1 VTUNE VVAR

*** ILFT cross-coupled pair. Nx=4: peaks near 5 mA are 1.3 mA a unit (ICMAX 3.5 mA a unit); collector
*** and base parasitics about 10 and 25 fF a side, a small share of the 580 fF single-ended tank.
xq1 TP BP E1 VSS npn13G2 Nx=4
xq2 TN BN E1 VSS npn13G2 Nx=4
*** Bases AC-coupled from the opposite collector (100 fF: base swing about 0.75 of the collector's) and
*** biased at VB = 1.25 V, 0.25 V under the collectors' DC level: with +-0.3 V a side on the tank the
*** forward Vbc peaks near -0.25 + 0.3 (1 + 0.75) = 0.28 V (limit 0.4 V). A base DC-coupled to the
*** opposite collector would sit at VREG and reach Vbc = +0.6 V. 4 kOhm rppd loads the tank under 3 %.
xcc1 TN BP cap_cmim w=8.2u l=8.2u
xcc2 TP BN cap_cmim w=8.2u l=8.2u
xrb1 BP VB VSS rppd w=0.5u l=7.6u
xrb2 BN VB VSS rppd w=0.5u l=7.6u
*** Tail: 15 units TU (1.5 mA) -> steering switches (15 units SU each): ENV into the pair, ENVB into the
*** dummy ED1 on VREG. TU 60 um / 1 um and SU 60 um / 0.5 um a unit: both 50 mV or more over Vdsat at
*** every corner at the pair's DC emitter level (0.35 V at ss_cold; design review R4.3, benches/tails.sp).
*** Class C gives I1 = 1.25 mA a side: with the injection pair's I3 of 1.0 mA, r = 0.8 at nominal drive.
*** Tails and switches are drawn in 5 um fingers, as the bias block's TU and VCAS replicas (the kit's PSP moves
*** Vth with the finger's width: a mirror or replica holds only between fingers of one width; docs/failures.md).
xmt1 NT1 NB VSS VSS sg13_lv_nmos w=900u l=1u ng=180
xms1 E1 ENV NT1 VSS sg13_lv_nmos w=900u l=0.5u ng=180
xmd1 ED1 ENVB NT1 VSS sg13_lv_nmos w=900u l=0.5u ng=180
*** The dummy is an npn13G2 from VREG with its base on the pair's base bias: its emitter sits near the pair's
*** emitters, so the steering switch sees about the same drain voltage whichever way it steers. With its
*** drain on VREG (1 V higher) the switch's DIBL moved the tail's common node by 36 mV and the tail current
*** by about 2 % (the rail then stepped by about 0.3 mA at EN_VCO). Nx=8, twice one side of the pair: it
*** carries the whole tail, and at Nx=4 its emitter sat low enough to leave the switch into it only 24 mV
*** over Vdsat at ff_hot (benches/tails.sp). A trickle keeps the dummy biased while the pair has the tail.
xqd1 VREG VB ED1 VSS npn13G2 Nx=8
xmtd1 ED1 NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
*** Trickle: 40 uA (20 uA an HBT), always on; loop gain gm Rp / 2 under 0.1 with EN_VCO low.
xmk1 E1 NB VSS VSS sg13_lv_nmos w=24u l=1u ng=4

*** Injection pair: Nx=4 (class-C peaks under 10 mA, 2.5 mA a unit). Collectors on the tank, bases from
*** the VCO tank.
xq3 TP BIP EI VSS npn13G2 Nx=4
xq4 TN BIN EI VSS npn13G2 Nx=4
*** 290 fF AC coupling from CP/CN (base swing about 0.85 of the VCO's: the third harmonic of class-C
*** pulses grows with the drive, so the coupling is large); bases at VBI through 4 kOhm. VBI = 1.15 V:
*** at 1.25 V the forward Vbc reaches 0.4 V at +20 % drive.
xci1 CP BIP cap_cmim w=14u l=14u
xci2 CN BIN cap_cmim w=14u l=14u
xri1 BIP VBI VSS rppd w=0.5u l=7.6u
xri2 BIN VBI VSS rppd w=0.5u l=7.6u
*** Tail: 35 units TU (3.5 mA), steered like every RF tail, plus 40 uA of trickle. Its average current is
*** the tail's whatever the drive, so the rail sees no step. The 8 GHz spur at the output grows with it.
*** EI sits low, at VBI - Vbe: 0.27 V at ss_cold and 0.34 V at tt with no drive, and the drive lifts it by
*** about 0.1 V (class C, rectified at the base peaks; 0.37 V at ss_cold, 0.47 V at tt while driven). Tail
*** and switch each keep 50 mV over Vdsat at the driven level (benches/tails.sp); with no drive (the few ns
*** before the VCO's swing has grown) the switch sits at the edge of triode, which costs nothing: the pair
*** injects nothing then. Without the switch as cascode the tail's current followed EI's rise (about 10 %,
*** 0.3 mA: the rail's load followed the drive).
xmti NTI NB VSS VSS sg13_lv_nmos w=2100u l=1u ng=420
xmsi EI ENV NTI VSS sg13_lv_nmos w=2100u l=0.5u ng=420
xmdi EDI ENVB NTI VSS sg13_lv_nmos w=2100u l=0.5u ng=420
*** Its dummy: Nx=10 (the kit's largest) with its base on VB (0.07 V over VBI), so that EDI sits near the
*** driven pair's EI rather than at the undriven one's, and the switch
*** steering into it stays saturated; the tail then draws the same current in the dummy (EN_VCO low) as
*** in the locked pair. (On VBI, as in the first cut, EDI would sit about 70 mV lower: the switch at its
*** saturation edge.)
xqdi VREG VB EDI VSS npn13G2 Nx=10
xmtdi EDI NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
xmki EI NB VSS VSS sg13_lv_nmos w=24u l=1u ng=4

*** Tank capacitance (differential shares near mid-band, 290 fF, as sized on the schematic): fixed cmim 184 fF
*** (63 %), device and wiring parasitics about 44 fF (15 %), varactor 9 to 30 fF, band units 18 fF off plus
*** about 14 fF a code step. The drawn core adds about 41 fF of wiring across the tank.
*** Fixed cmim across the tank (differential): 9.75 um square, 144 fF: the schematic's 11.04 um (185 fF)
*** less the drawn core's wiring, so the extracted tank resonates at the schematic's frequency
*** (docs/failures.md 74).
xcf TP TN cap_cmim w=9.75u l=9.75u
*** Band units: each arm is cmim - lv NMOS switch - cmim across the tank; the switch's S/D rest at VSS
*** through 20 kOhm rppd. B0 one unit, B1 two (twice the cmim area and switch width): about 2.7 % of
*** frequency a code step, as the VCO's. Switch 24 um: Ron about 30 ohm, Q of the unit above 20.
xcs0p TP S0P cap_cmim w=5.2u l=5.2u
xcs0n TN S0N cap_cmim w=5.2u l=5.2u
xms0 S0P B0 S0N VSS sg13_lv_nmos w=24u l=0.13u ng=12
xrs0p S0P VSS VSS rppd w=0.5u l=38u
xrs0n S0N VSS VSS rppd w=0.5u l=38u
xcs1p TP S1P cap_cmim w=7.35u l=7.35u
xcs1n TN S1N cap_cmim w=7.35u l=7.35u
xms1b S1P B1 S1N VSS sg13_lv_nmos w=48u l=0.13u ng=24
xrs1p S1P VSS VSS rppd w=0.5u l=38u
xrs1n S1N VSS VSS rppd w=0.5u l=38u
*** Tracking varactor: two lv NMOS, gates AC-coupled (250 fF) to TP/TN and biased at VVAR, shared S/D (a
*** virtual ground for the differential mode) at VTUNE through rppd. VTUNE up -> Vgs down -> C down ->
*** f up; about 4 % over VTUNE 0 to 1.2 V (VCO about 4.2 %), most of it below 0.6 V (threshold).
xcv1 TP VGP cap_cmim w=13u l=13u
xcv2 TN VGN cap_cmim w=13u l=13u
xmv1 VSD VGP VSD VSS sg13_lv_nmos w=12.5u l=0.5u ng=12
xmv2 VSD VGN VSD VSS sg13_lv_nmos w=12.5u l=0.5u ng=12
xrv1 VGP VVAR VSS rppd w=0.5u l=38u
xrv2 VGN VVAR VSS rppd w=0.5u l=38u
*** VSD's resistor loads no differential signal: 2 kOhm (3.8 um) settles the rectified DC shift fast, as
*** in the VCO.
xrvs VSD VTUNE VSS rppd w=0.5u l=3.8u
*** De-Q: 600 ohm rppd across the tank. Loaded Q about 8 (coil 15): keeps the swing inside +-0.3 V a
*** side with the injection current on top of the pair's, and widens the lock range.
xrdq TP TN VSS rppd w=2u l=4.35u
.ends ilft_core
