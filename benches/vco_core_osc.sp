vco_core_osc: the drawn vco_core alone on its coil, ideal bias, ideal 1.5 V rail (lo24)
* The block-alone row of signoff/vco_core.toml: the extracted core (C-only) on the 0.6 nH Q 15 coil model with
* an ideal 1.5 V VREG, NB from an ideal 100 uA into one diode-connected tail unit (60 um / 1 um, as bias.sp's),
* VB 1.25 V, VVAR 0.9 V, code 2, VTUNE 0.6 V (mid-range). ENV steps to 0.65 V (ENVB to 0) at 0.3 ns; the
* oscillation grows from seeded trrandom current noise across the tank (the tank's own 4kT/Rp, as vco.sp's).
* 10 ns at tmax 1 ps (as vco.sp). Figures (window: the last 3 ns):
*  f_osc_ghz  1 / mean period of the rising zero crossings of v(CP)-v(CN)
*  vd_v       fundamental of v(CP)-v(CN) over whole periods (peak, differential)
*  t_start_ns from the EN step to the first time |v(CP)-v(CN)| reaches 90 % of its final peak
.param code=2 vt=0.6 vvar=0.9
xl CP CN VREG coil l=0.6n q=15 f0=8e9
xdut CP CN VREG VSS NB VB ENV ENVB B0 B1 VTUNE VVAR vco_core
vvss VSS 0 0
vvreg VREG 0 1.5
vnbs NBS 0 1.5
inb NBS NB 100u
xmref NB NB VSS VSS sg13_lv_nmos w=60u l=1u ng=12
vvb VB 0 1.25
vvvar VVAR 0 {vvar}
vvt VTUNE 0 {vt}
venv ENV 0 pwl(0 0 0.3n 0 0.32n 0.65)
venvb ENVB 0 pwl(0 0.65 0.3n 0.65 0.32n 0)
vb0 B0 0 {vdig*(code-2*floor(code/2))}
vb1 B1 0 {vdig*floor(code/2)}
* seeded tank noise: sigma = sqrt(2kT/(Rp ts)) = 4.5 uA held 1 ps (Rp 400 ohm)
inz CP CN dc 0 trrandom(2 1p 0 4.5u 0)
.options method=gear reltol=1e-4
.control
save cp cn
tran 1p 10n 0 1p
let vdf = v(cp)-v(cn)
let tw1 = 7n
meas tran tc1 when vdf=0 rise=1 td=$&tw1
meas tran tc2 when vdf=0 rise=2 td=$&tw1
meas tran tcl when vdf=0 rise=last
let ncy = floor((tcl-tc1)/(tc2-tc1) + 0.5)
let tper = (tcl - tc1)/ncy
let f_osc_ghz = 1e-9/tper
let cw = vdf*cos(2*pi*time/tper)
let sw = vdf*sin(2*pi*time/tper)
meas tran xa integ cw from=$&tc1 to=$&tcl
meas tran xb integ sw from=$&tc1 to=$&tcl
let vd_v = 2*sqrt(xa^2+xb^2)/(tcl-tc1)
let avdf = abs(vdf)
meas tran tpk max avdf from=$&tw1 to=10n
let v90 = 0.9*tpk
meas tran t90 when avdf=v90 cross=1
let t_start_ns = (t90 - 0.3n)*1e9
echo "f_osc_ghz = $&f_osc_ghz"
echo "vd_v = $&vd_v"
echo "t_start_ns = $&t_start_ns"
.endc
.end
