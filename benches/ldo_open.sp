ldo_open: the lo24 LDO with VREF open (design review R2.5)
* The open-VREF case of the LDO budget, on its own so that a fault aimed at it reruns one run: VDD up (10 ns
* edge), EN_LDO stepped at 5 us, VREF open. The open pin is left on a 10 Mohm leakage path to 1.2 V (up to
* 120 nA), which only the on-chip pull-down holds down (through 1e15 ohm, or 100 Mohm, the pin stayed low on
* the soft start's time constant alone, so the case could not tell whether the pull-down was there; without
* it, 10 Mohm gives VREG 1.2-1.3 V; docs/failures.md, 36). EN_VCO is high throughout.
* Load on VREG as in ldo_start: the bias block and a sink for the macro's constant load, 21 mA at 1.5 V.
* Figure: vreg_open_v, VREG at 39.9 us.
.include spice/ldo.sp
VDD vdd 0 pwl(0 0 10n {vdd})
VREFS vrefs 0 1.2
RREF vrefs vref 10meg
VEN en 0 pwl(0 0 5u 0 5.001u {vdig})
VENV envco 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref envco nb vb vbi vvar env envb bias
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
* rshunt 1e12 (1.2 pA from the VREF pin, against the 10 Mohm path's 120 nA): with the bias block's VVAR
* divider and cascode gates on the pin, the operating point at VDD 0 failed at ff_cold without it
.option method=gear rshunt=1e12
* Maximum step 10 ns: gear's error control takes the edges in small steps; at tt the figures agreed with a
* 2 ns maximum within 2 ns of t_start and 1 uV of VREG, in 0.26 of the time (docs/failures.md, 55).
.control
tran 10n 40u
meas tran vreg_open_v find v(vreg) at=39.9u
.endc
.end
