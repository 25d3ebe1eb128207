// lo_ctrl: control logic of the lo24 macro, in the chip's 1.2 V digital domain (sg13g2 standard cells), on
// the radar PLL's reference clock.
//
// Sequence: after reset, with en high, EN_LDO rises; after the rail wait EN_VCO rises; after the lock wait
// READY rises. A one-cycle wr latches code_in onto the band pins B1 B0 (band code k = 2 B1 + B0); a change of
// code with EN_VCO up drops READY on the same clock edge as B1 B0 change and holds it low for the relock wait
// (during the lock wait, a change restarts the lock wait). en low: EN_VCO, EN_LDO and READY fall on the next
// edge; en high again starts the whole sequence anew. Every output is a flip-flop: no glitch reaches the
// macro's pins or READY.
//
// rst_n asserts asynchronously and is released through two flip-flops on clk. en, wr and code_in come from
// logic on the same clock (synchronous inputs).
`timescale 1ns / 1ps

module lo_ctrl #(
  // Reference clock, MHz: the crystal reference of the FMCW radar's PLL (50 MHz); every wait below is counted
  // in its cycles, rounded up.
  parameter int CLK_MHZ = 50,
  // The waits, in ns, at the slowest corner with margin. Figures of the CI run of commit b7fb2d1
  // (signoff/lo24.toml's benches ldo_start, macro and relock at the five corners):
  // - rail: the LDO's slowest start-up case, VREG within 1 % of its final value, is 19.0 us (VDD ramp of
  //   10 us with EN_LDO high, ss_cold); the EN_LDO step takes 12.9 us at ss_cold, 8.1 us at tt. 25 us is
  //   1.3 times the slowest case. It covers VREG's start, not VVAR's: the varactors' gate bias is still
  //   settling when it ends (datasheet, Sequencing).
  parameter int T_RAIL_NS = 25_000,
  // - lock: the macro locks within 10 ns of EN_VCO at every corner (macro's lock window 10 to 30 ns from
  //   EN_VCO); VB and VBI settle within 5 ns (bias). 200 ns is over 6 times the window's end.
  parameter int T_LOCK_NS = 200,
  // - relock: after a band step at 30 ns the macro is locked over the last 20 ns of a 60 ns run (relock,
  //   ff_cold; `make corners` runs it at all five), so within 30 ns of the step. 200 ns as for the lock.
  parameter int T_RELOCK_NS = 200,
  // band code after reset
  parameter logic [1:0] CODE_RESET = 2'd0
) (
  input  logic       clk,       // reference clock
  input  logic       rst_n,     // active low, asynchronous assert
  input  logic       en,        // 1: power the macro up and keep it locked
  input  logic       wr,        // one-cycle strobe: latch code_in
  input  logic [1:0] code_in,   // band code k
  output logic       EN_LDO,    // to the macro: LDO on
  output logic       EN_VCO,    // to the macro: oscillators on
  output logic       B1,        // to the macro: band code, high bit
  output logic       B0,        // to the macro: band code, low bit
  // READY: output locked; after power-up its frequency at a fixed VTUNE still settles with VVAR (datasheet,
  // Sequencing)
  output logic       READY
);

  // Waits in whole cycles, rounded up: a wait of N cycles lasts N clock periods from the edge that started it.
  localparam int N_RAIL   = (T_RAIL_NS * CLK_MHZ + 999) / 1000;
  localparam int N_LOCK   = (T_LOCK_NS * CLK_MHZ + 999) / 1000;
  localparam int N_RELOCK = (T_RELOCK_NS * CLK_MHZ + 999) / 1000;
  localparam int N_MAX    = (N_RAIL > N_LOCK) ? ((N_RAIL > N_RELOCK) ? N_RAIL : N_RELOCK)
                                              : ((N_LOCK > N_RELOCK) ? N_LOCK : N_RELOCK);
  localparam int CW       = $clog2(N_MAX + 1);

  typedef enum logic [2:0] {OFF, RAIL, LOCK, RUN, RELOCK} state_t;

  // reset: asynchronous assert, release synchronised to clk
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_i_n = rst_sync[1];

  state_t        state, state_d;
  logic [CW-1:0] cnt, cnt_d;
  logic [1:0]    code, code_d;

  wire new_code = wr && (code_in != code);
  wire cnt_done = (cnt == '0);

  always_comb begin
    state_d = state;
    cnt_d   = cnt_done ? cnt : cnt - 1'b1;
    code_d  = wr ? code_in : code;
    if (!en) begin
      state_d = OFF;
      cnt_d   = '0;
    end else begin
      case (state)
        OFF: begin
          state_d = RAIL;
          cnt_d   = CW'(N_RAIL - 1);
        end
        RAIL:
          if (cnt_done) begin
            state_d = LOCK;
            cnt_d   = CW'(N_LOCK - 1);
          end
        LOCK:
          if (new_code) cnt_d = CW'(N_LOCK - 1);   // not locked yet: the lock wait starts again
          else if (cnt_done) state_d = RUN;
        RUN, RELOCK:
          if (new_code) begin
            state_d = RELOCK;
            cnt_d   = CW'(N_RELOCK - 1);
          end else if (state == RELOCK && cnt_done) state_d = RUN;
        default: state_d = OFF;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      state  <= OFF;
      cnt    <= '0;
      code   <= CODE_RESET;
      EN_LDO <= 1'b0;
      EN_VCO <= 1'b0;
      READY  <= 1'b0;
    end else begin
      state  <= state_d;
      cnt    <= cnt_d;
      code   <= code_d;
      EN_LDO <= (state_d != OFF);
      EN_VCO <= (state_d == LOCK) || (state_d == RUN) || (state_d == RELOCK);
      READY  <= (state_d == RUN);
    end

  assign B1 = code[1];
  assign B0 = code[0];

endmodule
