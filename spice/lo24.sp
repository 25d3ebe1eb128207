* lo24: the 24.00-24.25 GHz LO hard macro (a level: decks .include it; its blocks are the listed leaves,
* and ldo.sp, the LDO level, is .included beside it).
* VDD 3.0-3.6 V reaches only the LDO; everything else runs from VREG, 1.5 V. EN_LDO starts the LDO;
* EN_VCO steers every RF tail between its pair and a dummy on VREG (constant rail load); B1 B0 pick the
* band code k = 2 B1 + B0 (k up, frequency down); VTUNE 0-1.2 V tunes both tanks; OUTP/OUTN are AC-coupled
* inside the buffer, each terminated in 50 ohm to VSS by the user. VREF is 1.20 V from the user: the LDO's
* reference and, through the bias block, the VCO varactors' gate bias VVAR = 0.75 VREF.
* Tank leads: each coil below carries the drawn core's tank lead in series (its lead parameter, computed
* from the drawn geometry by `make core`, layout/leads.py, which fails where these values differ from the
* drawing by over 1 %), and is lowered by it, so coil and lead make the schematic's 0.6 nH and 150 pH
* (second review, case 1).
.subckt lo24 VDD VSS VREF EN_LDO EN_VCO B1 B0 VTUNE OUTP OUTN
xldo VDD VSS VREF EN_LDO VREG ldo
xbias VREG VSS VREF EN_VCO NB VB VBI VVAR ENV ENVB bias
* VCO: 8 GHz tank on a 0.5327 nH coil (Q 15 at 8 GHz) and a 67.3 pH lead, centre tap fed from VREG
* through a filter
xvco CP CN VREG VSS NB VB ENV ENVB B0 B1 VTUNE VVAR vco_core
xlv CP CN CTV coil l=0.5327n q=15 f0=8e9 lead=67.3p
* Centre-tap filters: each tank's common-mode current at twice its drive (16 GHz: the injection pair's
* pulses, the pairs' emitter capacitance) put 1.2 mV peak to peak on VREG, more than the 0.5 mV of the rail
* rule by itself. 2.1 ohm of rsil (20 x 6 um, 7 ohm a square) and 19.8 pF of cmim (115 um square) at each
* tap take it locally: 0.6 mV on VREG at tt (macro, 40 ns; docs/failures.md). DC drop 4 to 11 mV.
xrctv CTV VREG VSS rsil w=20u l=6u
xcctv CTV VSS cap_cmim w=115u l=115u
* ILFT: 24 GHz tank on a 141 pH coil (Q 15 at 24 GHz) and a 9.0 pH lead, injected from CP/CN
xilft TP TN CP CN VREG VSS NB VB VBI ENV ENVB B0 B1 VTUNE VVAR ilft_core
xli TP TN CTI coil l=141p q=15 f0=24e9 lead=9.0p
xrcti CTI VREG VSS rsil w=20u l=6u
xccti CTI VSS cap_cmim w=115u l=115u
* output buffer into the user's 50 ohm loads
xbuf TP TN OUTP OUTN VREG VSS NB VB ENV ENVB outbuf
.ends lo24
