// run_lo24_model: the model bench's driver of model/lo24_model.sv (benches/model.py runs it under Icarus).
//   +point +vdd=V +vtune=V +code=K  EN_LDO rises at 1 ns; EN_VCO 1 ns after the rail is up; prints the rail
//                                   and lock delays and the output frequency from OUTP's mean period over
//                                   20,000 cycles from 1 ns after lock:
//                                   "point t_rail_us T t_lock_ns T f_outp_hz F f_out_hz F locked L"
//                                   (not locked 1 us after EN_VCO: t_lock_ns nan, f_outp_hz 0, locked 0)
//   +sweep +vdd=V                   every code, VTUNE 0 to 1.2 V in 0.05 V steps, each held the relock time
//                                   and 1 ns: "sweep K VTUNE f_out_hz locked f_lock_hz f_ilft_hz"
`timescale 1ps / 1fs
module run_lo24_model;
  real vdd = 3.3, vtune = 0.6;
  logic en_ldo = 1'b0, en_vco = 1'b0, b1 = 1'b0, b0 = 1'b0;
  real f_out, vreg;
  logic locked, outp, outn;
  int code = 0;
  localparam int CYCLES = 20000;

  lo24_model dut (.VDD(vdd), .VTUNE(vtune), .EN_LDO(en_ldo), .EN_VCO(en_vco), .B1(b1), .B0(b0),
                  .f_out(f_out), .locked(locked), .OUTP(outp), .OUTN(outn), .VREG(vreg));

  initial begin
    real t_ldo, t_rail, t_vco, t_lock, first, last;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "run_lo24_model: no +vdd=");
    if ($test$plusargs("point")) begin
      if (!$value$plusargs("vtune=%f", vtune) || !$value$plusargs("code=%d", code))
        $fatal(1, "run_lo24_model: +point needs +vtune= and +code=");
      {b1, b0} = code[1:0];
      #1000;
      en_ldo = 1'b1;
      t_ldo = $realtime;
      wait (dut.rail_up === 1'b1);
      t_rail = $realtime;
      #1000;
      en_vco = 1'b1;
      t_vco = $realtime;
      fork
        wait (locked === 1'b1);
        #(1e6);
      join_any
      disable fork;
      if (locked !== 1'b1) begin  // no output: the model does not lock at this point
        $display("point t_rail_us %.6f t_lock_ns nan f_outp_hz 0 f_out_hz %.6f locked 0", (t_rail - t_ldo) * 1e-6,
                 f_out);
      end else begin
        t_lock = $realtime;
        #1000;
        @(posedge outp) first = $realtime;
        repeat (CYCLES) @(posedge outp);
        last = $realtime;
        $display("point t_rail_us %.6f t_lock_ns %.6f f_outp_hz %.6f f_out_hz %.6f locked %0d",
                 (t_rail - t_ldo) * 1e-6, (t_lock - t_vco) * 1e-3, CYCLES / ((last - first) * 1e-12), f_out, locked);
      end
    end else if ($test$plusargs("sweep")) begin
      en_ldo = 1'b1;
      en_vco = 1'b1;
      wait (dut.rail_up === 1'b1);        // the rail, then the lock time: each point is read after both
      #((dut.P_T_LOCK + 1e-9) * 1e12);    // (a code that is out of lock range at the start cannot hang it)
      for (int k = 0; k < 4; k++)
        for (int i = 0; i <= 24; i++) begin
          {b1, b0} = k[1:0];
          vtune = 0.05 * i;
          #((dut.P_T_RELOCK + 1e-9) * 1e12);
          $display("sweep %0d %.2f %.6f %0d %.6f %.6f", k, vtune, f_out, locked, dut.f_lock, dut.f_ilft);
        end
    end else $fatal(1, "run_lo24_model: give +point or +sweep");
    $finish;
  end
endmodule
