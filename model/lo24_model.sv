// lo24_model: real-number model of the lo24 LO macro (24.00-24.25 GHz, IHP SG13G2), for Icarus Verilog 13
// (iverilog -g2012 -I model; Icarus 12 runs it too); not for synthesis.
//
// Interface (other views rely on it):
//   inputs  real VDD (V, 3.0-3.6), real VTUNE (V, 0-1.2), logic EN_LDO, EN_VCO, B1, B0 (band code k = 2 B1 + B0)
//   outputs real f_out (Hz, 0 with no output), logic locked, logic OUTP and OUTN = ~OUTP (toggling with period
//           1/f_out while locked, held low otherwise), real VREG (V, 0 while the rail is down)
//   parameters: the define LO24_PARAMS holds the path of one corner's parameter file, default
//           "params/lo24_tt.svh" (found through -I model); e.g. -DLO24_PARAMS='"params/lo24_ss_hot.svh"'.
//           Each file is written by benches/model.py from that corner's block runs, never by hand.
//   Internal reals that testbenches may read: f_lock (the frequency the output locks to, Hz, also while
//           unlocked), f_vco (Hz), f_ilft (the ILFT's free-running frequency, Hz), rail_up, running.
//
// What it models, one equation each (the parameters' names start with P_; each is a figure of a block run):
//   VREG     = P_VREG0 + P_K_LINE (VDD - P_VDD0) once the rail is up      LDO line regulation (two DC runs)
//   f_VCO    = f_ss(VTUNE, k) (1 - delta(VTUNE))                          the VCO on the ideal 1.5 V rail
//   f_lock   = 3 f_VCO + P_K_PUSH (VREG - 1.5 V)                          the tripled VCO, pushed by the rail
//   in range : |3 f_VCO / f_ilft(VTUNE, k) - 1| <= P_LOCK_RANGE           the ILFT's lock range (2.5 %)
//   rail up  : P_T_RAIL after EN_LDO rises                                VREG within 1 % of its final value
//   locked   : in range, P_T_LOCK after the VCO starts (EN_VCO high with the rail up) and P_T_RELOCK after
//              the last band-code change or return into the lock range
//   f_out    = f_lock while locked, else 0; OUTP toggles at f_out from an accumulated phase.
// f_ss and f_ilft are the small-signal resonances of the two tanks on a VTUNE grid (one .ac run at every
// code), delta the large-signal shift of the VCO below its small-signal resonance, measured on fast
// transient runs of the trim's code (the trim's own form: delta depends on VTUNE and hardly on the code).
// Between their points each is interpolated with the monotone cubic of Fritsch and Carlson, as the trim's
// vtune_for does (benches/lo24lib.py), and held at its end values outside them. The model holds for the
// input range 3.0 to 3.6 V; it warns outside it while the rail is up.
`timescale 1ps / 1fs

`ifndef LO24_PARAMS
`define LO24_PARAMS "params/lo24_tt.svh"
`endif

module lo24_model (
    input  real  VDD,
    input  real  VTUNE,
    input  logic EN_LDO,
    input  logic EN_VCO,
    input  logic B1,
    input  logic B0,
    output real  f_out,
    output logic locked,
    output logic OUTP,
    output logic OUTN,
    output real  VREG
);
`include `LO24_PARAMS

  localparam real VREG_NOM = 1.5;  // V: the rail that f_ss, delta and the pushing were measured about
  localparam int TAB_VCO = 0, TAB_ILFT = 1, TAB_DELTA = 2;

  // ------------------------------------------------------------------------------------------ tables
  function automatic real node_v(input int tab, input int i);  // VTUNE of a table's point i (V)
    node_v = (tab == TAB_DELTA) ? p_delta_vtune(i) : p_grid_vtune(i);
  endfunction

  function automatic real node_y(input int tab, input int k, input int i);  // value at point i
    case (tab)
      TAB_VCO:  node_y = p_f_vco_ss(k, i);
      TAB_ILFT: node_y = p_f_ilft_ss(k, i);
      default:  node_y = p_delta(i);
    endcase
  endfunction

  function automatic int nodes(input int tab);
    nodes = (tab == TAB_DELTA) ? P_DELTA_N : P_GRID_N;
  endfunction

  // the slope at point i: the end secants at the ends, inside the weighted harmonic mean of the two secants
  // (0 where they differ in sign), which keeps the cubic monotone between monotone points
  function automatic real slope(input int tab, input int k, input int i);
    real h0, h1, d0, d1, w1, w2;
    int n;
    n = nodes(tab);
    if (i == 0) return (node_y(tab, k, 1) - node_y(tab, k, 0)) / (node_v(tab, 1) - node_v(tab, 0));
    if (i == n - 1)
      return (node_y(tab, k, n - 1) - node_y(tab, k, n - 2)) / (node_v(tab, n - 1) - node_v(tab, n - 2));
    h0 = node_v(tab, i) - node_v(tab, i - 1);
    h1 = node_v(tab, i + 1) - node_v(tab, i);
    d0 = (node_y(tab, k, i) - node_y(tab, k, i - 1)) / h0;
    d1 = (node_y(tab, k, i + 1) - node_y(tab, k, i)) / h1;
    if (d0 * d1 <= 0.0) return 0.0;
    w1 = 2.0 * h1 + h0;
    w2 = h1 + 2.0 * h0;
    return (w1 + w2) / (w1 / d0 + w2 / d1);
  endfunction

  // a table at VTUNE v: the Hermite cubic between its points, held at its end values outside them
  function automatic real interp(input int tab, input int k, input real v);
    int n, i;
    real h, t, m0, m1;
    n = nodes(tab);
    if (v <= node_v(tab, 0)) return node_y(tab, k, 0);
    if (v >= node_v(tab, n - 1)) return node_y(tab, k, n - 1);
    i = 0;
    while (i < n - 2 && v > node_v(tab, i + 1)) i++;
    h  = node_v(tab, i + 1) - node_v(tab, i);
    t  = (v - node_v(tab, i)) / h;
    m0 = slope(tab, k, i);
    m1 = slope(tab, k, i + 1);
    return (2 * t ** 3 - 3 * t ** 2 + 1) * node_y(tab, k, i) + (t ** 3 - 2 * t ** 2 + t) * h * m0
         + (3 * t ** 2 - 2 * t ** 3) * node_y(tab, k, i + 1) + (t ** 3 - t ** 2) * h * m1;
  endfunction

  function automatic real now_s();  // the time in seconds
    return $realtime * 1e-12;
  endfunction

  // ------------------------------------------------------------------------------------------ state
  real  t_ldo_on = 0.0;      // s: EN_LDO's last rise
  real  t_vco_on = 0.0;      // s: the VCO's last start (EN_VCO high with the rail up)
  real  t_disturb = -1.0;    // s: the last band-code change or return into the lock range while running
  logic rail_up = 1'b0;      // VREG within 1 % of its final value
  logic running = 1'b0;      // the VCO runs: EN_VCO high and the rail up
  logic in_range = 1'b0;     // 3 f_VCO inside the ILFT's lock range
  int   code = 0;            // k = 2 B1 + B0
  real  f_vco = 0.0;         // Hz: the VCO
  real  f_ilft = 0.0;        // Hz: the ILFT's free-running frequency
  real  f_lock = 0.0;        // Hz: the output's frequency when locked
  event wake;                // a timer ran out: evaluate again

  initial begin
    f_out  = 0.0;
    VREG   = 0.0;
    locked = 1'b0;
  end

  logic en_ldo_was = 1'b0;   // EN_LDO at the last evaluation

  // Timers: each wakes the evaluation at its due time, the rail P_T_RAIL after EN_LDO's rise, the lock
  // P_T_LOCK after the start and P_T_RELOCK after a disturbance. Each due time only moves later, so a timer
  // armed again while it waits just waits on (plain processes: Icarus 12 aborts on a fork in a task).
  real  due_rail = 0.0, due_lock = 0.0, due_relock = 0.0;  // s
  event arm_rail, arm_lock, arm_relock;

  always begin
    @(arm_rail);
    while (now_s() < due_rail - 1e-15) #((due_rail - now_s()) * 1e12);
    -> wake;
  end

  always begin
    @(arm_lock);
    while (now_s() < due_lock - 1e-15) #((due_lock - now_s()) * 1e12);
    -> wake;
  end

  always begin
    @(arm_relock);
    while (now_s() < due_relock - 1e-15) #((due_relock - now_s()) * 1e12);
    -> wake;
  end

  always @(VDD, VTUNE, EN_LDO, EN_VCO, B1, B0, wake) evaluate();

  task automatic evaluate();
    int   new_code;
    logic was_running, was_in_range;
    real  now;
    now = now_s();
    if (EN_LDO === 1'b1 && !en_ldo_was) begin  // EN_LDO rose: the rail is up P_T_RAIL later
      t_ldo_on = now;
      due_rail = now + P_T_RAIL;
      -> arm_rail;
    end
    en_ldo_was = (EN_LDO === 1'b1);
    // rail: P_T_RAIL after EN_LDO's rise (the timer's own rounding to 1 fs is allowed for)
    rail_up = (EN_LDO === 1'b1) && (now >= t_ldo_on + P_T_RAIL - 1e-15);
    // VREG = VREG0 + k_line (VDD - VDD0) while the rail is up                       (LDO line regulation)
    VREG = rail_up ? P_VREG0 + P_K_LINE * (VDD - P_VDD0) : 0.0;
    if (rail_up && (VDD < 3.0 || VDD > 3.6))
      $warning("lo24_model: VDD = %.3f V is outside the 3.0-3.6 V that the parameters were measured over", VDD);
    new_code = 2 * (B1 === 1'b1) + (B0 === 1'b1);
    // f_VCO = f_ss(VTUNE, k) (1 - delta(VTUNE)) on the ideal 1.5 V rail      (small-signal tank, large-signal shift)
    f_vco  = interp(TAB_VCO, new_code, VTUNE) * (1.0 - interp(TAB_DELTA, 0, VTUNE));
    // f_ilft = the ILFT tank's small-signal resonance                        (its free-running frequency)
    f_ilft = interp(TAB_ILFT, new_code, VTUNE);
    // f_lock = 3 f_VCO + K_push (VREG - 1.5 V)                               (tripled, pushed by the rail)
    f_lock = 3.0 * f_vco + P_K_PUSH * (VREG - VREG_NOM);
    was_running  = running;
    was_in_range = in_range;
    running = rail_up && (EN_VCO === 1'b1);
    // locked only while |3 f_VCO / f_ilft - 1| <= lock range                 (the ILFT's lock range)
    in_range = (f_ilft > 0.0) && ((3.0 * f_vco / f_ilft - 1.0) ** 2 <= P_LOCK_RANGE ** 2);
    if (running && !was_running) begin  // the VCO starts: locked P_T_LOCK later
      t_vco_on = now;
      due_lock = now + P_T_LOCK;
      -> arm_lock;
    end else if (running && (new_code != code || (in_range && !was_in_range))) begin
      t_disturb = now;  // a band-code change, or a return into the lock range: locked P_T_RELOCK later
      due_relock = now + P_T_RELOCK;
      -> arm_relock;
    end
    code = new_code;
    locked = running && in_range && now >= t_vco_on + P_T_LOCK - 1e-15
             && (t_disturb < t_vco_on || now >= t_disturb + P_T_RELOCK - 1e-15);
    // f_out = f_lock while locked, 0 with no output
    f_out = locked ? f_lock : 0.0;
  endtask

  // ------------------------------------------------------------------------------------------ OUTP
  // OUTP from an accumulated phase in cycles (high in its first half): each edge is scheduled at the ideal
  // time of the next half cycle, kept exactly in a real, so the 1 fs rounding of each delay does not add up
  // and the mean period is 1/f_out; a change of f_out carries the phase over at the old frequency.
  real phase = 0.0;  // cycles, 0 to 1
  real t_phase = 0.0;  // s: when phase was last brought up to date
  real f_run = 0.0;  // Hz: the frequency the phase runs at

  initial begin : outp_gen
    real target, t_edge;
    logic timed;
    OUTP = 1'b0;
    OUTN = 1'b1;
    forever begin
      if (f_run <= 0.0) begin
        @(f_out);
        t_phase = now_s();
        phase = 0.0;
      end else begin
        target = (phase < 0.5) ? 0.5 : 1.0;
        t_edge = t_phase + (target - phase) / f_run;
        if (t_edge < now_s()) t_edge = now_s();
        timed = 1'b0;
        fork : tick
          begin
            #((t_edge - now_s()) * 1e12);
            timed = 1'b1;
          end
          @(f_out);
        join_any
        disable tick;
        if (timed) begin  // at a half-cycle edge: the ideal time, not the rounded one
          phase = (target >= 1.0) ? 0.0 : 0.5;
          t_phase = t_edge;
        end else begin  // f_out changed between edges: the phase so far at the old frequency
          phase += f_run * (now_s() - t_phase);
          phase -= $floor(phase);
          t_phase = now_s();
        end
      end
      f_run = f_out;
      if (f_run <= 0.0) phase = 0.0;  // no output: held low, the phase starts again at 0
      OUTP = (f_run > 0.0) && (phase < 0.5);
      OUTN = ~OUTP;
    end
  end
endmodule
