tails: headroom of every RF tail and steering switch at the pairs' emitter level (lo24, design review R4.3)
* The bias block, the VCO core, the ILFT core and the buffer on an ideal 1.5 V rail, coils and 50 ohm loads
* in place, code 2 at VTUNE 0.57 V (mid-band at tt). PSP 103 (the kit's lv MOS, loaded through OSDI)
* reports its saturation voltage as the operating-point variable vdss and Vds - vdss as vsat:
* @n.<instance>.nsg13_lv_nmos[vsat] is the margin read here, in each of the three states a tail sits in:
* - EN_VCO high, DC operating point (no oscillation): the emitters at their lowest, the conservative case for
*   the VCO's, the ILFT pair's and the buffer's tails and switches (the buffer's cascode, buf_c), and for
*   the injection pair's tail;
* - EN_VCO low, DC operating point: the steered tails and the switches into the dummies;
* - EN_VCO high and oscillating (12 ns from seeded tank noise, tmax 1 ps; mean over the last 2 ns): the
*   injection pair's switch. Its emitters sit at VBI - Vbe with no drive (0.27 V at ss_cold), too low for a
*   tail and a switch each 50 mV over Vdsat; the VCO's drive lifts them by about 0.1 V (class C), and only
*   then does the pair carry current that matters. Its DC margin is printed as inj_s_dc_mv.
* Figures (mV): each margin (<pair>_t, <pair>_s; d_ for the EN-low state); e_<pair>_v the DC emitter levels;
*   tail_margin_min_mv  the least of them all (inj_s_dc_mv excepted): the row
.param en={vdig}
VREG vreg 0 1.5
VREF vref 0 1.2
VEN en 0 {en}
VB1 b1 0 {vdig}
VB0 b0 0 0
VTUNE vtune 0 0.57
xbias vreg 0 vref en nb vb vbi vvar env envb bias
xvco cp cn vreg 0 nb vb env envb b0 b1 vtune vvar vco_core
xlv cp cn vreg coil l=0.5327n q=15 f0=8e9 lead=67.3p
xilft tp tn cp cn vreg 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vreg coil l=141p q=15 f0=24e9 lead=9.0p
xbuf tp tn outp outn vreg 0 nb vb env envb outbuf
rlp outp 0 50
rln outn 0 50
inv cp cn dc 0 trrandom(2 20p 0 0.99u 0)
ini tp tn dc 0 trrandom(2 20p 0 0.99u 0)
.options method=gear reltol=1e-4
.control
* ---- EN high, DC
op
let vco_t_mv = @n.xvco.xmt.nsg13_lv_nmos[vsat]*1e3
let vco_s_mv = @n.xvco.xmse.nsg13_lv_nmos[vsat]*1e3
let ilft_t_mv = @n.xilft.xmt1.nsg13_lv_nmos[vsat]*1e3
let ilft_s_mv = @n.xilft.xms1.nsg13_lv_nmos[vsat]*1e3
let inj_t_mv = @n.xilft.xmti.nsg13_lv_nmos[vsat]*1e3
let buf_t_mv = @n.xbuf.xmt.nsg13_lv_nmos[vsat]*1e3
let buf_c_mv = @n.xbuf.xmc.nsg13_lv_nmos[vsat]*1e3
let inj_s_dc_mv = @n.xilft.xmsi.nsg13_lv_nmos[vsat]*1e3
let vco_t_vdsat_mv = @n.xvco.xmt.nsg13_lv_nmos[vdss]*1e3
let vco_s_vdsat_mv = @n.xvco.xmse.nsg13_lv_nmos[vdss]*1e3
let e_vco_v = v(xvco.e)
let e_ilft_v = v(xilft.e1)
let e_inj_v = v(xilft.ei)
let e_buf_v = v(xbuf.e)
let t_buf_v = v(xbuf.t)
let t_vco_v = v(xvco.t)
let vb_v = v(vb)
let vbi_v = v(vbi)
let hi = vector(7)
let hi[0] = vco_t_mv
let hi[1] = vco_s_mv
let hi[2] = ilft_t_mv
let hi[3] = ilft_s_mv
let hi[4] = inj_t_mv
let hi[5] = buf_t_mv
let hi[6] = buf_c_mv
let m_hi = vecmin(hi)
print vco_t_mv vco_s_mv ilft_t_mv ilft_s_mv inj_t_mv buf_t_mv buf_c_mv inj_s_dc_mv
print vco_t_vdsat_mv vco_s_vdsat_mv e_vco_v e_ilft_v e_inj_v e_buf_v t_buf_v t_vco_v vb_v vbi_v
set m_hi = "$&m_hi"
* ---- EN low, DC: the steered tails in the dummies
alterparam en = 0
reset
op
let d_vco_t_mv = @n.xvco.xmt.nsg13_lv_nmos[vsat]*1e3
let d_vco_s_mv = @n.xvco.xmsd.nsg13_lv_nmos[vsat]*1e3
let d_ilft_t_mv = @n.xilft.xmt1.nsg13_lv_nmos[vsat]*1e3
let d_ilft_s_mv = @n.xilft.xmd1.nsg13_lv_nmos[vsat]*1e3
let d_inj_t_mv = @n.xilft.xmti.nsg13_lv_nmos[vsat]*1e3
let d_inj_s_mv = @n.xilft.xmdi.nsg13_lv_nmos[vsat]*1e3
let lo = vector(6)
let lo[0] = d_vco_t_mv
let lo[1] = d_vco_s_mv
let lo[2] = d_ilft_t_mv
let lo[3] = d_ilft_s_mv
let lo[4] = d_inj_t_mv
let lo[5] = d_inj_s_mv
let m_lo = vecmin(lo)
print d_vco_t_mv d_vco_s_mv d_ilft_t_mv d_ilft_s_mv d_inj_t_mv d_inj_s_mv
set m_lo = "$&m_lo"
* ---- EN high, oscillating: the injection pair at its driven emitter level
alterparam en = {vdig}
reset
save v(xilft.ei) @n.xilft.xmsi.nsg13_lv_nmos[vsat] @n.xilft.xmti.nsg13_lv_nmos[vsat]
tran 1p 12n 0 1p
meas tran inj_s_osc avg @n.xilft.xmsi.nsg13_lv_nmos[vsat] from=10n to=12n
meas tran inj_t_osc avg @n.xilft.xmti.nsg13_lv_nmos[vsat] from=10n to=12n
meas tran e_inj_osc avg v(xilft.ei) from=10n to=12n
let inj_s_mv = inj_s_osc*1e3
let inj_t_osc_mv = inj_t_osc*1e3
let e_inj_osc_v = e_inj_osc
let mm = vector(4)
let mm[0] = $m_hi
let mm[1] = $m_lo
let mm[2] = inj_s_mv
let mm[3] = inj_t_osc_mv
let tail_margin_min_mv = vecmin(mm)
print inj_s_mv inj_t_osc_mv e_inj_osc_v tail_margin_min_mv
.endc
.end
