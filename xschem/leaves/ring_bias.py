# Ring bias leaf

title = "Ring bias: 20 units into a one-fin diode"

ports = [
    ("in", "vbp"),
    ("out", "vbn_ring"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_slvt", "vbn_ring", "vbp", "vdd", 20, "42n", "20 fins: 20 uA from the 1 uA a fin of vbp"),
    ("N2", "nfet_slvt", "vbn_ring", "vbn_ring", "vss", 1, "42n", "one fin at 42n: the density the ring footers are sized for"),
]

wire_prefix = "C"
wire_load = [
    "vbn_ring", "vbp",
]
