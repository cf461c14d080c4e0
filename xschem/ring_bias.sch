v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring bias} -240 -330 0 0 0.5 0.5 {}
T {20 units of vbp into a weak-inversion rvt diode: its threshold falls with temperature as the unit current rises,} -240 -280 0 0 0.25 0.25 {}
T {so vbn_ring stays between 0.42 and 0.48 V from -40 to 125 C and the ring's floor no longer follows the unit current} -240 -255 0 0 0.25 0.25 {}
T {20 fins: 20 uA from the 1 uA} 80 -150 0 0 0.2 0.2 {}
T {a fin of vbp} 80 -128 0 0 0.2 0.2 {}
T {4 fins rvt at 42n: 5 uA a fin sets vbn_ring} 80 50 0 0 0.2 0.2 {}
T {near 0.44 V, rising 0.25 mV/K} 80 72 0 0 0.2 0.2 {}
T {wire loads} 470 -190 0 0 0.25 0.25 {}
N -240 -200 20 -200 {lab=vdd}
N -240 160 20 160 {lab=vss}
N 20 -200 20 -150 {lab=vdd}
N 20 -120 20 -150 {lab=vdd}
N -240 -120 -20 -120 {lab=vbp}
N 20 110 20 160 {lab=vss}
N 20 80 20 110 {lab=vss}
N 20 -90 20 0 {lab=vbn_ring}
N 20 0 20 50 {lab=vbn_ring}
N -20 80 -60 80 {lab=vbn_ring}
N -60 80 -60 0 {lab=vbn_ring}
N -60 0 20 0 {lab=vbn_ring}
N 20 0 260 0 {lab=vbn_ring}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=vbp}
C {opin.sym} 260 0 0 0 {name=p2 lab=vbn_ring}
C {iopin.sym} -240 -200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -240 160 0 1 {name=p4 lab=vss}
C {asap7/pfet_slvt.sym} 0 -120 2 1 {name=MP1 nfin=20 l=42n}
C {asap7/nfet_rvt.sym} 0 80 0 0 {name=MN1 nfin=4 l=42n}
C {capa.sym} 520 -100 0 0 {name=C1 value=\{cwire\} m=1}
C {lab_pin.sym} 520 -130 0 0 {name=l1 sig_type=std_logic lab=vbn_ring}
C {lab_pin.sym} 520 -70 0 0 {name=l2 sig_type=std_logic lab=vss}
C {capa.sym} 520 10 0 0 {name=C2 value=\{cwire\} m=1}
C {lab_pin.sym} 520 -20 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 40 0 0 {name=l4 sig_type=std_logic lab=vss}
