* rodeo_top: the whole IP as the benches simulate it (wiring only; not a listed cell)
* mode 0: notch at fLO = fclk/8, 1: at 3fLO; en 0: canceler off; rst_n active low, asynchronous
.include rodeo_core.spice
* the clock generator as routed by the stock flow, its wire capacitance lumped (make -C rtl routed)
.include ../build/clkgen/clkgen_routed.spice
.subckt rodeo_top inp inn outp outn clk mode en rst_n vdd vss
* ---- analog core, its loop joints closed ----
xcore inp inn outp outn inp inn outp outn top ton top ton cma0 cma1 cma2 cma3 cma0 cma1 cma2 cma3 en
+ ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 up0 up1 up2 up3 up4 up5
+ up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 fs mode vdd vss rodeo_core
* ---- clock generator: synthesised kit cells (make netlist) ----
xclk clk rst_n mode ckp ckn rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 up0 up1
+ up2 up3 up4 up5 up6 up7 un0 un1 un2 un3 un4 un5 un6 un7 rs_n vdd vss clkgen
xfs rs_n fs vdd vss fsgen
.ends rodeo_top
