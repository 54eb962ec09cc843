fsgen: fast-settle pulse after the synchronised reset's release (schematic)
* rs_n from a kit buffer: low until 20 ns, then high; fs loaded by 6 transmission-gate gates.
vdd vdd 0 {vdd}
vrs rss 0 pwl(0 0 20n 0 20.05n {vdd})
xrs rs_n rss vdd 0 sg13g2_buf_1
xdut rs_n fs vdd 0 fsgen
xl vdd fs vdd 0 sg13_lv_nmos w=24u l=0.13u ng=6
.control
tran 0.2n 600n
let vh = 0.5*v(vdd)[0]
meas tran tfall when v(fs)=vh fall=1
meas tran trel when v(rs_n)=vh rise=1
let fs_ns = (tfall - trel)*1e9
echo "fs_pulse_ns = $&fs_ns"
meas tran ireset avg i(vdd) from=5n to=15n
let ir = -ireset*1e6
echo "reset_current_ua = $&ir"
.endc
.end
