# Band bank leaf

title = "Band capacitor bank"

notes = [
    "bK high grounds the bottom plates, so the code counts up from the fastest band",
]

ports = [
    ("io", "out_p"),
    ("io", "out_n"),
    ("in", "b0"),
    ("in", "b1"),
    ("in", "b2"),
    ("in", "b3"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "nfet_lvt", "xp0", "b0", "vss", 8, "21n", "8 fins per unit, minimum length: about 0.6k on, far below the unit reactance"),
    ("N2", "nfet_lvt", "xp1", "b1", "vss", 16, "21n", "2 x bit 0"),
    ("N3", "nfet_lvt", "xp2", "b2", "vss", 32, "21n", "4 x bit 0"),
    ("N4", "nfet_lvt", "xp3", "b3", "vss", 64, "21n", "8 x bit 0"),
    ("N5", "nfet_lvt", "xn0", "b0", "vss", 8, "21n", "8 fins per unit, minimum length: about 0.6k on, far below the unit reactance"),
    ("N6", "nfet_lvt", "xn1", "b1", "vss", 16, "21n", "2 x bit 0"),
    ("N7", "nfet_lvt", "xn2", "b2", "vss", 32, "21n", "4 x bit 0"),
    ("N8", "nfet_lvt", "xn3", "b3", "vss", 64, "21n", "8 x bit 0"),
    ("C1", "capa", "out_p", "xp0", "3.4f*cscale", "3.4 fF unit: 9 % step at band 0, sized for the ss seam"),
    ("C2", "capa", "out_p", "xp1", "6.8f*cscale", ""),
    ("C3", "capa", "out_p", "xp2", "13.6f*cscale", ""),
    ("C4", "capa", "out_p", "xp3", "27.2f*cscale", ""),
    ("C5", "capa", "out_n", "xn0", "3.4f*cscale", "3.4 fF unit: 9 % step at band 0, sized for the ss seam"),
    ("C6", "capa", "out_n", "xn1", "6.8f*cscale", ""),
    ("C7", "capa", "out_n", "xn2", "13.6f*cscale", ""),
    ("C8", "capa", "out_n", "xn3", "27.2f*cscale", ""),
]

# Wire loads start at C9 because C1 to C8 are the bank capacitors.
wire_prefix = "C"
wire_first = 9
wire_load = [
    "out_p", "out_n", "b0", "b1", "b2", "b3", "xp0", "xp1",
    "xp2", "xp3", "xn0", "xn1", "xn2", "xn3",
]
