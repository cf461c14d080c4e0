# MMD extension cell leaf

title = "Last divide-by-2/3 cell with extension enable"

ports = [
    ("in", "ck"),
    ("in", "p"),
    ("in", "en"),
    ("out", "modout_b"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("No2", "pfet_lvt", "oa", "ob", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No3", "pfet_lvt", "oa", "s", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No12", "pfet_lvt", "oa", "en", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No1", "pfet_lvt", "ox", "ck", "oa", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No10", "nfet_lvt", "ox", "ob", "og", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No11", "nfet_lvt", "og", "s", "oh", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No13", "nfet_lvt", "oh", "en", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No4", "pfet_lvt", "oy", "ck", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No5", "nfet_lvt", "oy", "ox", "oe", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No6", "nfet_lvt", "oe", "ck", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No7", "pfet_lvt", "ob", "oy", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No8", "nfet_lvt", "of", "oy", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("No9", "nfet_lvt", "ob", "ck", "of", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm2", "pfet_lvt", "ma", "ob", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm3", "pfet_lvt", "ma", "en", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm1", "pfet_lvt", "mx", "ck", "ma", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm10", "nfet_lvt", "mx", "ob", "mg", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm11", "nfet_lvt", "mg", "en", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm4", "pfet_lvt", "my", "ck", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm5", "nfet_lvt", "my", "mx", "me", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm6", "nfet_lvt", "me", "ck", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm7", "pfet_lvt", "m", "my", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm8", "nfet_lvt", "mf", "my", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nm9", "nfet_lvt", "m", "ck", "mf", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nimp", "pfet_lvt", "modout_b", "m", "vdd", 1, "21n", "1 fin: modin_b of cell 2"),
    ("Nimn", "nfet_lvt", "modout_b", "m", "vss", 1, "21n", "1 fin: modin_b of cell 2"),
    ("Nspa", "pfet_lvt", "s", "m", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nspb", "pfet_lvt", "s", "p", "vdd", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nsna", "nfet_lvt", "s", "m", "sm", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
    ("Nsnb", "nfet_lvt", "sm", "p", "vss", 1, "21n", "1 fin: clocked at an eighth of the input or less"),
]

wire_prefix = "C"
wire_load = [
    "ck", "p", "en", "modout_b", "oa", "ob", "s", "ox",
    "og", "oh", "oy", "oe", "of", "ma", "mx", "mg",
    "my", "me", "m", "mf", "sm",
]
