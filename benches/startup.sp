startup: every self-biased block reaches its operating point after a real supply ramp (transistors)
* rodeo_top with the 50 ohm source, 1 nF board capacitors and 250 fF loads; supply 0 -> vdd in
* 200 ns; clock stopped and reset held, so fs is high (architecture, benches: startup).
*   op    the intended operating point, at full supply with every reference conducting
*   tran  3 us from the unpowered circuit; benches/settle.py: per node, the last instant more than
*         5 mV from the op; a node still outside at the end fails (second design review, case 1)
.include ../cells/rodeo_top.spice
.options reltol=1e-4 method=gear klu
vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
rsp 0 srcp 25
rsn 0 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
* clock stopped low, reset held, mode 0, canceler on
vclk clk 0 0
vrst rst_n 0 0
vmode mode 0 0
ven en 0 dc {vdd} pwl(0 0 200n {vdd})
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
* monitored: bias, vx, vcmref, amp_a, tia, fbgm, dcore's buses and servo, bb's CG bias and gm
* reference; not iout and bb (in reset their DC is one held slot's, not an operating point)
op
wrdata startup_op.dat v(xtop.xcore.xbias.ng) v(xtop.xcore.xbias.pg) v(xtop.xcore.xbias.np)
+ v(xtop.xcore.xbias.vcn) v(xtop.xcore.xbias.vcp) v(xtop.xcore.vx) v(xtop.xcore.ibdc)
+ v(xtop.xcore.ibbb) v(xtop.xcore.ibup) v(xtop.xcore.ibtia) v(xtop.xcore.iba) v(xtop.xcore.ibf)
+ v(xtop.xcore.vcmref) v(inp) v(inn) v(outp) v(outn) v(xtop.xcore.xa.gpp) v(xtop.xcore.xa.gpn)
+ v(xtop.xcore.tip) v(xtop.xcore.tin) v(xtop.top) v(xtop.ton) v(xtop.xcore.xt.vb)
+ v(xtop.xcore.xt.vpi) v(xtop.xcore.xt.gsp) v(xtop.xcore.xt.gpp) v(xtop.xcore.xt.gpn)
+ v(xtop.xcore.xf.nbf) v(xtop.xcore.xf.gnp) v(xtop.xcore.xf.gpp) v(xtop.xcore.xf.gnn)
+ v(xtop.xcore.xf.gpn) v(xtop.xcore.xd.vbn) v(xtop.xcore.xd.vbp) v(xtop.xcore.xd.sp)
+ v(xtop.xcore.xd.sm) v(xtop.xcore.xbb.vcg) v(xtop.xcore.xbb.pg) v(xtop.xcore.xbb.n1)
tran 1n 3000n 0 20n
wrdata startup.dat v(xtop.xcore.xbias.ng) v(xtop.xcore.xbias.pg) v(xtop.xcore.xbias.np)
+ v(xtop.xcore.xbias.vcn) v(xtop.xcore.xbias.vcp) v(xtop.xcore.vx) v(xtop.xcore.ibdc)
+ v(xtop.xcore.ibbb) v(xtop.xcore.ibup) v(xtop.xcore.ibtia) v(xtop.xcore.iba) v(xtop.xcore.ibf)
+ v(xtop.xcore.vcmref) v(inp) v(inn) v(outp) v(outn) v(xtop.xcore.xa.gpp) v(xtop.xcore.xa.gpn)
+ v(xtop.xcore.tip) v(xtop.xcore.tin) v(xtop.top) v(xtop.ton) v(xtop.xcore.xt.vb)
+ v(xtop.xcore.xt.vpi) v(xtop.xcore.xt.gsp) v(xtop.xcore.xt.gpp) v(xtop.xcore.xt.gpn)
+ v(xtop.xcore.xf.nbf) v(xtop.xcore.xf.gnp) v(xtop.xcore.xf.gpp) v(xtop.xcore.xf.gnn)
+ v(xtop.xcore.xf.gpn) v(xtop.xcore.xd.vbn) v(xtop.xcore.xd.vbp) v(xtop.xcore.xd.sp)
+ v(xtop.xcore.xd.sm) v(xtop.xcore.xbb.vcg) v(xtop.xcore.xbb.pg) v(xtop.xcore.xbb.n1)
echo "settle: nodes bias.ng bias.pg bias.np bias.vcn bias.vcp vx ibdc ibbb ibup ibtia iba ibf vcmref inp inn outp outn amp_a.gpp amp_a.gpn tip tin top ton tia.vb tia.vpi tia.gsp tia.gpp tia.gpn fbgm.nbf fbgm.gnp fbgm.gpp fbgm.gnn fbgm.gpn dcore.vbn dcore.vbp dcore.sp dcore.sm bb.vcg bb.pg bb.n1"
.endc
.end
