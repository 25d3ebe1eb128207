"""model: the real-number model (model/lo24_model.sv) against the transistors at the corner (row model_freq).

Block runs for the model's parameters, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR:
- one .ac run (lo24lib.ac_resonances) of both tanks at every code on GRID: f_ss and f_ilft. The
  small-signal curve is S-shaped, nearly all of its rise between 0.4 and 0.7 V (the varactors' C-V): GRID
  steps 0.05 V from 0.3 to 0.8 V and 0.1 V outside. On a plain 0.1 V grid the monotone cubic missed the
  .ac resonance at the midpoints by up to 31 MHz at the output (the VCO at 0.55 V; the ILFT 12.6 MHz at
  0.55 and 0.65 V) and by under 0.8 MHz outside 0.4-0.7 V (tt, docs/failures.md 109);
- the trim search (lo24lib.trim, without its steps to 24.125 GHz, on the same .ac run): the band code;
- fast runs (lo24lib.run_fast) of that code at DELTA_VTUNES (the trim's 0, 0.6 and 1.2 V among them):
  delta = 1 - f_fast / f_ss, as dense as GRID where the small-signal curve bends, since delta takes on
  the small-signal curve's bends (the large-signal curve is smoother);
- the pushing (lo24lib.pushing) at that code and VTUNE 0.6 V: K_push;
- the LDO at 3.0 and 3.6 V DC with its load (modellib.ldo_line): VREG0 and the line regulation;
- the LDO's start-up from EN_LDO (ldo_start.sp's EN-step case, modellib.ldo_start): t_rail;
- the lock run (modellib.lock_deck): the VCO, the ILFT core, the buffer and the bias block on an ideal 1.5 V
  rail from EN_VCO at 0.1 ns (seeded tank noise, no kick), the band code stepping to its neighbour at
  STEP_NS: t_lock and t_relock by lo24lib.lock_time.
It writes the corner's parameter file lo24_<corner>.svh there (modellib.params_text), runs the model under
Icarus at VTUNE 0.6 V, the trim's code and the corner's input (model/run_lo24_model.sv +point: f_out from
OUTP's mean period over 20,000 cycles, and the model's own delays), and sweeps it (+sweep) for tuning.csv;
then the transistor macro at the same point (lo24lib.run_macro, MACRO_NS; its figures fout_ghz, locked and
vreg_dev_mv over the last 20 ns) and its lock time from EN_VCO by the same lo24lib.lock_time as the lock run.
The macro's frequency stands only locked and on a settled rail (design review R2.4): the bench fails when
the macro is not locked over its last 20 ns or VREG moves more than 0.5 mV there. MACRO_NS is 40, not the
command benches' 30: at ss_hot the macro locks 9.6 ns after EN_VCO, so a 30 ns run's window (10 to 30 ns)
opened as it locked and read -10.07 ppm (docs/failures.md 112).
Figures: err_mhz = |f_model - f_macro| (row model_freq), f_model_ghz, f_macro_ghz, macro_locked,
model_locked, code, t_lock_model_ns, t_lock_macro_ns, lock_delay_err_ns (row lock_delay), t_rail_us, and
the parameters' own figures (t_relock_ns, k_push_mhz_per_mv, vreg_v, k_line_mv_per_v, delta_mid_pct). A
model that does not lock at mid-tune has no output there: f_model is 0, err_mhz the macro's whole
frequency, and the bench fails after printing them (it has no lock delay). The last line gives the CPU
time of the bench's runs (ngspice and vvp, one thread each).
tuning.csv (for the datasheet): code, vtune_v on a 0.05 V grid, f_out_model_ghz from the model's sweep
(empty where the model is not locked), f_out_run_ghz = 3 x the fast run's VCO where a fast run of that code
exists at that VTUNE (else empty; the pushing's runs at 1.48 and 1.52 V are left out), and
f_ilft_free_ghz, the .ac run's ILFT resonance as the model interpolates it (its own monotone cubic): the
.ac run's own value at GRID's points, interpolated at 0.05, 0.15, 0.25 and 0.85 to 1.15 V.
"""
import re
import resource
import time

import lo24lib as lib
import modellib as ml

GRID = sorted({i / 10 for i in range(13)} | {round(0.3 + 0.05 * i, 6) for i in range(11)})  # .ac VTUNEs (V)
DELTA_VTUNES = (0.0, 0.2, 0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1.0, 1.2)  # fast runs, trim's code (V)
MID_V = 0.6  # mid-tune: the row's point
STEP_NS, STOP_NS = 16, 24  # the lock run: the band-code step and the end
MACRO_NS = 40  # the macro run: lock window 20 to 40 ns
RAIL_MV = 0.5  # the rail rule over the window (design review R1.4, R2.4)


def body():
    here = lib.corner()
    start = time.time()
    run = ml.run_name(here)  # the commit as the run starts
    # the small-signal resonances of both tanks, every code on the grid
    ac = lib.ac_resonances(here, [k for k in range(4) for _ in GRID], [v for _ in range(4) for v in GRID],
                           name="res_grid")
    code, points = lib.trim(here, interpolate=False, ac=ac)
    # delta = 1 - f_fast / f_ss at the trim's code: its own runs, and more
    fast = {round(v, 6): f for v, f, _ in points}
    for v in DELTA_VTUNES:
        if round(v, 6) not in fast:
            fast[round(v, 6)] = lib.run_fast(here, code, v)
    delta = [1 - fast[round(v, 6)] / ac[(code, round(v, 6))][0] for v in DELTA_VTUNES]
    k_push = lib.pushing(here, code, MID_V)  # MHz/mV at the output
    line = ml.ldo_line(here)
    t_rail_us, _ = ml.ldo_start(here)
    new_code = code - 1 if code > 0 else 1  # the neighbour with less tank capacitance, as relock
    t_lock, t_relock = ml.run_lock(here, code, MID_V, new_code, STEP_NS, STOP_NS)
    vdd0, vdd1 = ml.LINE_VDD
    params = {
        "code": code, "vreg0": line[vdd0], "k_line": (line[vdd1] - line[vdd0]) / (vdd1 - vdd0),
        "t_rail": t_rail_us * 1e-6, "t_lock": t_lock * 1e-9, "t_relock": t_relock * 1e-9,
        "k_push": k_push * 1e9, "grid": GRID,
        "f_vco_ss": [[ac[(k, v)][0] * 1e9 for v in GRID] for k in range(4)],
        "f_ilft_ss": [[ac[(k, v)][1] * 1e9 for v in GRID] for k in range(4)],
        "delta_vtune": list(DELTA_VTUNES), "delta": delta,
    }
    svh = here["dir"] / f"lo24_{here['name']}.svh"
    svh.write_text(ml.params_text(here, params, run))

    # the model under Icarus: at mid-tune, then swept
    sources = ["lo24_model.sv", "run_lo24_model.sv"]
    log = ml.run_icarus(here["dir"], "model_point", svh, "run_lo24_model", sources,
                        ["+point", f"+vdd={here['vdd']}", f"+vtune={MID_V}", f"+code={code}"])
    found = re.search(r"(?m)^point t_rail_us (\S+) t_lock_ns (\S+) f_outp_hz (\S+) f_out_hz (\S+) locked (\d)", log)
    if not found:
        raise lib.BenchError("the model's point run printed no 'point' line (see model_point.log)")
    t_rail_model_us, t_lock_model_ns, f_model = (float(found.group(i)) for i in (1, 2, 3))
    model_locked = int(found.group(5))  # 0: the model has no output at mid-tune, and f_model is 0
    log = ml.run_icarus(here["dir"], "model_sweep", svh, "run_lo24_model", sources,
                        ["+sweep", f"+vdd={here['vdd']}"])
    sweep = re.findall(r"(?m)^sweep (\d) (\S+) (\S+) (\d) (\S+) (\S+)\s*$", log)
    if len(sweep) != 4 * 25:
        raise lib.BenchError(f"the model's sweep printed {len(sweep)} of {4 * 25} lines (see model_sweep.log)")
    rows = ["code,vtune_v,f_out_model_ghz,f_out_run_ghz,f_ilft_free_ghz"]
    for k, v, f_out, locked, _, f_ilft in sweep:
        f_run = fast.get(round(float(v), 6)) if int(k) == code else None
        rows.append(f"{k},{float(v):.2f},{float(f_out) * 1e-9:.6f}" if locked == "1" else f"{k},{float(v):.2f},")
        rows[-1] += f",{3 * f_run:.6f}" if f_run is not None else ","
        rows[-1] += f",{float(f_ilft) * 1e-9:.6f}"
    (here["dir"] / "tuning.csv").write_text("\n".join(rows) + "\n")

    # the transistor macro at the same point, and its lock time by the lock run's measure
    got, raw = lib.run_macro(here, "macro", code, MID_V, stop_ns=MACRO_NS)
    f_macro = got["fout_ghz"] * 1e9
    lib.figure("code", code)
    lib.figure("f_model_ghz", f_model * 1e-9, 7)
    lib.figure("f_macro_ghz", f_macro * 1e-9, 7)
    lib.figure("macro_locked", got["locked"])
    lib.figure("model_locked", model_locked)
    lib.figure("macro_vreg_dev_mv", got["vreg_dev_mv"])
    if got["locked"] != 1 or got["vreg_dev_mv"] > RAIL_MV:
        raise lib.BenchError(f"the macro at mid-tune is not locked over its last 20 ns (locked = {got['locked']}) "
                             f"or VREG moved {got['vreg_dev_mv']:.3f} mV there (at most {RAIL_MV}): its "
                             "frequency is no figure to judge the model by")
    lib.figure("err_mhz", abs(f_model - f_macro) * 1e-6)
    t = raw["time"]
    t_lock_macro = (lib.lock_time(t, raw["v(outp)"] - raw["v(outn)"], raw["v(xdut.cp)"] - raw["v(xdut.cn)"],
                                  ml.EN_NS * 1e-9, t[-1], what="the macro run") - ml.EN_NS * 1e-9) * 1e9
    lib.figure("t_lock_macro_ns", t_lock_macro)
    if not model_locked:
        raise lib.BenchError("the model does not lock at mid-tune, so it has no lock delay (err_mhz above is the "
                             "macro's whole frequency)")
    lib.figure("t_lock_model_ns", t_lock_model_ns)
    lib.figure("lock_delay_err_ns", abs(t_lock_model_ns - t_lock_macro))
    lib.figure("t_relock_ns", t_relock)
    lib.figure("t_rail_us", t_rail_model_us)
    lib.figure("vreg_v", params["vreg0"] + params["k_line"] * (here["vdd"] - vdd0))
    lib.figure("k_line_mv_per_v", params["k_line"] * 1e3)
    lib.figure("k_push_mhz_per_mv", k_push)
    lib.figure("delta_mid_pct", 100 * delta[DELTA_VTUNES.index(MID_V)])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {(cpu.ru_utime + cpu.ru_stime) / 60:.2f} core-minutes of CPU in its runs, "
          f"{(time.time() - start) / 60:.2f} minutes of wall time")


if __name__ == "__main__":
    lib.main(body)
