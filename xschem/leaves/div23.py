# Divide-by-2/3 leaf

title = "TSPC divide-by-2/3 cell"

ports = [
    ("in", "ck"),
    ("in", "p"),
    ("in", "modin_b"),
    ("out", "o"),
    ("out", "modout_b"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("No2", "pfet_lvt", "oa", "ob", "vdd", 2, "21n", "2 fins: toggles above 10 GHz at tt"),
    ("No3", "pfet_lvt", "oa", "s", "vdd", 2, "21n", "2 fins: toggles above 10 GHz at tt"),
    ("No1", "pfet_lvt", "ox", "ck", "oa", 2, "21n", "2 fins: in series with the data pair"),
    ("No10", "nfet_lvt", "ox", "ob", "og", 2, "21n", "2 fins: toggles above 10 GHz at tt"),
    ("No11", "nfet_lvt", "og", "s", "vss", 2, "21n", "2 fins: toggles above 10 GHz at tt"),
    ("No4", "pfet_lvt", "oy", "ck", "vdd", 2, "21n", "2 fins: evaluates within half a 10 GHz period"),
    ("No5", "nfet_lvt", "oy", "ox", "oe", 2, "21n", "2 fins: evaluates within half a 10 GHz period"),
    ("No6", "nfet_lvt", "oe", "ck", "vss", 2, "21n", "2 fins: evaluates within half a 10 GHz period"),
    ("No7", "pfet_lvt", "ob", "oy", "vdd", 2, "21n", "2 fins: drives the output inverter"),
    ("No8", "nfet_lvt", "of", "oy", "vss", 2, "21n", "2 fins: drives the output inverter"),
    ("No9", "nfet_lvt", "ob", "ck", "of", 2, "21n", "2 fins: drives the output inverter"),
    ("Niop", "pfet_lvt", "o", "ob", "vdd", 3, "21n", "3 fins: clocks the next cell"),
    ("Nion", "nfet_lvt", "o", "ob", "vss", 3, "21n", "3 fins: clocks the next cell"),
    ("Nm2", "pfet_lvt", "mk", "ob", "vdd", 2, "21n", "2 fins: modin_b settles late in the cycle"),
    ("Nm3", "pfet_lvt", "ma", "modin_b", "mk", 2, "21n", "2 fins: modin_b settles late in the cycle"),
    ("Nm1", "pfet_lvt", "mx", "ck", "ma", 2, "21n", "2 fins: in series with the data pair"),
    ("Nm10", "nfet_lvt", "mx", "ob", "vss", 2, "21n", "2 fins: modin_b settles late in the cycle"),
    ("Nm11", "nfet_lvt", "mx", "modin_b", "vss", 2, "21n", "2 fins: modin_b settles late in the cycle"),
    ("Nm4", "pfet_lvt", "my", "ck", "vdd", 2, "21n", "2 fins: evaluates within half a 10 GHz period"),
    ("Nm5", "nfet_lvt", "my", "mx", "me", 2, "21n", "2 fins: evaluates within half a 10 GHz period"),
    ("Nm6", "nfet_lvt", "me", "ck", "vss", 2, "21n", "2 fins: evaluates within half a 10 GHz period"),
    ("Nm7", "pfet_lvt", "m", "my", "vdd", 2, "21n", "2 fins: m is low except at the cycle end"),
    ("Nm8", "nfet_lvt", "mf", "my", "vss", 2, "21n", "2 fins: m is low except at the cycle end"),
    ("Nm9", "nfet_lvt", "m", "ck", "mf", 2, "21n", "2 fins: m is low except at the cycle end"),
    ("Nimp", "pfet_lvt", "modout_b", "m", "vdd", 2, "21n", "2 fins: modin_b of the faster cell"),
    ("Nimn", "nfet_lvt", "modout_b", "m", "vss", 2, "21n", "2 fins: modin_b of the faster cell"),
    ("Nspa", "pfet_lvt", "s", "m", "vdd", 1, "21n", "1 fin: a whole period to settle"),
    ("Nspb", "pfet_lvt", "s", "p", "vdd", 1, "21n", "1 fin: a whole period to settle"),
    ("Nsna", "nfet_lvt", "s", "m", "sm", 1, "21n", "1 fin: a whole period to settle"),
    ("Nsnb", "nfet_lvt", "sm", "p", "vss", 1, "21n", "1 fin: a whole period to settle"),
]

wire_prefix = "C"
wire_load = [
    "ck", "p", "modin_b", "o", "modout_b", "oa", "ob", "s",
    "ox", "og", "oy", "oe", "of", "mk", "ma", "mx",
    "my", "me", "m", "mf", "sm",
]
