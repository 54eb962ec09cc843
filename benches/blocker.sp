blocker: small-tone gain loss and notch depth under a -15 dBm blocker at fLO, fclk = 500 MHz (transistors)
* Whole circuit (rodeo_top), mode 0, 50 ohm differential source with the 1 nF board capacitors.
* Small tones of -30 dBm available each (20 mV peak differential EMF) at fLO - 37.5 MHz = 25 MHz and
* fLO + 37.5 MHz = 100 MHz from 0; the blocker, -15 dBm available (112 mV peak differential EMF)
* exactly at fLO = 62.5 MHz, from 224 ns. Windows of 80 ns (2 and 8 periods of the small tones, 5 LO
* periods), after fs has fallen (DR23):
*   ref [144,224] ns  en = 1, small tones alone: their gain, and the tone-free output at fLO
*   blk [320,400] ns  en = 1, with the blocker (96 ns after it starts): the small tones' gain, the
*                     blocker's residual at fLO
*   en -> 0 at 400 ns
*   off [416,496] ns  en = 0: the blocker's open-loop level
* benches/dft.py blocker prints blk_loss_db (the larger loss of the two small tones) and
* blk_rej_db (the notch depth at that level). Design review DR18; outside CI (make blocker).
.include ../cells/rodeo_top.spice
.options reltol=1e-3 method=trapezoidal klu
.param fclk=500e6 flo={fclk/8} asmall=20m ablk=112m
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
vemfp emfp 0 dc 0 sin(0 {asmall/2} {flo-37.5e6})
vemfp2 emfp2 emfp dc 0 sin(0 {asmall/2} {flo+37.5e6})
vbp emfp1 emfp2 dc 0 sin(0 {ablk/2} {flo} 224n)
vemfn emfn 0 dc 0 sin(0 {-asmall/2} {flo-37.5e6})
vemfn2 emfn2 emfn dc 0 sin(0 {-asmall/2} {flo+37.5e6})
vbn emfn1 emfn2 dc 0 sin(0 {-ablk/2} {flo} 224n)
rsp emfp1 srcp 25
rsn emfn1 srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 50p 50p {0.5/fclk-50p} {1/fclk})
xclk clk clks vb 0 sg13g2_buf_4
vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
vmode mode 0 0
ven en 0 pwl(0 {vdd} 400n {vdd} 400.05n 0)
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn) v(emfp2) v(emfn2) i(vdd) v(clk) v(xtop.rp0)
tran 20p 496n 0 50p
wrdata blocker.dat v(outp) v(outn) v(emfp2) v(emfn2) i(vdd) v(clk) v(xtop.rp0)
echo "dft: fclk=500e6 k=1"
echo "dft: window ref 144e-9 224e-9 25e6 100e6"
echo "dft: window blk 320e-9 400e-9 25e6 100e6"
echo "dft: window off 416e-9 496e-9 25e6 100e6"
.endc
.end
