# Design failures met

Each failure met while designing rodeo-null: symptom, cause, fix. Figures are from the schematic
(before the drawn core) unless the section says extracted, and name the bench and corner that
showed them. Newest at the end of each block's list.

## Whole circuit (first circuit)

1. **Notch run over its time budget.** Symptom: the first notch run (416 ns, gear, reltol 1e-4) had
   not finished after 40 minutes and signoff stopped it. Cause: 88 accepted time points a
   nanosecond, 5 iterations each, about 13 ms an iteration for ~1 060 MOS (measured on the first
   24 ns of the same deck: 10 668 iterations). Fix: the whole-circuit decks set trapezoidal
   integration, reltol 1e-3 and the KLU solver (3 636 iterations for the same 24 ns) and the notch
   run is 368 ns long: one notch run now takes 12.9 min at tt.
2. **Off window below the open loop.** Symptom: with en = 0 the output at fLO read 3.4 dB below its
   level at the instant the tone starts (notch, tt), so the rejection read 25.5 dB against an
   open-loop 29.5 dB. Cause: bb's en transmission gates (2 um / 4 um, ~0.5 kohm) across a pair whose
   differential load is 2 x 24 kohm left a loop gain of ~0.5. Fix: 40 um / 80 um gates (~25-50
   ohm): the off window is now the open loop (notch 30.8 dB at tt).
3. **Common-mode loop near instability at high frequency.** Symptom: the canceler's common-mode loop
   (stab, probe at fbgm's outputs) crossed unity near 90 MHz with ~20 deg of margin. Cause: bb's
   pair nodes carry the common mode with only 4 pF to ground each, so the loop (gain ~1.5 L0, no
   baseband pole) stays high up to the RF poles. Fix: 16 pF per node; the high crossing moved to
   35 MHz with 62 deg.
4. **Common-mode loop with little margin at low frequency.** Symptom: the same loop crosses unity
   again at 0.24 MHz with 21 deg of margin (stab, tt); amp_a's and the tia's common-mode loops,
   nested inside it, read 21 and 24 deg; the startup bench's nodes still ring at 3 us. Cause: the
   loop is a band-pass with two zeros below 1 MHz (fbgm's input coupling, 0.5 MHz, and bb's CMFB,
   whose loop gain above its pole is GBW/f whatever its DC gain), so it rises through unity with
   ~150 deg of phase lead. Fix: bb cancels each pair's common-mode current at every frequency
   (a 1/32 copy of both paths' mirror currents into a shared NMOS diode, copied out of both nodes),
   so the loop's gain falls to the cancellation's mismatch: no crossing at tt (peak -3.8 dB), 99.9
   deg at ss_hot (run A). A what-if with the copies 10 % too wide (over-cancelled) gave 5 deg, so
   the nominal error sits on the under-cancelled side.
5. **Start-up: tia reference dead.** Symptom: the tia's conveyor stayed off for 2.2 us after the
   supply ramp (startup, tt: node ibtia at vdd, tip at 20 mV). Cause: the reference loop vb ->
   xmcd/xmc2 -> vp -> xmp3 -> vb has a zero-current state. Fix: start-up device xmst (vdd to vb,
   gate ibtia), off once running.
6. **Start-up: vx pulled to ground.** Symptom: vx ended 148 mV below its operating point (startup,
   tt). Cause: in bb, the cascode MCC is gated by vcg, which MPR (gate pbb) feeds: with vcg = 0 no
   current flows and MSR pulls vx down. First fix: a pull-up XMSTV on vcg gated by pbb; at ss_cold
   vx still ended 116 mV low, the stuck state's pbb - vcg (0.49 V) being near the threshold. Fix:
   XMSTV is driven by an inverter on vcg (XKN against a ~1 uA XKP), on below ~0.4 V and off when
   running (vx -9.7 mV at ss_cold at 3 us, run A: still settling, see startup).
7. **Loop probes read positive feedback at 100 kHz.** Symptom: the first stab bench, probing one
   side of amp_a and of the tia, read |T| ~ 3 with arg T ~ 180 deg at 100 kHz. Cause: with the
   clock frozen the canceler's differential loop closes at DC as a static loop, and a one-sided
   probe mixes the differential and common-mode loops. Fix: amp_a's and the tia's loops are probed
   on both sides (dm and cm) with en = 0, which opens only the differential canceler loop.
8. **No notch in 3fLO mode.** Symptom: notch3 at tt read 0.08 dB; the output grew from 257 to 480
   mV peak-to-peak while en = 1. Cause: with no up rotation the loop phase at 3fLO is near
   180 deg against the image loop. Fix: the per-mode up rotation ROT3 = 2 (14.5 dB at tt; ROT3 = 5
   12.6 dB). Three runs fit the loop through 3fLO itself at only L0 = 2.2 with images r = 0.55
   (README, loop measurements): the depth rests on the 5fLO image, which is still open (DR6).
9. **Frozen canceler loop turned positive during reset.** Symptom: in a start-up run with a 4 %
   source asymmetry the circuit broke into a +-300-400 mV differential oscillation (found while
   bb was first cut). Cause: the clock generator's half-slot latches had no reset, so with rst_n
   low and the clock stopped rn/un could hold phases four slots away from rp/up (rn6 with un2 was
   seen): the frozen down and up patterns then have opposite signs. Fix: the latches take the
   internal reset (dlhrq), so all four groups hold phase 0 in reset; cost 808 MOS against 758 and
   4 ps of the ss_hot re-timing margin (95.8 ps: retime_margin pending).
10. **stab's ss_cold operating point by the transient fallback.** Symptom: signoff noted that an
   operating point of the stab bench converged only by ngspice's transient fallback (ss_cold).
   Fix: KLU; the operating point then converges directly, to the same figures.
11. **A figure-like error line.** Symptom: benches/dft.py's error text "unknown mode k = 2" would
   read as a figure. Fix: error texts never hold " = ".

## Down path (dcore, bb, bias; first cut)

1. vx sat 48 mV high: bb's replica CG source ran ~8 uA over its sink (an L = 0.3 um NMOS at 0.55 V
   VDS draws more than one at vx). Fix: cascode MCC gated by vcg so MB3 sits at vx.
2. CMFB tail in triode (1.7 mV margin): pair VGS high and dense PMOS bias. Fix: wider pair, half
   the PMOS bias density (144 mV).
3. vx proportional to vdd put iout at 193 mV (ss_cold) and 262 mV (ff_cold). Fix: mixed
   vdd/diode divider, 216-235 mV.
4. dcore OTA output device at 14, then 39 mV margin (ss_cold). Fix: wider followers, pair L 0.5 ->
   0.2 um (98 mV).
5. ibup at 47 uA instead of 40 (DIBL at the higher drain voltage, L = 1 um, and the PMOS mirror at
   L = 0.5 um). Fix: PMOS L = 1 um and a trimmed width (39 uA).
6. g_u 1.26 mS at 120 uA a unit. Fix: 150 uA a unit, 1.37 mS.
7. CG Zin 102 ohm with no cell attached. Fix: CG 460 um at 430 uA (97 ohm).

## Up path (upmix, tia, fbgm; first cut)

1. Large top offset (-33 to -67 mV): a plain diode reference put 10-18 % error on the conveyor's
   sink and source (NMOS gm/gds ~17 at 0.25 V). Fix: the reference sits under a common-gate
   replica at the tip level (matching within ~1.5 %).
2. Cell drain levels off from tip (0.235 against 0.26 V, cells ~7 % hot): wrong replica mirror
   current and VSD 0.95 against 0.5 V. Fix: retuned Rb and the return-resistor lengths.
3. g_uu only 0.33 mS: switch on-resistance ~0.44 kohm against a 440 ohm DC return. Fix: unit
   current 100 -> 64 uA (larger return resistor), conveyor 0.64 -> 0.96 mA.
4. fbgm 1 dB point at +-2.8 mA and output resistance 535 ohm. Fix: NMOS L = 0.5 um, PMOS L = 0.3
   um, ~45-49 ohm degeneration, 3.5 mA a side, 15 pF coupling.
5. TIA transimpedance -3 dB at 138 MHz, -29 deg at fLO (fbgm's 3.4 pF input on the inverter).
   Fix: inverter current x1.25, CF 1.0 -> 0.8 pF (not yet enough at the slow corners).

## bb common-mode cancellation (first cut)

1. CMFB tail in triode with the real vcmref (0.726 V tt): the PMOS pair's tail sat at cms + VSG.
   Fix: an NMOS pair.
2. 10-20 mV common-mode offset: DIBL from MCA's drain at vdd. Fix: MCE equalises the pair's drains.
3. +11 to +25 mV offset: tail and fixed source ratioed from different references. Fix: a replica
   of one CMFB half (pff).
4. bb stuck near 0 V at start-up (tia railed, ngspice abort at 263 ns): the CMFB needed pbb, which
   waits for vcg. Fix: tails from MNB and start-up followers MSU on each node.
5. Halving CG to 8 pF made the startup bench abort at 54 ns: kept 16 pF.

## Clock generator (first cut)

1. About 1 080 MOS estimated with per-line latches. Fix: decode after the registers.
2. 864-882 MOS with a rotation (abc minimised Liberty area). Fix: a Liberty with MOS counts as
   areas, and a hand-built nand3 decoder.
3. ckp/ckn gap 205 ps (NOR feedback taken after the buf_16 drivers). Fix: feedback from the NOR
   outputs with nor2_2 (42 ps).
4. rp lines only 9-13 ps before ckp at ss (one delayed clock for flops and latches). Fix: separate
   delays (98 ps).
5. 0.18 ns line-to-line spread from the mapped decoder. Fix: one nand3 a line (150 ps margin).
6. Up lines 0.42 ns late at ss_cold with a rotation (an adder before the decoder). Fix: the up
   phase in its own flops.
7. Failed meas calls voided the margin runs. Fix: each measurement checked before use.
8. retime_margin 95.8 ps at ss_hot (rn/un on only 95.8 ps before their ckn half; 485 ps after it),
   since the half-slot latches took their reset. Cause: the latches' gate came through a delay
   cell (dlygate4sd1), which only moved the ckn-half lines later. Fix: a buf_1 there (the latch
   then also closes earlier, away from the flops' change): 171.6 / 139.3 / 147.7 / 108.5 ps at
   tt / ss_hot / ss_cold / ff_cold (clk_margin, schematic, 2026-12-20).

## Corners redesign

1. **The first circuit's notch read while it still settled.** Symptom: with the notch post's
   stationarity check (DR13), the first circuit's own tt run (windows moved after the fast-settle
   pulse, 2026-12-20) was refused: its residual at fLO still crept 0.9 dB across the on window
   (-49.5 to -48.7 dBV per LO period from 272 to 336 ns), and under mismatch the leak window's mean
   drifted 0.14-0.77 of the residual's size into the bin. Cause: slow nodes (DR13). Fix: the
   corners redesign's circuit; the post now refuses such windows.
2. **ss_cold operating point lost in the whole circuit.** Symptom: the notch deck's operating
   point at ss_cold failed (gmin and source stepping, then "timestep too small" in the transient
   fallback) with the blocks half-way through the corners redesign (integration run, 00:25).
   Cause: bias's cascode bias vcn was fed from the core and had its own zero-current state, which
   the solver found from the cells' node sets. Fix: the cascode biases come from resistor-fed
   diodes; op_core then converges at the four locked corners.
3. **The loop still settling in the on window at the slow corners.** Symptom: notch at ss_hot
   and ss_cold refused (on window's residual 4.20 / 3.73 dB apart between its halves; runs
   2026-12-21 03:36). Per LO period the residual fell 3.2 / 2.2 dB every 16 ns through the window:
   a closed-loop time constant of 40 / 53 ns (tt 25 ns), against the plan's 10-25 ns. Cause: bb's
   pole (0.35 MHz at the slow corners) with a loop gain of 19-28. Fix: bb's node capacitance
   halved (CF and the gate capacitors; fb ~0.78 MHz) and the on window 32 ns later (128 ns after
   the tone starts): tau 17.8 / 21.4 ns, halves 0.05 / 0.19 dB (ss_hot / ss_cold).
4. **The 3fLO notch still moving.** Symptom: notch3 at tt refused (8.4 dB between the halves);
   the residual passed a minimum of -47 dBV at 272 ns and rose again to -37 dBV. Cause: the same
   slow pole with a loop whose phase at 3fLO is far from 0. Fix: as in 3; notch3 with ROT3 = 2
   then reads 16.7 dB with halves 0.06 dB.
5. **Loop gain at ss_cold 25.7 dB against the corners redesign's 26.** Symptom: the notch run at
   ss_cold with the halved capacitance read L = 25.7 dB at -24 deg (tt 33.7, ss_hot 28.8, ff_cold
   31.3). Cause: upmix's g_uu is not held (-30 % at the slow corners against tt). Fix: Z_b 2.0 ->
   2.2 kohm (fb kept): ss_cold 27.6 dB. The spread itself stays (pending loop-gain-spread).
6. **The mismatch bench asked for one sample.** Symptom: ``make mm_range`` stopped with "--samples
   0, or 2 or more". Cause: the sign-off runs no single sample. Fix: the target runs CI's first two
   samples.
7. **Mismatch sample 1 refused in its leak window.** Symptom: notch at tt, CI's sample 1 (run
   2026-12-21 05:26): "the leak window's mean drifts: 0.163 of its figure in the bin". The
   output's DC fell from -10.8 to -7.1 mV across 112-160 ns. Cause: under mismatch the input's DC
   (1 nF board capacitors through the source and A's Zin) settles with ~75 ns after fs releases
   RF; the leak window sat 16-48 ns after that. Fix: every window 64 ns later (leak [208,240] ns):
   sample 1 stationary, 33.4 dB.
8. **The small tone loses 1.16-1.26 dB under the -15 dBm blocker** (blocker, tt, against 1 dB).
   Cause: ~0.8 dB of compression on both tones and ~0.45 dB on the upper one from the loop's
   shaping at 37.5 MHz, which goes as upmix clips (bb swings ~47 mV). Tried: fbgm at twice the
   width (1.13 dB; its lower output resistance cost 1.5 dB of gain); the tia's RF 0.94 -> 1.4 kohm
   with Z_b 2.2 -> 1.47 kohm (0.85 dB, but loop gain 21.6 dB at ss_cold and notch3 not
   stationary). Not fixed: pending blocker-loss.
9. **upmix's range bought with standing current loses the up path's gain at the slow corners.**
   Fourth attempt at 8 (runs of 2026-12-21, 09:15-10:15, not landed). The cells' range is their
   standing current: the PMOS cascode cuts when a cell's current falls by more than the ~22 %
   that the x-sink leaves it (up_lin: a pair's gain -18 % at tt, -40 % at ss_cold for +-50 mV on
   each node). Tried: x-sinks at 0.6 of their width (38 % standing), re-timing switches 2x,
   steering 1.5x, clamp 1.36x: up_lin's pair -3.8 / -6.7 / -5.4 / -3.8 % at tt / ss_hot /
   ss_cold / ff_cold, and the blocker bench at tt 0.80 dB (limit 1), notch at that level 26.5 dB.
   But with the clock running (up_path) g_uu fell 0.290 -> 0.210 mS at ss_hot and 0.390 ->
   0.289 at ss_cold, with 3fLO at tip -48 against -68 dBc; the whole loop then read 19.5 dB at
   ss_hot (notch 20.3 dB) and ss_cold's on window was refused (1.16 dB between halves). Cause,
   as far as was found: the switch node d carries the standing current through the clock gaps
   and zero slots and climbs ~0.2 V higher, where the clamp and the cascode take part of the
   signal; neither a 4x clamp range (0.21 -> 0.245 mS) nor 4-8x the capacitance at d (0.167,
   0.123 mS: it delivers charge late, into the next slot's output) restores it, and any more
   standing current (x-sinks at 0.8: 0.193 mS) does the same. The wider switches also put
   retime_margin under 100 ps (60.6 ps at ss_hot). Not taken; upmix stays as landed. Next: a
   dump switch that takes a cell's current to a node at tip's level in its zero slots (no clamp
   swing), which needs lines of its own from the clock generator.
10. **retime_margin read with lighter phase lines than the schematic's.** Symptom: clk_margin's
   loads were 32 um of switch gate and 20 fF on every phase line; the schematic's up/un lines
   carry 27.2 um and 45 fF of estimated wire (upmix 30 fF, the core 15 fF), its ck lines 128.5 um
   and 130 fF. With the schematic's loads the margin is 94.4 ps at ss_hot (mp_before; tt 166.3,
   ff_cold 107.4). Cause: the bench's loads were written before the cells' wire estimates.
   Fix: the bench carries the schematic's loads line by line, and the up lines' driver is three
   inverters (inv_1, inv_1, inv_8; an inv_8 alone read 45.7 ps, its nand3 being slow; with inv_2
   in the middle a decoder glitch on up2/up6 reached 0.9 vdd in mode 1 at the crossing x_ss_cold_hv
   and read as -1608 ps, the small middle stage keeps it under):
   190.7 / 134.2 / 138.4 / 123.6 ps at tt / ss_hot / ss_cold / ff_cold (clk_margin, schematic,
   2026-12-21), clock generator 840 MOS.

## Drawn core (dcore layout)

Figures: extracted dcore (`make layout`; `signoff sim signoff/dcore.toml dcore_hr3`, or the whole
circuit through signoff/rodeo.toml), 2026-12-21.

1. **First DRC of the layout script.** Symptom: M1.d / M3.d / M4.d (via pads of 0.29 um under the
   minimum area), LU.a/b (taps only at the row ends, 100 um apart), M3.b (notches between pads of
   0.29 um on 0.2 um tracks), off-grid M3 (track ends at half-grid centres). Fix: M1 pads 0.31 um,
   stacked pads 0.4 um, every wire as wide as its pads (0.29 um), tracks at least 0.6 um long,
   taps every 16 um and devices in pieces of at most ~16 um, all coordinates on the 5 nm grid.
2. **Third-harmonic rejection 36.0 dB on the first extracted core** (hr3 row; schematic 56.5 dB).
   Cause: x-node wiring 216-286 fF, not in proportion to the cells' 5 / 7 units (per unit 39.8-40.9
   fF on the 7-unit cells, 43.2-51.2 on the 5-unit ones): the tracks' neighbours and spans and the
   trunks' lengths (to each cell's switch row) differed by cell. A schematic with those capacitors read 40.2 dB, with them in
   proportion 52.8 dB. Fix: see 3 and the design note ("The drawn core").
3. **hr3 27.6-29.7 dB with the re-timing switches in a row of their own.** Cause: the a/b nets
   then ran from that row to each cell's steering row, 17 to 57 fF by cell. Fix: each cell's
   re-timing pair amid its steering row (a/b 16-20 fF); then x trunks of one length beside the
   array with no trunk beside them (neighbouring trunks had put 37 fF more on some x nets),
   array-wide tracks 0.9 um apart and mirrored in the mirrored rows, NMOS and PMOS rows on one
   channel (half the x tracks), and an 18.9 fF MIM ballast on the 7-unit cells' x nodes: x
   wiring 169-174 / 220-222 fF, hr3 43.6 dB at tt and >= 41.2 dB at the four corners (39.9 dB
   with 307-321 / 377-380 fF and a 63 fF ballast).
4. **A small MIM's top plate unconnected (LVS).** Symptom: the 6.5 um ballast's top plate
   matched no net; at 3.55 um also TM1.b. Cause: the PCell draws TopMetal1 0.1 um (6.5 um MIM)
   to 0.515 um (3.55 um) inside a small MIM and around a large one, so the tab stopped short; the
   instance was also off the 5 nm grid. Fix: the tab reaches 1 um (or half the MIM) into the
   plate, a small MIM's tab at its middle and the bottom plate's stack at its corner, every
   instance on the grid.
5. **retime_margin 83.3 ps at ss_hot with the extracted core** (clk_margin, mp_before; 134.2 ps
   with the schematic's estimated loads). Cause: rp lines carry 41-61 fF of extracted wire against
   the 35 fF estimated, on an inv_4. Fix: the rp lines' driver as the up lines' (inv_1, inv_1,
   inv_8): 132.7 ps at ss_hot (clock generator 872 MOS).
6. **notch3's on window refused (halves 0.74 dB) on an earlier drawn core** (notch3, tt; the
   schematic's 0.32 dB passed). Symptom: after the tone starts at 240 ns the 3fLO residual rings
   (per LO period: -46.6 dBV at 288 ns, -33.4 at 336, -37.3 at 384, -36.0 dBV at 416 ns), and
   the window at 368-432 ns still holds it; the loop's phase at 3fLO read -12.5 deg (schematic
   +13.1), with 307-321 fF of x wiring and a 63 fF ballast. Fix: the x wiring of 3 (169-174 fF,
   18.9 fF ballast): loop 15.5 dB at -1.5 deg, halves 0.45 dB, 16.9 dB notch (run H). The
   margin to the post's 0.5 dB is small and stays so.
7. **Magic extracts every finger** (1 251 MOS for the schematic's 155), which would have doubled
   a whole-circuit run's MOS. Fix: scripts/pex_merge.py merges parallel fingers (w summed, ng
   counted, diffusion areas summed by side) and drops shorted dummies; signoff checks that this
   netlist matches the schematic and holds Magic's capacitance (`extracted` in the configurations).

## Clock generator flow
1. **The routed clock generator missed the re-timing window.** The first run of the stock flow
   (every cell dont_touch, 2026-12-21): setup slack -0.069 ns at the slow corner against the 100
   ps DR7 margins, and clk_margin on the routed netlist -1124.9 ps at ss_hot (125.4 ps with its
   wire capacitance removed, 132.7 ps mapped). Cause: each decoder took a bit's complement through
   an inv_1 of its own; with the wire of a bit that loads 14 inputs that complement lagged its bit
   by ~0.2 ns at ss_hot, so at the 4 -> 7 step of mode 1 up6 (and up2) was fully selected for ~0.4
   ns as ckp began; rn/un came ~100 ps late on the same path. Fix: registers and half-slot latches
   with both outputs (dfrbp_1, dlhr_1), each decoder's bit and complement from one cell.
2. **The same, with the adder on Q.** Routed ss_hot rp/up "before" margin 5.2 ps. Cause: Q drove
   the adder, the latch and eight nand3 plus 10 fF, so the bit rose 145 ps after its complement
   fell. Fix: the adder reads Q_N.
3. **Then 78 ps at ss_hot (up2, up4, up0).** Cause: the inv_1 middle stage of the rp/up drivers,
   kept from the mapped netlist's glitch fix. Fix: inv_2 there: 131.7 ps, and 842 MOS mapped (872).
4. **CTS crashed** (signal 11) on the generated clocks, and repair stopped on dont_touch nets
   (RSZ-3006, ODB-0373). The flow skips the clock tree on clk and keeps every cell fixed: it adds
   only fill.

## The model
1. **8.3 s for 512 ns of model time.** Cause: blocks as event-driven modules with real ports; each
   of upmix's eight filters woke the whole chain after it, eight times a step. Fix: explicit order
   (rodeo.eval, rodeo.commit): 3.8 s, the same output.
2. **A race at the step's commit.** Cause: blocks committing in the simulator's order moved their
   outputs and so the inputs of blocks that had not committed yet. Fix: a commit phase that moves
   no output, then the evaluation (now explicit).
3. **amp_a as G + sC at vout missed by 27 %** (Z_vout and the loaded gain, tt). Cause: vout's
   in-situ load is not an RC (fbgm's Cgd ties vout to the tia's output). Fix: a fitted admittance
   Y_o(s), from 15 MHz up (below it the fit missed by 8.6 % at ss_cold).
4. **Windows refused as drifting that were not.** Cause: halves of a window that held whole
   periods of the window's tones but not of each half's (the blocker with tones 37.5 MHz away in
   200 ns halves). Fix: every window sized so that each half holds whole periods of all its tones.
5. **The loop's offsets ran past fLO** (to -60 MHz in absolute frequency) and its first crossover
   was read off a negative frequency. Fix: offsets within +-57 MHz.
6. **A planted fault that the faults check did not count.** bb's gate-oxide capacitors typed 1 um
   long (the baseband pole doubled) made the model ring so that it refused its notch window at
   three corners and printed nothing: an error, where the check wants a row to go from pass to
   fail. Three other slips were run at tt: path 0's 2-unit upmix cell drawn as 5 units moved
   folding from -55 to -31 dB and its 5-unit cell drawn as 2 units to -32 dB (both still met);
   amp_a's feedback resistors 0.72 um long (RF ~0.1 kohm) took the model's gain at fLO -+ 40 MHz
   to 7.7 dB. That one is the planted circuit fault on the model now. The loop's offsets ran to
   fLO - 60.5 MHz, where the board coupling's tail refused a window at ss_cold: now within 57 MHz.
