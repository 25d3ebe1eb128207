bias: the lo24 bias block on an ideal 1.5 V rail, loaded by the cores it biases
* Loads as in the macro: the VCO core, the ILFT core and the buffer on their coils and 50 ohm loads, on a
* rail of their own (VRC, 1.5 V), so their tails, trickles, dummies and base currents load NB, VB, VBI, VVAR,
* ENV and ENVB as in lo24. No noise source: the tanks stay balanced and do not oscillate, so the cores draw
* their DC currents, and their base currents on VB and VBI step with EN as the steered tails move between
* pairs and dummies (a tail fixes its pair's mean emitter current, oscillating or not). A separate steered
* unit (TU under a switch at ENV, dummy switch at ENVB) gives the tail unit's current and Vds.
* Static figures at EN (EN_VCO) high and low; vb_shift_mv for 30 uA more load on VB. A transient of EN low
* -> high (100 ns) -> low (600 ns), 1 ns edges, gives:
*   env_rise_ns ... env_fall_ns  steering edges (to 90 % / 10 % of the static ENV level)
*   vb_settle_ns, vbi_settle_ns  from EN rising (its mid-point, 100.5 ns) to the last time VB (VBI) is 1 mV or
*                                more off its level at 500 ns, 0 if never (design review R4.5)
*   vb_step_mv, vbi_step_mv      their largest excursion from that level after the edge
*   i_tail_dip_ua, i_tail_peak_ua, q_tail_def_pc  the cores' rail current's dip and peak around the edges and
*                                its charge deficit over the 200 ns after the rising edge
*   q_rise_pc, q_fall_pc         charge the bias block draws from VREG per edge beyond its static current
.param e0={vdig} e1={vdig} e2={vdig}
VREG vreg 0 1.5
VBR vreg vregb 0
VRC vrc 0 1.5
VREF vref 0 1.2
VEN en 0 pwl(0 {e0} 100n {e0} 101n {e1} 600n {e1} 601n {e2})
xb vregb 0 vref en nb vb vbi vvar env envb bias
* one unit: TU at NB under a steering switch at ENV (drain VREG) and its dummy at ENVB
VTU vreg vtu 0
xtu1 t1 nb 0 0 sg13_lv_nmos w=60u l=1u ng=12
xsu1 vtu env t1 0 sg13_lv_nmos w=60u l=0.5u ng=12
xsd1 vreg envb t1 0 sg13_lv_nmos w=60u l=0.5u ng=12
* the cores, code 0, VTUNE 0.6 V
VB1 b1 0 0
VB0 b0 0 0
VTUNE vtune 0 0.6
xvco cp cn vrc 0 nb vb env envb b0 b1 vtune vvar vco_core
xlv cp cn vrc coil l=0.5327n q=15 f0=8e9 lead=67.3p
xilft tp tn cp cn vrc 0 nb vb vbi env envb b0 b1 vtune vvar ilft_core
xli tp tn vrc coil l=141p q=15 f0=24e9 lead=9.0p
xbuf tp tn outp outn vrc 0 nb vb env envb outbuf
rlp outp 0 50
rln outn 0 50
IBB vb 0 0
.options method=gear reltol=1e-4
.control
* EN high
op
let nb_tu_ua = i(vtu)*1e6
let tu_vds_v = v(t1)
let vb_v = v(vb)
let vbi_v = v(vbi)
let vvar_v = v(vvar)
let env_v = v(env)
let envb_v = v(envb)
let i_bias_ua = i(vbr)*1e6
let i_cores_ma = -i(vrc)*1e3
echo "EN high:"
print nb_tu_ua tu_vds_v vb_v vbi_v vvar_v env_v envb_v i_bias_ua i_cores_ma
set vb0 = "$&vb_v"
let th_hi = 0.9*env_v
let th_lo = 0.1*env_v
set th_hi = "$&th_hi"
set th_lo = "$&th_lo"
let icore = -i(vrc)
set icore0 = "$&icore"
set ib0 = "$&i_bias_ua"
alter IBB dc = 30u
op
let vb_shift_mv = ($vb0 - v(vb))*1e3
print vb_shift_mv
alter IBB dc = 0
* EN low
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
reset
op
echo "EN low:"
let vb_lo_v = v(vb)
let vbi_lo_v = v(vbi)
let env_lo_v = v(env)
let envb_lo_v = v(envb)
let i_bias_lo_ua = i(vbr)*1e6
let i_cores_lo_ma = -i(vrc)*1e3
print vb_lo_v vbi_lo_v env_lo_v envb_lo_v i_bias_lo_ua i_cores_lo_ma
* steering edges: EN 0 -> vdig at 100 ns, back at 600 ns, 1 ns edges
alterparam e1 = {vdig}
reset
save en env envb vb vbi vrc#branch vbr#branch
tran 0.05n 1u
meas tran t_env_rise_s trig v(en) val=0.6 rise=1 targ v(env) val=$th_hi rise=1
meas tran t_envb_fall_s trig v(en) val=0.6 rise=1 targ v(envb) val=$th_lo fall=1
meas tran t_envb_rise_s trig v(en) val=0.6 fall=1 targ v(envb) val=$th_hi rise=1
meas tran t_env_fall_s trig v(en) val=0.6 fall=1 targ v(env) val=$th_lo fall=1
* VB and VBI settling after the rising edge, against their level at 500 ns
meas tran vb_end find v(vb) at=500n
meas tran vbi_end find v(vbi) at=500n
let evb = abs(v(vb) - vb_end)
let evbi = abs(v(vbi) - vbi_end)
* the last time each is 1 mV or more off (0 if never): the greatest time at which the flag is set
let fvb = (evb ge 1m) * time
let fvbi = (evbi ge 1m) * time
meas tran t_vb_last max fvb from=100n to=500n
meas tran t_vbi_last max fvbi from=100n to=500n
meas tran vb_dev max evb from=100n to=500n
meas tran vbi_dev max evbi from=100n to=500n
let vb_settle_ns = (t_vb_last gt 100.5n) * abs(t_vb_last - 100.5n) * 1e9
let vbi_settle_ns = (t_vbi_last gt 100.5n) * abs(t_vbi_last - 100.5n) * 1e9
let vb_step_mv = vb_dev*1e3
let vbi_step_mv = vbi_dev*1e3
* charge drawn from VREG by the block over each edge, beyond its static current
meas tran q_up integ i(vbr) from=100n to=300n
meas tran q_dn integ i(vbr) from=600n to=800n
let q_rise_pc = (q_up - $ib0*1e-6*200e-9)*1e12
let q_fall_pc = (q_dn - $ib0*1e-6*200e-9)*1e12
let icores = -i(vrc)
meas tran i_core_min min icores from=100n to=1u
meas tran i_core_max max icores from=100n to=1u
meas tran q_core_on integ icores from=100n to=300n
let q_tail_def_pc = ($icore0*200e-9 - q_core_on)*1e12
let i_tail_dip_ua = ($icore0 - i_core_min)*1e6
let i_tail_peak_ua = (i_core_max - $icore0)*1e6
let env_rise_ns = t_env_rise_s*1e9
let envb_fall_ns = t_envb_fall_s*1e9
let envb_rise_ns = t_envb_rise_s*1e9
let env_fall_ns = t_env_fall_s*1e9
print env_rise_ns envb_fall_ns envb_rise_ns env_fall_ns vb_settle_ns vbi_settle_ns vb_step_mv vbi_step_mv
print i_tail_dip_ua i_tail_peak_ua q_tail_def_pc q_rise_pc q_fall_pc
.endc
.end
