v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pump DAC} -300 -600 0 0 0.5 0.5 {}
T {6 + code units of vbp into a 25-fin diode. vbn_cp replaces vbn at every pump, so the tracking and} -300 -550 0 0 0.25 0.25 {}
T {acquisition pumps scale together. At code 5 the tracking pump carries 12.4 uA at tt.} -300 -515 0 0 0.25 0.25 {}
T {6 units always on: the smallest} 60 -300 0 0 0.2 0.2 {}
T {code keeps 6/11 of the reference} 60 -278 0 0 0.2 0.2 {}
T {1 unit, code bit 0} 360 -300 0 0 0.2 0.2 {}
T {2 units, code bit 1} 860 -300 0 0 0.2 0.2 {}
T {4 units, code bit 2} 1360 -300 0 0 0.2 0.2 {}
T {8 units, code bit 3} 1860 -300 0 0 0.2 0.2 {}
T {steering pairs: the left one steers the bit to the diode, the right one dumps it, so its source never starves} 240 -40 0 0 0.2 0.2 {}
T {25 fins: 12.4 uA in the tracking pump} 2000 120 0 0 0.2 0.2 {}
T {at code 5 for R = 2.7k, with the units} 2000 142 0 0 0.2 0.2 {}
T {9 % above a bias unit at this drain voltage} 2000 164 0 0 0.2 0.2 {}
T {vbn_cp about 0.2 V} 2000 196 0 0 0.2 0.2 {}
T {holds vbn_cp through the} 2570 0 0 0 0.2 0.2 {}
T {pumps' steering kicks} 2570 22 0 0 0.2 0.2 {}
T {local complements, 2 fins each} -40 10 0 0 0.2 0.2 {}
T {wire loads} 2850 -490 0 0 0.25 0.25 {}
N -300 -400 1820 -400 {lab=vdd}
N -300 300 2540 300 {lab=vss}
N 20 -400 20 -350 {lab=vdd}
N 20 -320 20 -350 {lab=vdd}
N -20 -320 -50 -320 {lab=vbp}
N 20 -290 20 -100 {lab=vbn_cp}
N 320 -400 320 -350 {lab=vdd}
N 320 -320 320 -350 {lab=vdd}
N 280 -320 250 -320 {lab=vbp}
N 320 -290 320 -260 {lab=s0}
N 320 -260 320 -230 {lab=s0}
N 320 -260 420 -260 {lab=s0}
N 420 -260 520 -260 {lab=s0}
N 520 -260 520 -230 {lab=s0}
N 320 -200 360 -200 {lab=vdd}
N 520 -200 480 -200 {lab=vdd}
N 280 -200 250 -200 {lab=code0b}
N 560 -200 590 -200 {lab=code0}
N 320 -170 320 -100 {lab=vbn_cp}
N 520 -170 520 -130 {lab=vss}
N 820 -400 820 -350 {lab=vdd}
N 820 -320 820 -350 {lab=vdd}
N 780 -320 750 -320 {lab=vbp}
N 820 -290 820 -260 {lab=s1}
N 820 -260 820 -230 {lab=s1}
N 820 -260 920 -260 {lab=s1}
N 920 -260 1020 -260 {lab=s1}
N 1020 -260 1020 -230 {lab=s1}
N 820 -200 860 -200 {lab=vdd}
N 1020 -200 980 -200 {lab=vdd}
N 780 -200 750 -200 {lab=code1b}
N 1060 -200 1090 -200 {lab=code1}
N 820 -170 820 -100 {lab=vbn_cp}
N 1020 -170 1020 -130 {lab=vss}
N 1320 -400 1320 -350 {lab=vdd}
N 1320 -320 1320 -350 {lab=vdd}
N 1280 -320 1250 -320 {lab=vbp}
N 1320 -290 1320 -260 {lab=s2}
N 1320 -260 1320 -230 {lab=s2}
N 1320 -260 1420 -260 {lab=s2}
N 1420 -260 1520 -260 {lab=s2}
N 1520 -260 1520 -230 {lab=s2}
N 1320 -200 1360 -200 {lab=vdd}
N 1520 -200 1480 -200 {lab=vdd}
N 1280 -200 1250 -200 {lab=code2b}
N 1560 -200 1590 -200 {lab=code2}
N 1320 -170 1320 -100 {lab=vbn_cp}
N 1520 -170 1520 -130 {lab=vss}
N 1820 -400 1820 -350 {lab=vdd}
N 1820 -320 1820 -350 {lab=vdd}
N 1780 -320 1750 -320 {lab=vbp}
N 1820 -290 1820 -260 {lab=s3}
N 1820 -260 1820 -230 {lab=s3}
N 1820 -260 1920 -260 {lab=s3}
N 1920 -260 2020 -260 {lab=s3}
N 2020 -260 2020 -230 {lab=s3}
N 1820 -200 1860 -200 {lab=vdd}
N 2020 -200 1980 -200 {lab=vdd}
N 1780 -200 1750 -200 {lab=code3b}
N 2060 -200 2090 -200 {lab=code3}
N 1820 -170 1820 -100 {lab=vbn_cp}
N 2020 -170 2020 -130 {lab=vss}
N 2400 -100 2400 -10 {lab=vbn_cp}
N 2400 -10 2400 30 {lab=vbn_cp}
N 2360 60 2340 60 {lab=vbn_cp}
N 2340 60 2340 -10 {lab=vbn_cp}
N 2340 -10 2400 -10 {lab=vbn_cp}
N 2400 90 2400 300 {lab=vss}
N 2400 60 2400 90 {lab=vss}
N 2540 -100 2540 -70 {lab=vbn_cp}
N 2540 -10 2540 300 {lab=vss}
N 20 -100 320 -100 {lab=vbn_cp}
N 320 -100 820 -100 {lab=vbn_cp}
N 820 -100 1320 -100 {lab=vbn_cp}
N 1320 -100 1820 -100 {lab=vbn_cp}
N 1820 -100 2400 -100 {lab=vbn_cp}
N 2400 -100 2540 -100 {lab=vbn_cp}
N 2540 -100 2740 -100 {lab=vbn_cp}
N 20 80 20 50 {lab=vdd}
N 20 230 20 300 {lab=vss}
N 20 200 20 230 {lab=vss}
N 20 110 20 140 {lab=code0b}
N 20 140 20 170 {lab=code0b}
N 20 140 80 140 {lab=code0b}
N -20 80 -40 80 {lab=code0}
N -40 80 -40 140 {lab=code0}
N -40 140 -40 200 {lab=code0}
N -40 200 -20 200 {lab=code0}
N -40 140 -80 140 {lab=code0}
N 380 80 380 50 {lab=vdd}
N 380 230 380 300 {lab=vss}
N 380 200 380 230 {lab=vss}
N 380 110 380 140 {lab=code1b}
N 380 140 380 170 {lab=code1b}
N 380 140 440 140 {lab=code1b}
N 340 80 320 80 {lab=code1}
N 320 80 320 140 {lab=code1}
N 320 140 320 200 {lab=code1}
N 320 200 340 200 {lab=code1}
N 320 140 280 140 {lab=code1}
N 740 80 740 50 {lab=vdd}
N 740 230 740 300 {lab=vss}
N 740 200 740 230 {lab=vss}
N 740 110 740 140 {lab=code2b}
N 740 140 740 170 {lab=code2b}
N 740 140 800 140 {lab=code2b}
N 700 80 680 80 {lab=code2}
N 680 80 680 140 {lab=code2}
N 680 140 680 200 {lab=code2}
N 680 200 700 200 {lab=code2}
N 680 140 640 140 {lab=code2}
N 1100 80 1100 50 {lab=vdd}
N 1100 230 1100 300 {lab=vss}
N 1100 200 1100 230 {lab=vss}
N 1100 110 1100 140 {lab=code3b}
N 1100 140 1100 170 {lab=code3b}
N 1100 140 1160 140 {lab=code3b}
N 1060 80 1040 80 {lab=code3}
N 1040 80 1040 140 {lab=code3}
N 1040 140 1040 200 {lab=code3}
N 1040 200 1060 200 {lab=code3}
N 1040 140 1000 140 {lab=code3}
N -300 360 -240 360 {lab=code0}
N -300 400 -240 400 {lab=code1}
N -300 440 -240 440 {lab=code2}
N -300 480 -240 480 {lab=code3}
N -300 520 -240 520 {lab=vbp}
C {ipin.sym} -300 360 0 0 {name=p1 lab=code0}
C {ipin.sym} -300 400 0 0 {name=p2 lab=code1}
C {ipin.sym} -300 440 0 0 {name=p3 lab=code2}
C {ipin.sym} -300 480 0 0 {name=p4 lab=code3}
C {ipin.sym} -300 520 0 0 {name=p5 lab=vbp}
C {opin.sym} 2740 -100 0 0 {name=p6 lab=vbn_cp}
C {iopin.sym} -300 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p8 lab=vss}
C {asap7/pfet_slvt.sym} 0 -320 2 1 {name=MP1 nfin=6 l=42n}
C {lab_pin.sym} -50 -320 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {asap7/pfet_slvt.sym} 300 -320 2 1 {name=MP2 nfin=1 l=42n}
C {lab_pin.sym} 250 -320 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {asap7/pfet_lvt.sym} 300 -200 2 1 {name=MP6 nfin=2 l=21n}
C {asap7/pfet_lvt.sym} 540 -200 2 0 {name=MP7 nfin=2 l=21n}
C {lab_wire.sym} 420 -260 0 0 {name=l3 sig_type=std_logic lab=s0}
C {lab_pin.sym} 360 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -200 0 0 {name=l6 sig_type=std_logic lab=code0b}
C {lab_pin.sym} 590 -200 0 1 {name=l7 sig_type=std_logic lab=code0}
C {lab_pin.sym} 520 -130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet_slvt.sym} 800 -320 2 1 {name=MP3 nfin=2 l=42n}
C {lab_pin.sym} 750 -320 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {asap7/pfet_lvt.sym} 800 -200 2 1 {name=MP8 nfin=2 l=21n}
C {asap7/pfet_lvt.sym} 1040 -200 2 0 {name=MP9 nfin=2 l=21n}
C {lab_wire.sym} 920 -260 0 0 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 860 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 -200 0 0 {name=l13 sig_type=std_logic lab=code1b}
C {lab_pin.sym} 1090 -200 0 1 {name=l14 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1020 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {asap7/pfet_slvt.sym} 1300 -320 2 1 {name=MP4 nfin=4 l=42n}
C {lab_pin.sym} 1250 -320 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {asap7/pfet_lvt.sym} 1300 -200 2 1 {name=MP10 nfin=4 l=21n}
C {asap7/pfet_lvt.sym} 1540 -200 2 0 {name=MP11 nfin=4 l=21n}
C {lab_wire.sym} 1420 -260 0 0 {name=l17 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1360 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 -200 0 0 {name=l20 sig_type=std_logic lab=code2b}
C {lab_pin.sym} 1590 -200 0 1 {name=l21 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1520 -130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {asap7/pfet_slvt.sym} 1800 -320 2 1 {name=MP5 nfin=8 l=42n}
C {lab_pin.sym} 1750 -320 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {asap7/pfet_lvt.sym} 1800 -200 2 1 {name=MP12 nfin=8 l=21n}
C {asap7/pfet_lvt.sym} 2040 -200 2 0 {name=MP13 nfin=8 l=21n}
C {lab_wire.sym} 1920 -260 0 0 {name=l24 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1860 -200 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 -200 0 0 {name=l27 sig_type=std_logic lab=code3b}
C {lab_pin.sym} 2090 -200 0 1 {name=l28 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2020 -130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {asap7/nfet_slvt.sym} 2380 60 0 0 {name=MN22 nfin=25 l=42n}
C {capa.sym} 2540 -40 0 0 {name=C1 value=\{0.5p*cscale\} m=1}
C {asap7/pfet_lvt.sym} 0 80 2 1 {name=MP14 nfin=2 l=21n}
C {lab_pin.sym} 20 50 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 0 200 0 0 {name=MN15 nfin=2 l=21n}
C {lab_pin.sym} 80 140 0 1 {name=l31 sig_type=std_logic lab=code0b}
C {lab_pin.sym} -80 140 0 0 {name=l32 sig_type=std_logic lab=code0}
C {asap7/pfet_lvt.sym} 360 80 2 1 {name=MP16 nfin=2 l=21n}
C {lab_pin.sym} 380 50 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 360 200 0 0 {name=MN17 nfin=2 l=21n}
C {lab_pin.sym} 440 140 0 1 {name=l34 sig_type=std_logic lab=code1b}
C {lab_pin.sym} 280 140 0 0 {name=l35 sig_type=std_logic lab=code1}
C {asap7/pfet_lvt.sym} 720 80 2 1 {name=MP18 nfin=2 l=21n}
C {lab_pin.sym} 740 50 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 720 200 0 0 {name=MN19 nfin=2 l=21n}
C {lab_pin.sym} 800 140 0 1 {name=l37 sig_type=std_logic lab=code2b}
C {lab_pin.sym} 640 140 0 0 {name=l38 sig_type=std_logic lab=code2}
C {asap7/pfet_lvt.sym} 1080 80 2 1 {name=MP20 nfin=2 l=21n}
C {lab_pin.sym} 1100 50 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {asap7/nfet_lvt.sym} 1080 200 0 0 {name=MN21 nfin=2 l=21n}
C {lab_pin.sym} 1160 140 0 1 {name=l40 sig_type=std_logic lab=code3b}
C {lab_pin.sym} 1000 140 0 0 {name=l41 sig_type=std_logic lab=code3}
C {lab_pin.sym} -240 360 0 1 {name=l42 sig_type=std_logic lab=code0}
C {lab_pin.sym} -240 400 0 1 {name=l43 sig_type=std_logic lab=code1}
C {lab_pin.sym} -240 440 0 1 {name=l44 sig_type=std_logic lab=code2}
C {lab_pin.sym} -240 480 0 1 {name=l45 sig_type=std_logic lab=code3}
C {lab_pin.sym} -240 520 0 1 {name=l46 sig_type=std_logic lab=vbp}
C {capa.sym} 2900 -400 0 0 {name=CW1 value=\{cwire\} m=1}
C {lab_pin.sym} 2900 -430 0 0 {name=l47 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2900 -370 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 2900 -290 0 0 {name=CW2 value=\{cwire\} m=1}
C {lab_pin.sym} 2900 -320 0 0 {name=l49 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2900 -260 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 2900 -180 0 0 {name=CW3 value=\{cwire\} m=1}
C {lab_pin.sym} 2900 -210 0 0 {name=l51 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2900 -150 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 2900 -70 0 0 {name=CW4 value=\{cwire\} m=1}
C {lab_pin.sym} 2900 -100 0 0 {name=l53 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2900 -40 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 2900 40 0 0 {name=CW5 value=\{cwire\} m=1}
C {lab_pin.sym} 2900 10 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2900 70 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 3070 -400 0 0 {name=CW6 value=\{cwire\} m=1}
C {lab_pin.sym} 3070 -430 0 0 {name=l57 sig_type=std_logic lab=vbn_cp}
C {lab_pin.sym} 3070 -370 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 3070 -290 0 0 {name=CW7 value=\{cwire\} m=1}
C {lab_pin.sym} 3070 -320 0 0 {name=l59 sig_type=std_logic lab=s0}
C {lab_pin.sym} 3070 -260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 3070 -180 0 0 {name=CW8 value=\{cwire\} m=1}
C {lab_pin.sym} 3070 -210 0 0 {name=l61 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3070 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 3070 -70 0 0 {name=CW9 value=\{cwire\} m=1}
C {lab_pin.sym} 3070 -100 0 0 {name=l63 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3070 -40 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 3070 40 0 0 {name=CW10 value=\{cwire\} m=1}
C {lab_pin.sym} 3070 10 0 0 {name=l65 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3070 70 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 3240 -400 0 0 {name=CW11 value=\{cwire\} m=1}
C {lab_pin.sym} 3240 -430 0 0 {name=l67 sig_type=std_logic lab=code0b}
C {lab_pin.sym} 3240 -370 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 3240 -290 0 0 {name=CW12 value=\{cwire\} m=1}
C {lab_pin.sym} 3240 -320 0 0 {name=l69 sig_type=std_logic lab=code1b}
C {lab_pin.sym} 3240 -260 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 3240 -180 0 0 {name=CW13 value=\{cwire\} m=1}
C {lab_pin.sym} 3240 -210 0 0 {name=l71 sig_type=std_logic lab=code2b}
C {lab_pin.sym} 3240 -150 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 3240 -70 0 0 {name=CW14 value=\{cwire\} m=1}
C {lab_pin.sym} 3240 -100 0 0 {name=l73 sig_type=std_logic lab=code3b}
C {lab_pin.sym} 3240 -40 0 0 {name=l74 sig_type=std_logic lab=vss}
