# rodeo-null

Rodeo-null is a tunable active notch for the 0-250 MHz broadband input of an automotive tuner, on
IHP SG13G2 (sg13_lv devices only) at one 1.2 V supply (1.08-1.32 V, -40 to 105 C). An input
amplifier A drives the IP's output; around it an 8-path frequency-translated feedback loop takes
the band around k·fLO down to baseband, low-passes it, brings it back up and subtracts it at A's
output as a current, so a blocker at fLO = fclk/8 (mode 0) or 3fLO (mode 1) is cancelled while the
rest of the band passes. Both mixers are re-timed AFS harmonic-rejection mixers with 5:7:5 weights,
and an 8-phase clock generator in SystemVerilog on sg13g2_stdcell sets the mode by the order of its
phases; fclk runs from 400 to 500 MHz. The down-converter's core (dcore) is drawn in common
centroid by a KLayout script and simulated from its extraction; every other block is a hand-written
transistor schematic; the clock generator is routed by the kit's stock OpenROAD flow and simulated
as kit-cell transistors with its extracted wire capacitance. A real-number SystemVerilog model
(`model/`), whose every parameter comes from transistor decks at the same corner, carries the rows
that transistors cannot reach in CI's time. The datasheet is `doc/datasheet.md`.

```
 EMF ─25Ω─┐                          outp/outn (IP output, 250 fF a side next stage)
 50Ω diff │  ┌────────┐   vout±  ─────────────┬────────────────────────────┐
 EMF ─25Ω─┴─►│ amp_a  ├────────────┬─────────►│ dcore: Gm cells 5a 7 5b (±)│ iout[0:7]
  (1 nF      │ R-fb   │            │          │ re-timed switch bank       ├─────────┐
   board)    │ inv ×2 │◄─ i_fb ──┐ │          └─────────────▲──────────────┘         ▼
             └────────┘          │ │                        │ ckp ckn rp rn     ┌──────────────┐
                          ┌──────┴─┴┐  ┌──────┐  ┌──────────┴──────┐  bb[0:7]  │ bb: 8 CG +   │
                          │ fbgm    │◄─┤ tia  │◄─┤ upmix: 5:7:5    │◄──────────┤ mirror, RC,  │
                          │ inv ×2  │  │ RF‖CF│  │ re-timed AFS-HRM│           │ CMFB, en     │
                          └─────────┘  └──────┘  └──────────▲──────┘           └──────────────┘
  clk ─► clkgen (SystemVerilog → sg13g2_stdcell, as transistors) ─ ckp ckn up un ┘
  mode, rst_n ─┘  rs_n ─► fsgen ─ fs (fast settle)   en ─► bb (shorts each pair: canceler off)
                  bias: references for every block
```

## Two commands

On a machine with the tools below, from a clone:

    make notch     # the main job: the whole canceler's fLO notch at typical; prints rej_db
    make test      # the tests (.ci/run calls this): model fits, htm, post scripts, clock generator sweep

Both do all set-up (they install the Python packages the tests import, build the clock
generator's netlist and route it through the flow, draw dcore and extract it). `make signoff` runs
the whole sign-off; `bash .ci/run` is CI. Others: `make model` (the model at typical), `make flow`
(the clock generator's flow and its slack), `make noise` (the NF estimate), `make plots` (the
datasheet's plots; installs matplotlib).

Tools the project needs, as installed on this machine: `signoff` (the project's sign-off: its last
line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on
`signoff/pending`; it also runs Magic and Netgen for dcore's extraction and LVS), ngspice 45 with
the kit's OSDI models, Yosys with read_slang, Icarus Verilog (the clock generator's benches and
the model), OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (its ihp-sg13g2 platform), Python 3
with pytest and NumPy, the klayout Python module (`$PYTHON_EXE`, for the kit's PCells), and the
IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).

## Results

Every locked row of *rodeo-null: specification* (the lock, `signoff/rodeo.limits.toml`), with the
figure, where it comes from and the run that made it. Run **I** is what CI signs off: transistors
with dcore drawn and extracted (Magic, through signoff), every other analog block its schematic,
the clock generator routed by the stock flow and simulated as kit transistors with its extracted
wire capacitance; the model rows from the model, its parameters from transistor decks at the same
corner. Run **H** is the circuit before the model (mapped clock generator, 872 MOS).

| row | limit | run I | run H | state |
|---|---|---|---|---|
| notch_flo: fLO notch, every corner (a -30 dBm tone at fLO; the tone-free output at fLO removed vectorially) | >= 18 dB | tt 37.6, ss_hot 33.9, ss_cold 26.4, ff_cold 33.0 dB | 38.0, 33.6, 28.9, 32.8 dB | met |
| notch_flo_typ: fLO notch at tt (the same tone) | >= 18 dB | 37.6 dB | 38.0 dB | met |
| notch_flo_mm: fLO notch, CI's 3 mismatch samples (the same tone) | >= 18 dB | 36.0, 37.6, 35.5 dB | 35.3, 37.5, 37.0 dB | met; the leak is listed (leak-mm) |
| notch_3flo: 3fLO notch at tt (stretch 15; a -30 dBm tone at 3fLO, the same removal) | >= 10 dB | 16.9 dB (ROT3 = 2) | 16.9 dB | met, stretch met |
| power at tt | <= 72 mW | 47.2 mW | 47.1 mW | met |
| gain_40m_typ: gain at fLO +- 40 MHz, tt | >= 10 dB | 16.8 dB | 16.9 dB | met |
| pm_amp_a | >= 45 deg | tt 105.3, ss_hot 100.8, ss_cold 98.6, ff_cold 107.7 | 105.3, 100.8, 98.6, 107.7 | met |
| pm_tia | >= 45 deg | tt 79.9, ss_hot 79.3, ss_cold 79.1, ff_cold 60.2 | 79.9, 79.3, 79.1, 60.2 | met |
| pm_cmfb | >= 45 deg | tt 90.9, ss_hot 90.6, ss_cold 89.9, ff_cold 92.2 | 90.9, 90.6, 89.9, 92.2 | met |
| startup | <= 2000 ns | tt 1290, ss_hot 1862, ss_cold 1575, ff_cold 1028 ns | 1293, 1863, 1580, 1028 ns | met |
| gain_40m (model) | >= 10 dB | tt 16.5, ss_hot 14.6, ss_cold 14.6, ff_cold 17.6 dB | - | met |
| peaking (model, both modes) | <= 1.5 dB | tt 4.1, ss_hot 2.6, ss_cold 3.6, ff_cold 4.0 dB | - | missed (pending peaking) |
| blocker_loss (model) | <= 1 dB | tt 0.19, ss_hot 0.46, ss_cold 0.32, ff_cold 0.19 dB | - | met by the model; missed on transistors at every corner measured, 1.03-1.41 dB (pending blocker-loss, model-follow) |
| loop_pm (model) | >= 45 deg | tt 47.1, ss_hot 49.4, ss_cold 48.3, ff_cold 48.5 deg | - | met |
| folding (model, 10 samples; stretch -36) | <= -30 dB | worst -55.0 (tt sample 5) dB | - | met, stretch met |
| model_notch_typ (model, stretch) and goal model_agreement_db | >= 18 dB; within 2 dB | 36.2 dB against 37.6: 1.4 dB | - | met |
| clkgen_bench, clkgen_reset | 0, 0 | 0, 0 (RTL, mapped and routed) | 0, 0 | met |
| flow_drc, flow_setup, flow_hold | 0, >= 0, >= 0 | 0; 0.096 ns; 0.074 ns | - | met |
| retime_margin (project's own row, DR7) | >= 100 ps | tt 203.5, ss_hot 131.7, ss_cold 129.7, ff_cold 128.4 ps (routed) | 237.0, 132.7, 136.6, 152.8 ps (mapped) | met |
| dcore alone: hr3 (signoff/dcore.toml, own row) | >= 38 dB | tt 43.6, ss_hot 43.4, ss_cold 41.2, ff_cold 43.6 dB | 43.6, 43.4, 41.2, 43.6 dB | met; DRC, LVS, the layout fault: SIGNOFF PASS |

Run **I**: the clean-clone `bash .ci/run` of commit ec1c1b7 (2026-12-21, empty HOME, alone on the
machine): `signoff/dcore.toml` SIGNOFF PASS, `signoff/rodeo.toml` SIGNOFF OPEN (20 of 21 spec rows
passed, peaking open and on `signoff/pending`; goals and the four faults passed), 15 min, exit 0.
The same code one commit earlier (21f708b) gave the same figures but for loop_pm's last digits, and
failed only on its planted bb fault (*Design failures met*, "The model" 6).
Run **H**: the clean-clone CI of b037ff4 (the drawn core, 34 min). Earlier runs B-G are named
where they are quoted. Faults, all planted in copies and caught in run I: the harmonic transfer
matrix's swapped k and N (its tests), the clock generator's mode-1 step of 5 (clkgen_bench),
dcore's swapped gate buses (LVS), amp_a's feedback resistors typed 0.72 um long (the model's
gain_40m: 7.7 dB at tt), bias's start-up gate on vdd (startup: 3000 ns at ss_cold).

## The model against the transistors

`model/rodeo.sv` is the canceler in real numbers: one module a block (amp_a's two-port with its
source, dcore's six cells, bb's four pairs, upmix's eight paths, the tia, fbgm), eight paths with
their 5:7:5 weights as measured, Tclk/32 steps, each block with its gain, its poles (fitted
responses) and its large-signal curve. `model/bench.py` (the command bench `model`, every corner
and CI's ten seeds) runs the four block decks of `model/decks/` through signoff's header and
netlist (dcore extracted), fits, writes the parameters, runs the model and prints its figures; a
seed's run makes the folding figure alone. One run takes about 3.5 min (decks ~1 min, model ~2.5);
a seed's 1.3 min. *Design note*, "The model", gives what each block carries and why.

At tt, run I (model) against the transistors (run I unless named):

| figure | model | transistors |
|---|---|---|
| fLO notch (the goal model_agreement_db: within 2 dB) | 36.2 dB | 37.6 dB |
| 3fLO notch | 18.9 dB | 16.9 dB |
| gain at fLO -+ 40 MHz (the lower) | 16.5 dB | 16.8 dB |
| blocker bench: small tones' loss at fLO -+ 37.5 MHz, -15 dBm at fLO | 0.08 dB | 1.28 dB (on b037ff4, the circuit of run H, extracted) |
| depth at that blocker level | 28.1 dB | 27.3 dB (the same run) |

Transfer, on - off (dB) at offsets (MHz) from the notch, tt, the model's (run I, interpolated on
its 3.9 MHz grid) against the transistors' of the review of the drawn core (DR24):

| offset | -47 | -39 | -31 | -23 | -16 | -8 | +8 | +16 | +23 | +31 | +39 | +47 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fLO mode, transistors | +3.1 | +2.5 | +1.7 | +0.1 | -2.6 | -7.7 | -6.2 | -0.4 | +2.2 | +3.1 | +3.2 | +3.1 |
| fLO mode, model | +3.1 | +1.5 | -0.4 | -2.1 | -3.5 | -4.8 | -4.7 | -3.3 | -1.9 | -0.4 | +0.8 | +1.6 |
| 3fLO mode, transistors | -0.1 | -0.6 | -1.2 | -2.1 | -2.8 | -5.4 | +2.4 | +5.1 | +2.8 | +2.1 | +1.4 | +1.1 |
| 3fLO mode, model | -0.7 | -1.1 | -1.5 | -2.1 | -2.6 | -3.5 | -1.1 | +4.0 | +3.3 | +2.0 | +1.4 | +1.0 |

The model follows in 3fLO mode from 16 MHz out (within 1.1 dB); at +-8 MHz its coarse grid
interpolates across the notch. In fLO mode its notch is about twice as wide: the model's loop
crosses unity ~33 MHz above fLO where the transistors' transfer fits L0 fb_eff ~ 16 MHz (DR24).
Its blocks' chain gives L0 ~ 39 (32 dB) at tt, as the block table's does (G_dn Z_b x up path x
gm_f Z_vout = 41); so the transistor loop shows an effective baseband pole about half bb's own
(0.77 MHz), which no block deck shows. That, and the blocker loss the model misses, is listed
(pending model-follow); peaking and blocker_loss on the model are therefore not promises.

The loop per corner, the model's open loop at fLO + 1.95 MHz (cut at fbgm's output, run I) and
its phase margin, beside the transistors' centre figure L = off / (on - leak) - 1, which is L0 /
(1 + sum of images) (DR31; run H):

| corner | model: L at fLO + 1.95 MHz | model: loop_pm | transistors: L at fLO (run H) |
|---|---|---|---|
| tt | 23.3 dB at -79.1 deg | 47.1 deg | 37.9 dB at -45.9 deg |
| ss_hot | 21.7 dB at -78.8 deg | 49.4 deg | 33.4 dB at -11.1 deg |
| ss_cold | 23.1 dB at -72.9 deg | 48.3 deg | 28.6 dB at -13.2 deg |
| ff_cold | 23.6 dB at -76.8 deg | 48.5 deg | 32.7 dB at -43.4 deg |

At 400 MHz (run K, model, tt): fLO notch 34.2 dB, 3fLO notch 19.6 dB, gain at fLO -+ 40 MHz 17.2
dB, peaking 4.1 dB (fLO mode) and 1.9 dB (3fLO mode).

## The clock generator's flow

`make flow` (rtl/flow.sh) takes rtl/clkgen.sv through the kit's stock OpenROAD flow for
ihp-sg13g2 (every cell kept as mapped, no clock tree: the flow adds only fill), extracts it, and
times it with OpenSTA at the slow and the fast corner, 5 % derate, with the re-timing window of
DR7 in the SDC (rp/up against ckp, rn/un against ckn, 100 ps before and after, each line's switch
load). Run I: route_violations 0, setup slack 0.096 ns, hold slack 0.074 ns. The whole-circuit
benches and clk_margin run the routed netlist with its extracted wire capacitance (278 fF in all,
lumped a net). The first routed netlist missed by -0.069 ns, and clk_margin on it read -1125 ps
at ss_hot: a decoder glitch (*Design failures met*, "Clock generator flow"); the registers now feed
each decoder bit and complement from one cell. The flow takes ~80 s on 2 cores.

## dcore drawn (signoff/dcore.toml)

![dcore layout](doc/dcore_layout.png)

`layout/dcore.py` draws cells/dcore.spice with the kit's PCells (`make layout`): the 34 Gm units as
68 half units in a 4 x 17 common-centroid array (point-symmetric pairs, dummies at the row ends,
symmetric taps), each cell's re-timing pair amid its steering switches (a row a cell, centred under
the array), then the gm servo, resistors and MIM capacitors; one M3 track a net in each channel,
M2 drops, M4 trunks. 181 x 533 um (96 692 um2 by signoff's area figure, mostly the 8 / 4 /
2 pF MIMs). DRC zero (the kit's KLayout deck; density and antennas not run), LVS match (175 devices
and 32 ports, parallel fingers merged), Magic's extraction 3.86 pF of wiring, 1 251 fingers merged
into the schematic's 155 MOS for the benches (`scripts/pex_merge.py`). The x nodes are wired in
proportion to each cell's units (169-174 fF on the 5-unit cells, 220-222 fF plus an 18.9 fF MIM
ballast on the 7-unit ones) so the 5:7:5 weights keep their phase: the down-conversion's third
harmonic rejection on dcore alone (`dcore_hr3`, ideal phases, 500 MHz) is 41.2-43.6 dB extracted
at the four corners (5:7:5 alone: 47.8 dB); the first layout, wired otherwise, read 36.0 dB
(*Design failures met*, drawn core; *Design note*, "The drawn core"). The planted fault
(tests/faults/dcore_gate_swap.patch: two half units on each other's gate bus) is caught by LVS.

## Whole loop per corner (extracted, run H)

From the notch benches: the complex loop gain at fLO as the whole circuit closes it, L = off /
(on - leak) - 1 (images included; 0 deg is negative feedback), the canceler-off gain from the
source's EMF to the output at fLO (off window), and the closed-loop time constant (per-LO-period
fit of the residual after the tone starts, run B, schematic). The corners redesign aimed at L >= 26 dB
at every corner.

| corner | L at fLO (run H) | L, schematic (run G) | canceler-off gain at fLO | tau (run B) | notch | power |
|---|---|---|---|---|---|---|
| tt | 37.9 dB at -45.9 deg | 35.3 dB at -55.0 deg | 14.5 dB | 17 ns | 38.0 dB | 47.1 mW |
| ss_hot | 33.4 dB at -11.1 deg | 30.6 dB at -26.8 deg | 14.3 dB | 17 ns | 33.6 dB | 39.6 mW |
| ss_cold | 28.6 dB at -13.2 deg | 27.6 dB at -24.4 deg | 15.2 dB | 25 ns | 28.9 dB | 36.7 mW |
| ff_cold | 32.7 dB at -43.4 deg | 32.3 dB at -47.7 deg | 14.8 dB | 17 ns | 32.8 dB | 55.6 mW |

3fLO mode (tt, run H, extracted): L = 15.5 dB at -1.5 deg with ROT3 = 2 (run G, schematic: 15.6 dB
at +13.1 deg), 16.9 dB notch, 5fLO spur 2.5 dB above the 3fLO residual. Down gain through 3fLO
(dcore_k3, tt): 2.41 mS at -6.6 deg extracted, 2.52 mS at -14.5 deg on this commit's schematic.
ROT3 from all eight (`make rot3_sweep`, tt, schematic, on the
circuit of the corners redesign with Z_b 2.0 kohm, the same windows but 64 ns earlier; not rerun on
the extracted core): 0: -11.1 dB, 1: refused (not stationary), 2: 16.7, 3: -13.8, 4: 14.0, 5:
refused, 6: -10.4, 7: 14.7 dB; ROT3 = 2 stays. The loop's phase at fLO, -11 to -46 deg extracted
(-24 to -55 deg schematic), is beyond the plan's 15 deg (pending loop-phase); the RF path's own
lag, from the block table, is -4.6 to -13.6 deg (0.2-0.6 ns; block table), within the corners redesign's 15
deg.

Under mismatch (run H, extracted, tt, CI's samples 1-3): notch 35.3 / 37.5 / 37.0 dB, the tone-free
leak at fLO -58.9 / -57.8 / -50.7 dBV: 5.7 dB below, 0.1 and 3.6 dB above the residual (the
specification's check asks 15 dB below: pending leak-mm; run G, schematic: 35.8 / 34.9 / 36.9 dB,
leak 7.5 / 3.7 / 3.6 dB above). The extracted netlist names and orders dcore's devices otherwise,
so the same seeds need not draw the same mismatch for them. Per-pair bb DC error (`dcore_bb --samples 3`, tt, CI's samples),
pairs 0-3 referred to iout: sample 1 -6.3 / -2.5 / +5.9 / +2.2 uA, sample 2 +1.1 / -3.3 / +5.1 /
+3.2 uA, sample 3 +0.2 / -1.6 / +11.6 / +9.5 uA (up to 25 mV across a pair); G_dn 3.37 / 3.04 / 3.08
mS.

## Design-review runs (outside CI)

`signoff sim signoff/rodeo.toml BENCH --corner C --schematic` on 2026-12-21 on the circuit before
the drawn core (91aa40a), schematic; mm_range and rot3_sweep are from the clock generator before
that. Only the rows marked extracted were run again on the drawn core.

| run | what | figure |
|---|---|---|
| `make blocker` (tt) | -15 dBm blocker at fLO, small tones at fLO -+ 37.5 MHz | loss 1.24 dB (the larger of the two tones'; 0.80 / 1.26 dB at 25 / 100 MHz before the driver change) against 1 dB: missed (pending blocker-loss); notch depth at that level 27.6 dB |
| `make blocker` (tt), **extracted** (b037ff4, the circuit of run H, 2026-12-21) | the same | loss 1.28 dB against 1 dB: missed (pending blocker-loss; ss_hot / ss_cold / ff_cold 1.14 / 1.41 / 1.03 dB in the review of the drawn core, DR25); notch depth at that level 27.3 dB; 16.0 min |
| `make gain40_ss_cold` | gain at fLO -+ 40 MHz, ss_cold | 16.2 dB at fLO - 40 MHz, 16.6 at + 40 MHz (the lower: 16.2) |
| `make gain40_400` (tt) | gain at 10 and 90 MHz, 400 MHz clock | 17.3 dB at 90 MHz, 17.5 dB at 10 MHz (the lower: 17.3) |
| `make notch3_400` (tt) | 3fLO notch, 400 MHz clock | 16.7 dB (ROT3 = 2; 5fLO spur 3.9 dB above the residual), against 10 + 3 dB of margin: met; at 500 MHz 16.9 dB (run G) |
| `make dr2_cmstep` (tt) | 200 uA common-mode step at vout (DR2: settled in 100 ns) | step 3.9 mV, settles in 144 ns with 1.76 x overshoot: missed (pending dr2-cmstep) |
| `make dr3_entoggle` (tt) | tone-free en toggle (DR3: DC < 2 mV, supply < 1 %) | en = 0 moves vout's DC 4.7 mV (back 0.9 mV), supply 0.2 %: missed (pending dr3-entoggle) |
| `make mm_range` (tt, CI's samples 1-2, 2 us) | bb pair offsets the loop does not correct (second review, case 4) | largest pair offset 11.3-18.0 mV at 250 ns and 3.5-12.0 mV at 2 us over the two samples, inside the pairs' 10 % range of +-70 to +-90 mV (up_lin); pairs' common-mode spread 3.5-8.5 mV; leak at 2 us -51.3 to -48.6 dBV |
| `make rot3_sweep` (tt) | ROT3 from all eight | above |

## Block table (schematic, run F)

Each block's bench fed from the bias block, at the four locked corners (tt / ss_hot / ss_cold /
ff_cold). Run **F**: `signoff sim signoff/rodeo.toml bias_start amp_a fbgm_lin rfpath tia_stab
up_path up_path3 dcore_bb up_lin --corner tt,ss_hot,ss_cold,ff_cold --schematic` (2026-12-21), on
the corners redesign's circuit (dcore with estimated wire loads and 2 um unit fingers; not rerun on
the drawn core, whose own figures are in the section above).
Currents stay within +-25 % of tt except where the row says so.

| block (bench) | figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bias (bias_start) | ibup / iba (uA); settle after the ramp (ns) | 39.6 / 19.7; 360 | 38.1 / 19.0; 429 | 41.9 / 20.9; 400 | 39.0 / 19.4; 344 |
| amp_a (amp_a) | current (mA) | 8.0 | 7.0 | 7.0 | 8.8 |
| | loaded gain at fLO (dB at deg) | 16.4 at 176.4 | 15.9 at 176.0 | 17.0 at 176.2 | 16.8 at 176.6 |
| | loaded gain at 3fLO (dB at deg) | 16.3 at 169.2 | 15.7 at 168.2 | 16.9 at 168.9 | 16.7 at 170.1 |
| | Zin; Z_vout at fLO (ohm; ohm at deg) | 126; 68 at -3.0 | 147; 79 at -3.4 | 129; 72 at -3.2 | 109; 60 at -2.6 |
| fbgm (fbgm_lin) | current (mA, both sides) | 8.7 | 8.1 | 8.4 | 8.8 |
| | gm_f at fLO / 3fLO (mS at deg) | 19.7 at -0.2 / -1.0 | 17.8 at -0.3 / -1.1 | 19.2 at -0.3 / -1.0 | 21.4 at -0.2 / -0.9 |
| | 1 dB point source / sink (mA) | 7.4 / 6.0 | 6.0 / 5.5 | 5.4 / 6.9 | 7.9 / 6.3 |
| vout node (rfpath) | gm_f Z_vout at fLO; at 3fLO (at deg) | 1.345 at -2.9; 1.325 at -10.8 | 1.396 at -3.3; 1.372 at -11.9 | 1.386 at -3.0; 1.364 at -11.2 | 1.288 at -2.5; 1.272 at -9.9 |
| tia (tia_stab, up_path) | current (mA) | 5.2 | 4.9 | 4.4 (-15 %) | 5.5 |
| | transimpedance at fLO; at 3fLO (ohm at deg) | 781 at -7.3; 756 at -19.1 | 852 at -7.8; 830 at -21.3 | 850 at -7.9; 822 at -20.8 | 709 at -6.9; 680 at -17.3 |
| | closed-loop -3 dB (MHz); pm (deg) | 752; 78.8 | 702; 78.7 | 693; 78.0 | 791; 78.6 |
| upmix (up_path, up_path3) | current (mA) | 6.0 | 5.4 | 5.7 | 6.5 |
| | g_uu, fLO mode (mS) | 0.416 | 0.290 (-30 %) | 0.390 | 0.519 (+25 %) |
| | up path (upmix + tia) at fLO, mode 0 (dB at deg) | 13.1 at -171.9 | 10.7 at -178.2 | 13.3 at -178.4 | 14.1 at -168.9 |
| | up path at 3fLO, mode 1 (dB at deg); 5fLO / 3fLO at top (dB) | 5.6 at -73.1; -12.8 | -1.1 at -86.0; -11.3 | 2.7 at -90.1; -11.2 | 10.7 at -52.8; -13.3 |
| | range (up_lin): a pair's gm change at +50 mV; offset where it has moved 10 % | -2.7 %; +-90 mV | -3.7 %; +-80 mV | -5.5 %; +-70 mV | -2.4 %; +-90 mV |
| dcore + bb (dcore_bb) | dcore / bb current (mA) | 3.5 / 4.9 | 5.0 / 4.8 | 2.9 / 3.4 | 3.1 / 5.1 |
| | G_dn (mS); Z_b (ohm); G_dn Z_b | 3.05; 2226; 6.79 | 2.60; 2449; 6.36 | 2.68; 2444; 6.56 | 3.40; 1959; 6.65 |
| | fb (MHz); CG Zin at the ripple extremes (ohm) | 0.77; 81-84 | 0.69; 93-97 | 0.70; 89-90 | 0.88; 68-71 |

dcore's current at ss_hot (+41 %) and ss_cold (-17 %) and bb's at ss_cold (-31 %) move with the
gm servo and the gm-referenced common gates: they hold gm, not current (DR22), as the plan asks
for the gm-setting units. The loop's delay: the RF path's own lag at fLO, the up path's (upmix and
tia, 180 deg less its phase) plus fbgm into the vout node (rfpath), is -11.0 / -5.1 / -4.6 /
-13.6 deg, 0.49 / 0.23 / 0.20 / 0.60 ns at fLO (dcore's Gm cells' own lag is not measured apart);
the whole loop reads -55 / -27 / -24 / -48 deg (run G), so the rest sits in the down path.


## Crossed corners (corners redesign, outside CI)

`make crossed`: the shortest bench of each block once at each crossing of *rodeo-null:
specification*'s ranges (benches/crossed.toml): x_ss_cold_hv (ss, 1.32 V, -40 C), x_ff_hot_lv
(ff, 1.08 V, 105 C), x_ss_hot_bcs and x_ss_cold_bcs (ss with res and cap bcs), x_ff_cold_wcs (ff
with res and cap wcs). Runs of 2026-12-21 (`make crossed`; dcore_bb again on
the corners redesign's bb, `signoff sim benches/crossed.toml dcore_bb --corner ...`), schematic, on
the circuit before the drawn core; of the drawn core's changes only clk_margin at x_ss_cold_hv
(where a decoder glitch once showed) was run again:

| bench | x_ss_cold_hv | x_ff_hot_lv | x_ss_hot_bcs | x_ss_cold_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|
| bias_start: started, iba (uA), settle after ramp (ns) | yes, 20.9, 339 | yes, 21.5, 279 | yes, 21.1, 411 | yes, 19.1, 370 | yes, 20.9, 311 |
| fsgen: fs pulse (ns) | 123 | 81 | 83 | 87 | 121 |
| amp_a: current (mA), loaded gain at fLO (dB), Zin (ohm), pm (deg) | 8.3, 18.0, 117, 84 | 8.9, 15.1, 132, 89 | 7.7, 15.0, 133, 88 | 6.5, 15.6, 122, 87 | 9.3, 18.0, 116, 84 |
| fbgm_lin: gm_f (mS), 1 dB source / sink (mA) | 19.9, 7.8 / 7.0 | 19.7, 8.1 / **4.6** | 19.7, 6.7 / 6.1 | 20.8, 6.0 / 6.4 | 19.7, 8.3 / 6.0 |
| tia_stab: zt at fLO (ohm, deg), phase at 3fLO (deg), pm (deg) | 864, -7.5, -19.7, 77 | 706, -6.8, -18.1, 81 | 696, -6.8, -18.1, 79 | 695, -7.1, -18.1, 77 | 863, -7.8, -20.0, 80 |
| up_path: g_uu (mS), up-path gain (dB) | 0.47, 15.1 | 0.30, **9.3** | 0.32, **9.9** | 0.42, 12.0 | 0.49, 15.4 |
| dcore_bb: G_dn (mS), Z_b (ohm), fb (MHz), dcore / bb current (mA), CG Zin (ohm) | 2.90, 2470, 0.68, 2.3 / 3.9, 80 | 3.22, 1823, 0.96, 6.4 / 6.7, 78 | 2.91, 2019, 0.92, **8.4** / 5.8, 85 | 2.99, 2089, 0.90, 4.1 / 3.7, 87 | 2.94, 2290, 0.69, 2.4 / 4.7, 76 |
| clk_margin: smallest re-timing margin (ps), every line as the schematic loads it (before the drawn core) | 181.7 | 184.0 | 143.9 | 147.1 | 119.2 |
| clk_margin with the extracted dcore on its lines and the drawn core's rp drivers | 225.1 | not run | not run | not run | not run |

What failed: nothing stops working at a crossing (every reference starts, every loop keeps >= 76
deg). Two figures miss: fbgm's sink 1 dB point is 4.6 mA at x_ff_hot_lv against the plan's 5.4
mA (1.5 x a -15 dBm blocker's 3.6 mA; pending crossed-fbgm-range), and the up path loses 3.5-4 dB
against tt at the hot crossings (g_uu 0.30-0.32 mS), the same upmix spread as at the locked
corners (pending upmix-gm). dcore's gm servo holds G_dn within 2.90-3.22 mS at every crossing,
but with rppd at bcs and ss_hot it draws 8.4 mA (tt 3.5): its current is the price of holding gm
(DR22), noted here and not a row. The clock generator's margins (clk_margin, added to `make crossed`
with its last change, runs of 2026-12-21) stay >= 119 ps at every crossing; with an inv_2 in the
middle of the up lines' new driver, a decoder glitch on up2 and up6 in mode 1 reached 0.9 vdd at
x_ss_cold_hv (read as -1608 ps); with the inv_1 there it peaks at 0.67 vdd, in the half where the
up lines' re-timing switches are off (*Design failures met*).

## Cost of a whole-circuit run (DR8)

| | budget | measured |
|---|---|---|
| MOS of the flattened notch netlist (`make count`) | <= 1 400 | 1 479: clock generator 856 (routed; 842 mapped), analog core 618 (upmix 251, dcore 155 as extracted and merged, bb 126, bias 29, tia 25, fbgm 17, amp_a 15), fsgen 5: over (pending cost-runtime) |
| simulated time of a run | <= 500 ns | notch and notch3 480 ns; gain40 544 ns: over (its window holds whole periods of both tones after fs) |
| one notch run under CI | <= 15 min | run I: notch 2.6-3.8 min at the corners and samples, notch3 3.7, gain40 4.7 min (`run_minutes`); run M (the same circuit and figures, another day's machine): notch 13.5-20.4, notch3 19.3, gain40 25.5 min: over; run H (the mapped clock generator): notch 11.2-16.9, notch3 16.1, gain40 18.4 min |

Every notch, notch3 and gain40 run prints its own `run_minutes` (wall time from the deck written to
its data written; `benches/dft.py`). The whole-circuit decks use trapezoidal integration, reltol
1e-3 and KLU (*Design failures met*). The runs fell from 11-18 min (run H) to 3-5 min (run I) with
the clock generator whose registers feed the decoders bit and complement: the mapped netlist's
decoder inverters and the glitches behind them are gone, and the solver takes far fewer steps (not
traced further). The clean-clone CI runs took 40, 32, 27 (run G), 34 (run H) and 15 min (run I,
with the model at four corners and ten seeds, the flow twice and the new faults). Run **M**, the
clean-clone CI of 602c06b (2026-12-22, empty HOME, alone on the machine; since run I only records,
the model bench's single compile and a set-up check), gave run I's figures (every row as the
results table gives them) and took 61 min: the same decks ran about five times longer on that day's
machine. On it the notch at tt with its three samples, four runs alone (`signoff sim
signoff/rodeo.toml notch --corner tt`), took 22.7-23.1 min each. The first circuit's runs were
368-448 ns and its CI 33 min.

## Where things are

| path | what |
|---|---|
| `cells/` | one block a file (hand-written SPICE): `amp_a`, `dcore`, `bb`, `upmix`, `tia`, `fbgm`, `bias`, `fsgen`; `rodeo_core` and `rodeo_top` are wiring that the benches include |
| `layout/` | `dcore.py`, dcore's layout script (KLayout, the kit's PCells; `make layout` writes build/layout/dcore.gds), and `extract.toml`, the configuration its extraction uses |
| `rtl/` | the clock generator (`clkgen.sv`), its Yosys script and netlist converter, its flow (`flow.sh`, `flow/`: the SDC, the flow's settings, STA and DRC scripts) (`rtl/README.md`) |
| `benches/` | plain ngspice decks: whole-circuit `notch`, `notch3`, `gain40`, `stab`, `startup` and the design-review runs; block benches; `crossed.toml`; post scripts `dft.py` (coherent DFT, stationarity), `stab.py`, `settle.py` |
| `model/` | the real-number model (`rodeo.sv`, its bench `tb_rodeo.sv`), the command bench that fits it (`bench.py`, `fit.py`) and its block decks (`decks/`); `htm.py`, the harmonic transfer matrix: LO amplitudes, loop sums, rejection, both sidebands |
| `sizing/` | the gm/ID sweep (`gmid.py`) and its tables (generated, committed) |
| `signoff/` | the sign-off configurations (`rodeo.toml`, the whole IP; `dcore.toml`, the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests, the clock generator's benches, test cases, planted faults |
| `scripts/` | MOS count, the ROT3 sweep, `pex_merge.py` (the extracted core's parallel fingers merged for the benches) |
| `doc/` | the datasheet (`datasheet.md`), the review table (`design_review.rst`), design failures (`failures.md`), the design note (`design_note.md`), the plots (`transfer.png`, `notch.png`, `blocker.png`, generated by `plots.py` beside them: `make plots`; `dcore_layout.png` by `layout_png.py`: `make png`) |
