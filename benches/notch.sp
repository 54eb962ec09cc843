notch: fLO-mode notch of the whole canceler at fclk = 500 MHz, canceler on against off (transistors)
* Whole circuit as transistors: every analog block from cells/, the clock generator's synthesised
* netlist as kit standard cells (rodeo_top). 50 ohm differential source (25 ohm a side) with the
* board's 1 nF coupling capacitors, a real clock edge through a kit buffer, 250 fF per output.
* Windows on LO-period boundaries, so that their phasors at fLO compare; the clock generator's reset
* is released at 4 ns and fs (fast settle, DR23) falls 80-130 ns later:
*   leak [208,240] ns  en = 1, no tone: the tone-free output at fLO (offsets, clock leakage);
*                      under mismatch the input's DC settles with ~75 ns after fs falls
*   tone starts at 240 ns (-30 dBm available, 20 mV peak differential EMF, exactly at fLO)
*   on   [368,432] ns  en = 1, 128 ns after the tone starts (closed-loop tau 17-25 ns over the corners)
*   en -> 0 at 432 ns: each bb pair is shorted, the differential loop opens
*   off  [448,480] ns  en = 0
* The on window comes before en = 0 so that the baseband holds the offsets it settled to with the
* loop running (second design review, case 4). benches/dft.py turns the windows into rej_db,
* power_mw and the leakage; it refuses a window that is not coherent or not stationary, or a
* clock that is missing.
.include ../cells/rodeo_top.spice
* whole-circuit transient: trapezoidal integration, reltol 1e-3 and the KLU solver halve the run
* time against the block benches' gear/1e-4 (measured on 24 ns of this deck: 3 636 against 10 668
* iterations); the single-bin DFT at k*fLO is insensitive to it (README, cost)
.options reltol=1e-3 method=trapezoidal klu
.param fclk=500e6 flo={fclk/8} atone=20m
* supply of the IP alone; the bench's own drivers run from vbench so power_mw is the IP's
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
* source: EMF split in antiphase, 25 ohm a side, 1 nF board capacitor a side
vemfp emfp 0 dc 0 sin(0 {atone/2} {flo} 240n)
vemfn emfn 0 dc 0 sin(0 {-atone/2} {flo} 240n)
rsp emfp srcp 25
rsn emfn srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
* master clock: 50 ps source edges, then a kit buffer: real edges at the clk pin
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 50p 50p {0.5/fclk-50p} {1/fclk})
xclk clk clks vb 0 sg13g2_buf_4
* pins: reset released at 4 ns, mode 0 (fLO), en = 1 until 432 ns
vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
vmode mode 0 0
ven en 0 pwl(0 {vdd} 432n {vdd} 432.05n 0)
* next stage: 250 fF per output
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn) v(emfp) v(emfn) i(vdd) v(clk) v(xtop.rp0)
tran 20p 480n 0 50p
wrdata notch.dat v(outp) v(outn) v(emfp) v(emfn) i(vdd) v(clk) v(xtop.rp0)
echo "dft: fclk=500e6 k=1"
echo "dft: window leak 208e-9 240e-9 62.5e6"
echo "dft: window on 368e-9 432e-9 62.5e6"
echo "dft: window off 448e-9 480e-9 62.5e6"
.endc
.end
