# Output buffer leaf

title = "Output buffer: differential to single-ended clock"

ports = [
    ("in", "in_p"),
    ("in", "in_n"),
    ("out", "clk"),
    ("out", "out"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_lvt", "a", "in_p", "vdd", 2, "21n", "2 fins: light load on the ring"),
    ("N2", "nfet_lvt", "a", "in_p", "vss", 2, "21n", "2 fins: light load on the ring"),
    ("N3", "pfet_lvt", "b", "in_n", "vdd", 2, "21n", "2 fins: same load on in_n"),
    ("N4", "nfet_lvt", "b", "in_n", "vss", 2, "21n", "2 fins: same load on in_n"),
    ("N5", "pfet_lvt", "b", "a", "vdd", 2, "21n", "2 fins: as strong as the input inverter, so a and b switch at the crossing of in_p and in_n"),
    ("N6", "nfet_lvt", "b", "a", "vss", 2, "21n", "2 fins: as strong as the input inverter, so a and b switch at the crossing of in_p and in_n"),
    ("N7", "pfet_lvt", "a", "b", "vdd", 2, "21n", "2 fins: as strong as the input inverter, so a and b switch at the crossing of in_p and in_n"),
    ("N8", "nfet_lvt", "a", "b", "vss", 2, "21n", "2 fins: as strong as the input inverter, so a and b switch at the crossing of in_p and in_n"),
    ("N9", "pfet_lvt", "clk", "a", "vdd", 3, "21n", "3 fins: drives the clock input of clkgate"),
    ("N10", "nfet_lvt", "clk", "a", "vss", 3, "21n", "3 fins: drives the clock input of clkgate"),
    ("N11", "pfet_lvt", "out", "b", "vdd", 3, "21n", "3 fins: as the clk buffer, equal load on a and b"),
    ("N12", "nfet_lvt", "out", "b", "vss", 3, "21n", "3 fins: as the clk buffer, equal load on a and b"),
    ("N13", "pfet_lvt", "out", "clk", "vdd", 2, "21n", "2 fins: second cross-coupled pair, takes out the skew left on a and b"),
    ("N14", "nfet_lvt", "out", "clk", "vss", 2, "21n", "2 fins: second cross-coupled pair, takes out the skew left on a and b"),
    ("N15", "pfet_lvt", "clk", "out", "vdd", 2, "21n", "2 fins: second cross-coupled pair, takes out the skew left on a and b"),
    ("N16", "nfet_lvt", "clk", "out", "vss", 2, "21n", "2 fins: second cross-coupled pair, takes out the skew left on a and b"),
]

wire_prefix = "C"
wire_load = [
    "a", "in_p", "b", "in_n", "clk", "out",
]
