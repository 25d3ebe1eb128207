* vco_core: 8 GHz LC VCO core of lo24 (IHP SG13G2). npn13G2 cross-coupled pair with AC-coupled bases,
* steered lv NMOS tail with trickle, fixed cmim, 2-bit switched cmim, AC-coupled sg13_lv NMOS varactors.
* CP/CN are the collectors and the tank. The coil is outside: the bench or lo24.sp places
*   xl CP CN VREG coil l=0.5327n q=15 f0=8e9 lead=67.3p
* (0.6 nH in all with the drawn core's tank lead, the low end of the 0.6-1 nH budget: L(df) goes as F w L / (Q Vd^2), so the smallest L gives
* the least phase noise at a given swing. Loaded Q is about 13 (the coil's 15 dominates), small-signal
* Rp about 400 ohm, so 1.76 mA of tail gives Vd 0.55-0.75 V over the codes: the tail is set by the swing.)
* cmim is 1.5 fF/um^2 + 0.04 fF/um of edge; differential values below are across CP-CN.
* Tank mix, C = 1/(w^2 L) = 575 fF at code 0 and 683 fF at code 3 (VTUNE 0.6 V, 8.57 / 7.86 GHz), as
* first sized on the schematic: fixed cmim 439 fF (76 % / 64 %); three switched units 108 fF on (16 % at
* code 3); varactor branch 40-116 fF small-signal (7-18 %), 72 fF of it moving under the swing; off-switch
* residue about 8 %; pair, base network and wiring (with the bench's injection-pair load) about 8 %. The
* drawn core adds about 51 fF of wiring across the tank, which the fixed cmim gives back (below).
* Every size is fixed; the phase-noise bench scales the tail and its switches (found by their nets) through a
* multiplier, on this schematic and on the drawn core's extracted netlist alike.
.subckt vco_core CP CN VREG VSS NB VB ENV ENVB B0 B1 VTUNE VVAR

* ---- cross-coupled pair: one npn13G2 Nx=8 a side (8 emitter units: rb = 28.9 (4/8)^0.95 = 15 ohm for
* the noise factor, design review R1.3/R3.3; 0.22 mA a unit while on at the 1.76 mA tail, far under ICMAX)
xqp CP BP E VSS npn13G2 Nx=8
xqn CN BN E VSS npn13G2 Nx=8

* ---- base network (the phase-noise bench breaks the loop here; keep this form):
*   tank node CN feeds the base BP of xqp through xcc_p;  tank node CP feeds the base BN of xqn through xcc_n.
*   Each base sits at VB through its own rppd xrb_p / xrb_n.
* xcc 6.6 x 6.6 um = 66 fF against about 80 fF of large-signal base capacitance: coupling a = 0.45, so
* the base drives with a*Vd = 0.25-0.34 V (10-13 VT, hard switching) and peak forward
* Vbc = VB - VREG + (1 + a) Vd/2 = 0.29 V at Vd 0.75 V (limit 0.4 V; Vs (1 + a) = 0.54 V).
* (a = 0.35 started 1.5 ns slower with a small-signal loop gain near 1.9; a = 0.5 put Vbc at 0.36 V.)
xcc_p CN BP cap_cmim w=6.6u l=6.6u
xcc_n CP BN cap_cmim w=6.6u l=6.6u
* rppd 0.5 x 6 um = 3.2 kOhm: seen from the tank through a = 0.45 it is 3.2k/a^2 = 16 kOhm a side,
* 32 kOhm differential against Rp about 400 ohm: 1.3 % loading (budget 10 %).
xrb_p BP VB VSS rppd w=0.5u l=6u
xrb_n BN VB VSS rppd w=0.5u l=6u

* ---- steered tail (interface): tail of 19 TU (gate NB) -> steering switch (gate ENV) to the common
* emitter E (the tail's cascode), and one with gate ENVB to the dummy ED.
* 19 TU = 1.76 mA while oscillating: the swing Vd = 0.55-0.75 V over the codes (at most 0.8 V, R1.3).
* Headroom (design review R4.3): E sits at 0.39 V (ss_cold) to 0.53 V (ff_hot) at the DC operating point,
* and tail and switch each need 50 mV over their Vdsat. TU is 60 um / 1 um a 100 uA unit (1.7 uA/um: the
* kit's PSP gives Vdsat 0.11 V at ss_cold, 0.14 V at tt, 0.18 V at ff_hot; at 20 um it was 0.15 / 0.19 /
* 0.24 V and the tails sat at the saturation edge); the switch, 60 um / 0.5 um a unit, needs 0.10-0.16 V.
* VCAS (bias) holds the tail's drain T 65-90 mV over the tail's Vdsat at every corner (benches/tails.sp).
* Tail and switches are drawn in the 5 um fingers of the bias block's TU and VCAS replicas: the kit's PSP
* moves Vth with the finger's width (a 20 um finger drew 64 % more than its TU copy, and the switch's Vgs fell
* 32 mV; docs/failures.md), so a mirror or replica holds only between fingers of one width.
xmt T NB VSS VSS sg13_lv_nmos w=1140u l=1u ng=228
xmse E ENV T VSS sg13_lv_nmos w=1140u l=0.5u ng=228
xmsd ED ENVB T VSS sg13_lv_nmos w=1140u l=0.5u ng=228
* The dummy is an npn13G2 from VREG with its base on the pair's base bias, the size of one side of the
* pair: its emitter sits where the pair's emitters sit (within about 50 mV), so the steering switch sees
* the same drain voltage whichever way it steers. With its drain on VREG (1 V higher) the switch's DIBL moved
* the tail's common node by 36 mV and the tail current by about 2 % (the rail then stepped by about 0.3 mA
* at EN_VCO). A trickle keeps the dummy biased while the pair has the tail.
xqd VREG VB ED VSS npn13G2 Nx=8
xmtd ED NB VSS VSS sg13_lv_nmos w=12u l=1u ng=2
* trickle, unsteered: 40 uA = 20 uA per HBT (a fifth of a TU: 12 um / 1 um per 20 uA). No HBT sits at zero
* current, and with EN low the loop gain is a*gm*Rp/2 = 0.45 * 0.77 mS * 400 / 2 = 0.07 (under 0.2).
xmtr E NB VSS VSS sg13_lv_nmos w=24u l=1u ng=4

* ---- fixed cmim across the tank: 16.03 x 16.03 um = 388 fF differential (17.05 um, 439 fF, on the schematic
* alone; less the drawn core's wiring: the extracted tank resonates at the schematic's frequency,
* docs/failures.md 74)
xcf CP CN cap_cmim w=16.03u l=16.03u

* ---- switched cmim, k = 2 B1 + B0 units (k up, frequency down): a unit is 102 fF a side in series
* (51 fF differential) with an lv NMOS floating switch; switch off, its junction and overlap capacitance
* leave about 15 fF, so one unit steps the tank by about 36 fF, 2.7-3 % in frequency.
* Switch 52 um / 0.13 um: Ron about 13 ohm at Vgs 1.2 V, unit Q on = 1/(w 51f 13) = 30.
* The floating nodes sit at VSS through 31 kOhm rppd (R C = 3 ns; 160x the unit's reactance).
* Off, they swing about +-0.3 V around VSS, which costs about 2.5 % of Rp at code 0.
* Junction areas and perimeters as the kit's finger geometry gives them (z1 0.34 um, z2 0.38 um).
xc0p CP S0P cap_cmim w=8.2u l=8.2u
xc0n CN S0N cap_cmim w=8.2u l=8.2u
xms0 S0P B0 S0N VSS sg13_lv_nmos w=52u l=0.13u ng=24 ad=9.88p as=10.53p pd=61.1u ps=66.1u
xr0p S0P VSS VSS rppd w=0.5u l=60u
xr0n S0N VSS VSS rppd w=0.5u l=60u
* two units: twice the cap area (11.6 um square) and twice the switch
xc1p CP S1P cap_cmim w=11.6u l=11.6u
xc1n CN S1N cap_cmim w=11.6u l=11.6u
xms1 S1P B1 S1N VSS sg13_lv_nmos w=104u l=0.13u ng=48 ad=19.76p as=20.41p pd=122.2u ps=127.2u
xr1p S1P VSS VSS rppd w=0.5u l=60u
xr1n S1N VSS VSS rppd w=0.5u l=60u

* ---- AC-coupled inversion-mode MOS varactors (interface): gates GP/GN at VVAR through rppd, the tied
* source/drain VT at VTUNE through rppd; VTUNE up -> Vgs down -> C down -> frequency up.
* sg13_lv_nmos 80 um / 0.3 um, 40 fingers: 87 fF (Vgs -0.45 V) to 290 fF (Vgs 0.75 V) a side; L = 0.3 um
* keeps Cmax/Cmin at 3.3 while the channel's distributed resistance leaves Q about 25 at 8 GHz
* (the kit's quasi-static PSP shows no channel loss; its rfmode=1 card charges a fixed ~50 ohm gate
* resistance whatever the finger count, so it is not used). Coupling cmim 28 x 28 um = 1.18 pF a side,
* 4x the varactor: each code tunes 5.1-6.1 % over VTUNE 0-1.2 V. VVAR is 0.9 V (bias): at 0.75 V the change
* sat at VTUNE 0-0.6 V (the NMOS threshold); 0.9 V moves most of it to VTUNE 0.3-0.9 V (band's trim runs
* at tt, CI run of 2026-12-21, code 2: 7.730 / 7.786 / 8.067 / 8.173 / 8.182 GHz at VTUNE 0 / 0.3 / 0.6 /
* 0.9 / 1.2 V).
xcvp CP GP cap_cmim w=28u l=28u
xcvn CN GN cap_cmim w=28u l=28u
xmvp VT GP VT VSS sg13_lv_nmos w=80u l=0.3u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u
xmvn VT GN VT VSS sg13_lv_nmos w=80u l=0.3u ng=40 ad=15.2p as=15.8p pd=95.2u ps=99.8u
* Gate bias: 2 kOhm each (rppd 0.5 x 3.8 um). The resistors' noise moves the gates and so the frequency
* (FM noise, design review R4.1): at 21 kOhm the gates' share was about -98 dBc/Hz at 24 GHz, 1 MHz (tt,
* benches/fm_noise.py); below the gate node's pole the noise voltage goes as sqrt(R), so 2 kOhm takes 10 dB
* off it. The cost is tank loss: seen through the gate's coupling (about 0.85), 2 kOhm a side is about
* 5.5 kOhm across the tank against Rp about 400 ohm (7 %).
xrgp GP VVAR VSS rppd w=0.5u l=3.8u
xrgn GN VVAR VSS rppd w=0.5u l=3.8u
* VT is the varactors' common node, a virtual ground of the differential tank, so its resistor does not
* load the tank. Its noise modulates both varactors alike (R4.1): 0.3 kOhm (rppd 2 x 2.2 um), 8 dB under the
* 2.1 kOhm of the first cut. A low resistance also settles the DC shift that the swing rectifies onto VT
* fast (with 21 kOhm VT rose 23 mV at start-up and decayed over tens of ns, and the VCO drifted 25 MHz
* through the measuring windows).
xrvt VT VTUNE VSS rppd w=2u l=2.2u

.ends vco_core
