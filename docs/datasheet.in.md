@@HEADER@@

# lo24: 24.00 to 24.25 GHz local-oscillator hard macro, IHP SG13G2 (datasheet)

This datasheet is written by `make datasheet` (tools/datasheet.py) from this template (docs/datasheet.in.md)
and from the runs named below. Every measured figure in it comes from those runs; the design values in
the prose (sizes, supplies, levels) are those of the netlists in spice/.

Runs read:

@@SOURCES@@

## What it is

lo24 is a 24.00 to 24.25 GHz local oscillator for an industrial FMCW level-radar sensor chip on IHP SG13G2.
An 8 GHz npn13G2 LC VCO with two band bits (code k = 2 B1 + B0; k up, frequency down) and a tuning input
VTUNE (0 to 1.2 V) drives an injection-locked frequency tripler (ILFT), whose 24 GHz tank feeds a
differential buffer into two 50 ohm loads. The RF core runs from an internal 1.5 V rail, VREG, made by the
macro's own capless LDO from the chip's shared 3.0 to 3.6 V input, so the digital baseband on that input
cannot push the carrier. Every block is a hand-written SPICE subcircuit on the kit's devices (spice/); the
VCO and ILFT cores are drawn (layout/core.tcl) and every bench that runs them runs their extracted
netlists; the coils are lumped models outside the drawn cores.

Main figures of the sign-off run (worst over the five corners): output power {{worst:pout}} into one 50
ohm load ({{limit:pout}}); phase-noise estimate at 1 MHz, 24.125 GHz {{worst:phase_noise}} ({{limit:phase_noise}};
Leeson at the VCO plus 20 log 3, an estimate, valid only while locked); with the FM term of the tuning
network and of the rail {{worst:phase_noise_total}}; band cover margin {{worst:band_cover}}; 8 GHz spur
{{worst:spur_8g}}, 16 GHz spur {{worst:spur_16g}}; frequency shift for input 3.0 to 3.6 V
{{worst:supply_shift}}; input power at 3.3 V, typical {{worst:input_power}}.

```
 VDD 3.0-3.6 V ─┬──────────────────────────────────┐
 VREF 1.2 V ────┤ ldo: ldo_ota, cascoded sg13_hv    │ VREG 1.5 V (internal rail)
 EN_LDO ────────┘ PMOS pass, rsil divider, cmim ────┴───┬──────────────┬───────────────┬──────────┐
 VREF, EN_VCO ────────────────────────────────────► bias: tails (NB), base biases, steering ENV/ENVB,
                                                     VVAR = 0.75 VREF through a follower
 B1 B0 VTUNE ──► vco_core ══ CP/CN ══ coil 0.6 nH      ilft_core ══ TP/TN ══ coil 150 pH
                             CP/CN ──► injection pair (in ilft_core) ──► TP/TN ──► outbuf ══ coil 0.6 nH
                                                                                  (24 GHz tuned load) ──► OUTP, OUTN
```

## Pins

The pins of `.subckt lo24` (spice/lo24.sp), in its order. The logic pins run at the chip's 1.2 V logic
level (1.08 to 1.32 V over the corners).

| Pin | Direction | What |
|---|---|---|
| `VDD` | supply | the chip's shared input, 3.0 to 3.6 V; it reaches only the LDO |
| `VSS` | supply | ground |
| `VREF` | input, analog | 1.20 V reference from the user: the LDO's reference (VREG = 1.25 VREF) and, through the bias block, the varactors' gate bias VVAR = 0.75 VREF; draws no DC load but a 60 nA divider |
| `EN_LDO` | input, logic | enables the LDO (its start-up cases: below) |
| `EN_VCO` | input, logic | steers every RF tail of the VCO and ILFT from its dummy into its pair: low, the oscillators stop and the rail's load stays about the same |
| `B1` | input, logic | band code, high bit: k = 2 B1 + B0, k up, frequency down |
| `B0` | input, logic | band code, low bit |
| `VTUNE` | input, analog | 0 to 1.2 V; up, frequency up |
| `OUTP` | output, RF | 24 GHz, AC-coupled inside the buffer; terminate in 50 ohm to VSS |
| `OUTN` | output, RF | as OUTP, the other phase |

## Supplies

- VDD: 3.0 to 3.6 V (the corners take 3.0 V slow and 3.6 V fast, 3.3 V typical). Input power at 3.3 V,
  typical: {{worst:input_power}} ({{limit:input_power}}).
- VREG: 1.50 V inside the macro (not a pin), from the LDO: a cascoded sg13_hv PMOS pass device under a
  five-transistor OTA, with current-buffer compensation and cmim decoupling. Rejection from VDD: at 10 kHz
  {{worst:psr_10k}} ({{limit:psr_10k}}), least up to 100 MHz {{worst:psr_all}} ({{limit:psr_all}}); its
  noise at 1 MHz {{worst:vreg_noise}}. Over 20 seeded mismatch samples at tt VREG reads from
  {{value:vreg_offset_lo}} to {{value:vreg_offset_hi}} (its offset is untrimmed).
- In every start-up case VREG peaks at {{worst:vreg_peak}} at most (row vreg_peak: {{limit:vreg_peak}}):
  npn13G2 breaks down near 1.6 V. With VREF open VREG stays at {{worst:vreg_open}}.

## Sequencing

1. EN_LDO high with VDD and VREF up; wait for the rail (the table below: the LDO's start-up at each
   corner, from EN_LDO's step or from VDD's ramp to VREG within 1 % of its final value). VVAR, the
   varactors' gate bias, is VREF divided and filtered with a time constant of 30 us (45 us at ss_cold;
   spice/bias.sp). The rail's start disturbs it too, because the VVAR follower's input device loads the
   filter's tap as it powers up, so VVAR settles only several time constants after EN_LDO, whatever
   VREF's lead. With EN_VCO 25 us after EN_LDO, as the control logic sequences it, VVAR is not settled at
   EN_VCO: the output locks, but not yet at its settled frequency for its VTUNE and band code.
2. EN_VCO high. The VCO and the ILFT start and lock. Locked means the output's period is one third of the
   VCO's within 10 ppm over the window judged. The command benches run the macro for 30 ns from EN_VCO
   and judge the window 10 to 30 ns; out, which prints its figures only when locked, printed them at all
   five corners, each at its own band code and VTUNE. The whole macro run for 60 ns from EN_VCO at tt
   locks over its last 20 ns (row typ_lock {{worst:typ_lock}}, 1 = locked).
3. Band change: set B1 B0 and wait for the relock. After a band-code step at 30 ns the macro is locked
   again over the 20 ns window that opens 10 ns after the step (row relock_lock {{worst:relock_lock}}, at
   ff_cold, the corner of the largest swing; `make corners` runs it at all five), with every HBT's Vce at
   most {{worst:soa_vce_relock}} through it.
4. Disable: EN_VCO low stops the oscillators; EN_LDO low turns the rail off.

The control logic rtl/lo_ctrl.sv does this on the reference clock (EN_LDO, a counted rail wait, EN_VCO, a
counted lock wait, READY; the band code latched on a write strobe, READY dropped for a counted relock time).
Its counts are set from the figures below.

LDO start-up (benches/ldo_start.sp): time from the case's event to VREG within 1 % of its value at 40 us,
and VREG's peak, at each corner:

@@STARTUP@@

### The control logic's counts and the model's delays

rtl/lo_ctrl.sv's defaults: a 50 MHz reference clock (the radar PLL's crystal reference; every wait is
counted in its cycles, rounded up) and a rail wait of 25 us (1,250 cycles: 1.3 times the LDO's slowest
start in the table above, the 10 us VDD ramp at ss_cold). It covers VREG's start only: VVAR is still
settling when it ends (Sequencing, step 1). A lock wait of 200 ns (10 cycles) and a relock wait of 200 ns
(10 cycles) stand against the model's longest lock and relock delays below. For another reference, set
CLK_MHZ: the counts and their width follow from it.

The tables below are the sign-off run's benches logic (the control logic against the real-number model at
each corner's parameters: power-up, band change, disable, re-enable, reset in mid-sequence, writes while
not ready), flow (its OpenROAD flow on the kit's 1.2 V cells) and model (the real-number model against the
transistor macro at mid-tune, VTUNE 0.6 V and each corner's band code). The model reads high at every
corner (row model_freq allows 30 MHz): its curve is the VCO's on an ideal 1.5 V rail without the buffer,
and runs at commit e494e14 split the difference into 0.8 to 7.3 MHz from the buffer's load and the start
from noise, and 2.9 to 12.8 MHz from the LDO's rail with the tanks' centre-tap filters, for which the
model has no term.

@@SEQUENCING_BENCHES@@

## What changed from the Ka-band source, and why

The design descends from the sub-harmonic VCO and injection-locked frequency tripler of D. Cabrera, "Low
phase noise mm-wave frequency generation for backhauling applications on BiCMOS technology", doctoral
thesis, University of Bordeaux, 2015 (chapter 4.3): a bipolar VCO near 10 GHz followed by a tripler whose
ILO, tuned near three times the VCO, locks to the third harmonic of a current-biased injection pair, for a
Ka-band backhaul link near 31 GHz on a 0.25 um SiGe:C process from a 2.5 V supply, with a diode varactor
and a 0.5 to 4.5 V tuning voltage. lo24 moves that source to the 24.00 to 24.25 GHz band on IHP SG13G2:

- **A regulated 1.5 V core.** npn13G2 breaks down near 1.6 V, so the core cannot run from a 2.5 V rail or
  from the 3.0 to 3.6 V input. The VCO, the ILFT, the buffer and the bias block run from VREG = 1.50 V; the
  rows on every HBT hold its Vce while it conducts to {{limit:soa_vce}} (worst {{worst:soa_vce}} in band,
  {{worst:soa_vce_swing}} at the largest swing) and its forward base-collector voltage to
  {{limit:soa_vbc}} (worst {{worst:soa_vbc_swing}}, at the largest swing). Every RF tail is steered between its pair and a dummy,
  so the rail sees nearly one load whether the oscillators are off, starting or locked.
- **MOS varactors beside a fixed cmim.** The kit has no diode varactor, so each tank tunes with AC-coupled
  sg13_lv NMOS varactors (inversion mode: gates at VVAR, the tied source and drain at VTUNE) beside a fixed
  cap_cmim and two switched cmim units (the band bits). A 1.2 V tuning input and the MOS varactor's
  capacitance ratio give a narrower range a code than the source's 10 % (about 5 to 6 %), so four codes
  cover the band with overlap. The tank was sized with the fixed-plus-variable capacitance equations of
  the thesis (chapter 2.3.3, equations 2.13 to 2.23), below.
- **An LDO for the shared input.** The source had a supply of its own; here the input is shared with the
  digital baseband. The macro's own LDO rejects it (the rows above) and the whole macro's frequency
  moves {{worst:supply_shift}} for input 3.0 to 3.6 V ({{limit:supply_shift}}).
- **24 GHz band and a 50 ohm output.** The ILFT's 150 pH tank and a buffer with a 24 GHz tuned load drive
  two 50 ohm loads.

### The fixed-plus-variable capacitance equations (thesis, chapter 2.3.3)

For a tuning range TR between f_min and f_max, and a varactor whose capacitance ratio beta is a property of
the technology:

- TR = 2 (f_max - f_min) / (f_max + f_min) x 100 (2.13)
- Delta C = C_max - C_min, with C = 1 / ((2 pi f)^2 L) at f_min and f_max (2.14)
- beta = c_max / c_min (2.15); dc = c_max - c_min = (beta - 1) c_min (2.16)
- c_o = (c_max + c_min) / 2 = c_min (beta + 1) / 2 (2.17); c_min = 2 c_o / (beta + 1) (2.18)
- dc = 2 c_o (beta - 1) / (beta + 1) (2.19); c_o = (dc / 2) (beta + 1) / (beta - 1) (2.20)
- with the varactor giving all of Delta C: c_o = (Delta C / 2) (beta + 1) / (beta - 1) (2.21)
- the fixed capacitance: C_fn = (C_max + C_min) / 2 - (Delta C / 2) (beta + 1) / (beta - 1) (2.22)
- the varactor's largest capacitance: c_jo = c_max = Delta C beta / (beta - 1) (2.23)

With this design's values (C_fn here holds the fixed cmim, the band code's switched units and every
parasitic of the tank; c_jo is the varactor branch's largest differential capacitance):

@@EQUATIONS@@

## Every row at every corner

Each cell holds the run's figure and, in brackets, its margin to the limit in the row's unit (positive:
inside the limit); a row holding at fewer corners leaves the others blank; where a bench prints several
values at one corner (cases, loads) the cell holds the worst. The mismatch column is the worst of the
seeded samples at tt. "Netlists" says which netlist the row's bench ran: in the sign-off run every bench
that runs vco_core or ilft_core runs their merged extracted netlists (signoff/lo24.toml's `extracted` keys),
with each tank lead in series with its coil, and the LDO, the bias block, the buffer and the coils from
their schematics (not drawn), which is why signoff's status reads "on the schematic". The schematic's
own figures for the cores exist at tt only, beside the extracted ones, in docs/corners.md.

@@TABLE@@

## Pending

What is not met or not built yet, as signoff/pending lists it in this work tree (signoff prints each and
does not fail on it):

@@PENDING@@

## Plots

### Output frequency against VTUNE

@@FIG:tuning@@

### The ILFT's lock range against 3 f_VCO

@@FIG:ilft_lock@@

### Output spectrum at tt

@@FIG:spectrum@@

### LDO rejection

@@FIG:psr@@

### LDO start-up

@@FIG:ldo_start@@

### Layouts of the drawn cores

@@FIG:layout_vco_core@@

@@FIG:layout_ilft_core@@

### Layout of the control logic

@@FIG:lo_ctrl_layout@@

## Notes

- Phase noise is an estimate: Leeson's 1/f^2 form at the VCO, 10 log[(2FkT/Psig)(f0/(2Q df))^2], plus
  20 log 3, with the loaded Q from .ac, F from .noise and Psig from the transient (benches/pn.py), valid only
  while locked. The project's own rows add the FM term of the tuning network's resistor noise and of the
  rail (benches/fm_noise.py).
- The coils are lumped models (Q 15) outside the drawn cores; Magic extracts no inductance.
