v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MMD output buffer} -200 -420 0 0 0.5 0.5 {}
T {out is modout_b of cell 1 inverted, and rck clocks the five retiming flops in parallel with it} -200 -370 0 0 0.25 0.25 {}
T {1 fin: light load on} -40 -290 0 0 0.2 0.2 {}
T {modin_b of cell 0} -40 -268 0 0 0.2 0.2 {}
T {2 fins: drives} 200 -290 0 0 0.2 0.2 {}
T {both branches} 200 -268 0 0 0.2 0.2 {}
T {4 fins: PFD and} 440 -290 0 0 0.2 0.2 {}
T {logic clock load} 440 -268 0 0 0.2 0.2 {}
T {2 fins: clocks five} 740 -290 0 0 0.2 0.2 {}
T {retiming flops} 740 -268 0 0 0.2 0.2 {}
T {wire loads} 1070 -250 0 0 0.25 0.25 {}
N -200 -200 800 -200 {lab=vdd}
N -200 160 800 160 {lab=vss}
N 20 -200 20 -130 {lab=vdd}
N 20 -100 20 -130 {lab=vdd}
N 20 160 20 90 {lab=vss}
N 20 60 20 90 {lab=vss}
N 20 -70 20 -20 {lab=a}
N 20 -20 20 30 {lab=a}
N -20 -100 -40 -100 {lab=in}
N -40 -100 -40 -20 {lab=in}
N -40 -20 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N -200 -20 -40 -20 {lab=in}
N 260 -200 260 -130 {lab=vdd}
N 260 -100 260 -130 {lab=vdd}
N 260 160 260 90 {lab=vss}
N 260 60 260 90 {lab=vss}
N 260 -70 260 -20 {lab=b}
N 260 -20 260 30 {lab=b}
N 220 -100 200 -100 {lab=a}
N 200 -100 200 -20 {lab=a}
N 200 -20 200 60 {lab=a}
N 200 60 220 60 {lab=a}
N 20 -20 110 -20 {lab=a}
N 110 -20 200 -20 {lab=a}
N 500 -200 500 -130 {lab=vdd}
N 500 -100 500 -130 {lab=vdd}
N 500 160 500 90 {lab=vss}
N 500 60 500 90 {lab=vss}
N 500 -70 500 -20 {lab=out}
N 500 -20 500 30 {lab=out}
N 460 -100 440 -100 {lab=b}
N 440 -100 440 -20 {lab=b}
N 440 -20 440 60 {lab=b}
N 440 60 460 60 {lab=b}
N 260 -20 350 -20 {lab=b}
N 350 -20 440 -20 {lab=b}
N 500 -20 580 -20 {lab=out}
N 800 -200 800 -130 {lab=vdd}
N 800 -100 800 -130 {lab=vdd}
N 800 160 800 90 {lab=vss}
N 800 60 800 90 {lab=vss}
N 800 -70 800 -20 {lab=rck}
N 800 -20 800 30 {lab=rck}
N 760 -100 740 -100 {lab=b}
N 740 -100 740 -20 {lab=b}
N 740 -20 740 60 {lab=b}
N 740 60 760 60 {lab=b}
N 680 -20 740 -20 {lab=b}
N 800 -20 960 -20 {lab=rck}
N 920 240 960 240 {lab=out}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=in}
C {opin.sym} 960 240 0 0 {name=p2 lab=out}
C {opin.sym} 960 -20 0 0 {name=p3 lab=rck}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p5 lab=vss}
C {asap7/pfet_lvt.sym} 0 -100 2 1 {name=MP1 nfin=1 l=21n}
C {asap7/nfet_lvt.sym} 0 60 0 0 {name=MN1 nfin=1 l=21n}
C {asap7/pfet_lvt.sym} 240 -100 2 1 {name=MP2 nfin=2 l=21n}
C {asap7/nfet_lvt.sym} 240 60 0 0 {name=MN2 nfin=2 l=21n}
C {lab_wire.sym} 110 -20 0 0 {name=l1 sig_type=std_logic lab=a}
C {asap7/pfet_lvt.sym} 480 -100 2 1 {name=MP3 nfin=4 l=21n}
C {asap7/nfet_lvt.sym} 480 60 0 0 {name=MN3 nfin=4 l=21n}
C {lab_wire.sym} 350 -20 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -20 0 1 {name=l3 sig_type=std_logic lab=out}
C {asap7/pfet_lvt.sym} 780 -100 2 1 {name=MP4 nfin=2 l=21n}
C {asap7/nfet_lvt.sym} 780 60 0 0 {name=MN4 nfin=2 l=21n}
C {lab_pin.sym} 680 -20 0 0 {name=l4 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 240 0 0 {name=l5 sig_type=std_logic lab=out}
C {capa.sym} 1120 -160 0 0 {name=C1 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 -190 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 1120 -130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {capa.sym} 1120 -50 0 0 {name=C2 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 -80 0 0 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 -20 0 0 {name=l9 sig_type=std_logic lab=vss}
C {capa.sym} 1120 60 0 0 {name=C3 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 30 0 0 {name=l10 sig_type=std_logic lab=rck}
C {lab_pin.sym} 1120 90 0 0 {name=l11 sig_type=std_logic lab=vss}
C {capa.sym} 1120 170 0 0 {name=C4 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 140 0 0 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} 1120 200 0 0 {name=l13 sig_type=std_logic lab=vss}
C {capa.sym} 1120 280 0 0 {name=C5 value=\{cwire\} m=1}
C {lab_pin.sym} 1120 250 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1120 310 0 0 {name=l15 sig_type=std_logic lab=vss}
