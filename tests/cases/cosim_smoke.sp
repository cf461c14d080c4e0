NIARA logic co-simulation smoke test

* Run from the project root after compiling build/rtl/niara_logic_cosim.vvp
* with NI = 24, MANUAL_BAND = 4 and LOCK_PRELOAD = 8 (tests/test_cosim.py does).

.param vdd=0.7
.option method=trap

* stimulus
Vref ref_a 0 pulse(0 {vdd} 0.99n 20p 20p 1.98n 4n)
Vdiv div_a 0 pulse(0 {vdd} 1.02n 20p 20p 1.98n 4n)
Vnear near_a 0 pwl(0 {vdd} 150.06n {vdd} 150.08n 0 182.06n 0 182.08n {vdd})
* The missed cycles also clip, because for 128 cycles after lock the detector
* counts only clips as misses.
Vclip clip_a 0 pwl(0 0 150.06n 0 150.08n {vdd} 182.06n {vdd} 182.08n 0)

* input bridges
* The clocks get a single threshold. A band between in_low and in_high
* makes the bridge pass through an unknown state, which Icarus counts as a
* second clock edge on slow edges.
aclock [ref_a div_a] [ref_d div_d] bridge_clock
.model bridge_clock adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
adata [clip_a near_a] [clip_d near_d] bridge_data
.model bridge_data adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)

* logic behind the bench wrapper, most significant bit first on both vectors
adut [ref_d div_d clip_d near_d]
+    [ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d band3_d band2_d band1_d band0_d
+     preset_d acq_d trk_d clken_d biaspd_d lock_d lor_d calfail_d model_d
+     code3_d code2_d code1_d code0_d high_d] null dut
.model dut d_cosim simulation="ivlng" sim_args=["build/rtl/niara_logic_cosim.vvp"] delay=1p

* output bridges
adac [ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d band3_d band2_d band1_d band0_d
+     preset_d acq_d trk_d clken_d biaspd_d lock_d lor_d calfail_d]
+    [ratio4 ratio3 ratio2 ratio1 ratio0 band3 band2 band1 band0
+     preset acq trk clken biaspd lock lor calfail] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.tran 5p 300n

.control
set num_threads=1
run
let ratio = (16*v(ratio4) + 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0)) / 0.7
let band = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / 0.7
meas tran ratio_min min ratio from=0.5n to=300n
meas tran ratio_max max ratio from=0.5n to=300n
meas tran band_min min band from=0.5n to=300n
meas tran band_max max band from=0.5n to=300n
meas tran acq_start find v(acq) at=0.5n
meas tran lock_rise when v(lock)=0.35 rise=1
meas tran lock_fall when v(lock)=0.35 fall=1
meas tran relock when v(lock)=0.35 rise=2
meas tran acq_fall when v(acq)=0.35 fall=1
meas tran acq_rise when v(acq)=0.35 rise=2
meas tran trk_min min v(trk) from=0.5n to=300n
meas tran clk_en_min min v(clken) from=5n to=300n
meas tran held_max max v(preset) from=0.5n to=300n
meas tran pd_max max v(biaspd) from=0.5n to=300n
meas tran lor_max max v(lor) from=0.5n to=300n
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "band_min = $&band_min"
echo "band_max = $&band_max"
echo "acq_start = $&acq_start"
echo "lock_rise = $&lock_rise"
echo "acq_fall = $&acq_fall"
echo "lock_fall = $&lock_fall"
echo "acq_rise = $&acq_rise"
echo "relock = $&relock"
echo "trk_min = $&trk_min"
echo "clk_en_min = $&clk_en_min"
echo "held_max = $&held_max"
echo "pd_max = $&pd_max"
echo "lor_max = $&lor_max"
.endc
.end
