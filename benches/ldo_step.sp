ldo_step: load steps on the lo24 LDO
* Standing load: the bias block and a 21 mA sink that falls to zero with VREG (as ldo_start's). Case 1: 0 to
* 3 mA in 1 ns at 2 us (droop_mv: largest drop below the pre-step level; settle_us: from the step to the last
* time VREG leaves +-1 mV of its level at 6 us). Case 2: 50 uA in 1 ns at 2 us, the budgeted change of the
* macro's load from EN_VCO low to locked (en_droop_mv: largest deviation from the pre-step level;
* en_settle_ns: from the step to the last time VREG leaves +-0.5 mV of its level at 6 us).
.include spice/ldo.sp
.param istep=3m
VDD vdd 0 {vdd}
VREF vref 0 1.2
VEN en 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref en nb vb vbi vvar env envb bias
* the standing sink: 21 mA at the rail, zero at 0 V. With an ideal sink the operating point's search drove
* VREG far below VSS and failed at ss_cold; now it converges from zero at every corner, with no nodesets
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
IS vreg 0 pwl(0 0 2u 0 2.001u {istep})
.option method=gear
.control
foreach case 1 2
  if $case = 1
    alterparam istep = 3m
    set band = 1e-3
  else
    alterparam istep = 50u
    set band = 0.5e-3
  end
  reset
  tran 0.1n 6u 1.5u 0.5n
  meas tran v_before find v(vreg) at=1.99u
  meas tran v_after find v(vreg) at=5.99u
  meas tran v_min min v(vreg) from=2u to=6u
  meas tran v_max max v(vreg) from=2u to=6u
  let lo = v_after - $band
  let hi = v_after + $band
  let t_in = 2.001e-6
  if v_min < lo
    meas tran t_low_s when v(vreg)=lo cross=last from=2u
    let t_in = t_low_s
  end
  if v_max > hi
    meas tran t_high_s when v(vreg)=hi cross=last from=2u
    if t_high_s > t_in
      let t_in = t_high_s
    end
  end
  if $case = 1
    let droop_mv = (v_before - v_min)*1e3
    let settle_us = (t_in - 2e-6)*1e6
    print droop_mv settle_us
  else
    let dev = v_before - v_min
    if v_max - v_before > dev
      let dev = v_max - v_before
    end
    let en_droop_mv = dev*1e3
    let en_settle_ns = (t_in - 2e-6)*1e9
    print en_droop_mv en_settle_ns
  end
  destroy all
end
.endc
.end
