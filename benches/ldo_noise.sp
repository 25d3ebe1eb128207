ldo_noise: output noise of the lo24 LDO at VREG (design review R5.2)
* The rail as in the macro (as benches/psr.sp): the bias block and a sink for the macro's constant load (21
* mA at the rail, falling to zero with VREG, as in ldo_start, so that the operating point's search cannot
* drive VREG below VSS; its conductance at 1.5 V is nil and it makes no noise), the LDO's own decoupling;
* EN_LDO and EN_VCO high, VREF an ideal 1.2 V. VREG's noise frequency-modulates the VCO through its pushing
* (about 0.3-1.5 MHz/mV at the output), so the figure is the output spectrum; the input source (VDD) only
* names the analysis.
* Solver: the sparse solver, stated here, not KLU (ngspice's .noise is not run with the klu option); the
* run's log reads "Using SPARSE 1.3 as Direct Linear Solver".
* Figures: vreg_noise_1m_nv and vreg_noise_10k_nv, the density at VREG in nV/rtHz at 1 MHz and at 10 kHz
* (one point a decade, 10 kHz to 1 MHz, so both are points of the analysis, not interpolated).
.include spice/ldo.sp
.param iload=21m
.option sparse
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 1.2
VEN en 0 {vdig}
xdut vdd 0 vref en vreg ldo
xbias vreg 0 vref en nb vb vbi vvar env envb bias
Bload vreg 0 I = {iload}*(1-exp(-max(v(vreg),0)/0.05))
.control
noise v(vreg) vdd dec 1 10k 1meg
setplot noise1
let f_10k = frequency[0]
let f_1m = frequency[2]
let vreg_noise_10k_nv = onoise_spectrum[0]*1e9
let vreg_noise_1m_nv = onoise_spectrum[2]*1e9
print f_10k f_1m
print vreg_noise_10k_nv vreg_noise_1m_nv
.endc
.end
