notch3_400: 3fLO-mode notch of the whole canceler at fclk = 400 MHz, canceler on against off (transistors)
* Whole circuit as transistors: every analog block from cells/, the clock generator's synthesised
* netlist as kit standard cells (rodeo_top). 50 ohm differential source (25 ohm a side) with the
* board's 1 nF coupling capacitors, a real clock edge through a kit buffer, 250 fF per output.
* Windows on LO-period boundaries, so that their phasors at 3fLO compare; the clock generator's reset
* is released at 4 ns and fs (fast settle, DR23) falls 80-130 ns later:
*   leak [140,180] ns  en = 1, no tone: the tone-free output at 3fLO (LO period 20 ns)
*   tone starts at 180 ns (-30 dBm available, 20 mV peak differential EMF, exactly at 3fLO)
*   on   [320,400] ns  en = 1, 140 ns after the tone starts
*   en -> 0 at 400 ns
*   off  [420,460] ns  en = 0
* The on window comes before en = 0 so that the baseband holds the offsets it settled to with the
* loop running (second design review, case 4). benches/dft.py turns the windows into rej_db,
* power_mw and the leakage; it refuses a window that is not coherent or not stationary, or a
* clock that is missing.
.include ../cells/rodeo_top.spice
* whole-circuit transient: trapezoidal integration, reltol 1e-3 and the KLU solver halve the run
* time against the block benches' gear/1e-4 (measured on 24 ns of this deck: 3 636 against 10 668
* iterations); the single-bin DFT at k*fLO is insensitive to it (README, cost)
.options reltol=1e-3 method=trapezoidal klu
.param fclk=400e6 flo={fclk/8} atone=20m
* supply of the IP alone; the bench's own drivers run from vbench so power_mw is the IP's
vdd vdd 0 {vdd}
vbench vb 0 {vdd}
* source: EMF split in antiphase, 25 ohm a side, 1 nF board capacitor a side
vemfp emfp 0 dc 0 sin(0 {atone/2} {3*flo} 180n)
vemfn emfn 0 dc 0 sin(0 {-atone/2} {3*flo} 180n)
rsp emfp srcp 25
rsn emfn srcn 25
cbp srcp inp 1n
cbn srcn inn 1n
* master clock: 50 ps source edges, then a kit buffer: real edges at the clk pin
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 50p 50p {0.5/fclk-50p} {1/fclk})
xclk clk clks vb 0 sg13g2_buf_4
* pins: reset released at 4 ns, mode 1 (3fLO), en = 1 until 400 ns
vrst rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
vmode mode 0 {vdd}
ven en 0 pwl(0 {vdd} 400n {vdd} 400.05n 0)
* next stage: 250 fF per output
clp outp 0 250f
cln outn 0 250f
xtop inp inn outp outn clk mode en rst_n vdd 0 rodeo_top
.control
save v(outp) v(outn) v(emfp) v(emfn) i(vdd) v(clk) v(xtop.rp0)
tran 20p 460n 0 50p
wrdata notch3_400.dat v(outp) v(outn) v(emfp) v(emfn) i(vdd) v(clk) v(xtop.rp0)
echo "dft: fclk=400e6 k=3"
echo "dft: window leak 140e-9 180e-9 150e6"
echo "dft: window on 320e-9 400e-9 150e6"
echo "dft: window off 420e-9 460e-9 150e6"
.endc
.end
