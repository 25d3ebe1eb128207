ldo_start: start-up cases of the lo24 LDO budget
* Each case is one run: 1 EN_LDO step at 5 us with VDD up; 2 and 3 VDD ramps of 1 us and 10 us from 0 to the
* corner's vdd with EN_LDO and EN_VCO high; 4 VREF arriving at 5 us (0.1 us edge) with VDD and EN_LDO up.
* EN_VCO is high throughout. The open-VREF case is benches/ldo_open.sp.
* Load on VREG: the bias block itself, and a sink for the macro's constant load, 21 mA at 1.5 V (it falls
* to zero with VREG, as the tails would). t_start_us counts from the case's event (EN step, ramp start,
* VREF arrival) to the last time VREG enters the +-1 % band of its final value (at 40 us).
* vreg_CASE.txt in the run folder: each case's VREG and VDD against time, for the datasheet's plot
* (tools/plots.py).
.include spice/ldo.sp
.param tvdd=10n ten=5u tref=0 rref=1
VDD vdd 0 pwl(0 0 {tvdd} {vdd})
VREFS vrefs 0 pwl(0 0 {tref} 0 {tref+0.1u} 1.2)
RREF vrefs vref {rref}
VEN en 0 pwl(0 0 {ten} 0 {ten+1n} {vdig})
VENV envco 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref envco nb vb vbi vvar env envb bias
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
* reltol 1e-4 (ngspice's default 1e-3): with the bias block's VVAR divider and cascode gates on the VREF
* pin, the 10 us ramp at ff_cold stopped at 5.5 us on "timestep too small ... node vref" in a CI run; the
* tighter tolerance runs every case at every corner (docs/failures.md, 105)
.option method=gear reltol=1e-4
* Maximum step 10 ns: gear's error control takes the edges in small steps; at tt the figures agreed with a
* 2 ns maximum within 2 ns of t_start and 1 uV of VREG, in 0.26 of the time (docs/failures.md, 55).
.control
foreach case 1 2 3 4
  if $case = 1
    set name = en_step
    alterparam tvdd = 10n
    alterparam ten = 5u
    alterparam tref = 0
    alterparam rref = 1
    set t0 = 5e-6
  end
  if $case = 2
    set name = ramp_1us
    alterparam tvdd = 1u
    alterparam ten = 0
    set t0 = 0
  end
  if $case = 3
    set name = ramp_10us
    alterparam tvdd = 10u
    set t0 = 0
  end
  if $case = 4
    set name = vref_late
    alterparam tvdd = 10n
    alterparam tref = 5u
    set t0 = 5e-6
  end
  reset
  tran 10n 40u
  wrdata vreg_{$name}.txt v(vreg) v(vdd)
  echo "case $name:"
  meas tran vreg_peak_v max v(vreg)
  meas tran vreg_40us_v find v(vreg) at=39.9u
  let lo = 0.99*vreg_40us_v
  let hi = 1.01*vreg_40us_v
  meas tran t_enter_s when v(vreg)=lo cross=last
  let t_in = t_enter_s
  if vreg_peak_v > hi
    meas tran t_exceed_s when v(vreg)=hi cross=last
    if t_exceed_s > t_enter_s
      let t_in = t_exceed_s
    end
  end
  let t_start_us = (t_in - $t0)*1e6
  let vreg_v = vreg_40us_v
  print t_start_us vreg_v
  destroy all
end
.endc
.end
