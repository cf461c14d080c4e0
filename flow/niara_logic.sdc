# NIARA logic constraints

current_design niara_logic

# Times are in ps and loads in fF, the units of the ASAP7 Liberty.
set ref_period 4000

# div_clk runs fastest in band search, with band 0 at vpreset and NI = 16. The logic notes
# (Loss of reference) scale the tt band table's 491.7 MHz by the oscillator's fastest band at ff
# (11.33 against 9.19 GHz at the window top) to about 606 MHz.
set div_period 1650

# The divider holds div_clk high for two or three ring periods only. At 606 MHz and NI = 16 that
# is 206 ps, so the paths from the rising to the falling divider edge get 206 ps and not half a period.
set div_high 206

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period -waveform [list 0 $div_high] [get_ports div_clk]

# APB and detector inputs
# The APB bus is clocked by ref_clk (pclk), and clip and near come from the PFD, which
# resets on the reference edge.
set ref_inputs [get_ports {paddr[*] psel penable pwrite pwdata[*] clip near}]
set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk $ref_inputs

# outputs
set_output_delay [expr {0.2 * $div_period}] -clock div_clk [get_ports {ratio[*]}]
set ref_outputs [get_ports {prdata[*] pready pslverr band[*] preset_en acq_en trk_en clk_en
                            bias_pd lock lor cal_fail pump_code[*] preset_high}]
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk $ref_outputs

# reset
# rst_n clears the two reset synchronisers at once and its release passes two flops in each
# domain, so no timing path from the port exists.
set_false_path -from [get_ports rst_n]

# crossings from ref_clk to div_clk
# The loss-of-reference decision compares the live Gray count with a stored sample and relies on
# the last reference edge of a span reaching it 0.5 ns before the divider edge. The synchronised
# gate, mode bits and frequency word need less, so one 500 ps bound serves every path.
set_max_delay 500 -from [get_clocks ref_clk] -to [get_clocks div_clk]

# crossings from div_clk to ref_clk
# The acknowledge passes two flops and the count is read only after it, and lor sets its flops
# asynchronously. One divider period bounds the latency of all three.
set_max_delay $div_period -from [get_clocks div_clk] -to [get_clocks ref_clk]

# no hold relation between the clocks
# The two clocks have no phase relation, so a hold check between them means nothing and the
# synchronisers take any arrival.
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
