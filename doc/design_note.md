# Design note: the corners redesign (schematic)

Why each block of rodeo-null is built as it is after the corners redesign. Figures are schematic,
from the block benches named (`signoff sim signoff/rodeo.toml BENCH --corner C`, 2026-12-21) unless
a line says otherwise; the README's block table gives them per corner. Findings DRn are those of
*Design review of the plan* and its reviews of the first circuit.

## What holds the loop gain (DR11, DR12, DR22)
L0 = G_dn Z_b G_up Z_tia gm_f Z_vout. Each factor is held by what sets it, and the resistors that
set the gm's and the impedances are all rppd, so the product is a ratio of one material:
- **Currents** (amp_a, the tia's amplifier, fbgm, bb's sinks) come from bias, which holds its
  outputs within +6.0 / -3.8 % of tt at the four locked corners: I = dVGS / (R2 - R1) from a PMOS
  pair at K = 4 (own wells, cascoded), R1 rhigh and R2 rppd plus a little rsil. rhigh's +-25 %
  corner spread against rppd's +-10 % in the difference cancels the corner; rsil sets the
  temperature slope. The cascode biases come from resistor-fed diodes, not from the core: a
  core-fed cascode bias had its own zero-current state and stopped the whole circuit's operating
  point at ss_cold.
- **gm of dcore's units** is servoed: two 16-unit replicas with gates 12 mV either side of the
  buses' bias run through 16 units' switches into rppd standing in for bb's inputs; loop 2 sets
  vbn so that the delivered gm is 10.56 I_R / (I_R x 1.2 kohm) per 16 units (a ratio of rppd),
  loop 1 sets vbp so that the replica output sits at vx (the DC into iout cancelled at the cell,
  DR9). G_dn follows 1/rppd (-15 / +12 % alone), Z_b follows rppd: G_dn Z_b holds within -6.3 % (dcore_bb, ss_hot).
- **bb's common gates** hold gm, not current: their sinks take ibbb plus a PTAT/RS current from a
  PMOS beta multiplier, so CG Zin stays <= 97 ohm at both ripple extremes at every corner (DR12).
  The node capacitors to ground are NMOS gate capacitance (50u/10u), which moves against MIM and
  rppd over the MOS corners: fb held within -11 / +16 % (MIM alone gave -18 / +26 %). Z_b is
  2.2 kohm and fb ~0.78 MHz at tt (see "Loop speed" below for both).
- **The tia's transimpedance** is RF (rppd, 940 ohm) with the inverter's own Cgd as CF; a DC servo
  holds top at the inverter's trip (the average of top/ton against that of the inverter inputs,
  ~5 MHz crossover, steering the conveyor's source current), so that doubling RF for loop gain and
  range (DR18) did not double the offset that upmix's standing current leaves in RF.
- **gm_f x Z_vout**, what the loop sees of the vout node, holds within +-4.2 % (rfpath), although
  Z_vout alone moves +15 / -12 %: fbgm's degeneration is rppd and its output resistance is part of
  Z_vout.
- **upmix's g_uu** is not yet held: it follows the PMOS cells' gm/ID over temperature (-30 % at
  ss_hot, +25 % at ff_cold). A gm servo like dcore's is the next step (a beta multiplier made it
  worse and was taken out).

## amp_a (DR11, DR19, DR23)
The NMOS gate stays on inp, so RF self-biases the input and the 1 nF board capacitor settles
through the inverter's own gm (DR19). The PMOS gate is AC-coupled (6 pF) and biased from a PMOS
diode at 1/190 of a side's PMOS carrying iba, through 158 kohm of rhigh (0.15 MHz): the PMOS sets
the current, 7.0-8.8 mA over the locked corners. While fs is high a transmission gate shorts that
resistor and a second one shorts RF: with only the NMOS holding inp while the PMOS gate was held,
the board capacitor settled with 0.3 us and start-up took over 2 us at the slow corners (rf_start).

## fbgm (DR11, DR23)
Per side an NMOS and a PMOS device, each at 4.5 mA set from ibf through replicas at 1/225 with their
degeneration (rppd, 42 / 34 ohm), gates AC-coupled through 1.2 pF with 0.29 pF to the own rail as a
divider (that sets gm_f, 19.7 mS at tt, without more current) and 655 kohm rhigh bias resistors
shorted by fs. Cin 0.9 pF (the first fbgm's 3.4 pF made the tia slow, DR21). The linear range is
set by headroom at 1.08 V: 1 dB points >= 5.40 mA at the locked corners (the -15 dBm blocker needs
~3.6 mA a side, x 1.5), 4.64 mA at the crossed x_ff_hot_lv.

## upmix (DR15, DR18)
Per path an NMOS source follower shifts bb down ~0.3 V so the PMOS cells (L = 0.2 um, 100 uA a unit)
have room for rppd degeneration with vcmref >= 0.72 V. At each cell's node x an NMOS sink takes ~80 %
of the DC off the switch path (DR15); a PMOS cascode carries the rest and the signal into the switch
node d; a PMOS clamp at d takes the standing current in zero slots and 50 fF holds d across the
clock gaps; sinks at tip/tin take the standing current of the 17 connected units. The range (DR18)
is the open problem: the cascode swings down only by its standing current (~20 %, capped because the
8 um re-timing switch saturates at ~120-150 uA at ss_cold), so the up path's gain drops ~16 % at tt
and ~35 % at ss_cold over the 47 mV a bb node swings under the -15 dBm blocker (up_lin).

## tia (DR14, DR21)
An NMOS common-gate conveyor per side holds tip at ~0.2 V for upmix's switches and feeds an inverter
TIA whose PMOS gate is AC-coupled (2.9 pF / 350 kohm, fs-shorted) and mirrored from ibtia. Closed
loop -3 dB 693-791 MHz, transimpedance phase -6.9 to -8.0 deg at fLO and -17 to -21 deg at 3fLO,
pm ~78 deg (tia_stab). Mode 1 switches 4.9 pF onto the inverter input and 11 pF onto its output
(second order, f0 ~ 3fLO, Q ~ 1): 5fLO is cut 8.6-9.2 dB more than in mode 0 and the mode-1
transfer at 3fLO sits at -100 to -126 deg (a rotation ROT3 takes it up, DR14).

## dcore and bb: settling and offsets (DR13, DR16)
dcore's bus couplings feed only dcore and sit at ~3 MHz (6 / 25 kohm of rppd): no node of dcore or
bb strays more than 1 mV after the first 16 ns once the clock starts (dcore_bb). bb's mirrors are
1/8 (384u/1u into 48u/1u) and the cancellation devices 12u/4u: the per-pair DC error under CI's
three mismatch samples is ~5.5 uA rms referred to iout (first circuit ~7 uA) and leaves 0.5-1.5 mV
of fLO at vout with the loop closed (dcore_bb, samples 1-3).
## Fast settle (fsgen, DR23)
The couplings that drive vout (amp_a's PMOS gate, the tia's PMOS gate, fbgm's gates) keep corners of
about 0.15 MHz for noise, so their bias resistors are shorted while `fs` is high. The clock generator
brings out its synchronised reset (`rs_n`, one buf_1) and fsgen turns its release into a pulse: a
4 pF cap_cmim held at vdd in reset and discharged through 39 kohm of rppd, read by an inverter. A
counter in the clock generator would have cost 180 MOS (four dfrbpq and their logic: 988 against
808); the timer costs 5 MOS. The pulse is 81-128 ns over the nine corners of benches/crossed.toml
(fsgen bench, schematic), shorter than the plan's ~150 ns; the notch windows start at 208 ns,
after the input's own DC tail (see "Loop speed").

## Windows (DR13)
An AC sweep of an N-path loop means nothing, so every whole-circuit transfer figure is a single-bin
DFT of a transient over whole periods of each frequency it reads (benches/dft.py).
The notch post splits each window into halves of whole LO periods and refuses a window whose
figure moves between them: 0.5 dB for the residual (on) and the open loop (off), a tenth of the
residual for the leak, and a drift of the mean that puts more than a tenth of the figure into the
bin (a ramp of slope s puts |s| / (pi f) there). The first circuit failed it at tt (its residual
crept 0.9 dB across the on window) and in all three mismatch samples (leak drifting).

## Loop speed (DR13, DR22)
With bb's first capacitors (fb ~0.39 MHz) the whole loop closed with tau = 25 ns at tt and 40 / 53
ns at ss_hot / ss_cold (per-LO-period fits of the notch runs, 2026-12-21): the on window, 96 ns
after the tone, was still falling 2-3 dB per LO period at the slow corners. The loop's speed is
about 1 / (2 pi fb (1 + L)) with an effective fb well below bb's own pole, so halving bb's node
capacitance (CF and the gate capacitors) gave 17.8 / 21.4 ns, a factor of 2.2-2.5, and 17-25 ns
over the four corners once Z_b went to 2.2 kohm for the loop gain at ss_cold. The on window
now starts 128 ns after the tone, and the leak window ~100 ns after fs falls, since under mismatch
the input's DC settles with ~75 ns after fs releases RF (CI's sample 1 had drifted 0.16 of its
leak into the bin at 144 ns). A run is 480 ns. The price is the loop's bandwidth: with bb's own
fb, L fb is 17-45 MHz over the corners against the plan's 16 MHz (the closed loop's own speed,
1 / (2 pi tau), is 6-9 MHz); gain40 still reads 16.9 dB at tt and 16.2 at ss_cold.

## Blocker (DR18)
Under a -15 dBm blocker at fLO the small tones 37.5 MHz away lose two parts: ~0.8 dB on both (A's
and fbgm's compression) and ~0.45 dB more on the upper one, where the loop's shaping at that
offset (its phase at fLO is -54 deg at tt) goes away as upmix clips and the loop's incremental
gain falls: 1.24-1.26 dB in all (blocker, tt), against 1 dB. Three changes were run whole at tt:
fbgm at twice the width (1.13 dB; its lower output resistance cost 1.5 dB of gain), fbgm at twice
the current (not run whole: Z_vout 70 -> 50 ohm would cost ~3 dB of canceler-off gain), and the
tia's RF 0.94 -> 1.4 kohm with Z_b 2.2 -> 1.47 kohm, the same L on paper with bb's swing / 1.5:
0.85 dB. That last one was not taken: its loop gain fell to 21.6 dB at ss_cold (notch 22.3 dB)
and 26.2 at ss_hot, and notch3 was no longer stationary (0.93 dB between its halves) with the
tia's extra lag at 3fLO. Taking it needs ROT3 swept again and the slow corners' loop gain back,
which is upmix's g_uu held (DR22). A fourth, on upmix's range itself (*Design failures met*,
corners redesign 9): 38 % of each cell's current through its switches in place of 22 %, with wider
switches, reads 0.80 dB at tt, but with the clock running the up path loses 28 % of g_uu at
ss_hot (the switch node climbs in the gaps and zero slots, where the clamp takes signal), the
loop 19.5 dB there, and the wider switches cost the re-timing margin. The range wants the zero
slots' current dumped at tip's level rather than clamped. Listed (pending blocker-loss).

## Leak under mismatch (DR16)
The tone-free fLO at vout under mismatch comes from each bb pair's differential DC error I_e
(referred to iout). It sits inside the loop like an input at fLO, and the loop settles where the
down path cancels it: leak ~ I_e / G_dn, whatever L is, while the tone's residual falls as 1/L.
With I_e ~5.5 uA rms and G_dn ~3 mS the leak is -49 to -51 dBV against a residual of -54 to -57
dBV: 5 dB above it, not the 15 dB below that the corners redesign set out to reach. Getting there
by matching alone needs I_e below ~0.9 uA (about 40 times the matched devices' area); the
rejection itself is read with the leak subtracted and is met (33-39 dB on CI's samples). Listed
(pending leak-mm).


## The drawn core (dcore layout; DR17)
`layout/dcore.py` reads cells/dcore.spice and draws it with the kit's PCells: devices in rows, one
M3 track per net in each channel, M2 drops, M4 trunks, ports labelled on M4. Figures: extracted
netlist (`make layout`), `signoff run signoff/dcore.toml` and `signoff sim signoff/rodeo.toml
dcore_k3`, 2026-12-21.
- Array: 4 x 17 slots of half units (NMOS 9u/0.13u in five 1.8 um fingers, PMOS 3.5u/0.13u), each
  cell's half units in point-symmetric pairs (r, c) ~ (3-r, 16-c), so every cell's centroid is the
  array's centre; a dummy at each row end, taps at symmetric columns (LU.a/b: 20 um). Each slot
  row is an NMOS row and a PMOS row on one channel (drops down and up; the PMOS half unit 4.0 um
  along the slot so that no two drops share an x). The schematic says the same (xgn ng = 50 / 70,
  the replicas xrnp/xrnm in 1.8 um fingers too); the replicas sit in the bias rows, not in the
  array: their match to the units rests on the same device and fingers, gradients across the
  ~200 um between them are not covered (DR22).
- Switches: each cell's re-timing pair amid its 16 steering switches, a row a cell, centred under
  the array: a/b nets local and alike (16-20 fF); ckp/ckn, rp/rn and iout on trunks.
- x nodes: the 5:7:5 weights need every cell's x-node time constant alike; its switches scale as
  1/units, so the x node's capacitance must scale as units. Wiring that did not (one track a
  channel a net, whatever the cell's size; trunks of different lengths and neighbours) took the
  third-harmonic rejection from 56.5 dB (schematic) to 36.0 dB (first layout; *Design failures
  met*, drawn core). Now: array-wide tracks 0.9 um apart, in the mirrored rows in mirrored order,
  each row's own nets nearest it; x and gate-bus trunks beside the array, of one length, with no
  trunk beside them: x wiring 169-174 fF on the 5-unit cells, 220-222 fF on the 7-unit cells
  with an 18.9 fF MIM ballast (xcb2, xcb6): 7/5 of a 5-unit cell's. Gate buses 206.5 / 207.0 fF
  (gnp / gnn), 170.7 / 178.1 fF (gpp / gpn).
- hr3 (dcore alone, extracted): 43.6 / 43.4 / 41.2 / 43.6 dB at tt / ss_hot / ss_cold / ff_cold.
  5:7:5 alone limits it to 47.8 dB (7/5 against sqrt 2, square slots); the schematic read 56.5 dB
  without the ballast and 49.3 dB with it, above that limit, so some cancellation was at work
  there that was not traced. Runs that isolated the wiring's part (an earlier layout, 2026-12-21, extracted, tt):
  no wiring at all 39.1 dB, x wiring only 40.9, a/b only 36.2 (re-timing then in a row of its
  own, a/b 17-57 fF), all 29.7 dB.
- Down gain through 3fLO in mode 1 (dcore_k3, tt): 2.41 mS at -6.6 deg extracted, 2.52 mS at
  -14.5 deg schematic; with 1.8x the x wiring (the first layouts) it read +2.7 deg.
- Magic extracts every finger (1 251 MOS); `scripts/pex_merge.py` merges parallel fingers into
  the schematic's 155 MOS (w summed, ng counted, ad/as/pd/ps summed) and drops shorted dummies,
  for the benches; signoff checks that this netlist matches the schematic and holds Magic's
  capacitance.
- Each rppd's poly piece between body and head comes out as a floating net (Rfloat, 1e15 ohm):
  Magic's reading of the kit's PCell, LVS-clean; left.

## The model (model/rodeo.sv, model/bench.py)
The real-number model is an instrument: every parameter comes from a transistor deck run at the
same corner and seed (model/decks/), and nothing in it is set to reach a row. Figures here are from
`signoff sim signoff/rodeo.toml model --corner C` on 2026-12-21 (the drawn core extracted, the rest
schematic); the README gives the CI run's.
- Half circuit, eight paths, one module a block, stepped at Tclk/32. Each step runs the blocks in
  signal order from bb's state (bb's filter is strictly proper, so the loop needs no iteration) and
  then commits every state. Written as event-driven modules with real ports it ran 8.3 s per 512 ns:
  each of upmix's eight filters woke the rest of the chain; with explicit order, 3.8 s.
- amp_a is its two-port, not a gain: the source and board capacitor, RF (gf, cf) from inp to vout,
  cin, the inverters' gm with its measured curve, and vout's other load as a fitted admittance
  Y_o(s). The RF feedback matters: with the canceler on, vout is held and inp carries 1.2x the
  signal it carries with the canceler off, which a Thevenin gain and impedance would not show. The
  in-situ vout load (fbgm, whose Cgd ties vout to the tia's output, dcore, the next stage) is not an
  RC: Y_o(s) is a (3,3) fit from 15 MHz up, within 4-6 % at the four corners.
- dcore: six cells, each with its gain per slot half from a frozen-slot AC of the extracted core,
  a shared RF response (the 3 MHz bus coupling, the x node and re-timing: poles at ~2.8 MHz, 1.4
  GHz, 12 GHz, zero at 0) and the cells' measured curve against their gate bus.
- bb: per pair Z_b,k(s) from an AC with the clock idle: the 0.77 MHz pole, 245 MHz and 2.5 GHz
  poles and a right-half-plane zero at ~709 MHz, which together are ~0.85 ns of delay at 30-100
  MHz offsets; its output curve from a DC sweep.
- upmix: a weight per path and up phase from a frozen-slot transient (eight paths at once, 1-8
  MHz), so mismatch enters path by path; the paths' baseband response (poles at 315 MHz and 1 GHz,
  ~0.66 ns) and the single path's curve (it clips 60 mV above its operating point: the cascode's
  standing current runs out).
- tia: zt(s) in situ for each mode ((4,5) and (4,6) fits, within 1.4 %); fbgm: h / Z_vout in situ.
- Folding needs up-path errors: dcore's cells serve every path in turn, so their errors keep the
  eight paths' LOs shifted copies of one waveform and fold nothing from fLO into m = 2..6; upmix's
  per-path cells do.
- Where it does not follow the transistors (tt): in fLO mode its notch is about twice as wide
  (on - off -3.3 dB at fLO + 16 MHz against -0.4, -1.9 dB at + 23 MHz against +2.2), so its loop
  bandwidth is about 30 MHz where the transistor transfer fits 16 MHz (DR24); in 3fLO mode it is
  within 1 dB from 16 to 47 MHz either side. Under the -15 dBm blocker it loses 0.10 dB at fLO -+
  37.5 MHz where the transistors lose 1.28, though its depth at that level agrees (27.7 against
  27.3 dB): the static curves hold each block's compression about a fixed operating point, and
  the transistors' loss must come from what moves that point under the blocker (self-bias through
  RF, the AC couplings, the servos), which the decks do not yet measure.
