lo24 macro: the whole macro from EN_VCO, with the rail at its operating point
* The macro lo24 with its LDO, at the corner's input supply, EN_LDO high and EN_VCO low at the operating
* point; EN_VCO rises at 0.1 ns. Oscillation grows from seeded trrandom current noise across each tank,
* never from a kick or a built-in asymmetry. Each output is terminated in 50 ohm to VSS.
* Code and VTUNE (b1v, b0v, vtv) are set for mid-band at tt: the band code and VTUNE that the trim search
* of benches/lo24lib.py chose at tt (see the pn bench's code and vtune_v figures). The command benches
* (band, pn, out, push) run this same deck with their own code, VTUNE, input and stop time.
* Tank noise: Gaussian current held ts = 10 ps has the one-sided density 2 sigma^2 ts; sigma = 1.4 uA gives
* 4e-23 A^2/Hz, the 4kT/Rp of a 400 ohm tank (the VCO's Rp at tt), across each tank. The seed is the run's.
* tmax 0.5 ps is T_out/83. Figures (benches/macro_post.py, from the run's raw file):
*   locked, lock_ppm, fout_ghz   over the last 20 ns: |3 T_out/T_VCO - 1| <= 10 ppm
*   pin_mw                       input power from VDD over the last 20 ns
*   vce_on_max_v, vbc_max_v      over every npn13G2 of the macro, from 1 ns after EN_VCO to the end
*   vreg_dev_mv                  largest |VREG - VREG(op)| over the last 20 ns
*   vreg_*ns_v, iload_step_ua    VREG at 0, 20, 40, 60 ns; |mean I(VDD) over the last 20 ns - I(VDD) at op|
.include spice/ldo.sp
.include spice/lo24.sp
.include benches/macro_saves.inc
.param b1v=1 b0v=0 vtv=0.573 vin={vdd}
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
inv xdut.cp xdut.cn dc 0 trrandom(2 10p 0 1.4u 0)
ini xdut.tp xdut.tn dc 0 trrandom(2 10p 0 1.4u 0)
* the LDO benches' operating-point guesses, at the deck's own input (push runs 3.0 and 3.6 V at every corner)
.nodeset v(xdut.vreg)=1.5 v(xdut.xldo.fb)=1.2 v(xdut.xldo.reff)=1.2 v(xdut.xldo.g)={vin-1.1} v(xdut.xldo.x)={vin-1.1} v(xdut.xldo.vc)={vin-2.2}
.save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.tp) v(xdut.tn) v(xdut.vreg) i(vdd)
* gmin 1e-10 S (default 1e-12): the operating point failed at ff_hot with the default (timestep too small in
* the transient op); 1e-10 S across a junction is 0.15 nA at 1.5 V, nothing beside the mA the macro draws
.options klu gmin=1e-10
.control
tran 0.5p 60n 0 0.5p
write macro.raw
.endc
.end
