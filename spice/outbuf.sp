* outbuf: 50 ohm output buffer of lo24 (schematic).
* AC-coupled npn13G2 differential pair driven from the ILFT tank TP/TN, 12 mA lv NMOS tail under an lv NMOS
* cascode, a centre-tapped coil tuned to 24 GHz as the collector load (centre tap on VREG), cmim DC blocks
* to OUTP/OUTN (each 50 ohm to VSS at the bench).
* Budget: the pair's fundamental, about 2.5 mA (ss_hot) to 3.5 mA (tt) a side, into 50 ohm in parallel
* with the tuned coil (Rp 0.7 k a side): -8.6 to -5.7 dBm into one load. 11.5 mA of VREG at tt (9.1 mA at
* ss_cold to 14.4 mA at ff_hot: the tail follows NB). The input coupling sets the gain: each base sees 38
* fF against its own 50-60 fF, so the pair's output current is near the device's ft limit (gm over Cbe)
* and more tail current buys little; the coupling also loads the ILFT tank, so it stays at 38 fF.
* The 8 GHz content of TP/TN is the injection pair's fundamental; the tuned load passes 24 GHz and shunts 8
* GHz (its impedance there is about a third of that at 24 GHz), which is what keeps the 8 GHz spur down.
.subckt outbuf TP TN OUTP OUTN VREG VSS NB VB ENV ENVB
*** Input coupling: 38 fF (5 um square). Each base at 0.88 VREG (1.32 V) from a divider of rppd, 1.16 k
*** over 8.37 k (Thevenin 1.0 k, 160 uA a side): the base current (26 uA at ss_hot) drops under 30 mV
*** in it, and the emitters E sit 0.37 V (ss_cold), 0.41 V (tt) and 0.45 V (ss_hot) up at DC, room for
*** the tail and its cascode each 50 mV over Vdsat (benches/tails.sp). The collectors sit at VREG, so the
*** pair's forward Vbc stays small: 0.14 V at the largest swing (swing, ff_cold).
*** A divider of one material keeps the ratio over corners; collectors and bases both follow VREG.
xcip TP BP cap_cmim w=5u l=5u
xcin TN BN cap_cmim w=5u l=5u
xr1p VREG BP VSS rppd w=0.5u l=2.0u
xr2p BP VSS VSS rppd w=0.5u l=16.2u
xr1n VREG BN VSS rppd w=0.5u l=2.0u
xr2n BN VSS VSS rppd w=0.5u l=16.2u
cwbp BP VSS 5f
cwbn BN VSS 5f
*** Pair: Nx=4, 12 mA peak is 3 mA a unit (ICMAX 3.5 mA a unit; peaks near 11 mA at ff on an ideal drive).
*** A larger device only adds Cbe and loads the ILFT tank. Q1's base follows TP, its collector C1 is
*** inverted and drives OUTN, so OUTP is in phase with TP.
xq1 C1 BP E VSS npn13G2 Nx=4
xq2 C2 BN E VSS npn13G2 Nx=4
*** Load: a 0.6 nH centre-tapped coil (Q 15 at 24 GHz, the coil model's loss; no lead: it sits beside the
*** drawn cores, fed by its own straps), about 110 um outer diameter as a two-turn octagon on TopMetal2
*** (modified Wheeler estimate). Each half, 0.3 nH, resonates at 24 GHz with about 150 fF a side: the
*** device's collector, the DC block's bottom plate and the tuning cmim below. A small coil with more
*** capacitance keeps the 8 GHz impedance low (by hand: 16 ohm a side, against 47 ohm at 24 GHz).
xlb C1 C2 VREG coil l=0.6n q=15 f0=24e9 lead=0
*** Tuning: 96 fF cmim a side (8 um square).
xctp C1 VSS cap_cmim w=8u l=8u
xctn C2 VSS cap_cmim w=8u l=8u
*** DC blocks: 1 pF, 6.6 ohm at 24 GHz against 50 ohm.
xco1 C1 OUTN cap_cmim w=25.8u l=25.8u
xco2 C2 OUTP cap_cmim w=25.8u l=25.8u
cwc1 C1 VSS 5f
cwc2 C2 VSS 5f
*** Tail: 120 units TU (12 mA, 60 um / 1 um a unit), not steered (its current is the same with EN_VCO high
*** or low). Under drive the emitters E rise (the pair rectifies), and the tail alone has gds of several
*** mS: the cascode MC (240 units of 60 um / 0.5 um, twice the tail's width for a low Vdsat at the hot
*** corners) holds the tail's drain T, so the rail's load hardly moves between EN_VCO low and locked.
*** Both in 5 um fingers, as the bias block's TU replica (the kit's PSP moves Vth with the finger's width).
xmc E VCG T VSS sg13_lv_nmos w=14400u l=0.5u ng=2880
xmt T NB VSS VSS sg13_lv_nmos w=7200u l=1u ng=1440
*** Cascode gate VCG: a quarter-TU copy of NB (25 uA) mirrored by PMOS into a dense replica of the cascode
*** (2.2 um / 0.5 um, about 20 times its current density) over 0.2 k of rppd. T = VCG - Vgs(MC) is the
*** replica's Vgs excess over MC's plus the resistor's drop; the excess grows with temperature as the
*** tail's Vdsat does, so the tail keeps 53 mV (ss_cold) to 60 mV (ff_cold) over its Vdsat and MC 71 mV
*** (ss_hot) to 109 mV (ss_cold) over its own (benches/tails.sp at tt, ss_hot, ss_cold, ff_cold). 2.4 pF
*** holds VCG against MC's gate-channel coupling.
xmgn PG NB VSS VSS sg13_lv_nmos w=15u l=1u ng=3
xmgp PG PG VREG VREG sg13_lv_pmos w=10u l=1u ng=2
xmgs VCG PG VREG VREG sg13_lv_pmos w=10u l=1u ng=2
xmcr VCG VCG X VSS sg13_lv_nmos w=2.2u l=0.5u
xrx X VSS VSS rppd w=1u l=0.6u
xccg VCG VSS cap_cmim w=40u l=40u
*** ENV and ENVB are not used (the ports stay until lo24.sp drops them).
.ends outbuf
