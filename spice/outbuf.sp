* outbuf: 50 ohm output buffer of lo24 (schematic).
* AC-coupled npn13G2 differential pair driven from the ILFT tank TP/TN, 8 mA lv NMOS tail under an lv NMOS
* cascode, 75 ohm rppd collector loads to VREG, cmim DC blocks to OUTP/OUTN (each 50 ohm to VSS at the bench).
* Budget: fundamental about 5 mA a side into 75 || 50 ohm = 30 ohm, about -6 dBm into one load.
* Input coupling: the base swing, so the output at ss_hot, grows with it, and so do the pair's forward Vbc
* at ff and the 8 GHz spur (the 8 GHz part of the ILFT's swing passes as the 24 GHz carrier compresses).
* Macro runs (out, push): 29 fF -11.85 dBm at ss_hot; 38 fF -11.38 dBm, spur8 -21.3 dBc at ss_hot, Vbc 0.32 V
* at ff_hot; 64 fF -9.94 dBm and -20.3 dBc at ss_hot, -19.61 dBc at tt (over the -20 dBc row), Vbc 0.38 V at
* ff_hot. 38 fF stays: the -10 dBm of pout_extracted needs more gain than the coupling can give.
.subckt outbuf TP TN OUTP OUTN VREG VSS NB VB ENV ENVB
*** Input coupling: 38 fF (5 um square). Each base at 0.86 VREG
*** (1.26-1.27 V) from a divider of rppd, 1.25 k over 7.6 k (Thevenin 1.1 k, 170 uA a side): the emitters
*** then sit 0.34 V (ss_cold) to 0.46 V (ff_hot) up, room for the tail and its cascode each 50 mV over
*** Vdsat. On VB through 4 k they sat 0.30-0.41 V (the base current dropped 70 mV in the 4 k at ss_hot).
*** A divider of one material keeps the ratio over corners; collectors and bases both follow VREG.
xcip TP BP cap_cmim w=5u l=5u
xcin TN BN cap_cmim w=5u l=5u
xr1p VREG BP VSS rppd w=0.5u l=2.4u
xr2p BP VSS VSS rppd w=0.5u l=14.7u
xr1n VREG BN VSS rppd w=0.5u l=2.4u
xr2n BN VSS VSS rppd w=0.5u l=14.7u
cwbp BP VSS 5f
cwbn BN VSS 5f
*** Pair: Nx=4, 8 mA peak is 2 mA a unit (ICMAX 3.5 mA a unit). Q1's base follows TP, its collector C1
*** is inverted and drives OUTN, so OUTP is in phase with TP.
xq1 C1 BP E VSS npn13G2 Nx=4
xq2 C2 BN E VSS npn13G2 Nx=4
*** Loads: 75 ohm rppd (w 16 um for 4 mA DC); collectors at 1.5 - 4 mA x 75 = 1.2 V (limit 1.15 V).
xrl1 VREG C1 VSS rppd w=16u l=4.3u
xrl2 VREG C2 VSS rppd w=16u l=4.3u
*** DC blocks: 1 pF, 6.6 ohm at 24 GHz against 50 ohm.
xco1 C1 OUTN cap_cmim w=25.8u l=25.8u
xco2 C2 OUTP cap_cmim w=25.8u l=25.8u
cwc1 C1 VSS 5f
cwc2 C2 VSS 5f
*** Tail: 80 units TU (8 mA, 60 um / 1 um a unit), not steered (its current is the same with EN_VCO high
*** or low). Under drive the emitters E rise (the pair rectifies: 20 mV at ff_hot, 35 mV at ff_cold), and
*** the tail alone has gds of 5-6 mS: it drew 130-230 uA more locked than at the operating point (RF blocks
*** on an ideal rail, ff_hot and ff_cold), most of the macro's load step. The cascode MC (160 units of
*** 60 um / 0.5 um, twice the tail's width for a low Vdsat at the hot corners) holds the tail's drain T.
xmc E VCG T VSS sg13_lv_nmos w=9600u l=0.5u ng=1920
xmt T NB VSS VSS sg13_lv_nmos w=4800u l=1u ng=960
*** Cascode gate VCG: a quarter-TU copy of NB (25 uA) mirrored by PMOS into a dense replica of the cascode
*** (2.2 um / 0.5 um, about 20 times its current density) over 0.2 k of rppd. T = VCG - Vgs(MC) is the
*** replica's Vgs excess over MC's plus the resistor's drop; the excess grows with temperature as the
*** tail's Vdsat does, so T sits 52-65 mV over the tail's Vdsat and MC keeps 60-87 mV over its own at
*** every corner (benches/tails.sp). 2.4 pF holds VCG against MC's gate-channel coupling.
xmgn PG NB VSS VSS sg13_lv_nmos w=15u l=1u ng=3
xmgp PG PG VREG VREG sg13_lv_pmos w=10u l=1u ng=2
xmgs VCG PG VREG VREG sg13_lv_pmos w=10u l=1u ng=2
xmcr VCG VCG X VSS sg13_lv_nmos w=2.2u l=0.5u
xrx X VSS VSS rppd w=1u l=0.6u
xccg VCG VSS cap_cmim w=40u l=40u
*** ENV and ENVB are not used (the ports stay until lo24.sp drops them).
.ends outbuf
