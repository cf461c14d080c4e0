NIARA loop logic co-simulation smoke test

* run from the project root after make rtl

.param vdd=0.7
.option method=trap

* stimulus
Vref ref_a 0 pulse(0 {vdd} 0.99n 20p 20p 1.98n 4n)
Vdiv div_a 0 pulse(0 {vdd} 1.02n 20p 20p 1.98n 4n)
Vrst rst_a 0 pwl(0 0 10n 0 10.02n {vdd})
Vnear near_a 0 pwl(0 {vdd} 150.06n {vdd} 150.08n 0 182.06n 0 182.08n {vdd})
Vlow low_a 0 0
Vhigh high_a 0 {vdd}

* input bridges
* The clocks get a single threshold. A band between in_low and in_high
* makes the bridge pass through an unknown state, which Icarus counts as a
* second clock edge on slow edges.
aclock [ref_a div_a] [ref_d div_d] bridge_clock
.model bridge_clock adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
adata [rst_a near_a low_a high_a] [rst_d near_d low_d high_d] bridge_data
.model bridge_data adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)

* logic, ni = 24, frac = 0, preload = 8
adut [ref_d div_d rst_d low_d near_d
+     high_d high_d low_d low_d low_d
+     low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+     low_d
+     high_d low_d low_d low_d]
+    [ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d acq_d trk_d lock_d clken_d] null dut
.model dut d_cosim simulation="ivlng" sim_args=["build/rtl/loop_logic.vvp"] delay=1p

* output bridges
adac [ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d acq_d trk_d lock_d clken_d]
+    [ratio4 ratio3 ratio2 ratio1 ratio0 acq trk lock clken] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.tran 5p 300n

.control
set num_threads=1
run
let ratio = (16*v(ratio4) + 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0)) / 0.7
meas tran ratio_min min ratio from=20n to=300n
meas tran ratio_max max ratio from=20n to=300n
meas tran lock_rise when v(lock)=0.35 rise=1
meas tran lock_fall when v(lock)=0.35 fall=1
meas tran relock when v(lock)=0.35 rise=2
meas tran acq_fall when v(acq)=0.35 fall=1
meas tran acq_rise when v(acq)=0.35 rise=2
meas tran trk_min min v(trk) from=25n to=300n
meas tran clk_en_min min v(clken) from=25n to=300n
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "lock_rise = $&lock_rise"
echo "acq_fall = $&acq_fall"
echo "lock_fall = $&lock_fall"
echo "acq_rise = $&acq_rise"
echo "relock = $&relock"
echo "trk_min = $&trk_min"
echo "clk_en_min = $&clk_en_min"
.endc
.end
