vco: vco_core on its coil, ideal 1.5 V rail, start from seeded tank noise (lo24)
* vco_core on its Q 15 coil (0.5327 nH and the drawn core's 67.3 pH lead, as spice/lo24.sp) with an ideal 1.5
* V VREG and the bias block (NB, VB, VVAR and the steering levels ENV/ENVB from EN, as in the macro), loaded
* by the ILFT core on its coil as in the macro (its injection pair's 290 fF couplings and bases; design review
* R4.4). The op and .ac are at EN low; EN rises at 0.3 ns. Oscillation grows from seeded trrandom current
* noise across the tank, never from a kick or an asymmetry. Main case: code {code}, VTUNE {vt}, 10 ns at tmax
* 0.5 ps; then every code at VTUNE 0, 0.6 and 1.2 V, 10 ns at tmax 1 ps (frequency within 0.01 % of 0.5 ps),
* for the tuning table. Figures (windows: the last 3 ns of each run):
*  f_vco_ghz     1 / mean period of the rising zero crossings of v(CP)-v(CN)
*  vd_v          fundamental of v(CP)-v(CN) by Fourier integral over whole periods (peak, differential)
*  vbc_max_v     max of v(base)-v(collector) over both HBTs, whole runs, every run of the bench
*  vce_on_max_v  max of v(collector)-v(E) over both HBTs while that HBT's Ic (saved @q[ic]) exceeds
*                10 % of its own peak in the run; every run of the bench
*  i_tail_ma     mean drain current of the tail device (saved @n[ids]) over the window
*  itail_shift_pct  that mean against the tail current at the EN-low op (current into the VREG dummy)
*  t_start_ns    from the EN step to the first time |v(CP)-v(CN)| reaches 90 % of its final peak
*  loopgain_off  EN-low loop gain from .ac: x = a gm Z/2 at the zero-phase frequency, A = x/(1+x), with
*                Z the tank's differential impedance (trickle pair included, so Z = Rp/(1-A)), a the
*                base coupling |v(BP)-v(BN)|/|v(CP)-v(CN)|, gm the mean of the pair's @q[gm] at the op
*  ic_off_ua     mean collector current of the pair's HBTs at the EN-low op (trickle)
*  loopgain_on   the same at the EN-high op (small-signal start-up loop gain)
*  rp_ohm, q_tank  tank Rp = Z(1-A) and loaded Q = f0/BW3dB (1-A) at the EN-low op (small signal)
.param lcoil=0.5327n code=2 vt=0.6
xl CP CN VREG coil l={lcoil} q=15 f0=8e9 lead=67.3p
xdut CP CN VREG VSS NB VB ENV ENVB B0 B1 VTUNE VVAR vco_core
vvss VSS 0 0
vvreg VREG 0 1.5
vvref VREF 0 1.2
xbias VREG VSS VREF EN NB VB VBI VVAR ENV ENVB bias
vvt VTUNE 0 {vt}
* EN steps at 0.3 ns (the .control block restores this step after its EN-high op)
ven EN 0 pwl(0 0 0.3n 0 0.32n 1.2)
vb0 B0 0 {vdig*(code-2*floor(code/2))}
vb1 B1 0 {vdig*floor(code/2)}
* The VCO's load in the macro: the ILFT core on its coil, 141 pH and a 9 pH lead (its injection pair's bases
* on CP/CN).
xilft TP TN CP CN VREG VSS NB VB VBI ENV ENVB B0 B1 VTUNE VVAR ilft_core
xli TP TN VREG coil l=141p q=15 f0=24e9 lead=9.0p
* Seeded tank noise: differential current across the tank, Gaussian, held ts = 10 ps. A held sequence has
* the one-sided density 2 sigma^2 ts; set to the tank's own 4kT/Rp (Rp 400 ohm, the bench's rp_ohm):
* sigma = sqrt(2kT/(Rp ts)) = 1.42 uA. (Held 1 ps, every step was a breakpoint: docs/failures.md, 55.)
* The seed is the run's (.option seed). ac 1 is the .ac probe for the loop-gain figures.
inz CP CN dc 0 ac 1 trrandom(2 10p 0 1.42u 0)
.options method=gear reltol=1e-4
.control
* holders in the constants plot (a vector is made here, then set from the analyses' plots)
let r_itail_op = 0
let r_gmoff = 0
let r_gmon = 0
let r_icoff = 0
let r_loopgain_off = 0
let r_loopgain_on = 0
let r_rp_ohm = 0
let r_q_tank = 0
let r_f_ss_ghz = 0
let r_f_vco_ghz = 0
let r_vd_v = 0
let r_vbc_max_v = 0
let r_vce_on_max_v = 0
let r_vbe_rev_max_v = 0
let r_ic_unit_pk_ma = 0
let r_i_tail_ma = 0
let r_itail_shift_pct = 0
let r_t_start_ns = 0
let r_idx = 0
let r_fv = vector(12)*0
let r_vdv = vector(12)*0
* ---- EN low: op, tail current into the dummy, loop gain
op
let itail_op = @n.xdut.xmt.nsg13_lv_nmos[ids]
let gmp = (@q.xdut.xqp.qnpn13g2[gm] + @q.xdut.xqn.qnpn13g2[gm])/2
let ic_off_ua = (@q.xdut.xqp.qnpn13g2[ic] + @q.xdut.xqn.qnpn13g2[ic])/2*1e6
let const.r_itail_op = itail_op
let const.r_gmoff = gmp
let const.r_icoff = ic_off_ua
ac lin 801 6.5e9 10e9
let zd = v(cn)-v(cp)
let zdi = imag(zd)
let zdr = real(zd)
let zdm = mag(zd)
let zbm = mag(v(xdut.bp)-v(xdut.bn))
meas ac fz when zdi=0 cross=1
meas ac zr find zdr at=fz
meas ac zb find zbm at=fz
meas ac zc find zdm at=fz
let zpk = abs(zr)
let z3 = zpk/sqrt(2)
meas ac flo when zdm=z3 rise=1
meas ac fhi when zdm=z3 fall=1
let xg = (zb/zc)*const.r_gmoff*zr/2
let const.r_loopgain_off = xg/(1+xg)
let const.r_rp_ohm = zr*(1-const.r_loopgain_off)
let const.r_q_tank = fz/(fhi-flo)*(1-const.r_loopgain_off)
let const.r_f_ss_ghz = fz/1e9
* ---- EN high op: small-signal start-up loop gain
alter @ven[pwl] = [ 0 1.2 1n 1.2 ]
op
let gmp = (@q.xdut.xqp.qnpn13g2[gm] + @q.xdut.xqn.qnpn13g2[gm])/2
let const.r_gmon = gmp
ac lin 801 6.5e9 10e9
let zd = v(cn)-v(cp)
let zdi = imag(zd)
let zdr = real(zd)
let zdm = mag(zd)
let zbm = mag(v(xdut.bp)-v(xdut.bn))
meas ac fz when zdi=0 cross=1
meas ac zr find zdr at=fz
meas ac zb find zbm at=fz
meas ac zc find zdm at=fz
let zpk = abs(zr)
let z3 = zpk/sqrt(2)
meas ac flo when zdm=z3 rise=1
meas ac fhi when zdm=z3 fall=1
let xg = (zb/zc)*const.r_gmon*zr/2
let const.r_loopgain_on = xg/(1+xg)
* back to the EN step at 0.3 ns
alter @ven[pwl] = [ 0 0 0.3n 0 0.32n 1.2 ]
* ---- main case
save cp cn xdut.e xdut.bp xdut.bn @q.xdut.xqp.qnpn13g2[ic] @q.xdut.xqn.qnpn13g2[ic] @n.xdut.xmt.nsg13_lv_nmos[ids]
tran 0.5p 10n 0 0.5p
let tstopv = 10n
  let vdf = v(cp)-v(cn)
  let tw1 = tstopv - 3n
  meas tran tc1 when vdf=0 rise=1 td=$&tw1
  meas tran tc2 when vdf=0 rise=2 td=$&tw1
  meas tran tcl when vdf=0 rise=last
  let ncy = floor((tcl-tc1)/(tc2-tc1) + 0.5)
  let tper = (tcl - tc1)/ncy
  let f_vco_ghz = 1e-9/tper
  let cw = vdf*cos(2*pi*time/tper)
  let sw = vdf*sin(2*pi*time/tper)
  meas tran xa integ cw from=$&tc1 to=$&tcl
  meas tran xb integ sw from=$&tc1 to=$&tcl
  let vd_v = 2*sqrt(xa^2+xb^2)/(tcl-tc1)
  let icp = @q.xdut.xqp.qnpn13g2[ic]
  let icn = @q.xdut.xqn.qnpn13g2[ic]
  let mp = icp gt 0.1*vecmax(icp)
  let mn = icn gt 0.1*vecmax(icn)
  let a1 = vecmax((v(cp)-v(xdut.e))*mp)
  let a2 = vecmax((v(cn)-v(xdut.e))*mn)
  let vce_r = (a1 gt a2)*a1 + (a1 le a2)*a2
  let a1 = vecmax(v(xdut.bp)-v(cp))
  let a2 = vecmax(v(xdut.bn)-v(cn))
  let vbc_r = (a1 gt a2)*a1 + (a1 le a2)*a2
  let a1 = vecmax(v(xdut.e)-v(xdut.bp))
  let a2 = vecmax(v(xdut.e)-v(xdut.bn))
  let vbe_rev_r = (a1 gt a2)*a1 + (a1 le a2)*a2
  let a1 = vecmax(icp)
  let a2 = vecmax(icn)
  let ic_unit_pk_r = ((a1 gt a2)*a1 + (a1 le a2)*a2)/8*1e3
meas tran itl avg @n.xdut.xmt.nsg13_lv_nmos[ids] from=$&tw1 to=$&tstopv
let const.r_f_vco_ghz = f_vco_ghz
let const.r_vd_v = vd_v
let const.r_vbc_max_v = vbc_r
let const.r_vce_on_max_v = vce_r
let const.r_vbe_rev_max_v = vbe_rev_r
let const.r_ic_unit_pk_ma = ic_unit_pk_r
let const.r_i_tail_ma = itl*1e3
let const.r_itail_shift_pct = 100*(itl/const.r_itail_op - 1)
let avdf = abs(vdf)
meas tran tpk max avdf from=$&tw1 to=$&tstopv
let v90 = 0.9*tpk
meas tran t90 when avdf=v90 cross=1
let const.r_t_start_ns = (t90 - 0.3n)*1e9
* ---- tuning table: every code at VTUNE 0, 0.6, 1.2 V (tmax 1 ps, 10 ns)
foreach k 0 1 2 3
 foreach v 0 0.6 1.2
  alterparam code=$k
  alterparam vt=$v
  reset
  save cp cn xdut.e xdut.bp xdut.bn @q.xdut.xqp.qnpn13g2[ic] @q.xdut.xqn.qnpn13g2[ic]
  tran 1p 10n 0 1p
  let tstopv = 10n
  let vdf = v(cp)-v(cn)
  let tw1 = tstopv - 3n
  meas tran tc1 when vdf=0 rise=1 td=$&tw1
  meas tran tc2 when vdf=0 rise=2 td=$&tw1
  meas tran tcl when vdf=0 rise=last
  let ncy = floor((tcl-tc1)/(tc2-tc1) + 0.5)
  let tper = (tcl - tc1)/ncy
  let f_vco_ghz = 1e-9/tper
  let cw = vdf*cos(2*pi*time/tper)
  let sw = vdf*sin(2*pi*time/tper)
  meas tran xa integ cw from=$&tc1 to=$&tcl
  meas tran xb integ sw from=$&tc1 to=$&tcl
  let vd_v = 2*sqrt(xa^2+xb^2)/(tcl-tc1)
  let icp = @q.xdut.xqp.qnpn13g2[ic]
  let icn = @q.xdut.xqn.qnpn13g2[ic]
  let mp = icp gt 0.1*vecmax(icp)
  let mn = icn gt 0.1*vecmax(icn)
  let a1 = vecmax((v(cp)-v(xdut.e))*mp)
  let a2 = vecmax((v(cn)-v(xdut.e))*mn)
  let vce_r = (a1 gt a2)*a1 + (a1 le a2)*a2
  let a1 = vecmax(v(xdut.bp)-v(cp))
  let a2 = vecmax(v(xdut.bn)-v(cn))
  let vbc_r = (a1 gt a2)*a1 + (a1 le a2)*a2
  let a1 = vecmax(v(xdut.e)-v(xdut.bp))
  let a2 = vecmax(v(xdut.e)-v(xdut.bn))
  let vbe_rev_r = (a1 gt a2)*a1 + (a1 le a2)*a2
  let a1 = vecmax(icp)
  let a2 = vecmax(icn)
  let ic_unit_pk_r = ((a1 gt a2)*a1 + (a1 le a2)*a2)/8*1e3
  let const.r_fv[const.r_idx] = f_vco_ghz
  let const.r_vdv[const.r_idx] = vd_v
  let const.r_idx = const.r_idx + 1
  if vbc_r > const.r_vbc_max_v
   let const.r_vbc_max_v = vbc_r
  end
  if vce_r > const.r_vce_on_max_v
   let const.r_vce_on_max_v = vce_r
  end
  if vbe_rev_r > const.r_vbe_rev_max_v
   let const.r_vbe_rev_max_v = vbe_rev_r
  end
  if ic_unit_pk_r > const.r_ic_unit_pk_ma
   let const.r_ic_unit_pk_ma = ic_unit_pk_r
  end
 end
end
setplot const
* band 8.0000-8.0833 GHz needs 0.2 % spare each side inside one code: best code and its least spare
let band_code = -1
let band_spare_pct = -100
let kk = 0
while kk < 4
 let flo = r_fv[3*kk]
 let fhi = r_fv[3*kk+2]
 let sp1 = 100*(8.0/flo - 1)
 let sp2 = 100*(fhi/8.0833 - 1)
 let spm = (sp1 lt sp2)*sp1 + (sp1 ge sp2)*sp2
 if spm > band_spare_pct
  let band_spare_pct = spm
  let band_code = kk
 end
 let kk = kk + 1
end
echo "f_vco_ghz = $&r_f_vco_ghz"
echo "vd_v = $&r_vd_v"
echo "vbc_max_v = $&r_vbc_max_v"
echo "vce_on_max_v = $&r_vce_on_max_v"
echo "vbe_rev_max_v = $&r_vbe_rev_max_v"
echo "ic_unit_pk_ma = $&r_ic_unit_pk_ma"
echo "i_tail_ma = $&r_i_tail_ma"
echo "itail_shift_pct = $&r_itail_shift_pct"
echo "t_start_ns = $&r_t_start_ns"
echo "loopgain_off = $&r_loopgain_off"
echo "ic_off_ua = $&r_icoff"
echo "loopgain_on = $&r_loopgain_on"
echo "rp_ohm = $&r_rp_ohm"
echo "q_tank = $&r_q_tank"
echo "f_ss_ghz = $&r_f_ss_ghz"
let x = r_fv[0]
echo "f_c0_vt0_ghz = $&x"
let x = r_fv[1]
echo "f_c0_vt06_ghz = $&x"
let x = r_fv[2]
echo "f_c0_vt12_ghz = $&x"
let x = r_fv[3]
echo "f_c1_vt0_ghz = $&x"
let x = r_fv[4]
echo "f_c1_vt06_ghz = $&x"
let x = r_fv[5]
echo "f_c1_vt12_ghz = $&x"
let x = r_fv[6]
echo "f_c2_vt0_ghz = $&x"
let x = r_fv[7]
echo "f_c2_vt06_ghz = $&x"
let x = r_fv[8]
echo "f_c2_vt12_ghz = $&x"
let x = r_fv[9]
echo "f_c3_vt0_ghz = $&x"
let x = r_fv[10]
echo "f_c3_vt06_ghz = $&x"
let x = r_fv[11]
echo "f_c3_vt12_ghz = $&x"
let x = r_vdv[1]
echo "vd_c0_vt06_v = $&x"
let x = r_vdv[4]
echo "vd_c1_vt06_v = $&x"
let x = r_vdv[7]
echo "vd_c2_vt06_v = $&x"
let x = r_vdv[10]
echo "vd_c3_vt06_v = $&x"
let x = 100*(r_fv[2]/r_fv[0] - 1)
echo "tune_c0_pct = $&x"
let x = 100*(r_fv[5]/r_fv[3] - 1)
echo "tune_c1_pct = $&x"
let x = 100*(r_fv[8]/r_fv[6] - 1)
echo "tune_c2_pct = $&x"
let x = 100*(r_fv[11]/r_fv[9] - 1)
echo "tune_c3_pct = $&x"
let x = 100*(r_fv[1]/r_fv[4] - 1)
echo "step_c01_pct = $&x"
let x = 100*(r_fv[4]/r_fv[7] - 1)
echo "step_c12_pct = $&x"
let x = 100*(r_fv[7]/r_fv[10] - 1)
echo "step_c23_pct = $&x"
echo "band_code = $&band_code"
echo "band_spare_pct = $&band_spare_pct"
.endc
.end
