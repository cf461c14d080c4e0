# MMD input buffer leaf

title = "MMD input clock buffer"

ports = [
    ("in", "in"),
    ("out", "ck"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1p", "pfet_lvt", "inb", "in", "vdd", 2, "21n", "2 fins: light load on the ring"),
    ("N1n", "nfet_lvt", "inb", "in", "vss", 2, "21n", "2 fins: light load on the ring"),
    ("N2p", "pfet_lvt", "ck", "inb", "vdd", 4, "21n", "4 fins: 16 clock fins of cell 0"),
    ("N2n", "nfet_lvt", "ck", "inb", "vss", 4, "21n", "4 fins: 16 clock fins of cell 0"),
]

wire_prefix = "C"
wire_load = [
    "in", "ck", "inb",
]
