# Loop filter acquisition branch leaf

title = "Loop filter acquisition branch"

ports = [
    ("io", "vctrl"),
    ("in", "acq_en"),
    ("in", "preset"),
    ("in", "vpreset"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("R3", "res", "vctrl", "branch", "7.6k*rscale", "R3 = 7.6k: with the switch's 0.5k at tt, three times R, so the acquisition crossover keeps 50 deg at five times the tracking current"),
    ("C3", "capa", "c3", "vss", "30p*cscale", "C3 = 30p: takes its share of the acquisition charge away when acq_en falls"),
    ("R4", "res", "branch", "c3", "1e7", "keeper: holds C3 at vctrl while the switch is open, so that it joins with no step"),
    ("N1", "pfet_lvt", "acq_enb", "acq_en", "vdd", 2, "21n", "local acq_enb"),
    ("N2", "nfet_lvt", "acq_enb", "acq_en", "vss", 2, "21n", "local acq_enb"),
    ("N3", "nfet_lvt", "branch", "acq_en", "c3", 16, "21n", "16 fins: 0.33k to 0.76k at mid-rail over the corners"),
    ("N4", "pfet_lvt", "branch", "acq_enb", "c3", 16, "21n", "pairs with N3"),
    ("N5", "pfet_lvt", "presetb", "preset", "vdd", 2, "21n", "local presetb"),
    ("N6", "nfet_lvt", "presetb", "preset", "vss", 2, "21n", "local presetb"),
    ("N7", "nfet_lvt", "c3", "preset", "vpreset", 8, "21n", "C3 starts the acquisition at vpreset, as C1 does"),
    ("N8", "pfet_lvt", "c3", "presetb", "vpreset", 8, "21n", "pairs with N7"),
]

wire_prefix = "CW"
wire_load = [
    "vctrl", "acq_en", "preset", "vpreset", "branch", "c3", "acq_enb", "presetb",
]
