# clkgen: 500 MHz master clock, 5 % derate (rtl/flow.sh: slow and fast corners)
set period 2.0
set dr7    0.100

create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.05 [get_ports clk]
set_false_path -from [get_ports {rst_n mode}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# NOR pair: feedback arcs cut, so each ck edge comes through its clock input (true for the falls;
# the rises come earlier than in silicon, which only takes from the before-margin)
set_disable_timing -from B -to Y [get_cells {u_norp u_norn}]
create_generated_clock -name ckp -source [get_ports clk] -divide_by 1 [get_ports ckp]
create_generated_clock -name ckn -source [get_ports clk] -divide_by 1 -invert [get_ports ckn]

# DR7 at the pins, in absolute time: ckp/ckn are clocks on their own output pins (latency from clk).
# A line may change no later than dr7 before its half rises (setup, -max dr7) and no earlier than
# dr7 after it falls (hold on the falling edge, -min -dr7): on through the half with dr7 each side.
set_output_delay -clock ckp -max $dr7 [get_ports {rp[*] up[*]}]
set_output_delay -clock ckp -clock_fall -min [expr {-$dr7}] -add_delay [get_ports {rp[*] up[*]}]
set_output_delay -clock ckn -max $dr7 [get_ports {rn[*] un[*]}]
set_output_delay -clock ckn -clock_fall -min [expr {-$dr7}] -add_delay [get_ports {rn[*] un[*]}]

# switch loads (pF): the charge that each line's load in benches/clk_margin.sp draws on a 0 to
# 1.2 V step, over 1.2 V, at tt (rp/rn: the drawn dcore extracted; up/un: upmix's 27.2 um + 45 fF;
# ckp/ckn: dcore's re-timing switches + upmix's 89.6 um + 100 fF; rs_n: 32 um + 20 fF)
set_load 0.061 [get_ports {rp[0]}]
set_load 0.078 [get_ports {rp[1]}]
set_load 0.078 [get_ports {rp[2]}]
set_load 0.080 [get_ports {rp[3]}]
set_load 0.064 [get_ports {rp[4]}]
set_load 0.078 [get_ports {rp[5]}]
set_load 0.064 [get_ports {rp[6]}]
set_load 0.064 [get_ports {rp[7]}]
set_load 0.067 [get_ports {rn[0]}]
set_load 0.077 [get_ports {rn[1]}]
set_load 0.077 [get_ports {rn[2]}]
set_load 0.077 [get_ports {rn[3]}]
set_load 0.076 [get_ports {rn[4]}]
set_load 0.076 [get_ports {rn[5]}]
set_load 0.066 [get_ports {rn[6]}]
set_load 0.060 [get_ports {rn[7]}]
set_load 0.077 [get_ports {up[*] un[*]}]
set_load 0.255 [get_ports {ckp ckn}]
set_load 0.058 [get_ports rs_n]
