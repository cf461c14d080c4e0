v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band capacitor bank} -300 -460 0 0 0.5 0.5 {}
T {bK high grounds the bottom plates, so the code counts up from the fastest band.} -300 -410 0 0 0.25 0.25 {}
T {3.4 fF unit: a 9 % step at band 0, sized for the ss seam. Switches have 8 fins a unit at minimum length,} -300 -370 0 0 0.2 0.2 {}
T {about 0.6k on, far below the unit's reactance. vdd is a port of the bank but no device uses it.} -300 -345 0 0 0.2 0.2 {}
T {bit 0: 8 fins} -40 110 0 0 0.2 0.2 {}
T {bit 1: 16 fins} 120 110 0 0 0.2 0.2 {}
T {bit 2: 32 fins} 280 110 0 0 0.2 0.2 {}
T {bit 3: 64 fins} 440 110 0 0 0.2 0.2 {}
T {bit 0: 8 fins} 680 110 0 0 0.2 0.2 {}
T {bit 1: 16 fins} 840 110 0 0 0.2 0.2 {}
T {bit 2: 32 fins} 1000 110 0 0 0.2 0.2 {}
T {bit 3: 64 fins} 1160 110 0 0 0.2 0.2 {}
T {wire loads} 1510 -290 0 0 0.25 0.25 {}
N -300 80 1200 80 {lab=vss}
N 0 -200 0 -170 {lab=out_p}
N 0 -110 0 -80 {lab=xp0}
N 0 -80 0 -50 {lab=xp0}
N 0 -80 30 -80 {lab=xp0}
N 0 -20 0 10 {lab=vss}
N 0 10 0 80 {lab=vss}
N -40 -20 -70 -20 {lab=b0}
N 160 -200 160 -170 {lab=out_p}
N 160 -110 160 -80 {lab=xp1}
N 160 -80 160 -50 {lab=xp1}
N 160 -80 190 -80 {lab=xp1}
N 160 -20 160 10 {lab=vss}
N 160 10 160 80 {lab=vss}
N 120 -20 90 -20 {lab=b1}
N 320 -200 320 -170 {lab=out_p}
N 320 -110 320 -80 {lab=xp2}
N 320 -80 320 -50 {lab=xp2}
N 320 -80 350 -80 {lab=xp2}
N 320 -20 320 10 {lab=vss}
N 320 10 320 80 {lab=vss}
N 280 -20 250 -20 {lab=b2}
N 480 -200 480 -170 {lab=out_p}
N 480 -110 480 -80 {lab=xp3}
N 480 -80 480 -50 {lab=xp3}
N 480 -80 510 -80 {lab=xp3}
N 480 -20 480 10 {lab=vss}
N 480 10 480 80 {lab=vss}
N 440 -20 410 -20 {lab=b3}
N -300 -200 0 -200 {lab=out_p}
N 0 -200 160 -200 {lab=out_p}
N 160 -200 320 -200 {lab=out_p}
N 320 -200 480 -200 {lab=out_p}
N 720 -200 720 -170 {lab=out_n}
N 720 -110 720 -80 {lab=xn0}
N 720 -80 720 -50 {lab=xn0}
N 720 -80 750 -80 {lab=xn0}
N 720 -20 720 10 {lab=vss}
N 720 10 720 80 {lab=vss}
N 680 -20 650 -20 {lab=b0}
N 880 -200 880 -170 {lab=out_n}
N 880 -110 880 -80 {lab=xn1}
N 880 -80 880 -50 {lab=xn1}
N 880 -80 910 -80 {lab=xn1}
N 880 -20 880 10 {lab=vss}
N 880 10 880 80 {lab=vss}
N 840 -20 810 -20 {lab=b1}
N 1040 -200 1040 -170 {lab=out_n}
N 1040 -110 1040 -80 {lab=xn2}
N 1040 -80 1040 -50 {lab=xn2}
N 1040 -80 1070 -80 {lab=xn2}
N 1040 -20 1040 10 {lab=vss}
N 1040 10 1040 80 {lab=vss}
N 1000 -20 970 -20 {lab=b2}
N 1200 -200 1200 -170 {lab=out_n}
N 1200 -110 1200 -80 {lab=xn3}
N 1200 -80 1200 -50 {lab=xn3}
N 1200 -80 1230 -80 {lab=xn3}
N 1200 -20 1200 10 {lab=vss}
N 1200 10 1200 80 {lab=vss}
N 1160 -20 1130 -20 {lab=b3}
N 720 -200 720 -200 {lab=out_n}
N 720 -200 880 -200 {lab=out_n}
N 880 -200 1040 -200 {lab=out_n}
N 1040 -200 1200 -200 {lab=out_n}
N 1200 -200 1400 -200 {lab=out_n}
N -300 180 -240 180 {lab=b0}
N -300 220 -240 220 {lab=b1}
N -300 260 -240 260 {lab=b2}
N -300 300 -240 300 {lab=b3}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=out_p}
C {iopin.sym} 1400 -200 0 0 {name=p2 lab=out_n}
C {ipin.sym} -300 180 0 0 {name=p3 lab=b0}
C {ipin.sym} -300 220 0 0 {name=p4 lab=b1}
C {ipin.sym} -300 260 0 0 {name=p5 lab=b2}
C {ipin.sym} -300 300 0 0 {name=p6 lab=b3}
C {iopin.sym} -300 -280 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 80 0 1 {name=p8 lab=vss}
C {capa.sym} 0 -140 0 0 {name=C1 value=\{3.4f*cscale\} m=1}
C {asap7/nfet_lvt.sym} -20 -20 0 0 {name=MN1 nfin=8 l=21n}
C {lab_pin.sym} 30 -80 0 1 {name=l1 sig_type=std_logic lab=xp0}
C {lab_pin.sym} -70 -20 0 0 {name=l2 sig_type=std_logic lab=b0}
C {capa.sym} 160 -140 0 0 {name=C2 value=\{6.8f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 140 -20 0 0 {name=MN2 nfin=16 l=21n}
C {lab_pin.sym} 190 -80 0 1 {name=l3 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=b1}
C {capa.sym} 320 -140 0 0 {name=C3 value=\{13.6f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 300 -20 0 0 {name=MN3 nfin=32 l=21n}
C {lab_pin.sym} 350 -80 0 1 {name=l5 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 250 -20 0 0 {name=l6 sig_type=std_logic lab=b2}
C {capa.sym} 480 -140 0 0 {name=C4 value=\{27.2f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 460 -20 0 0 {name=MN4 nfin=64 l=21n}
C {lab_pin.sym} 510 -80 0 1 {name=l7 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 410 -20 0 0 {name=l8 sig_type=std_logic lab=b3}
C {capa.sym} 720 -140 0 0 {name=C5 value=\{3.4f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 700 -20 0 0 {name=MN5 nfin=8 l=21n}
C {lab_pin.sym} 750 -80 0 1 {name=l9 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 650 -20 0 0 {name=l10 sig_type=std_logic lab=b0}
C {capa.sym} 880 -140 0 0 {name=C6 value=\{6.8f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 860 -20 0 0 {name=MN6 nfin=16 l=21n}
C {lab_pin.sym} 910 -80 0 1 {name=l11 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 810 -20 0 0 {name=l12 sig_type=std_logic lab=b1}
C {capa.sym} 1040 -140 0 0 {name=C7 value=\{13.6f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 1020 -20 0 0 {name=MN7 nfin=32 l=21n}
C {lab_pin.sym} 1070 -80 0 1 {name=l13 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 970 -20 0 0 {name=l14 sig_type=std_logic lab=b2}
C {capa.sym} 1200 -140 0 0 {name=C8 value=\{27.2f*cscale\} m=1}
C {asap7/nfet_lvt.sym} 1180 -20 0 0 {name=MN8 nfin=64 l=21n}
C {lab_pin.sym} 1230 -80 0 1 {name=l15 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 1130 -20 0 0 {name=l16 sig_type=std_logic lab=b3}
C {lab_pin.sym} -240 180 0 1 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} -240 220 0 1 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} -240 260 0 1 {name=l19 sig_type=std_logic lab=b2}
C {lab_pin.sym} -240 300 0 1 {name=l20 sig_type=std_logic lab=b3}
C {capa.sym} 1560 -200 0 0 {name=C9 value=\{cwire\} m=1}
C {lab_pin.sym} 1560 -230 0 0 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1560 -170 0 0 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 1560 -90 0 0 {name=C10 value=\{cwire\} m=1}
C {lab_pin.sym} 1560 -120 0 0 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1560 -60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 1560 20 0 0 {name=C11 value=\{cwire\} m=1}
C {lab_pin.sym} 1560 -10 0 0 {name=l25 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1560 50 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 1560 130 0 0 {name=C12 value=\{cwire\} m=1}
C {lab_pin.sym} 1560 100 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1560 160 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 1560 240 0 0 {name=C13 value=\{cwire\} m=1}
C {lab_pin.sym} 1560 210 0 0 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1560 270 0 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 1730 -200 0 0 {name=C14 value=\{cwire\} m=1}
C {lab_pin.sym} 1730 -230 0 0 {name=l31 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1730 -170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1730 -90 0 0 {name=C15 value=\{cwire\} m=1}
C {lab_pin.sym} 1730 -120 0 0 {name=l33 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 1730 -60 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 1730 20 0 0 {name=C16 value=\{cwire\} m=1}
C {lab_pin.sym} 1730 -10 0 0 {name=l35 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 1730 50 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 1730 130 0 0 {name=C17 value=\{cwire\} m=1}
C {lab_pin.sym} 1730 100 0 0 {name=l37 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1730 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 1730 240 0 0 {name=C18 value=\{cwire\} m=1}
C {lab_pin.sym} 1730 210 0 0 {name=l39 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 1730 270 0 0 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 1900 -200 0 0 {name=C19 value=\{cwire\} m=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l41 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 1900 -170 0 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 1900 -90 0 0 {name=C20 value=\{cwire\} m=1}
C {lab_pin.sym} 1900 -120 0 0 {name=l43 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 1900 -60 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 1900 20 0 0 {name=C21 value=\{cwire\} m=1}
C {lab_pin.sym} 1900 -10 0 0 {name=l45 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 1900 50 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 1900 130 0 0 {name=C22 value=\{cwire\} m=1}
C {lab_pin.sym} 1900 100 0 0 {name=l47 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 1900 160 0 0 {name=l48 sig_type=std_logic lab=vss}
