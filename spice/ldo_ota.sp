* ldo_ota: error amplifier of the lo24 LDO. Five-transistor OTA (hv NMOS pair, hv PMOS mirror, hv NMOS
* tail) on VDD (3.0-3.6 V), with its own resistor-set tail bias and an enable from 0/vdig logic.
* OUT rises with INP: the LDO drives the pass-device gate from OUT and feeds its divider tap to INP.
* EN low: no bias current, tail gate held at VSS, OUT pulled to VDD (the PMOS pass device is off).
* All devices sg13_hv: OUT and the mirror sit up to VDD.
.subckt ldo_ota VDD VSS INP INN OUT EN
* --- the five transistors ---
* input pair: inputs at 1.2 V; weak inversion at 10 uA a side (gm about 0.25 mS) so the tail node stays
* near 0.4 V at ss_cold; L = 1u for matching (the offset is untrimmed)
xm1 d1 INP tail VSS sg13_hv_nmos w=20u l=1u ng=2
xm2 OUT INN tail VSS sg13_hv_nmos w=20u l=1u ng=2
* PMOS mirror load, long for output resistance and matching; D1 side is the diode
xm3 d1 d1 VDD VDD sg13_hv_pmos w=8u l=2u ng=2
xm4 OUT d1 VDD VDD sg13_hv_pmos w=8u l=2u ng=2
* tail: 20 uA, a 1:1 copy of the reference diode
xm5 tail nb VSS VSS sg13_hv_nmos w=8u l=2u ng=2
* --- tail bias: VDD -> PMOS switch -> rppd (126 k) -> diode (about 20 uA at 3.3 V) ---
xmsw vr enb VDD VDD sg13_hv_pmos w=4u l=0.5u
xrref vr nb VSS rppd w=0.5u l=245u
xmnb nb nb VSS VSS sg13_hv_nmos w=8u l=2u ng=2
* --- enable: 0/vdig EN -> ENB at VDD level (rhigh load, 1.3 uA when on) -> ENH (CMOS inverter) ---
xren VDD enb VSS rhigh w=0.5u l=800u
xmen enb EN VSS VSS sg13_hv_nmos w=4u l=0.5u
xmip enh enb VDD VDD sg13_hv_pmos w=2u l=0.5u
xmin enh enb VSS VSS sg13_hv_nmos w=1u l=0.5u
* EN low: tail gate to VSS, OUT to VDD
xmpd nb enb VSS VSS sg13_hv_nmos w=2u l=0.5u
xmpu OUT enh VDD VDD sg13_hv_pmos w=10u l=0.5u
.ends ldo_ota
