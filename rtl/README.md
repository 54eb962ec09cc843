# clkgen: 8-phase re-timed clock generator

One logic block of rodeo-null: from the master clock `clk` (400-500 MHz) it makes the two
non-overlapping re-timing clocks `ckp`/`ckn` and the 32 phase lines `rp`/`rn` (down-converter) and
`up`/`un` (up-converter) of the AFS harmonic-rejection mixers, with the slot order d = k·s mod 8
(k = 1 for `mode` = 0, k = 3 for `mode` = 1). Plan: *rodeo-null: architecture and budgets*, section "Clocking and
the AFS mapping"; *Design review of the plan*, DR5, DR7, DR8.

| file | what |
|---|---|
| `clkgen.sv` | synthesisable SystemVerilog; drivers, clock cells and decoders are kit cells instantiated in it |
| `synth.tcl` | Yosys script: read_slang, map to sg13g2_stdcell, write the gate-level netlist |
| `moslib.py` | copy of the typical Liberty with MOS counts as cell areas (the mapper minimises MOS) |
| `v2spice.py` | gate-level Verilog to the ngspice subcircuit `clkgen` (fixed pin order), prints the MOS count |
| `Makefile` | `make -C rtl netlist [ROT1=n1] [ROT3=n3]` writes `build/clkgen/clkgen.v`, `clkgen.spice`, `mos.txt` |
| `flow.sh`, `flow/` | the stock OpenROAD flow (ihp-sg13g2): `make flow` prints route_violations, setup_slack_ns, hold_slack_ns and writes `build/clkgen/clkgen_routed.v`, `clkgen_routed.spice` (wire capacitance lumped) |
| `../tests/clkgen/` | reference model, self-checking bench, reset test, DR5 sweep; `run.sh` |
| `../benches/clk_margin.sp` | DR7 transistor bench (netlist as kit transistors, switch loads) |

## Function

- Slot s = one period of `clk` from a rising edge; each slot has a `ckp` half (clk high) and a
  `ckn` half (clk low). `rp[d]`/`up[d]` are high from about T/2 before their slot until a
  clock-to-Q after its `ckp` half; `rn[d]`/`un[d]` half a period later.
- Up rotation: `up[d]` is high in slot s iff d = k·(s − n_k) mod 8, n_1 = `ROT1`, n_3 = `ROT3`.
  Set them at build time: `make -C rtl netlist ROT1=2 ROT3=1` (or change the defaults in
  `rtl/Makefile`; `make -C rtl rot` prints those in force, and `tests/clkgen/run.sh` checks the
  netlist built with them; the environment variables ROT1/ROT3 override the defaults too).
- `rst_n` (asynchronous, active low): phase 0 held on all four groups while low; the release
  passes a two-flop synchroniser; the slots after it run 0, k, 2k, ... (up: from the first step
  on, k − k·n_k, 2k − k·n_k, ...).
- `mode` (asynchronous) passes a two-flop synchroniser; a change takes effect on a slot boundary,
  for the down and up phases together (the mode sampled at the falling edge in slot n sets k from
  slot n + 3 on).
- While `rst_n` is low all four groups hold phase 0, with the clock running or stopped: the
  half-slot latches (`dlhrq_1`) take the internal reset like the registers. Without it, latches
  powered up with the clock stopped could hold rn/un four slots away from rp/up, which turns the
  canceler's frozen loop into positive feedback (seen in a start-up run; README of the project,
  design failures).

## Structure and cost (DR8)

Synchronisers in `dfrbpq_1`; a 3-bit phase counter (d ← d + k) and the up phase beside it
(u ← d + k − k·n_k, same mode value) in `dfrbp_1` (both outputs), registered on the falling edge
of a delayed clock (an up bit equal to the down bit at every step shares its flop: bit 0 at the
built rotation, all three with no rotation). `rp`/`up` decode the registered codes; `rn`/`un`
decode copies taken by `dlhr_1` latches (reset, both outputs) transparent while clk is high.
Each decoder is 8 `nand3_1` that take each code bit and its complement from the two outputs of
one flop or latch (no decoder inverters); the rn and un line drivers are an `inv_4` each, the rp
and up lines (the drawn dcore; upmix's 27.2 um of switch gate and 45 fF of wire each, the
heaviest) three inverters (`inv_1`, `inv_2`, `inv_8`); `ckp`/`ckn` come from a
cross-coupled `nor2_2` pair through `buf_16` drivers. Decoding
after the registers needs 3 + 3 latches in place of 32 (about 1 080 MOS estimated for per-line
latches) and is one-hot by construction.

The rotation built in is ROT1 = 0, ROT3 = 2 (rtl/Makefile), chosen from the whole circuit's
notch runs (project README, loop measurements): 842 MOS (129 cells: 5 dfrbp_1, 4 dfrbpq_1,
5 dlhr_1, 32 nand3_1, 19 inv_1, 17 inv_2, 16 inv_4, 16 inv_8, ...; `build/clkgen/mos.txt`; the
flow's own synthesis 856); 872 before the decoders took both outputs of the registers (12
decoder inverters, `dfrbpq_1` and `dlhrq_1`), 840 before the rp lines' drivers were tapered, 808
before the up lines' were (corners redesign, DR7 with the schematic's line loads). Other rotations
now: 700 MOS at ROT1 = ROT3 = 0, 908 at ROT1 = 1, ROT3 = 2, 910 at ROT1 = 6, ROT3 = 1, 920 at
ROT1 = 4, ROT3 = 3 (734, 932, 938, 952 before). Before the latch reset:
636 at ROT1 = ROT3 = 0 (101 cells: 7 dfrbpq_1,
3 dlhq_1, 32 nand3_1, 32 inv_4, 14 inv_1, 2 buf_16, 2 nor2_2, 1 dlygate4sd1_1, 1 buf_1,
1 inv_2, 2 xor2_1, 1 xnor2_1, 1 o21ai_1, 1 nand2_1, 1 nor2_1; with no rotation the up register
and latches merge with the down ones); 696-830 with a rotation (all 64 pairs mapped; max 830 at
ROT1 = 4, ROT3 = 3), against the 850 budget. Build with the rotation in use and read
`build/clkgen/mos.txt`.

## Figures

Logic (Icarus, kit Verilog models, zero delay): `bash tests/clkgen/run.sh` gives `fails = 0`
(RTL at 500 and 400 MHz, the mapped and the routed netlist at 500 MHz, about 3 500 checks each)
and `reset_x = 0` (RTL, mapped and routed), at the built rotation and at ROT1/ROT3 = 0/0, 1/2, 6/1
and 4/3 (each with a full flow, 2026-12-21); through signoff:
`signoff sim signoff/rodeo.toml clkgen --corner tt` (a command bench, `no_corners`).
`bash tests/clkgen/run.sh dr5` (DR5: mode 0→1, 1→0 and the rst_n release in both modes, swept
over one period in 10 ps steps, gate level, 1 800 points at 500 and 400 MHz): `dr5_fails = 0` at
ROT1 = ROT3 = 0 and at ROT1 = 6, ROT3 = 1. A planted slip (`tests/faults/clkgen_mode1_step5.patch`,
the counter stepping by 5 in mode 1) gives `fails = 8617` (RTL 4193, mapped 2212, routed 2212).

The flow (`make flow`, rtl/flow.sh, 2026-12-21, the registers with both outputs): route_violations
0; setup slack 0.096 ns at the slow corner (ckp group 0.10, ckn group 0.10), hold slack 0.074 ns at
the fast corner (ckn group 0.07, ckp 0.10), 5 % derate and 100 ps DR7 margins; 856 MOS routed (the
flow's own synthesis; 842 mapped). clk_margin on the routed netlist with its wire capacitance,
margin_min_ps: tt 203.5, ss_hot 131.7, ss_cold 129.7, ff_cold 128.4, x_ss_cold_hv 195.2; on the
mapped netlist 180.4, 263.3, 264.2, 115.2, 170.0 (no onehot or pulse error in any run).

DR7 transistor bench `benches/clk_margin.sp` (a row of the project's configuration, retime_margin,
at every corner; the figures of the netlist now built, with the schematic's own loads on every
line, are in the project README). The table below is from the early design runs (schematic: the
generated netlist as kit transistors, 32 um of switch gate and 20 fF on every line, no other
parasitics):
`signoff sim signoff/rodeo.toml clk_margin --corner C [--at fclk=400e6]`, ROT1 = ROT3 = 0, latches
without reset.
Margins in ps: line fully on (0.9 vdd) before its ck half starts / after it ends (ck through
0.1 vdd), smallest over all 32 lines and every pulse of a run through both modes; gaps in ps;
idd = clock generator supply current with its loads.

| corner, fclk | rp/up before | rp/up after | rn/un before | rn/un after | gap 10 % | gap 50 % | idd (mA) |
|---|---|---|---|---|---|---|---|
| tt, 500 MHz | 449 | 201 | 491 | 234 | 42 | 120 | 0.89 |
| ss_cold, 500 MHz | 150 | 345 | 207 | 395 | 84 | 199 | 0.77 |
| ss_hot, 500 MHz | 141 | 328 | 191 | 382 | 68 | 190 | 0.77 |
| ff_cold, 500 MHz | 627 | 128 | 650 | 150 | 22 | 77 | 1.03 |
| tt, 400 MHz * | 699 | 201 | 740 | 234 | 42 | 120 | 0.71 |
| ss_cold, 400 MHz * | 400 | 345 | 457 | 395 | 84 | 199 | 0.62 |
| ss_hot, 400 MHz * | 390 | 328 | 441 | 382 | 68 | 190 | 0.62 |
| ff_cold, 400 MHz * | 877 | 128 | 900 | 150 | 22 | 77 | 0.82 |

\* run on the netlist one revision earlier (a tie cell in place of rst_n at the first reset flop's
D); the phase and clock paths are the same, and the 500 MHz figures did not move between the two.
Every run: `pulse_err = 0` (no line pulse holds two ck halves), `onehot_err = 0` (each group
exactly one line above 0.1 vdd whenever its ck is above 0.1 vdd).

With a rotation (ROT1 = 1, ROT3 = 2, 810 MOS; the same deck run outside signoff with ngspice and
its waveforms measured by the same rule in Python, 500 MHz): ss_cold rp 172/351, up 243/282,
rn 229/387, un 228/387; ff_cold rp 636/131, up 669/103, rn 662/146, un 662/146 (before/after, ps).
The up lines' "after" margin at ff_cold, 103 ps, is the smallest seen: the up flops drive less
than the down ones and switch earlier.

## Design notes: failures met (symptom, cause, fix)

1. Cost: a per-line latch per phase line (32 latches) put the estimate at about 1 080 MOS. Cause:
   18 MOS a latch. Fix: decode after the registers (6 latches).
2. Cost: with a rotation the mapped netlist reached 864-882 MOS. Cause: abc minimises Liberty area,
   not MOS, and merged the up subtraction into the decoders. Fix: MOS counts as areas
   (`moslib.py`), the decoder kept as a module; later kit cells by hand (max 778).
3. Gap: ckp/ckn non-overlap 205 ps (10 %) with the NOR feedback taken after the 0.5 pF drivers.
   Fix: feedback from the NOR outputs, `nor2_2` (42 ps at tt).
4. DR7 at ss: the rp lines were fully on only 9-13 ps before ckp (ss_cold, ss_hot) with one
   delayed clock for flops and latches. Cause: the flop path (clock to Q) is slower than the latch
   path, so rp lagged more than rn, and the lag grows about 2.6x from ff_cold to ss. Fix: the
   flops' clock through buf + inv, the latches' through a delay cell (98 ps).
5. DR7 at ss, same symptom (98 ps): the mapped decoder mixed one- and two-level lines, 0.18 ns of
   line-to-line spread at ss_cold. Fix: one nand3 per line from the code or its complement
   (150 ps). Tried and rejected: inv_8 line drivers (the nand3 then drives twice the load; 72 ps).
6. DR7 with a rotation: up lines fully on up to 0.42 ns after ckp started (ss_cold, ROT1 = 1,
   ROT3 = 2). Cause: the up code was the registered d minus k·n_k, an adder between the flops and
   the decoder. Fix: the up phase gets its own three flops, loaded from the same adder input as d
   (+64 MOS at most; the mode flop that the subtraction needed went away).
7. Bench: signoff voided the margin runs ("Error: &: no such variable" after a failed `meas`).
   Cause: the loops searched for one more pulse than there was. Fix: every `meas` is first checked
   for existence with vector expressions.
8. Gate-level Icarus with `-gspecify` fails on the kit models (`ifnone` with edge paths), so the
   gate-level benches run at zero delay; the DR5 sweep therefore tests the logic's order of
   events, not real capture windows (the transistor bench covers timing).
9. DR7 with the schematic's line loads (corners redesign): the bench's 32 um and 20 fF on every line
   were lighter than the up lines' 27.2 um and 45 fF of estimated wire; with the schematic's loads
   the up lines were fully on only 94 ps before ckp at ss_hot. Tried: inv_8 on the up lines (46
   ps: the nand3 again); inv_1, inv_2, inv_8 (134 ps, but a decoder glitch on up2/up6 in mode 1
   reached 0.9 vdd at ss, 1.32 V, -40 C). Fix: the up lines driven through inv_1, inv_1, inv_8
   (+32 MOS): the small middle stage keeps the glitch at 0.67 vdd (up6, x_ss_cold_hv, in the ckn
   half, while the ckp re-timing switches are off; waveforms of that run read in Python).
