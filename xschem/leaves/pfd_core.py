# PFD core leaf

title = "Tri-state PFD core with reset delay"

ports = [
    ("in", "ref"),
    ("in", "fb"),
    ("out", "up"),
    ("out", "dn"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_lvt", "refb", "ref", "vdd", 1, "21n", "1 fin: one gate load on ref"),
    ("N2", "nfet_lvt", "refb", "ref", "vss", 1, "21n", "1 fin: one gate load on ref"),
    ("N3", "pfet_lvt", "up_x1", "rst", "vdd", 1, "21n", "1 fin: arm pull-up, slow side is harmless"),
    ("N4", "pfet_lvt", "up_arm", "up_armb", "up_x1", 1, "21n", "1 fin: arm pull-up stack"),
    ("N5", "nfet_lvt", "up_arm", "rst", "vss", 2, "21n", "2 fins: reset clears arm fast"),
    ("N6", "nfet_lvt", "up_arm", "up_armb", "vss", 1, "21n", "1 fin: arm latch hold"),
    ("N7", "pfet_lvt", "up_x2", "refb", "vdd", 1, "21n", "1 fin: armb latch stack"),
    ("N8", "pfet_lvt", "up_armb", "up_arm", "up_x2", 1, "21n", "1 fin: armb latch stack"),
    ("N9", "nfet_lvt", "up_armb", "refb", "vss", 1, "21n", "1 fin: arms while input low"),
    ("N10", "nfet_lvt", "up_armb", "up_arm", "vss", 1, "21n", "1 fin: armb latch hold"),
    ("N11", "nfet_lvt", "upb", "up_arm", "up_x3", 2, "21n", "2 fins: series stack sets the output edge"),
    ("N12", "nfet_lvt", "up_x3", "ref", "vss", 2, "21n", "2 fins: input edge to output, fast path"),
    ("N13", "nfet_lvt", "up_x3", "up", "vss", 1, "21n", "1 fin: output hold"),
    ("N14", "pfet_lvt", "upb", "up_arm", "vdd", 2, "21n", "2 fins: reset path to the output"),
    ("N15", "pfet_lvt", "upb", "ref", "up_x4", 1, "21n", "1 fin: hold stack"),
    ("N16", "pfet_lvt", "up_x4", "up", "vdd", 1, "21n", "1 fin: hold stack"),
    ("N17", "pfet_lvt", "up", "upb", "vdd", 6, "21n", "6 fins: drives four pump inputs, window and reset"),
    ("N18", "nfet_lvt", "up", "upb", "vss", 6, "21n", "6 fins: drives four pump inputs, window and reset"),
    ("N19", "pfet_lvt", "fbb", "fb", "vdd", 1, "21n", "1 fin: one gate load on fb"),
    ("N20", "nfet_lvt", "fbb", "fb", "vss", 1, "21n", "1 fin: one gate load on fb"),
    ("N21", "pfet_lvt", "dn_x1", "rst", "vdd", 1, "21n", "1 fin: arm pull-up, slow side is harmless"),
    ("N22", "pfet_lvt", "dn_arm", "dn_armb", "dn_x1", 1, "21n", "1 fin: arm pull-up stack"),
    ("N23", "nfet_lvt", "dn_arm", "rst", "vss", 2, "21n", "2 fins: reset clears arm fast"),
    ("N24", "nfet_lvt", "dn_arm", "dn_armb", "vss", 1, "21n", "1 fin: arm latch hold"),
    ("N25", "pfet_lvt", "dn_x2", "fbb", "vdd", 1, "21n", "1 fin: armb latch stack"),
    ("N26", "pfet_lvt", "dn_armb", "dn_arm", "dn_x2", 1, "21n", "1 fin: armb latch stack"),
    ("N27", "nfet_lvt", "dn_armb", "fbb", "vss", 1, "21n", "1 fin: arms while input low"),
    ("N28", "nfet_lvt", "dn_armb", "dn_arm", "vss", 1, "21n", "1 fin: armb latch hold"),
    ("N29", "nfet_lvt", "dnb", "dn_arm", "dn_x3", 2, "21n", "2 fins: series stack sets the output edge"),
    ("N30", "nfet_lvt", "dn_x3", "fb", "vss", 2, "21n", "2 fins: input edge to output, fast path"),
    ("N31", "nfet_lvt", "dn_x3", "dn", "vss", 1, "21n", "1 fin: output hold"),
    ("N32", "pfet_lvt", "dnb", "dn_arm", "vdd", 2, "21n", "2 fins: reset path to the output"),
    ("N33", "pfet_lvt", "dnb", "fb", "dn_x4", 1, "21n", "1 fin: hold stack"),
    ("N34", "pfet_lvt", "dn_x4", "dn", "vdd", 1, "21n", "1 fin: hold stack"),
    ("N35", "pfet_lvt", "dn", "dnb", "vdd", 6, "21n", "6 fins: drives four pump inputs, window and reset"),
    ("N36", "nfet_lvt", "dn", "dnb", "vss", 6, "21n", "6 fins: drives four pump inputs, window and reset"),
    ("N37", "pfet_lvt", "rstb", "up", "vdd", 1, "21n", "1 fin: reset gate"),
    ("N38", "pfet_lvt", "rstb", "dn", "vdd", 1, "21n", "1 fin: reset gate"),
    ("N39", "nfet_lvt", "rstb", "up", "rst_x", 1, "21n", "1 fin: reset gate"),
    ("N40", "nfet_lvt", "rst_x", "dn", "vss", 1, "21n", "1 fin: reset gate"),
    ("N41", "pfet_lvt", "rst", "rstb", "vdd", 2, "21n", "2 fin, l=21n: reset delay"),
    ("N42", "nfet_lvt", "rst", "rstb", "vss", 2, "21n", "2 fin, l=21n: reset delay"),
]

wire_prefix = "C"
wire_load = [
    "refb", "ref", "up_x1", "rst", "up_arm", "up_armb", "up_x2", "upb",
    "up_x3", "up", "up_x4", "fbb", "fb", "dn_x1", "dn_arm", "dn_armb",
    "dn_x2", "dnb", "dn_x3", "dn", "dn_x4", "rstb", "rst_x",
]
