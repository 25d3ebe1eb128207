vco_core_osc: the drawn vco_core alone on its coil, ideal bias, ideal 1.5 V rail (lo24)
* The block's own row, run on the extracted core (C-only) by signoff/vco_core.toml: can the drawn core start?
* vco_core on its Q 15 coil (0.5327 nH and a 67.3 pH lead), ideal 1.5 V VREG, NB from an ideal 100 uA into one
* 60 um tail unit, VB 1.25 V, VVAR 0.9 V, code 2, VTUNE 0.6 V. A 1 A AC current across CP-CN; the tank's
* admittance Y = 1/v(CP,CN) at the EN-low operating point (tails in the dummies, the pair on its trickle) and
* at the EN-high one (the tail in the pair). At the zero of Im(Y) with EN high, f_ss_ghz, the pair's
* conductance cancels a share of the tank's: the small-signal loop gain is A = 1 - Re(Y_on)/Re(Y_off), both at
* that frequency (Y_on = Y_off (1 - A) for a real A); above 1 the core starts. A small-signal run, not a
* transient: the extracted core has one MOS a finger (842), and 10 ns of transient cost about 25 minutes a
* corner (docs/failures.md, 51). Figures: f_ss_ghz, g_off_ms, g_on_ms, loop_gain.
.param code=2 vt=0.6 vvar=0.9 envon=0
xl CP CN VREG coil l=0.5327n q=15 f0=8e9 lead=67.3p
xdut CP CN VREG VSS NB VB ENV ENVB B0 B1 VTUNE VVAR vco_core
vvss VSS 0 0
vvreg VREG 0 1.5
vnbs NBS 0 1.5
inb NBS NB 100u
xmref NB NB VSS VSS sg13_lv_nmos w=60u l=1u ng=12
vvb VB 0 1.25
vvvar VVAR 0 {vvar}
vvt VTUNE 0 {vt}
* steering levels: ENV at 0.85 V (a VCAS-like level) into the pair with EN high, else into the dummy
venv ENV 0 {envon*0.85}
venvb ENVB 0 {(1-envon)*0.85}
vb0 B0 0 {vdig*(code-2*floor(code/2))}
vb1 B1 0 {vdig*floor(code/2)}
* the source draws 1 A out of CP into CN, so Y = -1/v(CP,CN)
iac CP CN dc 0 ac 1
.control
* holders in the constants plot for the EN-low run's vectors
let yoffr = 0
let fgrid = 0
ac lin 801 6e9 10e9
let y = -1/(v(cp)-v(cn))
let yi = imag(y)
let yr = real(y)
let const.yoffr = yr
let const.fgrid = real(frequency)
alterparam envon = 1
reset
ac lin 801 6e9 10e9
let y = -1/(v(cp)-v(cn))
let yi = imag(y)
let yr = real(y)
meas ac f0 when yi=0 cross=1
meas ac gon find yr at=f0
let n = length(const.fgrid)
let k = 0
let goff = 0
* Re(Y_off) at f0: linear interpolation on the same frequency grid
while k < n - 1
  if (const.fgrid[k] le f0) & (const.fgrid[k+1] gt f0)
    let goff = const.yoffr[k] + (const.yoffr[k+1] - const.yoffr[k])*(f0 - const.fgrid[k])/(const.fgrid[k+1] - const.fgrid[k])
  end
  let k = k + 1
end
let f_ss_ghz = f0/1e9
let g_off_ms = goff*1e3
let g_on_ms = gon*1e3
let loop_gain = 1 - gon/goff
echo "f_ss_ghz = $&f_ss_ghz"
echo "g_off_ms = $&g_off_ms"
echo "g_on_ms = $&g_on_ms"
echo "loop_gain = $&loop_gain"
.endc
.end
