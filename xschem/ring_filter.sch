v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring bias filter} -300 -460 0 0 0.5 0.5 {}
T {500k into 20p, bypassed while preset is high} -300 -410 0 0 0.25 0.25 {}
T {The footer gates draw only leakage, so vbn_ring holds the DC value of vbn_in within 0.3 mV.} -300 -370 0 0 0.2 0.2 {}
T {The bypass is closed through bias wait, preset, search and calibration, so the band search sees a settled node.} -300 -345 0 0 0.2 0.2 {}
T {2 fins, local presetb} -80 -240 0 0 0.2 0.2 {}
T {R1 = 500k: 16 kHz corner with C1, so neither} -240 240 0 0 0.2 0.2 {}
T {bias nor resistor noise above it reaches the ring.} -240 262 0 0 0.2 0.2 {}
T {Gate leakage offsets vbn_ring by 0.3 mV at most.} -240 284 0 0 0.2 0.2 {}
T {2 fins each: bypass of R1, a few kOhm against} 220 240 0 0 0.2 0.2 {}
T {the diode's 1/gm, with little charge into C1} 220 262 0 0 0.2 0.2 {}
T {C1 = 20p: the one-fin diode settles it} 690 110 0 0 0.2 0.2 {}
T {inside bias wait once R1 is bypassed} 690 132 0 0 0.2 0.2 {}
T {wire loads} 990 -250 0 0 0.25 0.25 {}
N -300 -300 -120 -300 {lab=vdd}
N -300 320 660 320 {lab=vss}
N -120 -300 -120 -210 {lab=vdd}
N -120 -180 -120 -210 {lab=vdd}
N -120 -60 -120 -30 {lab=vss}
N -120 -150 -120 -120 {lab=presetb}
N -120 -120 -120 -90 {lab=presetb}
N -120 -120 -40 -120 {lab=presetb}
N -160 -180 -200 -180 {lab=preset}
N -200 -180 -200 -120 {lab=preset}
N -200 -120 -200 -60 {lab=preset}
N -200 -60 -160 -60 {lab=preset}
N -300 -120 -200 -120 {lab=preset}
N -300 200 0 200 {lab=vbn_in}
N 0 200 240 200 {lab=vbn_in}
N 240 200 460 200 {lab=vbn_in}
N 0 200 0 110 {lab=vbn_in}
N 0 50 0 -40 {lab=vbn_ring}
N 240 50 240 -40 {lab=vbn_ring}
N 240 110 240 200 {lab=vbn_in}
N 200 80 130 80 {lab=preset}
N 460 50 460 -40 {lab=vbn_ring}
N 460 110 460 200 {lab=vbn_in}
N 500 80 530 80 {lab=presetb}
N 0 -40 240 -40 {lab=vbn_ring}
N 240 -40 460 -40 {lab=vbn_ring}
N 460 -40 660 -40 {lab=vbn_ring}
N 660 -40 860 -40 {lab=vbn_ring}
N 660 -40 660 0 {lab=vbn_ring}
N 660 60 660 320 {lab=vss}
C {ipin.sym} -300 200 0 0 {name=p1 lab=vbn_in}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=preset}
C {opin.sym} 860 -40 0 0 {name=p3 lab=vbn_ring}
C {iopin.sym} -300 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} -140 -180 2 1 {name=MP1 nfin=2 l=21n}
C {asap7/nfet_lvt.sym} -140 -60 0 0 {name=MN1 nfin=2 l=21n}
C {lab_pin.sym} -120 -30 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -120 0 1 {name=l2 sig_type=std_logic lab=presetb}
C {res.sym} 0 80 2 0 {name=R1 value=\{500k*rscale\} m=1}
C {asap7/nfet_lvt.sym} 220 80 0 0 {name=MN2 nfin=2 l=21n}
C {lab_pin.sym} 240 80 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 80 0 0 {name=l4 sig_type=std_logic lab=preset}
C {asap7/pfet_lvt.sym} 480 80 0 1 {name=MP2 nfin=2 l=21n}
C {lab_pin.sym} 460 80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 80 0 1 {name=l6 sig_type=std_logic lab=presetb}
C {capa.sym} 660 30 0 0 {name=C1 value=\{20p*cscale\} m=1}
C {capa.sym} 1040 -160 0 0 {name=CW1 value=\{cwire\} m=1}
C {lab_pin.sym} 1040 -190 0 0 {name=l7 sig_type=std_logic lab=vbn_in}
C {lab_pin.sym} 1040 -130 0 0 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} 1040 -50 0 0 {name=CW2 value=\{cwire\} m=1}
C {lab_pin.sym} 1040 -80 0 0 {name=l9 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1040 -20 0 0 {name=l10 sig_type=std_logic lab=vss}
C {capa.sym} 1040 60 0 0 {name=CW3 value=\{cwire\} m=1}
C {lab_pin.sym} 1040 30 0 0 {name=l11 sig_type=std_logic lab=vbn_ring}
C {lab_pin.sym} 1040 90 0 0 {name=l12 sig_type=std_logic lab=vss}
C {capa.sym} 1040 170 0 0 {name=CW4 value=\{cwire\} m=1}
C {lab_pin.sym} 1040 140 0 0 {name=l13 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1040 200 0 0 {name=l14 sig_type=std_logic lab=vss}
