# rodeo-null: tunable active notch, IHP SG13G2, 1.2 V

Rodeo-null cancels one strong blocker in the 0-250 MHz input of a broadband tuner receiver. An
input amplifier drives the IP's output; an 8-path frequency-translated feedback loop around it
takes the band around the notch down to baseband, low-passes it, brings it back up and subtracts
it at the output as a current. The notch sits at fLO = fclk/8 (mode 0, 50-62.5 MHz) or at 3fLO
(mode 1, 150-187.5 MHz) for a master clock of 400-500 MHz; both mixers are re-timed AFS
harmonic-rejection mixers (5:7:5), so the notch has no harmonic twins inside the band.

Every figure below names the run that made it and whether it comes from the model, the
schematic or the extracted layout. Run **I** is the clean-clone CI of commit ec1c1b7
(2026-12-21, SIGNOFF OPEN with only the peaking row open, 15 min): transistor rows with dcore drawn and extracted, every other analog block its
schematic, the clock generator routed by the stock flow and simulated as kit transistors with its
extracted wire capacitance; the model's rows from its block decks at the same corners. Other runs
are named where they are used (the project README lists them).

## Pins

| pin | dir | level | what |
|---|---|---|---|
| inp, inn | in | AC-coupled (1 nF on the board), self-biased at ~0.54 V | RF input, 50 ohm differential source |
| outp, outn | out | ~0.54 V DC | the notched signal; characterised into 250 fF a side |
| clk | in | CMOS 0 / vdd, 50 % | master clock, 400-500 MHz (benches: 50 ps edges through a sg13g2_buf_4) |
| mode | in | CMOS | 0: notch at fLO, 1: at 3fLO; asynchronous, takes effect on a slot boundary |
| en | in | CMOS | 1: canceler on; 0: each baseband pair shorted (the loop open, bias and clocks running) |
| rst_n | in | CMOS, active low | clock generator reset, asynchronous; release re-synchronised |
| vdd, vss | supply | 1.2 V (1.08-1.32 V) | one supply for analog and logic |

## Operating conditions

Supply 1.08-1.32 V, -40 to 105 C. Signed off at tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, slow
passives), ss_cold (1.08 V, -40 C, slow passives) and ff_cold (1.32 V, -40 C, fast passives); five
crossed corners were run on the blocks (README, "Crossed corners"). After power-up hold rst_n low
while vdd ramps; the IP settles within 2 us of a 200 ns supply ramp (startup row). A fast-settle
pulse (~80-130 ns after the reset's release) shorts the bias resistors of the couplings that
drive the output; figures are read after it.

## Results (every row of the specification)

"Worst" is the worst corner's figure; the other corners are in the README. Model rows: the model
at each corner, its parameters from transistor decks at that corner (model/decks).

| row | limit | worst (corner) | source | run | state |
|---|---|---|---|---|---|
| notch rejection, fLO mode, every corner (a -30 dBm tone at fLO; the tone-free output at fLO removed) | >= 18 dB | 26.4 (ss_cold) | transistors, extracted core | I | met |
| notch rejection, fLO mode, tt (the same tone) | >= 18 dB | 37.6 dB | transistors, extracted core | I | met |
| notch rejection, fLO mode, 3 mismatch samples (tt; the same tone) | >= 18 dB | 35.5 (tt sample 3) | transistors, extracted core | I | met |
| notch rejection, 3fLO mode, tt (a -30 dBm tone at 3fLO, the same removal) | >= 10 dB (stretch 15) | 16.9 dB | transistors, extracted core | I | met (stretch met) |
| the fLO notch's depth under a -15 dBm blocker at fLO (blocker bench) | no row (the notch rows ask 18 dB) | 12.0 (ss_cold); tt 27.3, ss_hot 15.5, ff_cold 27.6 | transistors, extracted core | blocker runs | **fails 18 dB at ss_hot and ss_cold** |
| power at 1.2 V, tt | <= 72 mW | 47.2 mW | transistors, extracted core | I | met |
| gain EMF to output at fLO -+ 40 MHz, tt | >= 10 dB | 16.8 dB | transistors, extracted core | I | met |
| the same, every corner | >= 10 dB | 14.6 (ss_cold) | model | I | met |
| peaking above canceler-off gain, 0-250 MHz, both modes | <= 1.5 dB | 4.1 (tt) | model | I | **missed** (the loop's delay and bandwidth: pending) |
| small tone's loss 40 MHz from a -15 dBm blocker | <= 1 dB | 0.46 (ss_hot) | model | I | met by the model, which does not follow the transistors here |
| the same on transistors (blocker bench) | <= 1 dB | 1.41 (ss_cold); tt 1.28, ss_hot 1.14, ff_cold 1.03 | transistors, extracted core | blocker runs | **missed at every corner**; the bench's small tones are -30 dBm at fLO -+ 37.5 MHz and compress the canceler-on reference themselves, so these figures understate a small tone's loss at 40 MHz |
| loop phase margin, baseband equivalent | >= 45 deg | 47.1 (tt) | model | I | met |
| harmonic folding into m = 2-6, 10 mismatch samples | <= -30 dB (stretch -36) | -55.0 (tt sample 5) | model | I | met (stretch met) |
| model's notch against the transistors' (tt) | within 2 dB | 1.4 dB (model 36.2, transistors 37.6) | model and transistors | I | met |
| amp_a loop phase margin | >= 45 deg | 98.6 (ss_cold) | transistors | I | met |
| tia loop phase margin | >= 45 deg | 60.2 (ff_cold) | transistors | I | met |
| common-mode feedback loop phase margin | >= 45 deg | 89.9 (ss_cold) | transistors | I | met |
| start-up after a 200 ns supply ramp | <= 2000 ns | 1862 (ss_hot) | transistors | I | met |
| clock generator: self-checking bench, reset test | 0 failures, 0 unknowns | 0, 0 | RTL, mapped and routed netlists (Icarus) | I | met |
| clock generator through the stock OpenROAD flow | 0 violations, slack >= 0 | 0 violations; setup 0.096 ns, hold 0.074 ns | routed, slow and fast corners, 5 % derate | I | met |
| re-timing window at the switch pins (project row, DR7) | >= 100 ps | 128.4 (ff_cold) | routed clock generator as transistors with its loads | I | met |

The blocker runs: the blocker bench (`make blocker`) with dcore extracted, on the circuit of run H
(commit b037ff4, the clock generator mapped; not rerun on the routed clock generator): tt from the
project's own run (README, "Design-review runs"), ss_hot, ss_cold and ff_cold from the design
review of the drawn core (DR25).

## Modes and the clock range

| | fLO mode (notch at fclk/8) | 3fLO mode (notch at 3fclk/8) |
|---|---|---|
| 500 MHz, transistors, tt (run I) | notch 37.6 dB; gain at fLO -+ 40 MHz 16.8 dB | notch 16.9 dB |
| 500 MHz, model, tt (run I) | notch 36.2 dB, peak 3.8 dB at 11.7 MHz | notch 18.9 dB, peak 4.1 dB at 207.0 MHz |
| 400 MHz, model, tt (run K) | notch 34.2 dB; gain at fLO -+ 40 MHz 17.2 dB; peak 4.1 dB | notch 19.6 dB; peak 1.9 dB |
| 400 MHz, transistors, tt | gain at 10 and 90 MHz 17.3 dB (schematic, the circuit before the drawn core) | notch 16.7 dB (schematic, the circuit before the drawn core) |

Run K: `MODEL_FCLK=400e6 signoff sim signoff/rodeo.toml model --corner tt` on commit 21f708b.
The fLO-mode notch at 400 MHz was not run on transistors.

## Blocks

Each block as its bench measures it at tt (run J: `signoff sim signoff/rodeo.toml BENCH --corner
tt` on 2026-12-21, dcore extracted, the rest schematic; the four corners are in the README's block
table, run F).

| block | job | current at 1.2 V, tt | key figure |
|---|---|---|---|
| amp_a | resistive-feedback inverter pair, the output | 7.98 mA | loaded gain 16.4 dB at fLO, Zin 126 ohm, loop pm 85 deg |
| dcore | down AFS-HRM, 34 Gm units, re-timed switch bank (drawn) | 3.54 mA | 0.92 mS a unit (frozen slot), hr3 43.6 dB (dcore.toml) |
| bb | common-gate inputs, 1/8 mirrors, RC pairs, CMFB, en | 4.95 mA | Z_b 2.23 kohm, pole 0.77 MHz |
| upmix | up AFS-HRM, per path 5 + 2 PMOS units | 6.02 mA | 0.445 mS a unit (frozen slot), 0.416 switching |
| tia | combining TIA, mode-1 5fLO section | 5.20 mA | 781 ohm at fLO, closed loop 752 MHz, pm 79 deg |
| fbgm | feedback Gm into the output | 8.65 mA | 19.7 mS, 1 dB points 7.4 / 6.0 mA |
| bias | references | 0.16 mA | currents within +6 / -4 % over the corners (run F) |
| clkgen | 8-phase clock generator, 842 cells' MOS mapped, 856 routed | 1.09 mA with its loads (clk_margin, run I) | re-timing margin >= 128.4 ps |

Power by block (tt, 1.2 V, run J and the clock generator from run I): amp_a 9.6 mW, fbgm 10.4 mW,
upmix 7.2 mW, tia 6.2 mW, bb 5.9 mW, dcore 4.3 mW, bias 0.2 mW, clock generator 1.3 mW; the
whole IP 47.2 mW (run I, notch bench, canceler on).

## Noise figure (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked
canceler's noise is not simulated. The estimate is .noise with the clock frozen in one slot
(`make noise`, benches/noise.sp, schematic, tt, 2026-12-21): 23.5 dB at 10 MHz and 21.0 dB at 200
MHz with the canceler off (en = 0: the baseband pairs shorted, but the up path's and fbgm's
devices still add their noise at the output), 25.9 / 21.0 dB with the loop closed through the
frozen slot. It is labelled an estimate wherever it is quoted; the switched loop's folded noise is
not in it.

## Harmonic images at the output

With the canceler on the output also carries the loop's images (design review DR26, transistor
runs of that review, tt): in fLO mode 7fLO -+ D at 18 dB under the tones, in 3fLO mode 5fLO -+ D
at 9 dB under them, for -40 dBm tones D = 8-47 MHz from the notch. Both lie above 250 MHz for
offsets under 62.5 MHz. Not rerun on this circuit.

## Plots

Generated by `make plots` (doc/plots.py) from run I's figures and a model run at tt with the
blocker sweep (run L: `MODEL_SWEEP=1 signoff sim signoff/rodeo.toml model --corner tt`, commit
21f708b).

![transfer](transfer.png)

The transfer with the canceler on and off, both modes (model, tt), with transistor points: the
notch centre (run I) and the on-off offsets of the review of the drawn core (DR24). In fLO mode the
model's notch is about twice as wide as the transistors' (see "What the model does not follow").

![notch](notch.png)

![blocker](blocker.png)

The small tones' gain at fLO -+ 40 MHz against the blocker's level at fLO (model, tt).

![dcore layout](dcore_layout.png)

## What the model does not follow

The model follows the transistors on the notch (within 2 dB at tt, the goal row) and in 3fLO mode
on the transfer (within 1 dB from 16 to 47 MHz from the notch). It does not follow them in fLO
mode, where its notch is about twice as wide (on - off -3.3 dB at fLO + 16 MHz against -0.4 dB,
-1.9 against +2.2 dB at + 23 MHz), nor under the blocker, where its small tones lose 0.10 dB at
fLO -+ 37.5 MHz and the transistors' 1.28 dB (tt). Its blocker_loss row is therefore not a
promise: the transistor blocker bench is the one to trust, and it misses the 1 dB limit at every
corner measured (Results).

## What was not run

- The transistor transfer over 0-250 MHz (on against off) was not built; the peaking row rests on
  the model, which does not follow the transistors in fLO mode (above).
- The blocker bench with the routed clock generator (the blocker runs, missed at every corner, are
  on the circuit of run H), and with small tones weaker than -30 dBm or at fLO -+ 40 MHz.
- fLO-mode notch at 400 MHz on transistors; 3fLO mode at 400 MHz only on the schematic before the
  drawn core.
- Mismatch draws other than CI's three (the review found one refused as drifting and two at 38.8
  and 34.8 dB).
- Noise of the switched circuit (see above); full linearity (IIP3) of the whole circuit.
- Antennas and density of the drawn core; the clock generator's own layout beyond the flow's
  routing (its DRC is the router's; the kit's KLayout DRC was not run on it).
