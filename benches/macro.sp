lo24 macro: the whole macro from EN_VCO, with the rail at its operating point
* The run that every command bench makes of the macro (macro, band, pn, out, push, swing, through
* benches/lo24lib.py macro_deck, which sets the code, VTUNE, input, stop time and raw file's name and
* includes the run's header and netlist): lo24 with its LDO, EN_LDO high and EN_VCO low at the operating
* point; EN_VCO rises at 0.1 ns. Oscillation grows from seeded trrandom current noise across each tank,
* never from a kick or a built-in asymmetry. Each output is terminated in 50 ohm to VSS.
* The values of b1v, b0v and vtv below are tt's trimmed code and VTUNE (code 1, 0.422 V: the trim of the CI
* run of 3828531), so that the deck also runs alone with ngspice for a look at the waveforms.
* Tank noise: Gaussian current held ts = 20 ps has the one-sided density 2 sigma^2 ts; sigma = 0.99 uA gives
* 4e-23 A^2/Hz, the 4kT/Rp of a 400 ohm tank (the VCO's Rp at tt), across each tank (0.3 dB down at 8 GHz,
* 3.6 dB at 24 GHz, where the injection drives the tank). The seed is the run's. Each new value is a
* breakpoint: held 10 ps, the run took 22 % longer (docs/failures.md, 55).
* Fixed maximum step 1 ps, T_out/41 (lo24lib.MACRO_TMAX_PS: its frequency error against 0.5 ps is stated
* there). Figures (lo24lib.macro_figures, from the run's raw file):
*   locked, lock_ppm, fout_ghz   over the last 20 ns: |3 T_out/T_VCO - 1| <= 10 ppm
*   pin_mw                       input power from VDD over the last 20 ns
*   vce_on_max_v, vbc_max_v      over every npn13G2 of the macro, from 1 ns after EN_VCO to the end
*   vreg_dev_mv                  largest |VREG - VREG(op)| over the last 20 ns
*   vreg_*ns_v, iload_step_ua    VREG every 20 ns; |mean I(VDD) over the last 20 ns - I(VDD) at op|
.include spice/ldo.sp
.include spice/lo24.sp
.include benches/macro_saves.inc
.param b1v=0 b0v=1 vtv=0.422 vin={vdd}
vdd vdd 0 {vin}
vref vref 0 1.2
ven_ldo en_ldo 0 {vdig}
ven_vco en_vco 0 pulse(0 {vdig} 0.1n 20p 20p 1 2)
vb1 b1 0 {b1v*vdig}
vb0 b0 0 {b0v*vdig}
vtune vtune 0 {vtv}
xdut vdd 0 vref en_ldo en_vco b1 b0 vtune outp outn lo24
rlp outp 0 50
rln outn 0 50
inv xdut.cp xdut.cn dc 0 trrandom(2 20p 0 0.99u 0)
ini xdut.tp xdut.tn dc 0 trrandom(2 20p 0 0.99u 0)
.save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.tp) v(xdut.tn) v(xdut.vreg) i(vdd)
* plain options: the LDO's operating point has one DC solution, and the whole macro's converged at every
* corner, both inputs and every code without nodesets (docs/failures.md, 33)
.options klu
.control
* Where the DC solution fails, ngspice falls back to an operating point by transient, 10 us by default: VVAR
* (60 pF behind 192 kohm, 11.5 us) was then left at 0.834 V instead of 0.900 V, and the VCO ran 0.75 % high
* in a push run at ff_cold, 3.6 V (docs/failures.md, 65). VVAR's filter of VREF now has 30-45 us (the bias
* block; with 200 us, a cut at 40-60 us left push's 3.0 V run at ss_cold 51 MHz high): 1 ms settles every
* node of the macro.
optran 1 1 1 100n 1m 0
tran 1p 60n 0 1p
write macro.raw
.endc
.end
