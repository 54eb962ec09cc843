op_core: the whole circuit's operating point as the whole-circuit benches start it (transistors)
* rodeo_top with the 50 ohm source and 1 nF board capacitors, 250 fF loads, the clock generator in
* reset with clk low, mode 0, en = 1: the state at t = 0 of notch.sp. Solved with the whole-circuit
* decks' options. Prints the main DC levels and the supply current; signoff notes a run whose
* operating point needed ngspice's transient fallback.
.include ../cells/rodeo_top.spice
.options reltol=1e-3 method=trapezoidal klu
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
rsp 0 srcp 25
rsn 0 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
xclk clk 0 vb 0 sg13g2_buf_4
vrst rst_n 0 0
vmode mode 0 0
ven en 0 {vdd}
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"
let dc_outp = v(outp)
let dc_top = v(xtop.top)
let dc_tip = v(xtop.xcore.tip)
let dc_vcmref = v(xtop.xcore.vcmref)
let dc_bb0 = v(xtop.xcore.bb0)
let dc_iout0 = v(xtop.xcore.iout0)
let dc_vx = v(xtop.xcore.vx)
print dc_outp dc_top dc_tip dc_vcmref dc_bb0 dc_iout0 dc_vx
.endc
.end
