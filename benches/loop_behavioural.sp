NIARA behavioural loop at N = 24

* measured oscillator gain at 6.0 GHz (tt), both pumps on, the loop filter in use
.param vdd=0.7 n=24 icp=125u kv=6.72e9 f0=6.0e9 v0=0.35 r=1.5k c1=100p c2=6p phase0=50p

* reference at 250 MHz, first rising edge at 1 ns
vref ref 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)

* oscillator phase in cycles, started so that the divider lags by phase0
bphase 0 ph i={f0 + kv*(v(vctrl)-v0)}
cphase ph 0 1
.ic v(ph)={n - f0*(1n+7.5p+phase0)}

* divider rising as the phase passes a multiple of n
bdiv div 0 v={vdd/2*(1+tanh(30*sin(2*pi*v(ph)/n)))}

* tri-state PFD with a 35 ps reset delay
aadc [ref div] [dref ddiv] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup high dref null reset dup nup flop
adn high ddiv null reset ddn ndn flop
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p)
ahigh high tie_high
.model tie_high d_pullup
areset [dup ddn] reset reset_gate
.model reset_gate d_and(rise_delay=35p fall_delay=5p)
adac [dup ddn] [up dn] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* pump and filter
bpump 0 vctrl i={icp*(v(up)-v(dn))/vdd}
rfilter vctrl c1 {r}
cfilter1 c1 0 {c1}
cfilter2 vctrl 0 {c2}
.ic v(vctrl)={v0} v(c1)={v0}

.option method=trap
.tran 1p 200n 0 2p uic
.control
run
wrdata loop_behavioural.txt v(ref) v(div) v(vctrl)
.endc
.end
