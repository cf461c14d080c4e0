# Pump current DAC leaf

title = "Pump DAC: 6 + code units into a 25-fin diode"

notes = [
    "vbn_cp replaces vbn at every pump, so the tracking and acquisition pumps scale together.",
    "At code 5 the tracking pump carries 12.4 uA at tt.",
]

ports = [
    ("in", "code0"),
    ("in", "code1"),
    ("in", "code2"),
    ("in", "code3"),
    ("in", "vbp"),
    ("out", "vbn_cp"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_slvt", "vbn_cp", "vbp", "vdd", 6, "42n", "6 units always on: the smallest code keeps 6/11 of the reference current"),
    ("N2", "pfet_slvt", "s0", "vbp", "vdd", 1, "42n", "1 unit, code bit 0"),
    ("N3", "pfet_slvt", "s1", "vbp", "vdd", 2, "42n", "2 units, code bit 1"),
    ("N4", "pfet_slvt", "s2", "vbp", "vdd", 4, "42n", "4 units, code bit 2"),
    ("N5", "pfet_slvt", "s3", "vbp", "vdd", 8, "42n", "8 units, code bit 3"),
    ("N6", "pfet_lvt", "vbn_cp", "code0b", "s0", 2, "21n", "steers bit 0 to the diode"),
    ("N7", "pfet_lvt", "vss", "code0", "s0", 2, "21n", "dumps bit 0, so its source never starves"),
    ("N8", "pfet_lvt", "vbn_cp", "code1b", "s1", 2, "21n", "steers bit 1 to the diode"),
    ("N9", "pfet_lvt", "vss", "code1", "s1", 2, "21n", "dumps bit 1"),
    ("N10", "pfet_lvt", "vbn_cp", "code2b", "s2", 4, "21n", "steers bit 2 to the diode"),
    ("N11", "pfet_lvt", "vss", "code2", "s2", 4, "21n", "dumps bit 2"),
    ("N12", "pfet_lvt", "vbn_cp", "code3b", "s3", 8, "21n", "steers bit 3 to the diode"),
    ("N13", "pfet_lvt", "vss", "code3", "s3", 8, "21n", "dumps bit 3"),
    ("N14", "pfet_lvt", "code0b", "code0", "vdd", 2, "21n", "local complement"),
    ("N15", "nfet_lvt", "code0b", "code0", "vss", 2, "21n", "local complement"),
    ("N16", "pfet_lvt", "code1b", "code1", "vdd", 2, "21n", "local complement"),
    ("N17", "nfet_lvt", "code1b", "code1", "vss", 2, "21n", "local complement"),
    ("N18", "pfet_lvt", "code2b", "code2", "vdd", 2, "21n", "local complement"),
    ("N19", "nfet_lvt", "code2b", "code2", "vss", 2, "21n", "local complement"),
    ("N20", "pfet_lvt", "code3b", "code3", "vdd", 2, "21n", "local complement"),
    ("N21", "nfet_lvt", "code3b", "code3", "vss", 2, "21n", "local complement"),
    ("N22", "nfet_slvt", "vbn_cp", "vbn_cp", "vss", 25, "42n", "25 fins: 12.4 uA in the tracking pump at code 5 for R = 2.7k, with the units 9 % above a bias unit at this drain voltage"),
    ("C1", "capa", "vbn_cp", "vss", "0.5p*cscale", "holds vbn_cp through the pumps' steering kicks"),
]

wire_prefix = "CW"
wire_load = [
    "code0", "code1", "code2", "code3", "vbp", "vbn_cp", "s0", "s1",
    "s2", "s3", "code0b", "code1b", "code2b", "code3b",
]
