ilft_core_osc: the drawn ilft_core alone on its coil, free-running, ideal bias, ideal 1.5 V rail (lo24)
* The block-alone row of signoff/ilft_core.toml: the extracted core (C-only) on the 150 pH Q 15 coil model
* with an ideal 1.5 V VREG, no injection (CP and CN held at VSS, so the injection pair's bases sit on their
* bias behind the 294 fF coupling), NB from an ideal 100 uA into one diode-connected tail unit (60 um / 1 um,
* as bias.sp's), VB 1.25 V, VBI 1.15 V, VVAR 0.9 V, code 2, VTUNE 0.6 V. ENV steps to 0.65 V (ENVB to 0) at
* 0.3 ns; the oscillation grows from seeded trrandom current noise across the tank (4kT/Rp, Rp about 300 ohm).
* 4 ns at tmax 1 ps. Figures (window: the last 1.5 ns):
*  f_free_ghz  1 / mean period of the rising zero crossings of v(TP)-v(TN) (free-running frequency)
*  vd_v        fundamental of v(TP)-v(TN) over whole periods (peak, differential)
.param code=2 vt=0.6 vvar=0.9
xl TP TN VREG coil l=150p q=15 f0=24e9
xdut TP TN CP CN VREG VSS NB VB VBI ENV ENVB B0 B1 VTUNE VVAR ilft_core
vvss VSS 0 0
vvreg VREG 0 1.5
vcp CP 0 0
vcn CN 0 0
vnbs NBS 0 1.5
inb NBS NB 100u
xmref NB NB VSS VSS sg13_lv_nmos w=60u l=1u ng=12
vvb VB 0 1.25
vvbi VBI 0 1.15
vvvar VVAR 0 {vvar}
vvt VTUNE 0 {vt}
venv ENV 0 pwl(0 0 0.3n 0 0.32n 0.65)
venvb ENVB 0 pwl(0 0.65 0.3n 0.65 0.32n 0)
vb0 B0 0 {vdig*(code-2*floor(code/2))}
vb1 B1 0 {vdig*floor(code/2)}
* seeded tank noise: sigma = sqrt(2kT/(Rp ts)) = 5.2 uA held 1 ps (Rp 300 ohm)
inz TP TN dc 0 trrandom(2 1p 0 5.2u 0)
.options method=gear reltol=1e-4
.control
save tp tn
tran 1p 4n 0 1p
let vdf = v(tp)-v(tn)
let tw1 = 2.5n
meas tran tc1 when vdf=0 rise=1 td=$&tw1
meas tran tc2 when vdf=0 rise=2 td=$&tw1
meas tran tcl when vdf=0 rise=last
let ncy = floor((tcl-tc1)/(tc2-tc1) + 0.5)
let tper = (tcl - tc1)/ncy
let f_free_ghz = 1e-9/tper
let cw = vdf*cos(2*pi*time/tper)
let sw = vdf*sin(2*pi*time/tper)
meas tran xa integ cw from=$&tc1 to=$&tcl
meas tran xb integ sw from=$&tc1 to=$&tcl
let vd_v = 2*sqrt(xa^2+xb^2)/(tcl-tc1)
echo "f_free_ghz = $&f_free_ghz"
echo "vd_v = $&vd_v"
.endc
.end
