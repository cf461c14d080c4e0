# Constant-gm bias leaf

title = "Constant-gm bias"

ports = [
    ("in", "pd"),
    ("in", "high"),
    ("out", "vbn"),
    ("out", "vbp"),
    ("out", "vpreset"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_lvt", "pdb", "pd", "vdd", 2, "21n", "local pdb"),
    ("N2", "nfet_lvt", "pdb", "pd", "vss", 2, "21n", "local pdb"),
    ("N3", "pfet_slvt", "na", "nb", "vdd", 4, "42n", "1:1 mirror"),
    ("N4", "pfet_slvt", "nb", "nb", "vdd", 4, "42n", "1:1 mirror"),
    ("N5", "nfet_slvt", "na", "na", "vss", 5, "42n", "K = 8 with N6, weak inversion"),
    ("N6", "nfet_slvt", "nb", "na", "nr", 40, "42n", "K = 8 with N5"),
    ("R1", "res", "nr", "vss", "15.5k*rscale", "sets I = n VT ln8 / R"),
    ("R2", "res", "vdd", "ns", "1000k*rscale", "weak pull-up for start-up"),
    ("N7", "nfet_slvt", "ns", "na", "vss", 8, "42n", "releases start-up once the core runs"),
    ("N8", "nfet_lvt", "nb", "ns", "vss", 1, "42n", "start-up kick, lvt for low leakage"),
    ("N9", "nfet_lvt", "ns", "pd", "vss", 2, "21n", "holds start-up off in power-down"),
    ("C4", "capa", "na", "vss", "50f*cscale", "C4 to C6 slow the start-up edge, which ngspice steps through poorly"),
    ("C5", "capa", "vdd", "nb", "50f*cscale", ""),
    ("C6", "capa", "ns", "vss", "50f*cscale", ""),
    ("N10", "pfet_lvt", "nb", "pdb", "vdd", 2, "21n", "stops the core"),
    ("N11", "nfet_lvt", "na", "pd", "vss", 2, "21n", "stops the core"),
    ("N12", "nfet_lvt", "vbn", "pd", "vss", 2, "21n", "vbn to vss in power-down"),
    ("N13", "pfet_lvt", "vbp", "pdb", "vdd", 2, "21n", "vbp to vdd in power-down"),
    ("N14", "pfet_slvt", "vbn", "nb", "vdd", 16, "42n", "4x core current: vbn slews its loads in 0.1 us"),
    ("N15", "nfet_slvt", "vbn", "vbn", "vss", 20, "42n", "vbn reference, 1 uA a fin"),
    ("N16", "nfet_slvt", "vbp", "vbn", "vss", 19, "42n", "19 fins: the higher drain voltage gives 20 uA"),
    ("N17", "pfet_slvt", "vbp", "vbp", "vdd", 20, "42n", "vbp reference, 1 uA a fin"),
    ("R3", "res", "vdd", "vref", "150k*rscale", "vdd/2 divider, 75k seen from vref"),
    ("R4", "res", "vref", "nd", "150k*rscale", "vdd/2 divider"),
    ("N27", "pfet_slvt", "step", "vbp", "vdd", 1, "42n", "one unit into the divider lifts vref by 75 mV, proportional to absolute temperature as the pump current is"),
    ("N28", "nfet_slvt", "vref", "high", "step", 2, "21n", "one switch: a steering pair stalled ngspice at the falling edge at ss"),
    ("N18", "nfet_lvt", "nd", "pdb", "vss", 4, "21n", "opens the divider in power-down"),
    ("C1", "capa", "vref", "vss", "0.5p*cscale", "0.5p: vref settles in 0.4 us at ss"),
    ("N19", "nfet_slvt", "ot", "vbn", "vss", 10, "42n", "10 uA tail"),
    ("N20", "nfet_slvt", "oa", "vpreset", "ot", 8, "42n", "feedback input"),
    ("N21", "nfet_slvt", "o1", "vref", "ot", 8, "42n", "reference input"),
    ("N22", "pfet_slvt", "oa", "oa", "vdd", 4, "42n", "mirror load"),
    ("N23", "pfet_slvt", "o1", "oa", "vdd", 4, "42n", "mirror load"),
    ("N24", "pfet_slvt", "vpreset", "o1", "vdd", 40, "21n", "40 fins: sources 250 uA"),
    ("N25", "nfet_slvt", "vpreset", "vbn", "vss", 120, "21n", "l = 21n: still sinks 100 uA at ss and -40 C, where a 42n sink of 150 fins fell short"),
    ("N26", "pfet_lvt", "o1", "pdb", "vdd", 2, "21n", "turns N24 off in power-down"),
    ("C2", "capa", "o1", "cz", "2p*cscale", "Miller compensation"),
    ("R5", "res", "cz", "vpreset", "500*rscale", "nulling resistor"),
    ("C3", "capa", "vpreset", "vss", "4p*cscale", "local decoupling"),
]

wire_prefix = "CW"
wire_load = [
    "pd", "high", "vbn", "vbp", "vpreset", "pdb", "na", "nb", "nr",
    "ns", "vref", "nd", "ot", "oa", "o1", "cz", "step",
]
