psr: supply rejection of the lo24 LDO, VDD to VREG
* .ac from VDD (1 V) to VREG, 10 Hz to 100 MHz. The rail as in the macro: the bias block and a sink for the
* macro's constant load (21 mA at the rail, falling to zero with VREG as in ldo_start, so that the operating
* point's search cannot drive VREG below VSS; its conductance at 1.5 V is nil, so to .ac it is an ideal
* sink), the LDO's own cmim decoupling; EN_LDO and EN_VCO high.
* psr = -20 log |v(vreg)/v(vdd)|; psr_min_db is the least over 10 Hz to 100 MHz.
* psr.txt in the run folder: the curve (frequency, psr), for the datasheet's plot (tools/plots.py).
.include spice/ldo.sp
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 1.2
VEN en 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref en nb vb vbi vvar env envb bias
Bload vreg 0 I = 21m*(1-exp(-max(v(vreg),0)/0.05))
.control
ac dec 50 10 100meg
let psr = -db(v(vreg))
meas ac psr_10k_db find psr at=10k
meas ac psr_1m_db find psr at=1meg
meas ac psr_min_db min psr
wrdata psr.txt psr
.endc
.end
