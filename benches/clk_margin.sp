clk_margin: clock generator (kit-cell netlist as transistors) with its switch loads, DR7 margins
* The routed netlist (make -C rtl routed: the stock flow's, wire capacitance lumped) as kit cells; clk through sg13g2_buf_4, rst_n and mode
* through sg13g2_buf_1. Reset, release, eight slots or more in mode 0, mode 1 from a slot boundary,
* eight slots or more in mode 1. Variant: signoff sim ... --at fclk=400e6.
.param fclk = 500e6
.param fck = {fclk}
.param tper = {1 / fck}
.param trel = {1n + 2.3 * tper}
.param tmode = {trel + 13.3 * tper}
.param tend = {tmode + 14 * tper}

.include ../build/clkgen/clkgen_routed.spice

* supplies: vddc feeds the clock generator alone (its current is measured), vdd the stimulus
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
vch  vch  0 0.22

* stimulus: real edges through kit cells
vclk clk_s 0 pulse(0 {vdd} 1n 50p 50p {tper / 2 - 50p} {tper})
xclk clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd})
xrst rst_n rst_s vdd 0 sg13g2_buf_1
vmod mode_s 0 pwl(0 0 {tmode} 0 {tmode + 50p} {vdd})
xmod mode mode_s vdd 0 sg13g2_buf_1

xdut clk rst_n mode ckp ckn
+ rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7
+ up0 up1 up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 rs_n vddc 0 clkgen

* loads: dcore itself on rp/rn and its part of ckp/ckn (the drawn core where the configuration has
* its layout), on its own bias with its channels near vx; up/un lines upmix's 6 x 4 + 2 x 1.6 um and
* 45 fF; ckp, ckn also upmix's 89.6 um and 100 fF; rs_n 32 um and 20 fF (more than fsgen's one gate)
.subckt lline g vch
xm vch g vch 0 sg13_lv_nmos w=32u l=0.13u ng=8
xw g 0 cparasitic c=20f
.ends
.subckt lup g vch
xm vch g vch 0 sg13_lv_nmos w=27.2u l=0.13u ng=8
xw g 0 cparasitic c=45f
.ends
.subckt lck g vch
xm vch g vch 0 sg13_lv_nmos w=89.6u l=0.13u ng=24
xw g 0 cparasitic c=100f
.ends
xlckp ckp vch lck
xlckn ckn vch lck
xlrs rs_n vch lline
xdc outp outn vch vch vch vch vch vch vch vch ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 ibdc vch vdd 0 dcore
voutp outp 0 0.6
voutn outn 0 0.6
iibdc vdd ibdc 20u
xlup0 up0 vch lup
xlup1 up1 vch lup
xlup2 up2 vch lup
xlup3 up3 vch lup
xlup4 up4 vch lup
xlup5 up5 vch lup
xlup6 up6 vch lup
xlup7 up7 vch lup
xlun0 un0 vch lup
xlun1 un1 vch lup
xlun2 un2 vch lup
xlun3 un3 vch lup
xlun4 un4 vch lup
xlun5 un5 vch lup
xlun6 un6 vch lup
xlun7 un7 vch lup

.save v(vddc) v(ckp) v(ckn) v(rst_n) i(vddc)
.save v(rp0) v(rp1) v(rp2) v(rp3) v(rp4) v(rp5) v(rp6) v(rp7)
.save v(rn0) v(rn1) v(rn2) v(rn3) v(rn4) v(rn5) v(rn6) v(rn7)
.save v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7)
.save v(un0) v(un1) v(un2) v(un3) v(un4) v(un5) v(un6) v(un7)
.tran 2p {tend} 0 5p

.control
set num_threads=1
run
let fail = 0
let vd = v(vddc)[0]
let vh = 0.9 * vd
let vl = 0.1 * vd
let vm = 0.5 * vd
* clock period and reset release, from the waveforms
meas tran tck1 when v(ckp)=$&vm rise=2 > /dev/null
meas tran tck2 when v(ckp)=$&vm rise=3 > /dev/null
let tp = tck2 - tck1
meas tran trel when v(rst_n)=$&vm rise=1 > /dev/null
* first instant checked: the sequence runs from about three periods after the release
let tr0 = trel + 4 * tp
let tend = time[length(time) - 1]

* ---- margins: each pulse of a line holds exactly one half of its re-timing clock ----
* mp_before / mp_after (ps): rp/up fully on (0.9 vdd) before its ckp half rises through 0.1 vdd /
* after that half falls through 0.1 vdd; mn_* the same for rn/un around ckn
* pulse_err: line pulses that hold more than one ck half
let mpb = 1
let mpa = 1
let mnb = 1
let mna = 1
let npulse = 0
let idx = 0
foreach ln rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 up0 up1 up2 up3 up4 up5 up6 up7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 un0 un1 un2 un3 un4 un5 un6 un7
  let idx = idx + 1
  let t0 = tr0
  let k = 0
  let hi = v($ln) ge vh
  while k lt 6
    let k = k + 1
    * each measure below is searched for only where it exists (a failed measure voids the run)
    let tlow = vecmin(time + 10 * ((time le t0) + hi))
    let nr = vecmax((time gt tlow) * hi)
    if nr lt 1
      break
    end
    meas tran tr when v($ln)=$&vh rise=1 td=$&t0 > /dev/null
    let nf = vecmax((time gt tr) * (1 - hi))
    if nf lt 1
      break
    end
    meas tran tf when v($ln)=$&vh fall=1 td=$&tr > /dev/null
    if tr + 2 * tp gt tend
      break
    end
    * the ck half that belongs to the pulse: the one whose rise is nearest after tr - 0.3 T
    * (halves are a period apart), so that a late line shows as a negative margin
    let tq = tr - 0.3 * tp
    let tc2 = tend
    if idx le 16
      meas tran tcr when v(ckp)=$&vl rise=1 td=$&tq > /dev/null
      meas tran tcf when v(ckp)=$&vl fall=1 td=$&tcr > /dev/null
      if tcf + tp lt tend
        meas tran tc2 when v(ckp)=$&vl rise=1 td=$&tcf > /dev/null
      end
    else
      meas tran tcr when v(ckn)=$&vl rise=1 td=$&tq > /dev/null
      meas tran tcf when v(ckn)=$&vl fall=1 td=$&tcr > /dev/null
      if tcf + tp lt tend
        meas tran tc2 when v(ckn)=$&vl rise=1 td=$&tcf > /dev/null
      end
    end
    if tc2 lt tf
      echo "clk_margin: $ln pulse at $&tr holds two ck halves"
      let fail = fail + 1
    end
    let before = tcr - tr
    let after = tf - tcf
    let npulse = npulse + 1
    if idx le 16
      if before lt mpb
        let mpb = before
      end
      if after lt mpa
        let mpa = after
      end
    else
      if before lt mnb
        let mnb = before
      end
      if after lt mna
        let mna = after
      end
    end
    let t0 = tf
  end
end

* ---- ckp/ckn non-overlap after tr0: gap_min_ps at 0.1 vdd, gap50_min_ps at 0.5 vdd ----
let gmin = 1
let g50 = 1
foreach lev 0.1 0.5
  let lv = $lev * vd
  let t0 = tr0
  while t0 + 2.5 * tp lt tend
    meas tran ta when v(ckn)=$&lv fall=1 td=$&t0 > /dev/null
    meas tran tb when v(ckp)=$&lv rise=1 td=$&ta > /dev/null
    meas tran tc when v(ckp)=$&lv fall=1 td=$&tb > /dev/null
    meas tran tdd when v(ckn)=$&lv rise=1 td=$&tc > /dev/null
    let g = tb - ta
    if tdd - tc lt g
      let g = tdd - tc
    end
    if $lev lt 0.2
      if g lt gmin
        let gmin = g
      end
    else
      if g lt g50
        let g50 = g
      end
    end
    let t0 = tc
  end
end

* ---- exactly one line of each group on while its re-timing clock is on ----
* onehot_err: 1 if, with a ck half above 0.1 vdd, not exactly one line of a group is (rp, up under
* ckp; rn, un under ckn)
let win = time gt tr0
let onrp = (v(rp0) gt vl) + (v(rp1) gt vl) + (v(rp2) gt vl) + (v(rp3) gt vl) + (v(rp4) gt vl) + (v(rp5) gt vl) + (v(rp6) gt vl) + (v(rp7) gt vl)
let onup = (v(up0) gt vl) + (v(up1) gt vl) + (v(up2) gt vl) + (v(up3) gt vl) + (v(up4) gt vl) + (v(up5) gt vl) + (v(up6) gt vl) + (v(up7) gt vl)
let onrn = (v(rn0) gt vl) + (v(rn1) gt vl) + (v(rn2) gt vl) + (v(rn3) gt vl) + (v(rn4) gt vl) + (v(rn5) gt vl) + (v(rn6) gt vl) + (v(rn7) gt vl)
let onun = (v(un0) gt vl) + (v(un1) gt vl) + (v(un2) gt vl) + (v(un3) gt vl) + (v(un4) gt vl) + (v(un5) gt vl) + (v(un6) gt vl) + (v(un7) gt vl)
let badp = win * (v(ckp) gt vl) * ((onrp ne 1) + (onup ne 1))
let badn = win * (v(ckn) gt vl) * ((onrn ne 1) + (onun ne 1))
let onehot = vecmax(badp) + vecmax(badn)

* ---- idd_ma: the clock generator's supply current with its loads, 16 whole periods from tr0 ----
let tavg = tr0 + 16 * tp
meas tran iavg avg i(vddc) from=$&tr0 to=$&tavg > /dev/null
let idd = -1000 * iavg

let mpb = 1e12 * mpb
let mpa = 1e12 * mpa
let mnb = 1e12 * mnb
let mna = 1e12 * mna
let mmin = mpb
if mpa lt mmin
  let mmin = mpa
end
if mnb lt mmin
  let mmin = mnb
end
if mna lt mmin
  let mmin = mna
end
let gmin = 1e12 * gmin
let g50 = 1e12 * g50
let fmhz = 1e-6 / tp
echo "fclk_mhz = $&fmhz"
echo "pulses = $&npulse"
echo "mp_before = $&mpb"
echo "mp_after = $&mpa"
echo "mn_before = $&mnb"
echo "mn_after = $&mna"
echo "margin_min_ps = $&mmin"
echo "gap_min_ps = $&gmin"
echo "gap50_min_ps = $&g50"
echo "onehot_err = $&onehot"
echo "pulse_err = $&fail"
echo "idd_ma = $&idd"
.endc
.end
