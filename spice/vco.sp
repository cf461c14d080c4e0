* NIARA ring oscillator

* A ring_stage follows its input differentially (in_p drives out_n), so the ring
* closes with one twist, stage 3 out_p returning to stage 1 in_n.
.subckt vco vctrl b0 b1 b2 b3 vbn out_p out_n vdd vss

* ring
Xs1 out_n out_p s1_p s1_n vctrl vbn vdd vss ring_stage
Xs2 s1_p s1_n s2_p s2_n vctrl vbn vdd vss ring_stage
Xs3 s2_p s2_n out_p out_n vctrl vbn vdd vss ring_stage

* band capacitors on every stage
Xb1 s1_p s1_n b0 b1 b2 b3 vdd vss band_bank
Xb2 s2_p s2_n b0 b1 b2 b3 vdd vss band_bank
Xb3 out_p out_n b0 b1 b2 b3 vdd vss band_bank

.ends vco
