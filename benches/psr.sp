psr: supply rejection of the lo24 LDO, VDD to VREG
* .ac from VDD (1 V) to VREG, 10 Hz to 100 MHz. The rail as in the macro: the bias block and an ideal sink
* for the macro's constant load (21 mA), the LDO's own cmim decoupling; EN_LDO and EN_VCO high.
* psr = -20 log |v(vreg)/v(vdd)|; psr_min_db is the least over 10 Hz to 100 MHz.
.include spice/ldo.sp
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 1.2
VEN en 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 en nb vb vbi vvar env envb bias
IL vreg 0 21m
* operating-point guesses (the op of this level does not always converge from zero)
.nodeset v(vreg)=1.5 v(xdut.fb)=1.2 v(xdut.reff)=1.2 v(xdut.g)={vdd-1.1} v(xdut.x)={vdd-1.1} v(xdut.vc)={vdd-2.2}
* gear: the operating point fell back on the transient op at ss_cold, which failed with trapezoidal steps
.options method=gear
.control
ac dec 50 10 100meg
let psr = -db(v(vreg))
meas ac psr_10k_db find psr at=10k
meas ac psr_1m_db find psr at=1meg
meas ac psr_min_db min psr
.endc
.end
