# Acquisition charge pump leaf

title = "Acquisition charge pump"

notes = [
    "Sources, switches and switch drivers are four times those of chargepump, 100 uA each way.",
    "One replica branch and one matching amplifier serve the whole up source.",
    "vbp is not used inside the pump. The matching loop sets the up source gate.",
    "Each dummy has drain and source on out, so gmin stepping reports its inner node as singular, as in chargepump.",
]

ports = [
    ("in", "up"),
    ("in", "dn"),
    ("in", "en"),
    ("in", "vbn"),
    ("in", "vbp"),
    ("out", "out"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_lvt", "upn", "up", "vdd", 24, "21n", "24 fins: NAND drives the 40-fin up switch directly"),
    ("N2", "pfet_lvt", "upn", "en", "vdd", 24, "21n", "matches N1"),
    ("N3", "nfet_lvt", "upn", "up", "nu", 32, "21n", "32 fins: series stack, fall matches rise"),
    ("N4", "nfet_lvt", "nu", "en", "vss", 32, "21n", "32 fins: series stack"),
    ("N5", "pfet_lvt", "upa", "upn", "vdd", 24, "21n", "24 fins: short gap at the up turn-off"),
    ("N6", "nfet_lvt", "upa", "upn", "vss", 16, "21n", "16 fins: fast both ways with N5"),
    ("N7", "pfet_lvt", "dnn", "dn", "vdd", 24, "21n", "same NAND as the up side"),
    ("N8", "pfet_lvt", "dnn", "en", "vdd", 24, "21n", "same NAND as the up side"),
    ("N9", "nfet_lvt", "dnn", "dn", "nd", 32, "21n", "same NAND as the up side"),
    ("N10", "nfet_lvt", "nd", "en", "vss", 32, "21n", "same NAND as the up side"),
    ("N11", "pfet_lvt", "dna", "dnn", "vdd", 24, "21n", "same inverter as the up side"),
    ("N12", "nfet_lvt", "dna", "dnn", "vss", 16, "21n", "same inverter as the up side"),
    ("N13", "pfet_lvt", "out", "upn", "sp", 40, "21n", "40 fins: small drop inside the 0.15 V headroom"),
    ("N14", "pfet_lvt", "dump", "upa", "sp", 40, "21n", "equal to the out switch"),
    ("N15", "pfet_lvt", "out", "upa", "out", 20, "21n", "half-size dummy cancels injection"),
    ("N16", "nfet_lvt", "out", "dna", "sn", 40, "21n", "40 fins: small drop inside the 0.15 V headroom"),
    ("N17", "nfet_lvt", "dump", "dnn", "sn", 40, "21n", "equal to the out switch"),
    ("N18", "nfet_lvt", "out", "dnn", "out", 20, "21n", "half-size dummy cancels injection"),
    ("R2", "res", "vbn", "nbias", "10k*rscale", "keeps steering kicks off the shared vbn"),
    ("C4", "capa", "nbias", "vss", "2p*cscale", "same time constant as the tracking pump"),
    ("N19", "pfet_slvt", "sp", "pgate", "vdd", 160, "42n", "160 fins: stays saturated at vdd - 0.15 V"),
    ("N20", "nfet_slvt", "sn", "nbias", "vss", 100, "42n", "100 unit fins from vbn: 100 uA"),
    ("N21", "pfet_slvt", "rp", "pgate", "vdd", 8, "42n", "one twentieth of the up source"),
    ("N22", "pfet_lvt", "x", "vss", "rp", 2, "21n", "one twentieth of the switch, always on"),
    ("N23", "nfet_lvt", "x", "vdd", "rn", 2, "21n", "one twentieth of the switch, always on"),
    ("N24", "nfet_slvt", "rn", "nbias", "vss", 5, "42n", "one twentieth of the down source"),
    ("N25", "nfet_slvt", "mt", "nbias", "vss", 2, "42n", "2 uA tail"),
    ("N26", "nfet_slvt", "ma", "x", "mt", 8, "42n", "8 fins: weak inversion down to 0.15 V"),
    ("N27", "nfet_slvt", "pgate", "out", "mt", 8, "42n", "matches N26"),
    ("N28", "pfet_slvt", "ma", "ma", "vdd", 2, "42n", "mirror load"),
    ("N29", "pfet_slvt", "pgate", "ma", "vdd", 2, "42n", "mirror load"),
    ("C1", "capa", "vdd", "pgate", "4p*cscale", "dominant pole, and holds pgate against the 160-fin gate kick"),
    ("N30", "nfet_slvt", "dt", "nbias", "vss", 4, "42n", "4 uA tail"),
    ("N31", "nfet_slvt", "da", "dump", "dt", 16, "42n", "16 fins: weak inversion down to 0.15 V"),
    ("N32", "nfet_slvt", "db", "out", "dt", 16, "42n", "matches N31"),
    ("N33", "pfet_slvt", "da", "da", "vdd", 4, "42n", "mirror load"),
    ("N34", "pfet_slvt", "db", "da", "vdd", 4, "42n", "mirror load"),
    ("N35", "pfet_slvt", "dump", "db", "vdd", 160, "21n", "160 fins: sources 160 + 100 uA"),
    ("N36", "nfet_slvt", "dump", "nbias", "vss", 160, "42n", "160 uA sink: takes the up current"),
    ("C2", "capa", "db", "dc", "0.2p*cscale", "Miller compensation"),
    ("R1", "res", "dc", "dump", "2k*rscale", "nulling resistor"),
    ("C3", "capa", "dump", "vss", "2p*cscale", "holds dump through a steering edge"),
]

wire_prefix = "CW"
wire_load = [
    "up", "dn", "en", "vbn", "vbp", "out", "upn", "nu",
    "upa", "dnn", "nd", "dna", "sp", "dump", "sn", "nbias",
    "pgate", "rp", "x", "rn", "mt", "ma", "dt", "da",
    "db", "dc",
]
