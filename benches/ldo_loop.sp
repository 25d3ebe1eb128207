ldo_loop: loop gain of the lo24 LDO by Middlebrook double injection at 10 mA and 40 mA
* The probe sits in P2's drain (ldo lb=1 leaves the cascode's drain on xdut.vo): vi in series (+ at VREG),
* ii into VREG. Tv = -v(vo)/v(vreg) with vi on; Ti = i(vi)/(1 - i(vi)) with ii on (i(vi) is the current
* that the probe returns into vo); T = (Tv Ti - 1)/(Tv + Ti + 2), exact for the single loop through P2.
* Load: a current sink of ILOAD at the rail that falls to zero with VREG (its conductance at 1.5 V is nil, so
* to .ac it is ideal; an ideal sink can drive VREG below VSS while the operating point is searched);
* EN_LDO high; VREF 1.2 V.
.include spice/ldo.sp
.param iload=10m
VDD vdd 0 {vdd}
VREF vref 0 1.2
VEN en 0 {vdig}
xdut vdd 0 vref en vreg ldo lb=1
Vi vreg xdut.vo dc 0 ac 1
Ii 0 vreg dc 0 ac 0
Bload vreg 0 I = {iload}*(1-exp(-max(v(vreg),0)/0.05))
.control
foreach il 10m 40m
  alterparam iload = $il
  reset
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 40 10 1g
  let tv = -v(xdut.vo)/v(vreg)
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 40 10 1g
  let ti = i(vi)/(1 - i(vi))
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  echo "load $il A:"
  meas ac ugf_hz when tdb=0
  meas ac phase_ugf_deg find tph at=ugf_hz
  let pm_deg = 180 + phase_ugf_deg
  let ugf_mhz = ugf_hz/1e6
  let dc_gain_db = tdb[0]
  print pm_deg ugf_mhz dc_gain_db
  destroy all
end
.endc
.end
