* NIARA analog top

* bias, detector, pumps and filter
* The settling run closes the loop on this part alone, around behavioural oscillator and divider.
.subckt niara_core ref fb b0 b1 b2 b3 acq_en trk_en preset preset_high pd q0 q1 q2 q3 clip near vctrl vbn_ring
+ vdd vss

* bias, the ring's own footer bias and its filter, and the pump current set by the code
xbias pd preset_high vbn vbp vpreset vdd vss bias
xring_bias vbp vbn_rb vdd vss ring_bias
xring_filter vbn_rb preset vbn_ring vdd vss ring_filter
xdac q0 q1 q2 q3 vbp vbn_cp vdd vss pump_dac

* composite pfd
xpfd ref fb vctrl vbn_ring b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd vss pfd

* tracking pump and acquisition pump
xcp_trk up_trk dn_trk trk_en vbn_cp vbp vctrl vdd vss chargepump
xcp_acq up dn acq_en vbn_cp vbp vctrl vdd vss chargepump_acq

* loop filter, with its acquisition branch on while acq_en is high
xlf vctrl preset vpreset vdd vss loop_filter
xlf_acq vctrl acq_en preset vpreset vdd vss loop_filter_acq

.ends niara_core

.subckt niara_analog ref p0 p1 p2 p3 p4 b0 b1 b2 b3 acq_en trk_en clk_en preset preset_high pd
+ q0 q1 q2 q3 div_clk clip near clk_out vctrl vdd vss

xcore ref div_clk b0 b1 b2 b3 acq_en trk_en preset preset_high pd q0 q1 q2 q3 clip near vctrl vbn_ring vdd vss
+ niara_core

* oscillator and divider
xvco vctrl b0 b1 b2 b3 vbn_ring vco_p vco_n vdd vss vco
xmmd vco_p p0 p1 p2 p3 p4 div_clk vdd vss mmd

* output buffer and gate
xob vco_p vco_n clk clk_out_int vdd vss outbuf
xgate clk clk_en clk_out vdd vss clkgate

.ends niara_analog
