* ldo: the capless LDO of lo24. VDD 3.0-3.6 V in, VREG = 1.25 VREF = 1.50 V out, 10-40 mA.
* Level (not a leaf): decks .include it; it instantiates ldo_ota by name.
*
* Loop: ldo_ota (slow, high gain: DC accuracy) drives the pass gate G; a current buffer (Mcb, common
* gate) feeds VREG's AC current through Cc into G, so the pass stage alone holds VREG at high frequency
* (output conductance gm_pass*Cc/C_G) while G stays referred to VDD (supply rejection). A Miller cap from
* VREG to G would make G a divider between VDD and VREG and give away the rejection above crossover.
* Cascode (design review R3.1): P2's gate VC hangs a fixed drop below VDD and is filtered by a cap to VDD,
* so both gates ride VDD and the stack passes only about gds1*gds2/gm2 of the supply. (A gate filtered to
* VSS leaves P1's gds1*VDD in: the cascode alone does not reject, its gate reference does; with it psr_min
* falls from 24.6-26.2 dB to 19.4-20.6 dB.)
* lb = 1 (loop bench only): P2's drain is left on the inner node vo, which benches/ldo_loop.sp joins to
* VREG through its probe (xdut.vo); lb = 0 everywhere else.
.subckt ldo VDD VSS VREF EN VREG lb=0
* --- error amplifier: feedback to INP (OUT rises with it), soft-started reference to INN ---
xota VDD VSS fb reff g eno ldo_ota
* --- pass device and cascode (sg13_hv: VDD - VREG up to 2.1 V) ---
* P1: 1500u/0.45u, Vsg about 1.2-1.4 V at 20 mA; C_G about 2.5 pF. Its size sets the rail's recovery: with
* the current buffer the loop gives VREG an output conductance gm_pass*Cc/C_G and, below the OTA's
* crossover, an inductance C_G/(gm_pass*gm_ota*beta), which rings with the rail's 234 pF (Zout peaked at
* 16 ohm near 28 MHz with 3000u). Half the width halves C_G and loses only about a third of gm_pass: the
* macro's start-up load bump (0.6 mA at 5 ns) then leaves 0.76 instead of 1.25 mV at 24 ns at tt (LDO with
* that load alone), at the cost of 0.2 V more Vsg (VREG 3 mV low from the OTA mirror's Vsd at tt with the
* first OTA's 80 uA tail)
xp1 x g VDD VDD sg13_hv_pmos w=1500u l=0.45u ng=150
* P2: cascode, body at its source x (no body effect: headroom at VDD 3.0 V)
.if (lb == 0)
xp2 VREG vc x x sg13_hv_pmos w=3000u l=0.45u ng=300
.else
xp2 vo vc x x sg13_hv_pmos w=3000u l=0.45u ng=300
.endif
* cascode gate: VC = VDD - two PMOS diode drops (about 2.2 V at tt, tracking P2's Vsg) over 133 k of rhigh
* (10 uA), with 9.6 pF of cmim to VDD against P2's Cgd to VREG. VC follows VDD at DC as well; after a VDD
* ramp the cap's charge leaves through the rhigh in about 1.3 us (a slower VC holds P2 off while the
* loop winds the pass gate down, and VREG overshoots when P2 lets go).
xmv1 nv1 nv1 VDD VDD sg13_hv_pmos w=2u l=1u
xmv2 vc vc nv1 nv1 sg13_hv_pmos w=2u l=1u
xrvb vc VSS VSS rhigh w=0.5u l=45u
xcvf vc VDD cap_cmim w=80u l=80u
* --- feedback divider, rsil: five 200 ohm units (R1 = 1 unit, R2 = 4), 1.5 mA of bleed ---
xr1 VREG fb VSS rsil w=2u l=56.5u
xr2a fb r2a VSS rsil w=2u l=56.5u
xr2b r2a r2b VSS rsil w=2u l=56.5u
xr2c r2b r2c VSS rsil w=2u l=56.5u
xr2d r2c VSS VSS rsil w=2u l=56.5u
* --- VREG decoupling: four 48.6 pF cmim, 194 pF in all ---
xco1 VREG VSS cap_cmim w=180u l=180u
xco2 VREG VSS cap_cmim w=180u l=180u
xco3 VREG VSS cap_cmim w=180u l=180u
xco4 VREG VSS cap_cmim w=180u l=180u
* damper: the loop gives VREG an inductive output impedance below its crossover, L = C_G/(gm_pass gm_ota beta)
* (about 160 nH at tt), which rings with the rail's 234 pF (194 pF here and the cores' centre-tap cmim) near
* 28 MHz, Zout 16 ohm at the peak; the oscillators' start-up load bump (0.6 mA at 5 ns) then left an overshoot
* decaying through push's window. An hv NMOS gate capacitor, 86 pF, whose 5 um channel gives it about 35 ohm
* in series (a lossy capacitor, R near sqrt(L/C) = 26 ohm), damps the peak to 11 ohm and adds 10 to 20 deg
* of phase margin, which pays for the larger Cc below. 20,000 um2 of gate, 1.5 V across 3.3 V oxide.
xcd VSS VREG VSS VSS sg13_hv_nmos w=4000u l=5u ng=400
* --- current-buffer compensation ---
* bias reference: I = (VREF - Vgs(MRF))/RR, 8.7-13.8 uA over the corners, off while RST is high (the switch
* MRSW, gate RSTB). It starts with RST, a microsecond before the OTA is enabled (Q): the CB's start yanks G,
* which the disabled OTA's pull-up absorbs (when it started with the OTA, that kick drove VREG to 1.75 V).
* One DC solution: a follower from VREF over a resistor has no loop. The first cut's Vgs/R reference had a
* second, zero-current solution that only its start-up network excluded; with an ideal current in its place,
* the macro's operating point, which stalled in the solver's gmin steps at some corners (failure 30),
* converged in all ten cases tried. VREF is the bench's clean input,
* so I does not move with VDD (a resistor from VDD did: psr_min fell to 11 dB at 2 MHz). MRF adds
* only a gate to VREF's load. The CB currents into and out of G are copies of I (replica balance below), so
* their small mismatch is an OTA offset that does not move with VDD.
xmra pr pr VDD VDD sg13_hv_pmos w=8u l=2u
xmrf pr VREF ra VSS sg13_hv_nmos w=8u l=2u
xrr ra rr VSS rppd w=0.5u l=50u
xmrsw rr rstb VSS VSS sg13_hv_nmos w=2u l=0.5u
* chain: a copy of I into an hv diode (NB3) over two lv diodes (NB2, NB1)
xmpc nb3 pr VDD VDD sg13_hv_pmos w=8u l=2u
xndh nb3 nb3 nb2 VSS sg13_hv_nmos w=2u l=0.5u
xndm nb2 nb2 nb1 VSS sg13_lv_nmos w=4u l=0.25u
* NDL, MS, MNP: l = 6 um, less gm at the same current (MS's noise into G); S rises with their Vgs, and Mch
* keeps 160 mV over Vdsat at the least G (ss_hot, 40 mA; 225 mV with 4 um)
xndl nb1 nb1 VSS VSS sg13_lv_nmos w=4u l=6u
xmpdc nb1 rst VSS VSS sg13_lv_nmos w=1u l=0.5u
* NB2 held to VSS, 9.6 pF: Mcb's gate noise (the chain's) moves S, which Cc couples into G, and a gate held
* only by the chain's diodes gives away rejection near the loop's crossover (psr_min 13.7-14.6 dB without it)
xcn2 nb2 VSS cap_cmim w=80u l=80u
* current buffer, 84 copies of the chain (0.7-1.2 mA): Mcb (lv, weak inversion, gm 13-21 mS) is the
* common-gate stage, source S, under a narrow hv cascode Mch whose drain is G. Only Mch's small drain
* capacitance to VSS sits on G: capacitance from G to VSS lets G lag VDD and costs supply rejection.
* MS: the sink, 84 copies of NDL. Cc (12.7 pF) takes VREG's AC current into S.
* Mcb's pole gm_cb/Cc sets the phase margin at 40 mA: with 16 copies it left no room for the faster OTA that
* en_recover needs. Cc against C_G (about 2.5 pF) sets the pass stage's output conductance gm_pass*Cc/C_G,
* hence the load-step droop and the rail's recovery after the oscillators' start (push's window): 12.7 pF
* against 5.4 pF takes the overshoot after the start-up dip from 0.67 to 0.16 mV at tt, and VREG returns
* slowly (Cc/(beta gm)) without the overshoot's fall, which the varactor gates' 2 kohm turned into a step
* between the window's halves. Cc is bounded by the phase margin, the CB's pole falling with it: ldo_loop's
* least 49 deg with 12.7 pF, 43 deg with 15 pF. 84 copies keep the CB's pole above the crossover.
xmch g nb3 sc VSS sg13_hv_nmos w=168u l=0.5u ng=84
xmcb sc nb2 s VSS sg13_lv_nmos w=336u l=0.25u ng=84
xms s nb1 VSS VSS sg13_lv_nmos w=336u l=6u ng=84
xcc VREG s cap_cmim w=92u l=92u
* balance: a full-size replica of the CB stack (MNC, MNM, MNP: 84 copies of the chain, as Mch, Mcb, MS)
* feeds the PMOS diode MPD, and MPB, equal to MPD, sources the same current into G: the OTA carries no DC
* load. One to one, not a 1/10.5 replica mirrored up: the mirror multiplied the replica's own noise by 10.5,
* 83 % of VREG's noise at 1 MHz (design review R5.2); 84 copies cost 0.7-1.2 mA more from VDD. The chain's
* noise reaches G through MS and through the balance alike and cancels. MPD's Vsg (about 1.1 V) is near
* MPB's Vsd (the pass device's Vsg), so channel-length modulation cancels too. The replica's mismatch against
* the sink is the largest part of VREG's offset (OTA gm 1.2 mS: 1 uA of imbalance is 1 mV of VREG).
xmnc pbc nb3 dc VSS sg13_hv_nmos w=168u l=0.5u ng=84
xmnm dc nb2 dp VSS sg13_lv_nmos w=336u l=0.25u ng=84
xmnp dp nb1 VSS VSS sg13_lv_nmos w=336u l=6u ng=84
* MPD, MPB: source degeneration, 84 rppd units each (300 ohm, 0.24-0.32 V): the pair's noise current falls
* by about 2.5 in power; MPB keeps 0.47 V over Vdsat at the highest G (ff_hot, 21 mA)
xmpd pbc pbc spd VDD sg13_hv_pmos w=672u l=2u ng=84
xrdd VDD spd VSS rppd w=0.5u l=50u m=84
xmpb g pbc spb VDD sg13_hv_pmos w=672u l=2u ng=84
xrdb VDD spb VSS rppd w=0.5u l=50u m=84
* --- enable and start-up logic (VDD level, rhigh loads of 1.4 uA while pulled low) ---
* POR: VDD sense through rhigh (0.4 VDD, 2.4 uA); it releases above about 1.6-2.0 V
xrp1 VDD pt VSS rhigh w=0.5u l=540u
xrp2 pt VSS VSS rhigh w=0.5u l=360u
* RST = NAND(EN, POR): holds the soft-start cap at VSS while EN is low or VDD is still low
xrrs VDD rst VSS rhigh w=0.5u l=800u
xmr1e rst EN rs1 VSS sg13_hv_nmos w=4u l=0.5u
xmr2p rs1 pt VSS VSS sg13_hv_nmos w=4u l=0.5u
* Q = NAND(EN, REFF above an NMOS threshold): the NMOS-input OTA cannot hold the pass device off with both
* inputs near VSS, so it stays disabled (OUT at VDD) until the soft-started reference is above about
* 0.6 V; an open VREF (pulled to VSS) therefore leaves VREG at 0. ENO = not Q drives the OTA's enable.
xrq VDD q VSS rhigh w=0.5u l=800u
xmq1 q EN q1 VSS sg13_hv_nmos w=4u l=0.5u
xmq2 q1 reff VSS VSS sg13_hv_nmos w=4u l=1u
xmqp eno q VDD VDD sg13_hv_pmos w=2u l=0.5u
xmqn eno q VSS VSS sg13_hv_nmos w=1u l=0.5u
* --- soft start: VREF through a series switch and 540 kohm rhigh into 3 pF (tau about 1.6 us at tt). Above
* the RC's corner (100 kHz) the resistor's noise at REFF goes as sqrt(4kT/R)/(2 pi f C): half the resistor
* and twice the cap take it to 0.7 at 1 MHz (design review R5.2). The cap is bounded by the open-VREF case:
* VREF's leakage must still raise VREG within ldo_open's 40 us when the pull-down is missing (with 6 pF and
* 270 kohm VREG stayed at 0 at tt without it). While RST is high the switch opens
* (VREF draws nothing) and REFF is held at VSS. REFF is a high-impedance node that G (riding VDD) reaches
* through the OTA input's Cgd: its cap must stay large (with 0.43 pF the rejection at 1 MHz fell by 4 dB).
xmrip rstb rst VDD VDD sg13_hv_pmos w=2u l=0.5u
xmrin rstb rst VSS VSS sg13_hv_nmos w=1u l=0.5u
xmss VREF rstb vrs VSS sg13_hv_nmos w=2u l=0.5u
xrss vrs reff VSS rhigh w=0.5u l=170u
xcss reff VSS cap_cmim w=45u l=45u
xmrs reff rst VSS VSS sg13_hv_nmos w=1u l=0.5u
* --- weak pull-down on VREF while enabled (open VREF gives VREG = 0), a fraction of 1 uA ---
xmpv VREF EN VSS VSS sg13_hv_nmos w=0.5u l=40u
.ends ldo
