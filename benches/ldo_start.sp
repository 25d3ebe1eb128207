ldo_start: start-up cases of the lo24 LDO budget
* Each case is one run: 1 EN_LDO step at 5 us with VDD up; 2 and 3 VDD ramps of 1 us and 10 us from 0 to the
* corner's vdd with EN_LDO and EN_VCO high; 4 VREF arriving at 5 us (0.1 us edge) with VDD and EN_LDO up;
* 5 VREF open and an EN_LDO step at 5 us: the open pin is left on a 10 Mohm leakage path to 1.2 V (up to
* 120 nA), which only the on-chip pull-down holds down (through 1e15 ohm, or 100 Mohm, the pin stayed low on
* the soft start's time constant alone, so the case could not tell whether the pull-down was there; without
* it, 10 Mohm gives VREG 1.2-1.3 V). EN_VCO is high throughout.
* Load on VREG: the bias block itself, and a sink for the macro's constant load, 21 mA at 1.5 V (it falls
* to zero with VREG, as the tails would). t_start_us counts from the case's event (EN step, ramp start,
* VREF arrival) to the last time VREG enters the +-1 % band of its final value (at 40 us).
.include spice/ldo.sp
.param tvdd=10n ten=5u tref=0 rref=1
VDD vdd 0 pwl(0 0 {tvdd} {vdd})
VREFS vrefs 0 pwl(0 0 {tref} 0 {tref+0.1u} 1.2)
RREF vrefs vref {rref}
VEN en 0 pwl(0 0 {ten} 0 {ten+1n} {vdig})
VENV envco 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 envco nb vb vbi vvar env envb bias
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
.option method=gear
.control
foreach case 1 2 3 4 5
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
  if $case = 5
    set name = vref_open
    alterparam tref = 0
    alterparam ten = 5u
    alterparam rref = 10meg
  end
  reset
  tran 2n 40u
  echo "case $name:"
  meas tran vreg_peak_v max v(vreg)
  meas tran vreg_40us_v find v(vreg) at=39.9u
  if $case = 5
    let vreg_open_v = vreg_40us_v
    print vreg_open_v
  else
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
  end
  destroy all
end
.endc
.end
