fbgm_lin: fbgm current, gm_f at fLO and 3fLO, 1 dB output current, Cin and Cout (schematic)
* fbgm on the bias block (ibf); top/ton from a source at the tia's output level (0.6 V); outp/outn
* held at amp_a's output level (an amp_a beside, not connected) by sources that read the current.
*   op    fbgm's supply current, DC into vout
*   ac    gm_f = -i_out/v(top) at fLO and 3fLO, Cin at fLO; outp driven: Cout and Rout at fLO
*   tran  fs high to 20 ns, then a 10 MHz triangle of +-0.5 V on top (far above the coupling
*         corner): incremental gm d(i_out)/d(v(top)) against the bias point
.param vtop=0.6 vo=0.6
vsup vdd 0 {vdd}
vsf vddf 0 {vdd}
xbias vdd 0 ibup ibtia ibdc ibbb iba ibf vx bias
xpup pu pu vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
vmup pu ibup 0
xnt ibtia ibtia 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xnd ibdc ibdc 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1
xnb ibbb ibbb 0 0 sg13_lv_nmos w=8u l=0.3u ng=2
vfs fs 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vtp top 0 dc {vtop} ac 1 pwl(0 {vtop} 50n {vtop} 75n {vtop+0.5} 125n {vtop-0.5} 175n {vtop+0.5} 200n {vtop})
vtn ton 0 dc {vtop}
vop outp 0 dc {vo} ac 0
von outn 0 dc {vo}
xdut top ton outp outn ibf fs vddf 0 fbgm
* amp_a beside, for the level of vout
rsa 0 sa 25
rsb 0 sb 25
csa sa ina 1n
csb sb inb 1n
xa ina inb aop aon ina inb iba fs vdd 0 amp_a
.control
set noaskquit
alter vfs dc 0
op
let x = v(aop)
alter vop dc = $&x
alter von dc = $&x
echo vout_hold_v = $&x
op
let x = -i(vsf)*1e3
echo idd_ma = $&x
let x = i(vop)*1e6
echo iout_dc_ua = $&x
let x = v(ibf)
echo vibf = $&x
let x = v(xdut.nbf)
echo vnbf = $&x
* ---- gm_f and Cin ----
ac lin 3 62.5e6 187.5e6
let gmf = -i(vop)/v(top)
let m = abs(gmf)*1e3
let p = 180/pi*cph(gmf)
let cin = -imag(i(vtp))/(2*pi*frequency)*1e12
let x = m[0]
echo gm_f_ms = $&x
let x = p[0]
echo gm_f_phase_deg = $&x
let x = m[2]
echo gm_f_3flo_ms = $&x
let x = p[2]
echo gm_f_3flo_phase_deg = $&x
let x = cin[0]
echo cin_pf = $&x
* ---- output capacitance and resistance at fLO ----
alter vtp acmag=0
alter vop acmag=1
ac lin 3 62.5e6 187.5e6
let y = -i(vop)
let cout = imag(y)/(2*pi*frequency)*1e12
let rout = 1/real(y)
let x = cout[0]
echo cout_pf = $&x
let x = rout[0]
echo rout_ohm = $&x
* ---- large signal ----
alter vfs pwl = [ 0 1.2 20n 1.2 20.1n 0 ]
tran 0.1n 200n 52n
let io = -i(vop)
let gi = deriv(io)/deriv(v(top))
meas tran g0 find gi at=150n
meas tran i0 find io at=150n
let lim_lo = g0*0.8913
let lim_hi = g0*1.122
let n = length(gi)
let k = 0
let kb = 0
while k < n
  if time[k] lt 150n
    let kb = k
  end
  let k = k + 1
end
* 1 dB points: from the bias point up the rising ramp (top up: NMOS sinks) and back down it (PMOS
* sources); 0 printed = never within the swing
let isnk = 0
let k = kb
while k < n
  if time[k] gt 174n
    break
  end
  if (gi[k] lt lim_lo) or (gi[k] gt lim_hi)
    let isnk = io[k] - i0
    break
  end
  let k = k + 1
end
let isrc = 0
let k = kb
while k gt 0
  if time[k] lt 126n
    break
  end
  if (gi[k] lt lim_lo) or (gi[k] gt lim_hi)
    let isrc = io[k] - i0
    break
  end
  let k = k - 1
end
* incremental gm at +-5.4 mA (1.5 x the -15 dBm blocker's 3.6 mA) against the bias point (dB);
* 0 printed = the swing never reached 5.4 mA
let gsnk = 0
let gsrc = 0
let k = kb
while k < n
  if time[k] gt 174n
    break
  end
  if io[k] - i0 gt 5.4e-3
    let gsnk = db(gi[k]/g0)
    break
  end
  let k = k + 1
end
let k = kb
while k gt 0
  if time[k] lt 126n
    break
  end
  if io[k] - i0 lt -5.4e-3
    let gsrc = db(gi[k]/g0)
    break
  end
  let k = k - 1
end
echo gm_at_sink_5m4_db = $&gsnk
echo gm_at_source_5m4_db = $&gsrc
let x = g0*1e3
echo gm_tran_ms = $&x
let x = abs(isrc)*1e3
echo i1db_source_ma = $&x
let x = abs(isnk)*1e3
echo i1db_sink_ma = $&x
let x = (vecmax(io) - i0)*1e3
echo iout_swing_max_ma = $&x
let x = (vecmin(io) - i0)*1e3
echo iout_swing_min_ma = $&x
.endc
.end
