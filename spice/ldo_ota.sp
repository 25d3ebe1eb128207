* ldo_ota: error amplifier of the lo24 LDO. Five-transistor OTA (hv NMOS pair, hv PMOS mirror, hv NMOS
* tail) on VDD (3.0-3.6 V), with its own resistor-set tail bias and an enable from 0/vdig logic.
* OUT rises with INP: the LDO drives the pass-device gate from OUT and feeds its divider tap to INP.
* EN low: no bias current, tail gate held at VSS, OUT pulled to VDD (the PMOS pass device is off).
* All devices sg13_hv: OUT and the mirror sit up to VDD.
.subckt ldo_ota VDD VSS INP INN OUT EN
* --- the five transistors ---
* input pair: inputs at 1.2 V; near weak inversion at 85-140 uA a side (gm 0.84-1.53 mS), so the tail node
* stays near 0.29-0.40 V (M5 keeps 70 mV over Vdsat at ss_cold). gm sets how fast the LDO wins back the
* last millivolt after a load step: the current buffer holds VREG within I/(gm_pass Cc/C_G) at once, and
* the OTA removes that rest with Cc/(beta gm)
* (about 9 ns at tt; the first cut's 10 uA a side took over 20 ns, and en_recover was missed at three
* corners). Wide and long for matching (the offset is untrimmed): the kit's hv NMOS mismatch is
* 7 mV um / sqrt(WL), 0.8 mV here.
xm1 d1 INP tail VSS sg13_hv_nmos w=80u l=1u ng=8
xm2 OUT INN tail VSS sg13_hv_nmos w=80u l=1u ng=8
* PMOS mirror load, long for output resistance and matching; D1 side is the diode. Wide enough that the
* diode's Vsg stays near M4's Vsd (OUT sits at the pass gate, VDD minus about 1.1 V): at 8u/2u and 40 uA the
* Vsg of 1.46 V left the mirror unbalanced by channel-length modulation and VREG 4 mV high at tt
xm3 d1 d1 VDD VDD sg13_hv_pmos w=32u l=2u ng=8
xm4 OUT d1 VDD VDD sg13_hv_pmos w=32u l=2u ng=8
* tail: twelve times the reference diode's width (about 220 uA at tt). The pair's gm is the loop's
* transconductance back into the pass gate, so noise currents into G reach VREG divided by it (design review
* R5.2); more gm moves the loop's slow zero toward its crossover (ldo_loop: at least 49.1 deg with Cc 12.7 pF)
xm5 tail nb VSS VSS sg13_hv_nmos w=96u l=2u ng=12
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
