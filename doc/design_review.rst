Design review table
===================

The project's one review table: every finding of *Design review of the plan* (DR1-DR10), of its
review of the first circuit (DR11-DR18) and of the fixes (DR19-DR23), the four cases of the
second review of the plan, and the review of the drawn core and of the loop budget (DR24-DR32).
Each row gives the failing case, its severity, the fix (or the reason for none), the test or run
that covers it, and its state after the model and the clock generator's flow. Model figures are
from ``signoff sim signoff/rodeo.toml model --corner C`` of 2026-12-21 (the same model code and
netlists as CI's run I, README). Whole-circuit
figures are given extracted (dcore drawn and extracted, the rest schematic: run H, the clean-clone
CI of b037ff4) and schematic (run G, the CI of 91aa40a, the circuit before the drawn core); block
figures are schematic from ``signoff sim signoff/rodeo.toml BENCH --corner C`` of 2026-12-21 on the
corners redesign's circuit unless the row says otherwise. The README names each run. "CI" means the
row runs in ``.ci/run`` at every corner it names.

Severity: **high** stops the notch or a locked row at some corner; **medium** costs a locked row's
margin or a figure of the plan; **low** costs time or a record.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 25 20

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - test or run
     - state
   * - DR1
     - switch channels at mid-rail; upmix DC with no return; cells float in zero slots
     - high
     - upmix switches land on the tia's common-gate input (tip ~0.2 V); each cell's DC in an NMOS
       sink (DR15); a clamp holds d in zero slots
     - ``dc_up``, ``dc_down`` (.op, clock frozen in one slot) at four corners
     - met at the four corners (``dc_up``, ``dc_down``): the smallest overdrive of an on
       switch is 356 mV in upmix and 286 mV in dcore (both ss_cold), against 250
   * - DR2
     - common-mode loop through the canceler with gain ~1.5 L0 and no baseband pole
     - high
     - CMFB and common-mode current cancellation on each bb pair
     - ``stab`` (CI, four corners: pm_cmfb and the canceler's CM loop pm_vcm_deg);
       ``dr2_cmstep`` (200 uA CM step at vout, tt)
     - met in AC: pm_cmfb 90.0-92.2 deg, the canceler's common-mode loop 49.2-73.8 deg
       (``stab``, run C); the transient step (``dr2_cmstep``) settles in 144 ns with 1.76 x
       overshoot, against 100 ns: open (pending dr2-cmstep)
   * - DR3
     - en = 0 by stopping the up phases lets the baseband integrate the tone
     - high
     - en shorts each bb pair while every phase runs
     - ``dr3_entoggle`` (tone-free en toggle, tt); the notch post's on-window halves
     - open: en = 0 moves vout's DC 4.7 mV against 2 (``dr3_entoggle``, schematic; supply 0.2 %,
       back 0.9 mV; pending dr3-entoggle); with the tone the on window's halves agree within 0.44
       dB at every corner (run H; run G 0.32 dB)
   * - DR4
     - start-up through 100 nF board capacitors takes 48-84 us
     - high
     - 1 nF board capacitors; fs shorts the bias resistors of the couplings that drive vout (DR23)
     - ``startup`` (CI, four corners: 200 ns ramp, every node against its solved operating point)
     - met: 1293 / 1863 / 1580 / 1028 ns at tt / ss_hot / ss_cold / ff_cold (limit 2000; run H,
       extracted); run G 1302 / 1878 / 1597 / 1028 ns
   * - DR5
     - the token ring loses or doubles its token on a mode or rst_n edge
     - high
     - 3-bit slot counter, registered decoder, two-flop synchronisers
     - ``tests/clkgen/run.sh dr5`` in ``make test`` (CI): mode and rst_n edges over one period in
       10 ps steps at 500 and 400 MHz, gate level
     - met: 0 failing points of 1 800 (gate level, zero delay; not swept on transistors)
   * - DR6
     - loop phase, L0 and L0 fb unbounded over corners: peaking and the +-40 MHz gain
     - high
     - gm-holding units (DR22); L0 and phase per corner recorded
     - notch runs at four corners (loop gain and phase at fLO); ``gain40`` (CI, tt);
       ``gain40_ss_cold``; ``gain40_400``
     - open: the whole loop's phase at fLO is -11 to -46 deg (run H; run G -24 to -55) against
       the plan's 15, and L at tt (37.9 dB; run G 35.3) exceeds the plan's 40 (README, loop
       table); model peaking not built (the real-number model)
   * - DR7
     - a re-timing lag window proportional to the period cannot hold over corners
     - high
     - absolute margins of >= 100 ps at the switch pins
     - ``clk_margin`` (CI, four corners; own row retime_margin): dcore's lines loaded by the
       extracted dcore itself, upmix's by its schematic's gate widths and wire estimates
     - met: 237.0 / 132.7 / 136.6 / 152.8 ps (tt / ss_hot / ss_cold / ff_cold, run H) with the rp
       lines' new drivers (an inv_4 read 83.3 ps at ss_hot on the extracted lines); run G
       (estimated loads) 190.7 / 134.2 / 138.4 / 123.6 ps; x_ss_cold_hv 225.1 ps
   * - DR8
     - device count and run time over budget
     - low
     - lean clock generator; whole-circuit decks with trapezoidal integration, reltol 1e-3, KLU
     - ``make count``; each whole-circuit run prints run_minutes
     - open: 1 495 MOS against 1 400 (the rp drivers +32); a notch run takes 11.2-16.9 min in
       run H (CI 34 min), 15-21 min with the machine full (pending cost-runtime)
   * - DR9
     - Gm-cell DC into iout steps per slot: CGs cut off or their Zin swings
     - high
     - dcore's gm servo cancels the DC at the cell (replica output held at vx)
     - ``dcore_bb`` (four corners): per-iout DC and ripple, CG current, CG Zin at both ripple
       extremes
     - met: CG Zin at most 97 ohm at the ripple extremes and every CG above 325 uA at the
       four corners (run F: 68-97 ohm)
   * - DR10
     - the dcore stack at ss_cold has no margin
     - medium
     - CG mirror budgeted with its ss_cold VSG; every stacked device >= 50 mV above VDSsat
     - ``dc_down`` at four corners
     - missed: dcore's gm-servo replica xrnp at 43 / -19 / 30 mV (tt / ss_hot / ss_cold) and its
       sink xmne at -2 mV at ss_hot; at ss_hot also bb's CG sinks (27 mV) (``dc_down``, four
       corners); listed in pending (dr10-stack)
   * - DR11
     - self-biased inverters lose their current at ss_cold: loop 14.3 dB, notch 12.5 dB
     - high
     - amp_a, the tia's amplifier and fbgm at reference-set currents (bias holds +6.0 / -3.8 %)
     - block table (README): ``bias_start``, ``amp_a``, ``tia_stab``, ``fbgm_lin`` at four
       corners; notch at four corners (CI)
     - met: currents within +-25 % of tt (README, block table); notch_flo 28.9-38.0 dB at the
       four corners (run H, extracted; run G 27.9-35.4 dB)
   * - DR12
     - the constant-gm reference gives 0.6x its current at ss_cold; benches fed ideal sources
     - high
     - bias holds currents; bb's CGs hold gm (PTAT / RS); every block bench fed from bias
     - ``bias_start``, ``dcore_bb`` at four corners
     - met: CG Zin <= 97 ohm at every locked corner; G_dn Z_b within -6.3 % (run F)
   * - DR13
     - slow nodes leave a start-up tail in the windows; mismatch leak is no residual
     - high
     - fs shorts the couplings that drive vout for ~100 ns after the clock starts; dcore's couplings
       ~3 MHz; the notch post refuses a window that is not stationary; windows after the tails
     - ``tests/test_dft.py`` (decaying offset, falling tone, drifting leak, unsettled off: all
       refused); notch and notch_flo_mm (CI)
     - met: every notch window stationary at the four corners and CI's three samples (run H:
       on-window halves within 0.44 dB, at ss_cold, and notch3's 0.45 dB, against 0.5; run G
       0.32 dB); an earlier drawn core's notch3 was refused at 0.74 dB (*Design failures met*)
   * - DR14
     - 3fLO: loop gain through 3fLO 2.2, 5fLO spur 6.5 dB above the residual
     - high
     - tia x2 with its own loop fast (RF CF set, ~700-800 MHz closed loop), a mode-1 5fLO cut;
       ROT3 chosen from all eight
     - ``make rot3_sweep`` (eight notch3 runs, tt); notch3 (CI) prints the 5fLO spur
     - notch_3flo 16.9 dB with ROT3 = 2 (run H, extracted; run G 16.9, best of eight on the
       schematic), 16.7 dB at 400 MHz (schematic); total loop gain at 3fLO 15.5 dB at -1.5 deg
       (run H; run G 15.6 dB at +13.1 deg) against the plan's 15 (23.5 dB): open (pending
       loop3-gain); 5fLO spur 2.5 dB above the residual (run H)
   * - DR15
     - upmix unit g_uu halved by each cell's 655 ohm DC return
     - medium
     - the cell's DC in a high-impedance NMOS sink at x, a cascode into the switch node
     - ``up_path`` at four corners
     - met: g_uu 0.416 / 0.290 / 0.390 / 0.519 mS (tt / ss_hot / ss_cold / ff_cold, run F);
       not held over corners (DR22)
   * - DR16
     - a bb pair's DC error shows at vout as an fLO leak
     - medium
     - 1/8 mirrors at L = 1 um, cancellation devices 12u/4u
     - notch_flo_mm (CI: leak_dbv and floor_margin_db); ``dcore_bb`` with CI's samples; ``mm_range``
     - open: the leak is -58.9 / -57.8 / -50.7 dBV on CI's samples, 5.7 dB below to 3.6 dB above
       the residual (run H, extracted; run G -48.6 to -51.4 dBV, 3.6-7.5 dB above), against 15 dB
       below (pending leak-mm; it is I_e / G_dn whatever L is); per-pair DC error
       (``dcore_bb``, CI's samples): pairs 0-3 referred to iout: sample 1 -6.3 / -2.5 / +5.9
       / +2.2 uA, sample 2 +1.1 / -3.3 / +5.1 / +3.2 uA, sample 3 +0.2 / -1.6 / +11.6 / +9.5
       uA (up to 25 mV across a pair); G_dn 3.37 / 3.04 / 3.08 mS
   * - DR17
     - wire loads of dcore's x and a/b nets in a common-centroid array
     - medium
     - dcore drawn (``layout/dcore.py``): each cell's re-timing pair amid its steering switches,
       a row a cell, centred under the array (a/b 16-20 fF); x nodes wired in proportion to the
       cells' units (169-174 / 220-222 fF with an 18.9 fF ballast on the 7-unit cells) so that
       the 5:7:5 weights keep their phase; the rp lines driven as the up lines (they carry 42-61
       fF of extracted wire)
     - ``signoff run signoff/dcore.toml`` (CI: DRC, LVS, extraction, hr3 at four corners, the
       layout fault); the extracted dcore in every whole-circuit bench and in ``clk_margin``
       (CI, run H)
     - met: DRC zero, LVS match, hr3 41.2-43.6 dB (first layout 36.0), retime_margin >= 132.7
       ps, notch_flo >= 28.9 dB, notch_3flo 16.9 dB (run H)
   * - DR18
     - a -15 dBm blocker costs the small tone 2.4 dB; upmix compresses
     - high
     - upmix with source followers, degenerated PMOS cells and x-sinks; tia x2 (more gain after
       upmix); more loop gain
     - ``blocker`` (tt)
     - open: the small tone loses 1.28 dB at tt with the extracted core (schematic 1.24; first
       circuit 2.4; limit 1), depth 27.3 dB at that level (schematic 27.6); four attempts in
       *Design failures met*, corners redesign 8 and 9 (pending blocker-loss; the other corners:
       DR25)
   * - DR19
     - split AC-coupled gates on amp_a leave inp's DC to RF (1.2 us)
     - high
     - NMOS gate on inp; only the PMOS gate AC-coupled; fs shorts its resistor and RF
     - ``rf_start``, ``startup``; ``gain40_400`` (10 MHz point, 400 MHz clock)
     - met: startup (1028-1863 ns at the four corners, run H; run G 1028-1878 ns); gain at 10 MHz
       with a 400 MHz clock 17.5 dB, at 90 MHz 17.3 (``gain40_400``, schematic)
   * - DR20
     - a slot rotation acts with the opposite sign on the image sideband
     - high
     - fLO mode uses ROT1 = 0 (no rotation); both sidebands in model/htm.py
     - ``tests/test_htm.py`` (45 deg lifts 5.3 dB, -45 deg dips 3.4 dB, flat -0.23 dB); RF path lag
       from the block table
     - met in the model's tests; the RF path's own lag at fLO is -4.6 to -13.6 deg (run F;
       README, block table), within 15; fLO mode keeps ROT1 = 0
   * - DR21
     - "tia closed loop >= 2 x 3fLO" counted RF CF
     - medium
     - the tia amplifier's own loop fast; RF CF >= 4 x 3fLO; mode-1 cut switched in
     - ``tia_stab`` at four corners
     - met: closed-loop -3 dB 693-791 MHz; transimpedance phase at 3fLO -17 to -21.3 deg in mode
       0; the mode-1 section's transfer at 3fLO -100 to -126 deg (a spread of +-13 deg)
   * - DR22
     - holding current lets gm rise at the cold corners: L0 40-50
     - high
     - dcore's gm servo against rppd; bb's CGs hold gm
     - ``dcore_bb``, ``up_path`` at four corners; notch loop gain at four corners
     - partly: G_dn Z_b within -6.3 % (run F); upmix's g_uu not held (-30 / +25 %): the loop
       gain spreads from 28.6 dB (ss_cold) to 37.9 dB (tt, run H; run G 27.6-35.3 dB) (pending
       upmix-gm); the servo's replicas are drawn in the bias rows, not in the array: gradients
       between them and the units are not covered by the layout
   * - DR23
     - couplings of a few MHz on gates that drive vout add noise
     - medium
     - 0.15 MHz corners with rhigh, shorted by fs (fsgen: 81-128 ns pulse from the synchronised
       reset)
     - ``fsgen`` at nine corners; ``startup``; ``noise`` (.noise, clock frozen, tt)
     - met; the NF estimate (``benches/noise.sp``, schematic, tt, 2026-12-21; labelled an estimate:
       ngspice has no periodic noise analysis) is 23.5 dB at 10 MHz and 21.0 dB at 200 MHz with the
       canceler off, 25.9 / 21.0 dB with the loop closed through one frozen slot (datasheet)
   * - case 1
     - a start-up bench that a dead reference passes
     - high
     - startup measures every node against a separately solved operating point
     - ``tests/test_settle.py`` (a dead reference is refused); ``startup`` (CI)
     - met
   * - case 2
     - a model that compresses only A and fbgm
     - high
     - every block's large-signal curve into the model
     - ``model`` (CI, four corners): amp_a, dcore, bb, upmix, tia and fbgm each carry a curve
       measured by its deck (``model/decks``); ``tests/test_model_fit.py``
     - built: blocker_loss 0.19-0.46 dB over the corners (model); the model does not follow the
       transistors' blocker loss at tt (0.10 against 1.28 dB at fLO -+ 37.5 MHz; pending
       model-follow)
   * - case 3
     - nothing checks the clock generator's re-timing window
     - high
     - clk_margin as a row (retime_margin); flow constraints later
     - ``clk_margin`` (CI); ``flow`` (CI: the SDC times every rp/rn/up/un line against ckp/ckn
       with 100 ps before and after, switch loads, 5 % derate)
     - met: the routed clock generator, after its registers fed the decoders bit and complement
       from one cell, has setup slack 0.096 ns (slow) and hold 0.074 ns (fast) (``make flow``,
       2026-12-21) and clk_margin 128.4-203.5 ps on the routed netlist at the four corners; the
       first routed netlist missed (setup -0.069 ns, a decoder glitch at ss_hot: *Design failures
       met*, "Clock generator flow")
   * - case 4
     - the notch measured before the baseband offsets settle
     - high
     - en = 1 from the start, on window before en = 0; the uncorrected offsets against upmix's
       input range over 2 us
     - notch benches; ``mm_range`` (two samples, 2 us)
     - en = 1 from the start and the on window before en = 0 in every notch bench; over 2 us
       (``mm_range``, CI's samples 1-2) the uncorrected pair offsets settle to 3.5 / 12.0 mV (11.3 /
       18.0 mV at 250 ns), inside the pairs' 10 % range of +-70 to +-90 mV (``up_lin``); the
       blocker's swing on top of them is DR18 (pending blocker-loss)
   * - DR24
     - the canceler raises the gain it should leave alone: on - off up to +3.2 dB (fLO mode) and
       +5.1 dB (3fLO mode) at tt, +4.2 dB at ff_cold
     - high
     - find the delay, bring the loop within the plan's budget (architecture, "Loop budget"): the
       loop-budget redesign, not yet built
     - ``model`` rows peaking and loop_pm (CI, four corners); the transistor transfer bench is
       not built yet
     - open: the model peaks 2.6-4.1 dB (pending peaking) with loop_pm 47.1-49.4 deg; in fLO mode
       the model's notch is about twice as wide as the transistors' (pending model-follow)
   * - DR25
     - under the -15 dBm blocker the canceler compresses at the slow corners (depth 12-15.5 dB,
       small-tone loss 1.03-1.41 dB)
     - high
     - the narrow loop of DR24 and upmix's range at 1.08 V: the loop-budget redesign
     - ``blocker`` (four corners, outside CI: tt the project's run, the others the review's, on the
       circuit of run H); ``model`` blocker_loss (CI, four corners)
     - open (pending blocker-loss, model-follow): on transistors the loss is 1.28 / 1.14 / 1.41 /
       1.03 dB (missed at every corner) and the depth 27.3 / 15.5 / 12.0 / 27.6 dB at tt / ss_hot /
       ss_cold / ff_cold; the bench's -30 dBm small tones compress its reference, so the loss reads
       small; the model's depth 23.7-28.4 dB and loss 0.19-0.46 dB do not follow
   * - DR26
     - with the canceler on the output carries the loop's harmonic images (7fLO -+ D 18 dB, 5fLO
       -+ D 9 dB under the tones)
     - low
     - none needed for the rows: the images lie above 250 MHz for offsets under 62.5 MHz
     - the review's transfer runs; the datasheet lists them
     - listed in the datasheet (the review's figures; not rerun here)
   * - DR27
     - under mismatch draws other than CI's the output's DC still drifts through the leak window
     - medium
     - windows after that tail for any draw: the loop-budget redesign moves them
     - ``notch_flo_mm`` (CI's seed); another seed not run in this work
     - open (pending leak-mm)
   * - DR28
     - at the budget's edge the two-sideband transfer peaks 1.35-1.43 dB where the single-sideband
       form reads 0.98 dB
     - medium
     - delay split 0.6 ns RF side, 0.6 ns baseband side; peaking checked in the two-sideband form
     - the model's transfer (both sidebands, CI) and ``model/htm.py``
     - open: the model's blocks show ~0.85 ns of delay in bb alone and ~0.66 ns in upmix's
       baseband stage (*Design note*, "The model")
   * - DR29
     - L0 fb_eff spreads 1.45-2.6x over the corners; windows at 5 tau_cl are too short
     - medium
     - spread <= 1.5x (a gm servo on a switched-capacitor reference); windows >= 6 tau_cl
     - the model's windows are refused unless their halves agree; the transistor windows as before
     - open (the loop-budget redesign)
   * - DR30
     - mode 1's 5fLO image loop peaks 1.92 dB at alpha ~150 deg with r = 0.3
     - medium
     - r5 <= 0.2, phi0 within 15 deg, checked in the two-loop form
     - the model's mode-1 transfer (peak1_db, CI)
     - open: the model peaks 1.9-4.1 dB in 3fLO mode (pending peaking)
   * - DR31
     - a transfer fit fixes only L0 fb_eff and tau; the centre figure is L0 / (1 + sum of images)
     - medium
     - L0, phi0 and r from the block benches' chain; the model's centre depth beside the
       transistors'
     - goal model_agreement_db (CI): the model's notch at tt against notch_flo_typ
     - met at tt (model 36.2 dB against the transistors', README); the model's open loop at
       fLO + 1.95 MHz is 23.3 dB at -79 deg
   * - DR32
     - the 55 deg phase-margin row never binds: the measured circuit peaks 3.2 dB with 60 deg
     - low
     - the plan's bar is a two-sideband peaking margin of <= 1.2 dB; the locked loop_pm stays
     - ``model`` peaking and loop_pm (CI)
     - as found: the model meets loop_pm (47.1-49.4 deg) while it peaks 2.6-4.1 dB
