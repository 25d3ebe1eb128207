// tb_lo_ctrl: rtl/lo_ctrl.sv driving the real-number model of the lo24 macro (model/lo24_model.sv) in one
// simulation (Icarus Verilog, iverilog -g2012 -I model). The model's corner is chosen at compile time by
// LO24_PARAMS (its parameter file), the input supply by VDD_V (the corner's vdd); benches/logic.py compiles
// and runs one simulation for each corner.
//
// Sequences: power-up from reset, band changes (and a write of the same code), disable, a write while
// disabled, re-enable, reset in the rail wait, in the lock wait and while ready, writes in the rail and lock
// waits. Watched throughout, against the model:
//   - EN_VCO rises only with EN_LDO up and the model's rail up;
//   - READY rises only with the model locked, after the model locked again following the last band change,
//     not before the controller's counted wait (lock or relock) and at most 2 cycles after it;
//   - while READY is high the model stays locked, and OUTP toggles at f_out;
//   - EN_VCO or EN_LDO low: f_out 0 and locked 0.
// Each check counts; the last lines are "MODEL rail_us R lock_ns L relock_ns RL" (the model's longest rail,
// lock and relock delays seen in the run: from EN_LDO's rise to its rail, from EN_VCO's rise or the last band
// change to locked) and "RESULT failures N checks M".
`timescale 1ns/1ps

`ifndef VDD_V
`define VDD_V 3.3
`endif
// the model's own rail-up flag (1 once VREG is within 1 % of its final value)
`ifndef RAIL_UP
`define RAIL_UP mdl.rail_up
`endif

module tb_lo_ctrl;
  localparam int  CLK_MHZ = 50;
  localparam real TCLK    = 1000.0 / CLK_MHZ;    // ns
  localparam real VTUNE_V = 0.6;                 // mid-tune

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, wr = 1'b0;
  logic [1:0] code_in = 2'd0;
  wire  EN_LDO, EN_VCO, B1, B0, READY;
  real  vdd = `VDD_V, vtune = VTUNE_V;
  real  f_out;
  wire  locked, OUTP;

  always #(TCLK / 2) clk = ~clk;

  lo_ctrl #(.CLK_MHZ(CLK_MHZ)) dut (.clk, .rst_n, .en, .wr, .code_in, .EN_LDO, .EN_VCO, .B1, .B0, .READY);
  lo24_model mdl (.VDD(vdd), .VTUNE(vtune), .EN_LDO, .EN_VCO, .B1, .B0, .f_out, .locked, .OUTP);

  // the controller's waits in cycles, as it counts them
  int n_rail, n_lock, n_relock;
  initial begin
    n_rail   = dut.N_RAIL;
    n_lock   = dut.N_LOCK;
    n_relock = dut.N_RELOCK;
  end

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------------------------------------------------
  // Watchers
  real t_vco_up = -1.0, t_code = -1.0, t_lock_up = -1.0;
  bit  ran = 0;           // READY has been high since EN_VCO rose: a code change then waits the relock time

  always @(posedge EN_VCO) begin
    t_vco_up = $realtime;
    ran = 0;
    #0.001;
    check(EN_LDO === 1'b1, "EN_VCO rose with EN_LDO low");
    check(`RAIL_UP === 1'b1, "EN_VCO rose before the model's rail was up");
  end

  always @(B1 or B0) t_code = $realtime;

  // the model's own delays as this run sees them, the longest of each (printed for the waits' margins)
  real t_ldo_up = -1.0, rail_max = 0.0, lock_max = 0.0, relock_max = 0.0;
  always @(posedge EN_LDO) t_ldo_up = $realtime;
  always @(posedge `RAIL_UP) if (t_ldo_up >= 0.0 && $realtime - t_ldo_up > rail_max) rail_max = $realtime - t_ldo_up;
  always @(posedge locked) begin
    t_lock_up = $realtime;
    if (t_code > t_vco_up) begin
      if ($realtime - t_code > relock_max) relock_max = $realtime - t_code;
    end else if ($realtime - t_vco_up > lock_max) lock_max = $realtime - t_vco_up;
  end

  always @(posedge READY) begin : ready_rise
    real t_ref, wait_ns;
    #0.001;
    check(locked === 1'b1, "READY rose while the model was not locked");
    check(EN_VCO === 1'b1 && EN_LDO === 1'b1, "READY rose with an enable low");
    if (t_code > t_vco_up) begin
      t_ref = t_code;
      wait_ns = (ran ? n_relock : n_lock) * TCLK;
      check(t_lock_up > t_code, "READY rose before the model relocked after the band change");
    end else begin
      t_ref = t_vco_up;
      wait_ns = n_lock * TCLK;
    end
    check($realtime - t_ref > wait_ns - 0.01, $sformatf("READY %0.1f ns after its wait started, before the wait of %0.1f ns ended", $realtime - t_ref, wait_ns));
    check($realtime - t_ref < wait_ns + 2.0 * TCLK + 0.01, $sformatf("READY %0.1f ns after its wait started, over 2 cycles after the wait of %0.1f ns", $realtime - t_ref, wait_ns));
    ran = 1;
  end

  always @(negedge locked) begin
    #0.001;
    check(READY !== 1'b1, "the model lost lock while READY stayed high");
  end

  always @(negedge EN_VCO or negedge EN_LDO) begin
    #0.001;
    check(f_out == 0.0 && locked !== 1'b1, "f_out or locked not 0 with EN_VCO or EN_LDO low");
  end

  // ---------------------------------------------------------------------------------------------------------
  // Helpers: wait up to n cycles for a pin to reach a level (sampled just after each rising edge)
  task automatic wait_pin(input int which, input bit level, input int n, output bit ok);
    logic v;
    ok = 0;
    repeat (n) begin
      @(posedge clk);
      #0.001;
      case (which)
        0: v = EN_LDO;
        1: v = EN_VCO;
        default: v = READY;
      endcase
      if (v === level) begin
        ok = 1;
        break;
      end
    end
  endtask

  // one-cycle write strobe, set up at the falling edge, taken at the next rising edge
  task automatic write(input logic [1:0] k);
    @(negedge clk);
    wr = 1'b1;
    code_in = k;
    @(negedge clk);
    wr = 1'b0;
  endtask

  // OUTP's edges over 10 ns against f_out (within 2 edges)
  task automatic check_outp(input string tag);
    int edges;
    real expect_edges;
    edges = 0;
    expect_edges = 2.0 * f_out * 10e-9;
    fork
      begin : count
        forever @(OUTP) edges++;
      end
      #10.0 disable count;
    join
    check(f_out > 0.0, {tag, ": f_out 0 while READY"});
    check(edges > expect_edges - 2.5 && edges < expect_edges + 2.5,
          $sformatf("%s: %0d edges of OUTP in 10 ns, f_out %0.4f GHz gives %0.1f", tag, edges, f_out / 1e9,
                    expect_edges));
  endtask

  // From EN_LDO low with en high: EN_LDO, the rail wait, EN_VCO, the lock wait, READY
  task automatic power_up(input string tag);
    bit ok;
    real t_ldo;
    wait_pin(0, 1'b1, 4, ok);
    check(ok, {tag, ": EN_LDO did not rise within 4 cycles"});
    t_ldo = $realtime;
    check(EN_VCO === 1'b0 && READY === 1'b0, {tag, ": EN_VCO or READY up with EN_LDO"});
    wait_pin(1, 1'b1, n_rail + 2, ok);
    check(ok, {tag, ": EN_VCO did not rise within the rail wait"});
    check($realtime - t_ldo > n_rail * TCLK - 0.01, {tag, ": EN_VCO before the rail wait ended"});
    wait_pin(2, 1'b1, n_lock + 3, ok);
    check(ok, {tag, ": READY did not rise within the lock wait"});
    check_outp(tag);
  endtask

  // A band change while ready: READY low and B1 B0 changed on the edge that takes the strobe, READY back
  // after the relock (the watchers judge it against the model)
  task automatic band_change(input logic [1:0] k);
    bit ok;
    write(k);       // returns at the falling edge after the strobe's rising edge
    check(READY === 1'b0, $sformatf("code %0d: READY still high after the write", k));
    check({B1, B0} === k, $sformatf("code %0d: B1 B0 read %b", k, {B1, B0}));
    wait_pin(2, 1'b1, n_relock + 3, ok);
    check(ok, $sformatf("code %0d: READY did not return within the relock wait", k));
    check_outp($sformatf("code %0d", k));
  endtask

  // en low: EN_VCO, EN_LDO and READY fall on the next edge, and the model gives no output
  task automatic disable_now(input string tag);
    @(negedge clk);
    en = 1'b0;
    @(posedge clk);
    #0.001;
    check(EN_VCO === 1'b0 && EN_LDO === 1'b0 && READY === 1'b0, {tag, ": an enable or READY still up"});
    #(2.0 * TCLK);
    check(f_out == 0.0 && locked === 1'b0, {tag, ": f_out or locked not 0 after disable"});
  endtask

  // rst_n low between clock edges: everything falls at once, B1 B0 go to the reset code; then released
  task automatic reset_now(input string tag);
    @(negedge clk);
    #(TCLK / 4);
    rst_n = 1'b0;
    #0.001;
    check(EN_VCO === 1'b0 && EN_LDO === 1'b0 && READY === 1'b0, {tag, ": an enable or READY still up in reset"});
    check({B1, B0} === 2'd0, {tag, ": B1 B0 not at the reset code"});
    #(3.0 * TCLK);
    check(f_out == 0.0 && locked === 1'b0, {tag, ": f_out or locked not 0 in reset"});
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------------------------------------
  initial begin
    bit ok;
    // power-up from reset, en already high
    #(3.0 * TCLK);
    check(EN_LDO === 1'b0 && EN_VCO === 1'b0 && READY === 1'b0, "an output up in reset");
    en = 1'b1;
    #(TCLK / 3);
    rst_n = 1'b1;
    power_up("power-up");

    // band changes while ready, then a write of the code in force: READY stays up
    band_change(2'd1);
    band_change(2'd3);
    band_change(2'd2);
    write(2'd2);
    check(READY === 1'b1, "a write of the same code dropped READY");
    #(5.0 * TCLK);
    check(READY === 1'b1, "READY fell after a write of the same code");
    // two changes two cycles apart: the relock counts from the second
    write(2'd0);
    write(2'd1);
    check({B1, B0} === 2'd1, "back-to-back writes: B1 B0 not at the second code");
    wait_pin(2, 1'b1, n_relock + 3, ok);
    check(ok, "back-to-back writes: READY did not return");

    // disable; a write while disabled latches the code and starts nothing; re-enable
    disable_now("disable");
    write(2'd3);
    check({B1, B0} === 2'd3 && EN_LDO === 1'b0 && EN_VCO === 1'b0 && READY === 1'b0,
          "write while disabled: B1 B0 not latched, or an output rose");
    #(10.0 * TCLK);
    en = 1'b1;
    power_up("re-enable");

    // reset in the middle of the rail wait, of the lock wait and while ready; each followed by a power-up
    reset_now("reset while ready");
    power_up("power-up after reset while ready");
    disable_now("disable before the rail-wait reset");
    en = 1'b1;
    wait_pin(0, 1'b1, 4, ok);
    #(n_rail * TCLK / 2);
    reset_now("reset in the rail wait");
    power_up("power-up after reset in the rail wait");
    disable_now("disable before the lock-wait reset");
    en = 1'b1;
    wait_pin(1, 1'b1, n_rail + 4, ok);
    check(ok, "EN_VCO did not rise before the lock-wait reset");
    reset_now("reset in the lock wait");
    power_up("power-up after reset in the lock wait");

    // writes while not ready: in the rail wait (latched, the sequence goes on), in the lock wait (the lock wait
    // starts again, READY only after the model locked on the new code)
    disable_now("disable before the writes while not ready");
    en = 1'b1;
    wait_pin(0, 1'b1, 4, ok);
    #(n_rail * TCLK / 3);
    write(2'd2);
    check({B1, B0} === 2'd2 && READY === 1'b0 && EN_VCO === 1'b0, "write in the rail wait: B1 B0 not latched, or EN_VCO or READY up");
    wait_pin(1, 1'b1, n_rail + 4, ok);
    check(ok, "EN_VCO did not rise after a write in the rail wait");
    write(2'd1);      // taken one cycle after EN_VCO rose
    check({B1, B0} === 2'd1 && READY === 1'b0, "write in the lock wait: B1 B0 not latched, or READY up");
    wait_pin(2, 1'b1, n_lock + 4, ok);
    check(ok, "READY did not rise after a write in the lock wait");
    check_outp("after a write in the lock wait");

    // en low in the middle of the rail wait, then high: a whole sequence again
    disable_now("disable before the short enable");
    en = 1'b1;
    wait_pin(0, 1'b1, 4, ok);
    #(n_rail * TCLK / 4);
    disable_now("disable in the rail wait");
    en = 1'b1;
    power_up("enable after a disable in the rail wait");
    disable_now("final disable");

    $display("MODEL rail_us %0.4f lock_ns %0.3f relock_ns %0.3f", rail_max / 1e3, lock_max, relock_max);
    $display("RESULT failures %0d checks %0d", failures, checks);
    $finish;
  end

  // a bound by count of cycles on the whole run: 12 rail waits and 2000 cycles more
  initial begin
    repeat (12 * dut.N_RAIL + 2000) @(posedge clk);
    check(0, "the sequence did not end within its cycle budget");
    $display("RESULT failures %0d checks %0d", failures, checks);
    $finish;
  end
endmodule
