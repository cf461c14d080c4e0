* Behavioural stand-ins for loop development

* pfd: flip-flops with reset delay, Δt window and registered flags
.subckt pfd ref fb vctrl vbn b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd vss
+ trst=35p wlock=30p dt=250p
aadc [ref fb] [dref dfb] pfd_adc
ahigh high pfd_high
aup high dref null rst dup nup pfd_ff
adn high dfb null rst ddn ndn pfd_ff
aand [dup ddn] rst pfd_reset
aor [dup ddn] first pfd_or
alate first late pfd_late
awide first wide pfd_wide
anlate late nlate pfd_inv
aupt [dup nlate] duptrk pfd_and
adnt [ddn nlate] ddntrk pfd_and
anear wide rst null null dnear_n null pfd_flag
aclip late rst null null dclip null pfd_flag
anear_inv dnear_n dnear pfd_inv
adac [dup ddn duptrk ddntrk dclip dnear] [up dn up_trk dn_trk clip near] pfd_dac
.model pfd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model pfd_high d_pullup
.model pfd_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p)
.model pfd_flag d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model pfd_reset d_and(rise_delay={trst} fall_delay=5p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_late d_buffer(rise_delay={dt} fall_delay=1p)
.model pfd_wide d_buffer(rise_delay={trst+wlock} fall_delay=1p)
.ends pfd

* charge pump: current in proportion to the pulse overlap, parked when en is low
.subckt chargepump up dn en vbn vbp out vdd vss icp=25u
bpump vss out i={icp*(v(up)-v(dn))/0.7*(v(en)>0.35 ? 1 : 0)}
.ends chargepump

* oscillator: phase integrator with the tuning law fitted at the lock point
.subckt vco vctrl b0 b1 b2 b3 vbn out_p out_n vdd vss
bfreq vss ph i={vco_f0 + vco_kv*(v(vctrl)-vco_v0)}
cph ph vss 1
bout_p out_p vss v={0.35*(1+tanh(30*sin(2*pi*v(ph))))}
bout_n out_n vss v={0.35*(1-tanh(30*sin(2*pi*v(ph))))}
.ends vco

* divider: fixed ratio on the input edges
.subckt mmd in p0 p1 p2 p3 p4 out vdd vss ratio=24
aadc [in] [din] mmd_adc
adiv din dout mmd_div
adac [dout] [out] mmd_dac
.model mmd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model mmd_div d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=1p fall_delay=1p)
.model mmd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends mmd
