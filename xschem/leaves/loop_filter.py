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
    ("R1", "res", "vctrl", "c1", "1.5k*rscale", "R = 1.5k: 2.7 MHz closed-loop bandwidth at tt with the measured K_vco of 6.7 GHz/V"),
    ("C1", "capa", "c1", "vss", "100p*cscale", "C1 = 100p: zero at 1.06 MHz, under the crossover"),
    ("C2", "capa", "vctrl", "vss", "6p*cscale", "C2 = 6p: C1/C2 = 16.7, 54 deg at tt and 50 deg at ff"),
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
