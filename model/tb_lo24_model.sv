// tb_lo24_model: the model's own testbench (`make model`), run once for each corner's parameter file
// (-DLO24_PARAMS='"params/lo24_<corner>.svh"'). It checks the model against its own parameters and
// equations, not against the transistors (that is the model bench, benches/model.py):
//   tuning     f_lock (the frequency the output locks to) rises with VTUNE within each code, and f_out too
//              wherever the output is locked at neighbouring points (0.01 V steps, 0 to 1.2 V)
//   codes      at every VTUNE of that grid, f_lock falls from code k to k + 1 (k up, frequency down)
//   mid-tune   the trim's code locks at VTUNE 0.6 V and the corner's input
//   start-up   EN_LDO with EN_VCO already high: VREG and locked low until the rail is up (P_T_RAIL), then
//              VREG = P_VREG0 + P_K_LINE (VDD - P_VDD0); locked at P_T_RAIL + P_T_LOCK (within 1 ps); no
//              OUTP edge and f_out = 0 before it; EN_VCO after the rail: locked P_T_LOCK after it
//   period     OUTP's mean period over 10,000 cycles is 1/f_out within 1 ppm (two codes)
//   relock     a band-code step while locked drops locked at once for P_T_RELOCK; f_out then that code's
//   disable    EN_VCO low, and EN_LDO low: f_out 0, locked 0, OUTP held low (no edge in 100 ns); VREG 0
//              with EN_LDO low
// It prints each failure, then "<corner>: N passed, M failed", and ends with $fatal on any failure.
`timescale 1ps / 1fs
module tb_lo24_model;
  real vdd, vtune = 0.6;
  logic en_ldo = 1'b0, en_vco = 1'b0, b1 = 1'b0, b0 = 1'b0;
  real f_out, vreg;
  logic locked, outp, outn;
  int passed = 0, failed = 0;
  int edges = 0;

  lo24_model dut (.VDD(vdd), .VTUNE(vtune), .EN_LDO(en_ldo), .EN_VCO(en_vco), .B1(b1), .B0(b0),
                  .f_out(f_out), .locked(locked), .OUTP(outp), .OUTN(outn), .VREG(vreg));

  always @(posedge outp) edges++;

  // a bound on the whole run by simulated time: each sequence waits on the model (the rail, a lock), and a
  // model that never gets there fails here rather than hanging; the run takes under 0.1 ms at every corner
  initial begin
    #1e9;  // 1 ms
    $display("FAIL: the testbench did not end within 1 ms of simulated time (%0d passed, %0d failed)", passed, failed);
    $fatal(1, "tb_lo24_model: did not end within 1 ms of simulated time");
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", dut.P_CORNER, what);
    end
  endtask

  task automatic set_code(input int k);
    {b1, b0} = k[1:0];
  endtask

  function automatic real ps(input real seconds);  // a delay in the time unit (ps)
    return seconds * 1e12;
  endfunction

  // OUTP's mean frequency over N rising edges, from the next one
  task automatic outp_freq(input int n, output real f);
    real first, last;
    @(posedge outp) first = $realtime;
    repeat (n) @(posedge outp);
    last = $realtime;
    f = n / ((last - first) * 1e-12);
  endtask

  initial begin
    real t0, t_up, t_en, t_lk, f_meas, f_prev, f_lock_prev, f_out_prev, f_k[4];
    bit ok, ok_out, had_prev;
    int n0;
    vdd = dut.P_VDD_CORNER;

    // ---- start-up: EN_VCO high first, then EN_LDO
    set_code(dut.P_CODE);
    vtune = 0.6;
    en_vco = 1'b1;
    #1000;
    check(vreg == 0.0 && locked === 1'b0 && f_out == 0.0, "rail down: VREG, locked and f_out are 0");
    en_ldo = 1'b1;
    t0 = $realtime;
    n0 = edges;
    wait (dut.rail_up === 1'b1);
    t_up = $realtime;
    check((t_up - t0) >= ps(dut.P_T_RAIL) - 1.0 && (t_up - t0) <= ps(dut.P_T_RAIL) + 1.0,
          $sformatf("rail up %.3f ns after EN_LDO, P_T_RAIL %.3f ns", (t_up - t0) * 1e-3, dut.P_T_RAIL * 1e9));
    check(vreg == dut.P_VREG0 + dut.P_K_LINE * (vdd - dut.P_VDD0),
          $sformatf("VREG %.6f V once the rail is up, the line regulation's %.6f V", vreg,
                    dut.P_VREG0 + dut.P_K_LINE * (vdd - dut.P_VDD0)));
    wait (locked === 1'b1);
    t_lk = $realtime;
    check((t_lk - t0) >= ps(dut.P_T_RAIL + dut.P_T_LOCK) - 1.0 && (t_lk - t0) <= ps(dut.P_T_RAIL + dut.P_T_LOCK) + 1.0,
          $sformatf("locked %.6f us after EN_LDO with EN_VCO high, P_T_RAIL + P_T_LOCK %.6f us",
                    (t_lk - t0) * 1e-6, (dut.P_T_RAIL + dut.P_T_LOCK) * 1e6));
    check(edges == n0, $sformatf("no OUTP edge before lock (%0d seen)", edges - n0));
    check(f_out > 0.0 && f_out == dut.f_lock, "f_out is f_lock once locked");
    check(locked === 1'b1, "the trim's code locks at VTUNE 0.6 V and the corner's input");

    // ---- period: OUTP's mean period follows f_out
    outp_freq(10000, f_meas);
    check((f_meas / f_out - 1.0) ** 2 < 1e-12,
          $sformatf("OUTP %.3f Hz against f_out %.3f Hz, code %0d", f_meas, f_out, dut.P_CODE));

    // ---- relock: a band-code step while locked
    set_code(dut.P_CODE == 0 ? 1 : dut.P_CODE - 1);
    t0 = $realtime;
    #1;
    check(locked === 1'b0 && f_out == 0.0, "a band-code step drops locked and f_out at once");
    n0 = edges;
    wait (locked === 1'b1);
    check(($realtime - t0) >= ps(dut.P_T_RELOCK) - 1.0 && ($realtime - t0) <= ps(dut.P_T_RELOCK) + 1.0,
          $sformatf("relocked %.3f ns after the code step, P_T_RELOCK %.3f ns", ($realtime - t0) * 1e-3,
                    dut.P_T_RELOCK * 1e9));
    check(edges == n0, "no OUTP edge while relocking");
    check(f_out == dut.f_lock && f_out > 0.0, "f_out is the new code's f_lock after the relock");
    outp_freq(10000, f_meas);
    check((f_meas / f_out - 1.0) ** 2 < 1e-12,
          $sformatf("OUTP %.3f Hz against f_out %.3f Hz after the code step", f_meas, f_out));

    // ---- disable: EN_VCO low
    en_vco = 1'b0;
    #1;
    check(f_out == 0.0 && locked === 1'b0, "EN_VCO low: f_out 0 and locked 0");
    n0 = edges;
    #100000;
    check(edges == n0 && outp === 1'b0, "EN_VCO low: OUTP held low, no edge in 100 ns");
    // EN_VCO again with the rail up: locked P_T_LOCK later
    set_code(dut.P_CODE);
    en_vco = 1'b1;
    t_en = $realtime;
    wait (locked === 1'b1);
    check(($realtime - t_en) >= ps(dut.P_T_LOCK) - 1.0 && ($realtime - t_en) <= ps(dut.P_T_LOCK) + 1.0,
          $sformatf("locked %.3f ns after EN_VCO with the rail up, P_T_LOCK %.3f ns", ($realtime - t_en) * 1e-3,
                    dut.P_T_LOCK * 1e9));
    // EN_LDO low with EN_VCO high
    en_ldo = 1'b0;
    #1;
    check(f_out == 0.0 && locked === 1'b0 && vreg == 0.0, "EN_LDO low: f_out, locked and VREG 0");
    n0 = edges;
    #100000;
    check(edges == n0 && outp === 1'b0, "EN_LDO low: OUTP held low, no edge in 100 ns");

    // ---- tuning and codes: the model's equations over VTUNE (the rail up, EN_VCO high)
    en_ldo = 1'b1;
    wait (locked === 1'b1);
    for (int k = 0; k < 4; k++) begin
      set_code(k);
      ok = 1'b1;
      ok_out = 1'b1;
      had_prev = 1'b0;
      for (int i = 0; i <= 120; i++) begin
        vtune = 0.01 * i;
        #(ps(dut.P_T_RELOCK) + 1000);
        if (i > 0 && !(dut.f_lock > f_lock_prev)) begin
          if (ok) $display("  code %0d: f_lock %.6f GHz at %.2f V, not above %.6f GHz at %.2f V", k,
                           dut.f_lock * 1e-9, vtune, f_lock_prev * 1e-9, vtune - 0.01);
          ok = 1'b0;
        end
        if (locked === 1'b1 && had_prev && !(f_out > f_out_prev)) ok_out = 1'b0;
        had_prev = (locked === 1'b1);
        f_out_prev = f_out;
        f_lock_prev = dut.f_lock;
      end
      check(ok, $sformatf("code %0d: f_lock rises with VTUNE from 0 to 1.2 V", k));
      check(ok_out, $sformatf("code %0d: f_out rises with VTUNE where locked", k));
    end
    ok = 1'b1;
    for (int i = 0; i <= 120; i++) begin
      vtune = 0.01 * i;
      for (int k = 0; k < 4; k++) begin
        set_code(k);
        #1;
        f_k[k] = dut.f_lock;
      end
      for (int k = 0; k < 3; k++)
        if (!(f_k[k] > f_k[k + 1])) begin
          if (ok) $display("  VTUNE %.2f V: code %0d at %.6f GHz, not above code %0d at %.6f GHz", vtune, k,
                           f_k[k] * 1e-9, k + 1, f_k[k + 1] * 1e-9);
          ok = 1'b0;
        end
    end
    check(ok, "codes in order at every VTUNE: f_lock falls from code k to k + 1");

    $display("%s: %0d passed, %0d failed", dut.P_CORNER, passed, failed);
    if (failed > 0) $fatal(1, "tb_lo24_model: %0d checks failed at %s", failed, dut.P_CORNER);
    $finish;
  end
endmodule
