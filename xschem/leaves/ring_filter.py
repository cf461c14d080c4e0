# Ring bias filter leaf

title = "Ring bias filter: 500k into 20p, bypassed in preset"

notes = [
    "The footer gates draw only leakage, so vbn_ring holds the DC value of vbn_in within 0.3 mV.",
    "The bypass is closed through bias wait, preset, search and calibration, so the band search sees a settled node.",
]

ports = [
    ("in", "vbn_in"),
    ("in", "preset"),
    ("out", "vbn_ring"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("R1", "res", "vbn_in", "vbn_ring", "500k*rscale", "R = 500k: corner of 16 kHz with C1, so neither the bias noise nor the resistor noise above it reaches the ring, and the footer gate leakage offsets vbn_ring by 0.3 mV at most"),
    ("C1", "capa", "vbn_ring", "vss", "20p*cscale", "C1 = 20p: small enough that the one-fin diode settles it well inside bias wait and preset once R is bypassed"),
    ("N1", "pfet_lvt", "presetb", "preset", "vdd", 2, "21n", "local presetb"),
    ("N2", "nfet_lvt", "presetb", "preset", "vss", 2, "21n", "local presetb"),
    ("N3", "nfet_lvt", "vbn_ring", "preset", "vbn_in", 2, "21n", "2 fins: bypass of R, a few kOhm against the diode's 1/gm, and little charge to inject into C1"),
    ("N4", "pfet_lvt", "vbn_ring", "presetb", "vbn_in", 2, "21n", "bypass of R, the p half"),
]

wire_prefix = "CW"
wire_load = [
    "vbn_in", "preset", "vbn_ring", "presetb",
]
