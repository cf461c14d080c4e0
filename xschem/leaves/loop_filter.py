# Loop filter leaf

title = "Loop filter"

ports = [
    ("io", "vctrl"),
    ("in", "preset"),
    ("in", "vpreset"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("R1", "res", "vctrl", "c1", "2.7k*rscale", "R = 2.7k: zero at 0.59 MHz, so the phase margin holds 52 deg with R and C 20 % low once the pump code fixes the gain"),
    ("C1", "capa", "c1", "vss", "100p*cscale", "C1 = 100p: kept, the zero moved by R alone"),
    ("C2", "capa", "vctrl", "vss", "5p*cscale", "C2 = 5p: pole at 12 MHz, near the best phase over the passive spread"),
    ("N1", "pfet_lvt", "presetb", "preset", "vdd", 2, "21n", "local presetb"),
    ("N2", "nfet_lvt", "presetb", "preset", "vss", 2, "21n", "local presetb"),
    ("N3", "nfet_lvt", "vctrl", "preset", "vpreset", 8, "21n", "preset gate on vctrl"),
    ("N4", "pfet_lvt", "vctrl", "presetb", "vpreset", 8, "21n", "preset gate on vctrl"),
    ("N5", "nfet_lvt", "c1", "preset", "vpreset", 16, "21n", "16 fins: C1 settles well inside the preset"),
    ("N6", "pfet_lvt", "c1", "presetb", "vpreset", 16, "21n", "16 fins: C1 settles well inside the preset"),
]

wire_prefix = "CW"
wire_load = [
    "vctrl", "preset", "vpreset", "c1", "presetb",
]
