bias: the lo24 bias block on an ideal 1.5 V rail
* Loads as in the macro: one steered tail of 195 units (the budget's 19.5 mA of RF tails: TU array at NB,
* steering switches at ENV and ENVB to VREG), 8 trickle devices (w=4u l=1u at NB), 30 uA of base current
* on VB and 10 uA on VBI. A separate steered unit (TU, SU at ENV) gives the tail unit's current and Vds.
* Static figures at EN (EN_VCO) high and low; vb_shift_mv for 30 uA more base current; a transient of EN
* low -> high -> low gives the steering edges (to 90 % / 10 % of the static ENV level) into the tail
* array's gates, the array current's dip and peak, its charge deficit over 200 ns after the rising edge,
* and the charge the block draws from VREG per edge beyond its static current.
.param e0={vdig} e1={vdig} e2={vdig}
VREG vreg 0 1.5
VBR vreg vregb 0
VEN en 0 pwl(0 {e0} 100n {e0} 101n {e1} 600n {e1} 601n {e2})
xb vregb 0 en nb vb vbi vvar env envb bias
* one unit: TU at NB under a steering switch at ENV (drain VREG) and its dummy at ENVB
VTU vreg vtu 0
xtu1 t1 nb 0 0 sg13_lv_nmos w=20u l=1u ng=4
xsu1 vtu env t1 0 sg13_lv_nmos w=20u l=0.5u ng=4
xsd1 vreg envb t1 0 sg13_lv_nmos w=20u l=0.5u ng=4
* the macro's tails: 195 units, steered
VTA vreg vta 0
xta ta nb 0 0 sg13_lv_nmos w=3900u l=1u ng=780
xsa vta env ta 0 sg13_lv_nmos w=3900u l=0.5u ng=780
xsd vta envb ta 0 sg13_lv_nmos w=3900u l=0.5u ng=780
xtr vreg nb 0 0 sg13_lv_nmos w=32u l=1u ng=8
IBB vb 0 30u
IBI vbi 0 10u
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
let i_tails_ma = i(vta)*1e3
echo "EN high:"
print nb_tu_ua tu_vds_v vb_v vbi_v vvar_v env_v envb_v i_bias_ua i_tails_ma
set vb0 = "$&vb_v"
let th_hi = 0.9*env_v
let th_lo = 0.1*env_v
set th_hi = "$&th_hi"
set th_lo = "$&th_lo"
let itail = i(vta)
set itail0 = "$&itail"
set ib0 = "$&i_bias_ua"
alter IBB dc = 60u
op
let vb_shift_mv = ($vb0 - v(vb))*1e3
print vb_shift_mv
alter IBB dc = 30u
* EN low
alterparam e0 = 0
alterparam e1 = 0
alterparam e2 = 0
reset
op
echo "EN low:"
let env_lo_v = v(env)
let envb_lo_v = v(envb)
let i_bias_lo_ua = i(vbr)*1e6
let i_tails_lo_ma = i(vta)*1e3
print env_lo_v envb_lo_v i_bias_lo_ua i_tails_lo_ma
* steering edges: EN 0 -> vdig at 100 ns, back at 600 ns, 1 ns edges
alterparam e1 = {vdig}
reset
tran 0.05n 1u
meas tran t_env_rise_s trig v(en) val=0.6 rise=1 targ v(env) val=$th_hi rise=1
meas tran t_envb_fall_s trig v(en) val=0.6 rise=1 targ v(envb) val=$th_lo fall=1
meas tran t_envb_rise_s trig v(en) val=0.6 fall=1 targ v(envb) val=$th_hi rise=1
meas tran t_env_fall_s trig v(en) val=0.6 fall=1 targ v(env) val=$th_lo fall=1
* charge drawn from VREG by the block over each edge, beyond its static current
meas tran q_up integ i(vbr) from=100n to=300n
meas tran q_dn integ i(vbr) from=600n to=800n
let q_rise_pc = (q_up - $ib0*1e-6*200e-9)*1e12
let q_fall_pc = (q_dn - $ib0*1e-6*200e-9)*1e12
meas tran i_tail_min min i(vta) from=100n to=1u
meas tran i_tail_max max i(vta) from=100n to=1u
meas tran q_tail_on integ i(vta) from=100n to=300n
let q_tail_def_pc = ($itail0*200e-9 - q_tail_on)*1e12
let i_tail_dip_ua = ($itail0 - i_tail_min)*1e6
let i_tail_peak_ua = (i_tail_max - $itail0)*1e6
let env_rise_ns = t_env_rise_s*1e9
let envb_fall_ns = t_envb_fall_s*1e9
let envb_rise_ns = t_envb_rise_s*1e9
let env_fall_ns = t_env_fall_s*1e9
print env_rise_ns envb_fall_ns envb_rise_ns env_fall_ns i_tail_dip_ua i_tail_peak_ua q_tail_def_pc q_rise_pc q_fall_pc
.endc
.end
