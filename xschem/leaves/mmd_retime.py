# MMD retiming leaf

title = "Ratio retiming flop"

ports = [
    ("in", "d"),
    ("in", "ck"),
    ("out", "q"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("Nr2", "pfet_lvt", "ra", "d", "vdd", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr1", "pfet_lvt", "rx", "ck", "ra", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr10", "nfet_lvt", "rx", "d", "vss", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr4", "pfet_lvt", "ry", "ck", "vdd", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr5", "nfet_lvt", "ry", "rx", "re", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr6", "nfet_lvt", "re", "ck", "vss", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr7", "pfet_lvt", "qb", "ry", "vdd", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr8", "nfet_lvt", "rf", "ry", "vss", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Nr9", "nfet_lvt", "qb", "ck", "rf", 1, "21n", "1 fin: loads once a divider cycle"),
    ("Niqp", "pfet_lvt", "q", "qb", "vdd", 1, "21n", "1 fin: drives one cell input"),
    ("Niqn", "nfet_lvt", "q", "qb", "vss", 1, "21n", "1 fin: drives one cell input"),
    ("Nikp", "pfet_lvt", "qb", "q", "vdd", 1, "42n", "42n keeper: holds qb while ck is low"),
    ("Nikn", "nfet_lvt", "qb", "q", "vss", 1, "42n", "42n keeper: holds qb while ck is low"),
]

wire_prefix = "C"
wire_load = [
    "d", "ck", "q", "ra", "rx", "ry", "re", "qb",
    "rf",
]
