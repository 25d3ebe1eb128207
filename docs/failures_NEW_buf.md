# Failure notes of the output buffer's repair (design review R5.3), to fold into docs/failures.md

Scratch deck named below: build/scratch/q/q.py in worktree h_buf (not committed), the ILFT core's merged
extracted netlist on its coil (141 pH, 9.0 pH lead) with the candidate outbuf and two 50 ohm loads, the bias
block on an ideal 1.5 V rail, an ideal 8 GHz drive of 0.283 V a side at 24.125 / 3 GHz, code 2, VTUNE 0.6
V, 12 ns from seeded tank noise, figures over the last 6 ns of whole drive periods; its .ac gives the ILFT
tank's resonance with the buffer as load. On the old buffer it read pout -9.69 dBm and spur8 -20.89 dBc at
tt (out: -10.73 and -19.54) and -14.19 dBm and -18.26 dBc at ss_hot (out: -13.14 and -20.00), so it ranks
candidates, and out judges them.

1. On the extracted cores the 75 ohm rppd loads missed pout and spur_8g (CI run of 6cbde52: pout -13.14 dBm
   at ss_hot, -12.14 at ss_cold; spur8 -18.30 dBc at ff_cold, -18.49 at ff_hot, -19.54 at tt). Cause: a
   resistive load passes the tank's 8 GHz content (the injection pair's fundamental, 23 to 30 mV
   differential, which the extracted wiring did not lower) with the same gain as the 24 GHz carrier, and the
   carrier fell with the ILFT's swing, so no coupling or tail current raises the carrier without the spur.
   Fix: a tuned load, a 0.6 nH centre-tapped coil (Q 15 at 24 GHz) from collector to collector with its
   centre tap on VREG, tuned with 96 fF of cmim a side; its impedance at 8 GHz is about a third of that at
   24 GHz. Scratch deck, tt, 8 mA tail: 0.4 nH and no cmim -10.62 dBm and -28.34 dBc (off tune), 0.8 nH
   -7.59 and -25.97, 1.1 nH -6.97 and -24.51, 1.5 nH -6.66 and -23.17 (nearest resonance with the collector's
   own capacitance), 0.8 nH with 54 fF -6.79 and -26.53, 0.6 nH with 96 fF -6.90 and -28.45: a smaller coil
   with more capacitance keeps the power and shunts more of 8 GHz.
2. With the tuned load alone (8 mA tail) pout stayed near the row at ss_hot: -10.95 dBm on the scratch deck
   (spur8 -25.99 dBc). Cause: the pair's output current is near its ft limit. Each base sees the 38 fF
   coupling against its own 50 to 60 fF (Cbe grows with gm), so the base swing is 0.4 of the tank's, and
   more current mostly adds Cbe: a 12 mA tail gave only +1.1 dB (-9.86 dBm), a 12 mA tail on Nx=6 less
   (-10.59 dBm, base swing 59 against 80 mV). A larger coupling buys power but loads the ILFT tank: 54 fF
   with 10 mA gave -9.32 dBm at ss_hot and moved the ILFT's resonance down by 133 MHz (0.57 %), 45 fF with
   12 mA -9.34 dBm and 96 MHz, against 38 MHz for 38 fF with 12 mA. Fix: 12 mA (120 units of the tail and 240
   of the cascode, the same current density, so the cascode's replica bias holds), Nx=4 (peaks 2.8 mA a
   unit at ff_cold on the scratch deck, ICMAX 3.5), coupling kept at 38 fF.
3. At 12 mA the buffer's emitters fell by 41 mV at ss_hot (0.438 to 0.397 V driven, scratch deck): the base
   current grew in the divider's 1.1 k Thevenin resistance and Vbe rose, which takes the cascode's margin
   (buf_c 61 mV at ss_hot before). Fix: bases at 0.88 VREG (rppd 2.0 / 16.2 um, 1.16 k over 8.37 k, Thevenin
   1.0 k, 160 uA a side) in place of 0.86 VREG (1.25 k over 7.6 k); the collectors now sit at VREG, so the
   forward Vbc stays small (buffer at most 0.095 V, out at ff_cold). tails (`signoff sim signoff/lo24.toml
   tails --corner ss_cold` and `--corner ss_hot`, worktree h_buf): buf_t 52.9 and buf_c 108.6 mV at ss_cold,
   56.5 and 70.7 at ss_hot; the row's least is still the injection pair's switch (51.75 mV at ss_hot).

## Attempts at missed limits: pout and spur_8g (design review R5.3)
- Start (CI run of 6cbde52, extracted cores): pout -13.14 dBm ss_hot, -12.14 ss_cold, -10.73 tt, -10.17
  ff_hot, -9.14 ff_cold; spur8 -18.30 dBc ff_cold, -18.49 ff_hot, -19.54 tt, -20.00 ss_hot, -20.52 ss_cold.
- Attempt 1 (notes 1 to 3: tuned 0.6 nH load with 96 fF, 12 mA tail, bases at 0.88 VREG), `signoff sim
  signoff/lo24.toml out --corner CORNER --samples 0`, worktree h_buf: pout -8.59 dBm ss_hot, -7.41 ss_cold,
  -5.70 tt, -4.94 ff_hot, -3.69 ff_cold; spur8 -28.18, -29.15, -28.16, -26.74, -27.16 dBc; spur16 -50.31,
  -49.82, -48.03, -46.16, -45.16 dBc. Met at every corner, with the project's -10 dBm and -22 dBc.
- With attempt 1, the rows that the buffer touches (`signoff sim signoff/lo24.toml BENCH --corner CORNER
  --samples 0`, worktree h_buf): ilft_lock lock_lo_pct and lock_hi_pct 2.5 (the search's budget) and
  lock25_m20 1 at all five corners (f_free 48 MHz lower at tt, 24.767 GHz); tails 56.8 mV tt, 51.8 ss_hot
  (the injection pair's switch, as before), 52.9 ss_cold (the buffer's tail), 59.8 ff_cold; swing at ff_cold
  vce_on_max_v 1.351 V (the buffer's pair) and vbc_max_v 0.319 V; push (vce_on_max_v, vbc_max_v,
  iload_step_ua, vreg_dev_mv) at tt 1.263 V, 0.184 V, 19.6 uA, 0.388 mV (shift 1.317 MHz); ss_hot 1.173,
  0.131, 8.9, 0.254; ss_cold 1.276, 0.101, 13.7, 0.383; ff_hot 1.221, 0.247, 23.3, 0.432 (rail_window met,
  0.501 before); ff_cold 1.353, 0.221, 28.4, 0.612 (rail_window still missed, 0.710 before); relock at
  ff_cold vce 1.354 V, locked; band cover at ss_hot 14.9 MHz (12 before), at ff_cold 475.8 MHz; macro at tt
  pin_mw 73.72 (61.64 before); out at tt with 5 mismatch samples (`--samples 5`): spur16 at most -41.63 dBc.
  ilft_lock's mute_dbm (EN low with the ideal drive left on) rose from -42.5 to -38.1 dBm at tt with the
  buffer's gain; it reads no row.
