# MMD output buffer leaf

title = "MMD output buffer"

ports = [
    ("in", "in"),
    ("out", "out"),
    ("out", "rck"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1p", "pfet_lvt", "a", "in", "vdd", 1, "21n", "1 fin: light load on modin_b of cell 0"),
    ("N1n", "nfet_lvt", "a", "in", "vss", 1, "21n", "1 fin: light load on modin_b of cell 0"),
    ("N2p", "pfet_lvt", "b", "a", "vdd", 2, "21n", "2 fins: drives both branches"),
    ("N2n", "nfet_lvt", "b", "a", "vss", 2, "21n", "2 fins: drives both branches"),
    ("N3p", "pfet_lvt", "out", "b", "vdd", 4, "21n", "4 fins: PFD and logic clock load"),
    ("N3n", "nfet_lvt", "out", "b", "vss", 4, "21n", "4 fins: PFD and logic clock load"),
    ("N4p", "pfet_lvt", "rck", "b", "vdd", 2, "21n", "2 fins: clocks five retiming flops"),
    ("N4n", "nfet_lvt", "rck", "b", "vss", 2, "21n", "2 fins: clocks five retiming flops"),
]

wire_prefix = "C"
wire_load = [
    "in", "out", "rck", "a", "b",
]
