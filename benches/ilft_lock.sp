ilft_lock: ILFT core on its coil, driven from an ideal 8 GHz source, with the output buffer and its loads
* ilft_core on its coil (141 pH and a 9 pH lead) with outbuf and 50 ohm loads (the tank sees its real load),
* on an ideal 1.5 V rail with the bias block (NB, VB, VBI, VVAR and the steering levels from EN, as in the
* macro; design review R4.4). CP/CN: ideal differential 8 GHz drive around VREG at ANOM a side, the corner's
* own VCO swing: benches/ilft_lock.py measures it on the VCO at code 1, VTUNE 0.6 V and sets anom below before
* it runs this deck (0.283 V is tt's swing in the macro, for a run of this deck alone). Oscillation starts
* from seeded trrandom current noise across the ILFT tank (about 4kT/Rp), never a kick. Band code 1 (B0 high),
* VTUNE 0.6 V, for the transients.
*
* .ac first (cheap): tank resonance, the zero of Im(Y) across TP-TN with the tails on, at every code and
* VTUNE 0, 0.6, 1.2 V -> f_tank_c0_ghz .. f_tank_c3_ghz (VTUNE 0.6 V), code_step_pct (mean step),
* tune_c0_pct and tune_c3_pct (VTUNE 0 to 1.2 V, as % of the frequency at 0.6 V).
* Transient runs (each 12 ns, tmax 1 ps, T_out/41; measuring window 6-12 ns, whole drive periods):
*   0  free-running: CP = CN = 1.5 V DC, injection tail on            -> f_free_ghz
*   1  drive at f_free/3, nominal swing                               -> r_inj, pout_dbm, spur8_dbc
*   2  same at -20 % swing, 3 same at +20 % swing                     -> r_inj_m20, r_inj_p20
*   4  drive at 2.5 % above f_free/3, the budget; if it does not lock, one more run at 1.25 %. The search
*      stops at the budget: a figure of 2.5 reads "at least 2.5" (a search to 5 % took two to four more
*      runs a corner; docs/failures.md, 55)
*   5  the same below                                                 -> lock_hi_pct, lock_lo_pct
*      (distances from f_free, positive, in % of f_free: the highest / lowest 3 f_drive that locks)
*   6, 7  -20 % swing at +2.5 % and -2.5 %                            -> lock25_m20 (1 if both lock)
*      pout25_min_dbm: least output power of the runs at +-2.5 % (nominal and -20 % swing)
*      spur8_dbc, spur8_m20_dbc: differential output at f_drive over that at 3 f_drive, centre runs
*   8  EN_VCO low (the bias block's EN low), nominal drive at f_free/3  -> mute_dbm
* Locked: the phase of the output's component at 3 f_drive, taken over three windows of 8 drive periods
* (at 6 ns, 8 ns and at the end), moves by at most 10 ppm of 3 f_drive x the time between any two of them,
* i.e. the output period equals a third of the drive period within 10 ppm over the last 6 ns.
* r_inj: Fourier of the HBT collector currents at 3 f_drive over the window of a locked run:
*   |I3(Q3) - I3(Q4)| / |I1(Q1) - I1(Q2)| (injection pair over the ILFT pair, both at the output frequency).
* SOA over all runs' windows: vbc_max_v (forward Vbc), vce_on_max_v (Vce while Ic > 10 % of the device's peak
* in that window), over the ILFT pair, the injection pair and the buffer pair; swing_max_v = max |TP - VREG|;
* ic_unit_max_ma = largest collector current peak over Nx (4 for all six HBTs; ICMAX 3.5 mA a unit).
* locked, lock_ppm: the centre run at nominal drive (lock_ppm = its largest phase drift, in ppm).
* cin_cp_ff, rin_cp_ohm: the injection pair's load on the VCO tank, CP to ground at f_drive (parallel C and
* R of the pin's large-signal admittance, CN driven antiphase), centre run at nominal drive.

.param adrv=0.283 fdrv=8.3e9 envon=1 b0sel=1 b1sel=0 vtv=0.6

xl TP TN VREG coil l=141p q=15 f0=24e9 lead=9.0p
xilft TP TN CP CN VREG 0 NB VB VBI ENV ENVB B0 B1 VTUNE VVAR ilft_core
xbuf TP TN OUTP OUTN VREG 0 NB VB ENV ENVB outbuf
ro1 OUTP 0 50
ro2 OUTN 0 50

vreg VREG 0 1.5
vref VREF 0 1.2
xbias VREG 0 VREF EN NB VB VBI VVAR ENV ENVB bias
ven EN 0 {envon*vdig}
vb0 B0 0 {vdig*b0sel}
vb1 B1 0 {vdig*b1sel}
vtune VTUNE 0 {vtv}
vcp CP 0 sin(1.5 {adrv} {fdrv})
vcn CN 0 sin(1.5 {-adrv} {fdrv})
* Tank noise: Gaussian current, sigma 1.58 uA held 10 ps (one-sided density 2 sigma^2 dt = 5e-23 A^2/Hz,
* about 4kT/Rp of the ~340 ohm coil; 0.8 dB down at 24 GHz). Seeded by the run's seed. Held 1 ps, each
* new value was a breakpoint on the 1 ps step, and the runs took three times as long (docs/failures.md, 55).
inz TP TN dc 0 trrandom(2 10p 0 1.58u 0)
* .ac probe of the tank (open in the transient runs)
iac TP TN dc 0 ac 1

.control
set noaskquit
* State is kept in variables (vectors belong to the plot of one run, which is destroyed after it).
set anom = 0.283
set tsim = 12e-9
set twin = 6e-9
set st = 0
set ffree = 24e9
set off = 2.5
set okoff = 0
set badoff = 0
set nbis = 0
set lockhi = 0
set locklo = 0
set r1 = 0
set rm20 = 0
set rp20 = 0
set pdbm = -200
set sp8 = 0
set sp8m20 = 0
set cincp = 0
set rincp = 0
set p25min = 100
set lm20 = 1
set mute = 0
set lk1 = 0
set ppm1 = 0
set vbcmax = -10
set vcemax = 0
set swmax = 0
set icmax = 0

* ---- Tank resonance from .ac (small signal, tails on), every code at VTUNE 0, 0.6, 1.2 V: the zero of
* Im(Y) across TP-TN. Band code k = 2 B1 + B0 (k up, frequency down).
foreach code 0 1 2 3
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2)
  alterparam b0sel = $&b0
  alterparam b1sel = $&b1
  foreach vi 0 1 2
    let vt = 0.6*$vi
    alterparam vtv = $&vt
    reset
    save v(tp) v(tn)
    ac lin 1401 18e9 32e9
    let y = 1/(v(tp) - v(tn))
    let yi = imag(y)
    let m = length(yi)
    let ya = yi[0,m-2]
    let yb = yi[1,m-1]
    let fa = real(frequency[0,m-2])
    let fb = real(frequency[1,m-1])
    let cr = (ya*yb le 0)*(ya ne yb)
    let fx = fa + (fb - fa)*ya/((ya - yb)*cr + 1 - cr)
    let fr = mean(fx*cr)/mean(cr)
    set f{$code}v{$vi} = "$&fr"
    destroy all
  end
end
alterparam b0sel = 1
alterparam b1sel = 0
alterparam vtv = 0.6

while $st < 9
  let stv = $st
  let ampv = $anom
  let fdv = $ffree/3
  if stv = 0
    let ampv = 0
    let fdv = 8e9
  end
  if stv = 2
    let ampv = 0.8*$anom
  end
  if stv = 3
    let ampv = 1.2*$anom
  end
  if stv = 4
    let fdv = $ffree*(1 + $off/100)/3
  end
  if stv = 5
    let fdv = $ffree*(1 - $off/100)/3
  end
  if stv = 6
    let ampv = 0.8*$anom
    let fdv = $ffree*1.025/3
  end
  if stv = 7
    let ampv = 0.8*$anom
    let fdv = $ffree*0.975/3
  end
  let envv = 1
  if stv = 8
    let envv = 0
  end
  * the drive frequency on a 1 MHz grid, so the deck runs exactly the value used below
  let fdv = nint(fdv/1e6)*1e6
  set fd = "$&fdv"
  set ampl = "$&ampv"
  alterparam adrv = $&ampv
  alterparam fdrv = $&fdv
  alterparam envon = $&envv
  reset
  save v(tp) v(tn) v(outp) v(outn) v(xilft.bp) v(xilft.bn) v(xilft.e1) v(xilft.bip) v(xilft.bin) v(xilft.ei)
  save v(xbuf.bp) v(xbuf.bn) v(xbuf.c1) v(xbuf.c2) v(xbuf.e)
  save @q.xilft.xq1.qnpn13g2[ic] @q.xilft.xq2.qnpn13g2[ic] @q.xilft.xq3.qnpn13g2[ic] @q.xilft.xq4.qnpn13g2[ic]
  save @q.xbuf.xq1.qnpn13g2[ic] @q.xbuf.xq2.qnpn13g2[ic]
  save v(cp) i(vcp)
  tran 1p $tsim 0 1p

  * ---- everything below lives in the plot of this run
  let stv = $st
  let fdv = $fd
  let n = length(time)
  let td = 1/fdv
  let w3 = 2*pi*3*fdv
  let w1 = 2*pi*fdv
  let ta = ceil($twin*fdv)*td
  let te = floor($tsim*fdv - 0.001)*td
  let mw = (time ge ta)*(time le te)
  let tw = te - ta
  let vd = v(tp) - v(tn)

  * ---- free-running frequency: mean period of rising zero crossings of TP - TN in the window
  if stv = 0
    let va = vd[0,n-2]
    let vb2 = vd[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let rs = (va lt 0)*(vb2 ge 0)*mw[1,n-1]
    let tc = t0 - va*(t1 - t0)/((vb2 - va)*rs + 1 - rs)
    let ncr = mean(rs)*length(rs)
    let tfirst = vecmin(tc*rs + (1 - rs))
    let tlast = vecmax(tc*rs)
    let ffv = (ncr - 1)/(tlast - tfirst)
    set ffree = "$&ffv"
  end

  * ---- lock: phase of the output at 3 f_drive in three windows of 8 drive periods
  let lk = 0
  let emax = 1
  let vamp = 0
  if stv >= 1
    let tb = ta + 16*td
    let tz = te - 8*td
    let ma = (time ge ta)*(time lt ta + 8*td)
    let mb = (time ge tb)*(time lt tb + 8*td)
    let mz = (time ge tz)*(time lt te)
    let cw = cos(w3*time)
    let sw = sin(w3*time)
    let za = integ(vd*cw*ma)[n-1] - j(integ(vd*sw*ma)[n-1])
    let zb = integ(vd*cw*mb)[n-1] - j(integ(vd*sw*mb)[n-1])
    let zz = integ(vd*cw*mz)[n-1] - j(integ(vd*sw*mz)[n-1])
    let eab = abs(ph(zb/za))/(w3*(tb - ta))
    let ebz = abs(ph(zz/zb))/(w3*(tz - tb))
    let eaz = abs(ph(zz/za))/(w3*(tz - ta))
    let emax = eab
    if ebz > emax
      let emax = ebz
    end
    if eaz > emax
      let emax = eaz
    end
    * under 50 mV differential at 3 f_drive is no oscillation
    let vamp = 2*mag(zz)/(8*td)
    let lk = (emax le 1e-5)*(vamp gt 0.05)
  end
  set lk = "$&lk"

  * ---- Fourier at 3 f_drive over the window: output power and 8 GHz spur of every driven run
  let pd = -200
  let s8 = 0
  if stv >= 1
    let zo = integ(v(outp)*cw*mw)[n-1] - j(integ(v(outp)*sw*mw)[n-1])
    let vo = 2*mag(zo)/tw
    let pd = 10*log10(vo*vo/100/1e-3 + 1e-30)
    let vod = v(outp) - v(outn)
    let zd3 = integ(vod*cw*mw)[n-1] - j(integ(vod*sw*mw)[n-1])
    let zd1 = integ(vod*cos(w1*time)*mw)[n-1] - j(integ(vod*sin(w1*time)*mw)[n-1])
    let s8 = 20*log10(mag(zd1)/mag(zd3))
  end
  * output power at +-2.5 % (nominal and -20 % drive): least of the four
  let p25 = 0
  if stv >= 4
    if $off = 2.5
      if $nbis = 0
        let p25 = 1
      end
    end
  end
  if stv >= 6
    let p25 = 1
  end
  if stv = 8
    let p25 = 0
  end
  if p25 = 1
    let x = $p25min
    let x = (x + pd - abs(x - pd))/2
    set p25min = "$&x"
  end

  * ---- currents (Fourier at 3 f_drive) at the centre
  if stv >= 1
    if stv <= 3
      let i12 = @q.xilft.xq1.qnpn13g2[ic] - @q.xilft.xq2.qnpn13g2[ic]
      let i34 = @q.xilft.xq3.qnpn13g2[ic] - @q.xilft.xq4.qnpn13g2[ic]
      let z12 = integ(i12*cw*mw)[n-1] - j(integ(i12*sw*mw)[n-1])
      let z34 = integ(i34*cw*mw)[n-1] - j(integ(i34*sw*mw)[n-1])
      let rr = mag(z34)/mag(z12)
      let i1a = mag(z12)/tw
      let i3a = mag(z34)/tw
      echo "  I1 of the ILFT pair $&i1a A, I3 of the injection pair $&i3a A (amplitudes, a side)"
      if stv = 1
        set r1 = "$&rr"
        set lk1 = "$&lk"
        let ppm = emax*1e6
        set ppm1 = "$&ppm"
        * load of the injection pair on the VCO tank: CP pin admittance at f_drive (CN driven antiphase)
        let icp = -i(vcp)
        let vcp1 = v(cp) - 1.5
        let zi = integ(icp*cos(w1*time)*mw)[n-1] - j(integ(icp*sin(w1*time)*mw)[n-1])
        let zv = integ(vcp1*cos(w1*time)*mw)[n-1] - j(integ(vcp1*sin(w1*time)*mw)[n-1])
        let yin = zi/zv
        let cin = imag(yin)/w1*1e15
        let rin = 1/real(yin)
        set cincp = "$&cin"
        set rincp = "$&rin"
        set pdbm = "$&pd"
        set sp8 = "$&s8"
      end
      if stv = 2
        set rm20 = "$&rr"
        set sp8m20 = "$&s8"
      end
      if stv = 3
        set rp20 = "$&rr"
      end
    end
  end
  if stv = 8
    set mute = "$&pd"
  end

  * ---- SOA over the window (max(a,b) = (a + b + |a - b|)/2)
  let vbcr = vecmax((v(xilft.bp) - v(tp))*mw - (1 - mw))
  let x = vecmax((v(xilft.bn) - v(tn))*mw - (1 - mw))
  let vbcr = (vbcr + x + abs(vbcr - x))/2
  let x = vecmax((v(xilft.bip) - v(tp))*mw - (1 - mw))
  let vbcr = (vbcr + x + abs(vbcr - x))/2
  let x = vecmax((v(xilft.bin) - v(tn))*mw - (1 - mw))
  let vbcr = (vbcr + x + abs(vbcr - x))/2
  let x = vecmax((v(xbuf.bp) - v(xbuf.c1))*mw - (1 - mw))
  let vbcr = (vbcr + x + abs(vbcr - x))/2
  let x = vecmax((v(xbuf.bn) - v(xbuf.c2))*mw - (1 - mw))
  let vbcr = (vbcr + x + abs(vbcr - x))/2
  let x = $vbcmax
  let vbcr = (vbcr + x + abs(vbcr - x))/2
  set vbcmax = "$&vbcr"

  let ic = @q.xilft.xq1.qnpn13g2[ic]
  let vcer = vecmax((v(tp) - v(xilft.e1))*mw*(ic gt 0.1*vecmax(ic*mw)))
  let ic = @q.xilft.xq2.qnpn13g2[ic]
  let x = vecmax((v(tn) - v(xilft.e1))*mw*(ic gt 0.1*vecmax(ic*mw)))
  let vcer = (vcer + x + abs(vcer - x))/2
  let ic = @q.xilft.xq3.qnpn13g2[ic]
  let x = vecmax((v(tp) - v(xilft.ei))*mw*(ic gt 0.1*vecmax(ic*mw)))
  let vcer = (vcer + x + abs(vcer - x))/2
  let ic = @q.xilft.xq4.qnpn13g2[ic]
  let x = vecmax((v(tn) - v(xilft.ei))*mw*(ic gt 0.1*vecmax(ic*mw)))
  let vcer = (vcer + x + abs(vcer - x))/2
  let ic = @q.xbuf.xq1.qnpn13g2[ic]
  let x = vecmax((v(xbuf.c1) - v(xbuf.e))*mw*(ic gt 0.1*vecmax(ic*mw)))
  let vcer = (vcer + x + abs(vcer - x))/2
  let ic = @q.xbuf.xq2.qnpn13g2[ic]
  let x = vecmax((v(xbuf.c2) - v(xbuf.e))*mw*(ic gt 0.1*vecmax(ic*mw)))
  let vcer = (vcer + x + abs(vcer - x))/2
  let x = $vcemax
  let vcer = (vcer + x + abs(vcer - x))/2
  set vcemax = "$&vcer"

  * peak collector current a unit (all six HBTs are Nx = 4)
  let icp = vecmax(@q.xilft.xq1.qnpn13g2[ic]*mw)
  let x = vecmax(@q.xilft.xq3.qnpn13g2[ic]*mw)
  let icp = (icp + x + abs(icp - x))/2
  let x = vecmax(@q.xbuf.xq1.qnpn13g2[ic]*mw)
  let icp = (icp + x + abs(icp - x))/2
  let x = $icmax
  let icp = (icp + x + abs(icp - x))/2
  set icmax = "$&icp"

  let sw1 = vecmax(abs(v(tp) - 1.5)*mw)
  let x = $swmax
  let sw1 = (sw1 + x + abs(sw1 - x))/2
  set swmax = "$&sw1"

  echo "run $st: adrv $ampl V, fdrv $fd Hz, offset $off %, locked $lk, phase drift $&emax, vamp $&vamp V"

  * ---- next state
  let nst = stv + 1
  let offv = $off
  let okv = $okoff
  let badv = $badoff
  let nbv = $nbis
  let lkv = $lk
  if stv >= 4
    if stv <= 5
      let nst = stv
      if nbv = 0
        if lkv = 1
          let okv = offv
          let offv = offv + 2.5
          if offv > 2.5
            let nbv = 9
          end
        else
          let badv = offv
          let offv = (okv + badv)/2
          let nbv = 1
        end
      else
        if lkv = 1
          let okv = offv
        else
          let badv = offv
        end
        let nbv = nbv + 1
        let offv = (okv + badv)/2
      end
      if nbv >= 2
        if stv = 4
          set lockhi = "$&okv"
        else
          set locklo = "$&okv"
        end
        let nst = stv + 1
        let offv = 2.5
        let okv = 0
        let badv = 0
        let nbv = 0
      end
    end
  end
  if stv = 6
    set lm20 = $lk
  end
  if stv = 7
    let x = $lm20*lkv
    set lm20 = "$&x"
  end
  set off = "$&offv"
  set okoff = "$&okv"
  set badoff = "$&badv"
  set nbis = "$&nbv"
  set st = "$&nst"
  destroy all
end

let f_tank_c0_ghz = $f0v1/1e9
print f_tank_c0_ghz
let f_tank_c1_ghz = $f1v1/1e9
print f_tank_c1_ghz
let f_tank_c2_ghz = $f2v1/1e9
print f_tank_c2_ghz
let f_tank_c3_ghz = $f3v1/1e9
print f_tank_c3_ghz
* mean code step, as % of frequency, at VTUNE 0.6 V
let code_step_pct = 100*(($f0v1/$f3v1)^(1/3) - 1)
print code_step_pct
* tuning over VTUNE 0 to 1.2 V, as % of the frequency at 0.6 V, for code 0 and code 3
let tune_c0_pct = 100*($f0v2 - $f0v0)/$f0v1
print tune_c0_pct
let tune_c3_pct = 100*($f3v2 - $f3v0)/$f3v1
print tune_c3_pct
let f_free_ghz = $ffree/1e9
print f_free_ghz
let locked = $lk1
print locked
let lock_ppm = $ppm1
print lock_ppm
let r_inj = $r1
print r_inj
let r_inj_m20 = $rm20
print r_inj_m20
let r_inj_p20 = $rp20
print r_inj_p20
let lock_lo_pct = $locklo
print lock_lo_pct
let lock_hi_pct = $lockhi
print lock_hi_pct
let lock25_m20 = $lm20
print lock25_m20
let cin_cp_ff = $cincp
print cin_cp_ff
let rin_cp_ohm = $rincp
print rin_cp_ohm
let pout_dbm = $pdbm
print pout_dbm
let spur8_dbc = $sp8
print spur8_dbc
let spur8_m20_dbc = $sp8m20
print spur8_m20_dbc
let pout25_min_dbm = $p25min
print pout25_min_dbm
let mute_dbm = $mute
print mute_dbm
let vbc_max_v = $vbcmax
print vbc_max_v
let vce_on_max_v = $vcemax
print vce_on_max_v
let ic_unit_max_ma = $icmax/4*1e3
print ic_unit_max_ma
let swing_max_v = $swmax
print swing_max_v
.endc
.end
