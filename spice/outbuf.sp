* outbuf: 50 ohm output buffer of lo24 (first cut, schematic).
* AC-coupled npn13G2 differential pair driven from the ILFT tank TP/TN, lv NMOS tail of 8 mA,
* 75 ohm rppd collector loads to VREG, cmim DC blocks to OUTP/OUTN (each 50 ohm to VSS at the bench).
* Budget: fundamental about 5 mA a side into 75 || 50 ohm = 30 ohm, about -6 dBm into one load. Measured
* on ilft_lock at tt: -8.5 dBm (the ILFT tank swings about +-0.21 V a side and the 29 fF coupling passes
* about 0.4 of it: the pair is not fully switched).
.subckt outbuf TP TN OUTP OUTN VREG VSS NB VB ENV ENVB
*** Input coupling: 29 fF (limit 30 fF, it loads the ILFT tank); bases at VB = 1.25 V through 4 kOhm.
xcip TP BP cap_cmim w=4.4u l=4.4u
xcin TN BN cap_cmim w=4.4u l=4.4u
xrbp BP VB VSS rppd w=0.5u l=7.6u
xrbn BN VB VSS rppd w=0.5u l=7.6u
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
*** Tail: 80 units TU (8 mA, 60 um / 1 um a unit), not steered, straight into the emitters E (design
*** review R4.3): E sits at 0.27 V at ss_cold, 0.36 V at tt at the DC operating point, too low for a tail
*** and a series switch each 50 mV over Vdsat. With EN_VCO low the VCO and the ILFT stop, so the buffer
*** has no input to pass; its current and base current stay the same with EN_VCO high or low.
*** ENV and ENVB are not used here since then (the ports stay until lo24.sp drops them).
xmt E NB VSS VSS sg13_lv_nmos w=4800u l=1u ng=960
.ends outbuf
