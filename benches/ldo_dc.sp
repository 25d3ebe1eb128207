ldo_dc: operating point of the lo24 LDO with its load, for the OTA's mismatch samples
* VREG at DC (vreg_v), with the rail as in the macro: the bias block and a 21 mA sink that falls to zero
* with VREG (as ldo_start's), EN_LDO and EN_VCO high, VREF 1.2 V. The nominal VREG is 1.25 VREF = 1.50 V;
* run with seeded mismatch samples (signoff's samples), each run draws every device of the LDO and its
* load once, so vreg_v spreads with the OTA's offset (times 1.25), the current buffer's balance and the
* divider. The plan's budget: 1.50 V +- 45 mV.
.include spice/ldo.sp
VDD vdd 0 {vdd}
VREF vref 0 1.2
VEN en 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref en nb vb vbi vvar env envb bias
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
.control
op
let vreg_v = v(vreg)
let fb_err_mv = (v(xdut.fb) - v(xdut.reff))*1e3
print vreg_v fb_err_mv
.endc
.end
