gain40: gain from the source EMF to the output at fLO - 40 MHz and fLO + 40 MHz, canceler on (transistors)
* fclk = 500 MHz, fLO = 62.5 MHz, mode 0, en = 1. Two tones of -30 dBm available each (20 mV peak
* differential EMF) at 22.5 and 102.5 MHz start at 0 and run through. The window [144, 544] ns
* starts after fs has fallen (80-130 ns after the reset's release, DR23) and holds 9 and 41 of their
* periods and 25 LO periods, so the single-bin DFT of benches/dft.py is coherent for both.
* gain_db is the lower of the two gains.
.include ../cells/rodeo_top.spice
* whole-circuit transient: trapezoidal, reltol 1e-3, KLU (as notch; README, cost)
.options reltol=1e-3 method=trapezoidal klu
.param fclk=500e6 atone=20m flo_={fclk/8}
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
vemfp emfp 0 dc 0 sin(0 {atone/2} {flo_-40e6})
vemfp2 emfp1 emfp dc 0 sin(0 {atone/2} {flo_+40e6})
vemfn emfn 0 dc 0 sin(0 {-atone/2} {flo_-40e6})
vemfn2 emfn1 emfn dc 0 sin(0 {-atone/2} {flo_+40e6})
rsp emfp1 srcp 25
rsn emfn1 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 50p 50p {0.5/fclk-50p} {1/fclk})
xclk clk clks vb 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
vmode mode 0 0
ven en 0 {vdd}
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn) v(emfp1) v(emfn1) i(vdd) v(clk) v(xtop.rp0)
tran 20p 544n 0 50p
wrdata gain40.dat v(outp) v(outn) v(emfp1) v(emfn1) i(vdd) v(clk) v(xtop.rp0)
echo "dft: fclk=500e6 k=1"
echo "dft: window on 144e-9 544e-9 22.5e6 102.5e6"
.endc
.end
