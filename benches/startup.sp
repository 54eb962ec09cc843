startup: every self-biased block reaches its operating point after a real supply ramp (transistors)
* The whole circuit (rodeo_top) with the 50 ohm source and the board's 1 nF coupling capacitors and
* 250 fF loads; the supply ramps from 0 to vdd in 200 ns; the clock generator is held in reset with
* its clock stopped (architecture, benches: startup). The intended operating point is solved first,
* at full supply with every reference conducting (the same deck's .op, whose DC supply is vdd); then
* the transient starts from the unpowered circuit (its own initial point has the ramp at 0 V).
* benches/settle.py takes, for every monitored node, the last instant it lies more than 5 mV from
* that operating point; a node that ends the run outside 5 mV fails the row (second design review,
* case 1: a reference left in its zero-current state must not pass).
* Monitored: the bias block's reference and cascode nodes and its outputs, vx, vcmref, amp_a's
* inputs, outputs and PMOS gates, the tia's inputs, outputs, bias and PMOS gates, fbgm's gates and
* bias, dcore's bus biases and servo nodes, bb's common-gate bias and gm reference. The clock
* generator is held in reset, so fs is high: every coupling bias resistor is shorted. Not
* monitored: iout and bb, the frozen canceler loop's nodes, whose DC in reset is that of one held
* slot and not an operating point of the running circuit.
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
