v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratio retiming flop} -300 -480 0 0 0.5 0.5 {}
T {TSPC flop on the rising edge of ck, with a keeper on qb} -300 -430 0 0 0.25 0.25 {}
T {1 fin each: every stage loads once a divider cycle} -40 -360 0 0 0.2 0.2 {}
T {1 fin: drives} 680 -270 0 0 0.2 0.2 {}
T {one cell input} 680 -248 0 0 0.2 0.2 {}
T {42n keeper: holds} 920 -270 0 0 0.2 0.2 {}
T {qb while ck is low} 920 -248 0 0 0.2 0.2 {}
T {wire loads} 1290 -290 0 0 0.25 0.25 {}
N -300 -300 980 -300 {lab=vdd}
N -300 260 980 260 {lab=vss}
N 20 -300 20 -250 {lab=vdd}
N 20 -220 20 -250 {lab=vdd}
N 20 -130 80 -130 {lab=vdd}
N 20 -190 20 -175 {lab=ra}
N 20 -175 20 -160 {lab=ra}
N 20 -175 50 -175 {lab=ra}
N 20 110 20 260 {lab=vss}
N 20 80 20 110 {lab=vss}
N 20 -100 20 -20 {lab=rx}
N 20 -20 20 50 {lab=rx}
N -20 -220 -100 -220 {lab=d}
N -100 -220 -100 -20 {lab=d}
N -100 -20 -100 80 {lab=d}
N -100 80 -20 80 {lab=d}
N -300 -20 -100 -20 {lab=d}
N -20 -130 -50 -130 {lab=ck}
N 260 -300 260 -250 {lab=vdd}
N 260 -220 260 -250 {lab=vdd}
N 220 -220 190 -220 {lab=ck}
N 260 50 320 50 {lab=vss}
N 260 170 260 260 {lab=vss}
N 260 140 260 170 {lab=vss}
N 260 80 260 95 {lab=re}
N 260 95 260 110 {lab=re}
N 260 95 290 95 {lab=re}
N 220 140 190 140 {lab=ck}
N 20 -20 110 -20 {lab=rx}
N 110 -20 200 -20 {lab=rx}
N 200 -20 200 50 {lab=rx}
N 200 50 220 50 {lab=rx}
N 260 -190 260 -20 {lab=ry}
N 260 -20 260 20 {lab=ry}
N 500 -300 500 -250 {lab=vdd}
N 500 -220 500 -250 {lab=vdd}
N 500 50 560 50 {lab=vss}
N 500 170 500 260 {lab=vss}
N 500 140 500 170 {lab=vss}
N 500 80 500 95 {lab=rf}
N 500 95 500 110 {lab=rf}
N 500 95 530 95 {lab=rf}
N 460 50 430 50 {lab=ck}
N 460 140 430 140 {lab=ry}
N 260 -20 350 -20 {lab=ry}
N 350 -20 440 -20 {lab=ry}
N 440 -20 440 -220 {lab=ry}
N 440 -220 460 -220 {lab=ry}
N 500 -190 500 -20 {lab=qb}
N 500 -20 500 20 {lab=qb}
N 740 -300 740 -130 {lab=vdd}
N 740 -100 740 -130 {lab=vdd}
N 740 260 740 90 {lab=vss}
N 740 60 740 90 {lab=vss}
N 740 -70 740 -20 {lab=q}
N 740 -20 740 30 {lab=q}
N 700 -100 680 -100 {lab=qb}
N 680 -100 680 -20 {lab=qb}
N 680 -20 680 60 {lab=qb}
N 680 60 700 60 {lab=qb}
N 500 -20 590 -20 {lab=qb}
N 590 -20 680 -20 {lab=qb}
N 980 -300 980 -130 {lab=vdd}
N 980 -100 980 -130 {lab=vdd}
N 980 260 980 90 {lab=vss}
N 980 60 980 90 {lab=vss}
N 980 -70 980 -20 {lab=qb}
N 980 -20 980 30 {lab=qb}
N 940 -100 920 -100 {lab=q}
N 920 -100 920 -20 {lab=q}
N 920 -20 920 60 {lab=q}
N 920 60 940 60 {lab=q}
N 740 -20 830 -20 {lab=q}
N 830 -20 920 -20 {lab=q}
N 980 -20 1040 -20 {lab=qb}
N 1140 160 1180 160 {lab=q}
N -300 200 -220 200 {lab=ck}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=d}
C {ipin.sym} -300 200 0 0 {name=p2 lab=ck}
C {opin.sym} 1180 160 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 260 0 1 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 0 -220 2 1 {name=MP1 nfin=1 l=21n}
C {asap7/pfet_lvt.sym} 0 -130 2 1 {name=MP2 nfin=1 l=21n}
C {lab_pin.sym} 80 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 -175 0 1 {name=l2 sig_type=std_logic lab=ra}
C {asap7/nfet_lvt.sym} 0 80 0 0 {name=MN1 nfin=1 l=21n}
C {lab_pin.sym} -50 -130 0 0 {name=l3 sig_type=std_logic lab=ck}
C {asap7/pfet_lvt.sym} 240 -220 2 1 {name=MP3 nfin=1 l=21n}
C {lab_pin.sym} 190 -220 0 0 {name=l4 sig_type=std_logic lab=ck}
C {asap7/nfet_lvt.sym} 240 50 0 0 {name=MN3 nfin=1 l=21n}
C {lab_pin.sym} 320 50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 240 140 0 0 {name=MN4 nfin=1 l=21n}
C {lab_pin.sym} 290 95 0 1 {name=l6 sig_type=std_logic lab=re}
C {lab_pin.sym} 190 140 0 0 {name=l7 sig_type=std_logic lab=ck}
C {lab_wire.sym} 110 -20 0 0 {name=l8 sig_type=std_logic lab=rx}
C {asap7/pfet_lvt.sym} 480 -220 2 1 {name=MP5 nfin=1 l=21n}
C {asap7/nfet_lvt.sym} 480 50 0 0 {name=MN5 nfin=1 l=21n}
C {lab_pin.sym} 560 50 0 1 {name=l9 sig_type=std_logic lab=vss}
C {asap7/nfet_lvt.sym} 480 140 0 0 {name=MN6 nfin=1 l=21n}
C {lab_pin.sym} 530 95 0 1 {name=l10 sig_type=std_logic lab=rf}
C {lab_pin.sym} 430 50 0 0 {name=l11 sig_type=std_logic lab=ck}
C {lab_pin.sym} 430 140 0 0 {name=l12 sig_type=std_logic lab=ry}
C {lab_wire.sym} 350 -20 0 0 {name=l13 sig_type=std_logic lab=ry}
C {asap7/pfet_lvt.sym} 720 -100 2 1 {name=MP7 nfin=1 l=21n}
C {asap7/nfet_lvt.sym} 720 60 0 0 {name=MN7 nfin=1 l=21n}
C {lab_wire.sym} 590 -20 0 0 {name=l14 sig_type=std_logic lab=qb}
C {asap7/pfet_lvt.sym} 960 -100 2 1 {name=MP8 nfin=1 l=42n}
C {asap7/nfet_lvt.sym} 960 60 0 0 {name=MN8 nfin=1 l=42n}
C {lab_wire.sym} 830 -20 0 0 {name=l15 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 -20 0 1 {name=l16 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1140 160 0 0 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} -220 200 0 1 {name=l18 sig_type=std_logic lab=ck}
C {capa.sym} 1340 -200 0 0 {name=C1 value=\{cwire\} m=1}
C {lab_pin.sym} 1340 -230 0 0 {name=l19 sig_type=std_logic lab=d}
C {lab_pin.sym} 1340 -170 0 0 {name=l20 sig_type=std_logic lab=vss}
C {capa.sym} 1340 -90 0 0 {name=C2 value=\{cwire\} m=1}
C {lab_pin.sym} 1340 -120 0 0 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1340 -60 0 0 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 1340 20 0 0 {name=C3 value=\{cwire\} m=1}
C {lab_pin.sym} 1340 -10 0 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 1340 50 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 1340 130 0 0 {name=C4 value=\{cwire\} m=1}
C {lab_pin.sym} 1340 100 0 0 {name=l25 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1340 160 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 1340 240 0 0 {name=C5 value=\{cwire\} m=1}
C {lab_pin.sym} 1340 210 0 0 {name=l27 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1340 270 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 1510 -200 0 0 {name=C6 value=\{cwire\} m=1}
C {lab_pin.sym} 1510 -230 0 0 {name=l29 sig_type=std_logic lab=ry}
C {lab_pin.sym} 1510 -170 0 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 1510 -90 0 0 {name=C7 value=\{cwire\} m=1}
C {lab_pin.sym} 1510 -120 0 0 {name=l31 sig_type=std_logic lab=re}
C {lab_pin.sym} 1510 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1510 20 0 0 {name=C8 value=\{cwire\} m=1}
C {lab_pin.sym} 1510 -10 0 0 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1510 50 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 1510 130 0 0 {name=C9 value=\{cwire\} m=1}
C {lab_pin.sym} 1510 100 0 0 {name=l35 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1510 160 0 0 {name=l36 sig_type=std_logic lab=vss}
