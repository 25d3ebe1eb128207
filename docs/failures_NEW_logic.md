## Control logic (rtl/lo_ctrl.sv; benches logic and flow) - notes to fold into docs/failures.md

1. The bench's "write in the lock wait" sequence waited a falling edge more after EN_VCO rose before its write.
   With a lock wait of one cycle (lo_ctrl's T_LOCK_NS set to 5 in a copy, a test of the bench itself, not of
   the design) READY had already risen, the write became a band change with a relock of 10 cycles, and the
   bench's wait of n_lock + 4 cycles reported "READY did not rise after a write in the lock wait". Cause: the
   sequence assumed a lock wait of several cycles. Fix: the write is set up at the first falling edge after
   EN_VCO's rise and taken one cycle after it (tb/tb_lo_ctrl.sv). Shown by iverilog and vvp on
   tb/tb_lo_ctrl.sv with the changed copy and the model's tt parameters, by hand in a scratch folder.
2. Not a failure of the design; a trap of the kit's notes: the flow's GDS here (ORFS in /opt/orfs/flow,
   ihp-sg13g2) has its pin shapes on IHP's pin datatype 2 (Metal2 10/2, Metal3 30/2, TopMetal 126/2 and
   134/2) and none on datatype 16, which the machine's notes name as the flow's pin layer. No copy of pin
   shapes is made before the KLayout DRC. The DRC finds an error planted in a copy of the final GDS (a
   0.1 um Metal2 square: 2 M2.a and 1 M2.d items), so its count of 0 on the real GDS is a count of a deck
   that runs on this layout (run_drc.py --mp=1 --density_thr=1 --no_density, by hand, 2026-12-22).
