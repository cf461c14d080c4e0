# Ring stage leaf

title = "Differential ring stage"

notes = [
    "in_p drives out_n and in_n drives out_p, so the stage does not invert differentially",
]

ports = [
    ("in", "in_p"),
    ("in", "in_n"),
    ("out", "out_p"),
    ("out", "out_n"),
    ("in", "vctrl"),
    ("in", "vbn"),
    ("io", "vdd"),
    ("io", "vss"),
]

# transistor: name, kind, drain, gate, source, nfin, l, reason
# resistor or capacitor: name, kind, p, n, value, reason
parts = [
    ("N1", "pfet_rvt", "out_n", "in_p", "vdd", 96, "42n", "96 fins rvt: ring near 1 mW at 6 GHz, band 0 top near 9 GHz at tt"),
    ("N2", "nfet_rvt", "out_n", "in_p", "tail", 96, "42n", "96 fins rvt: pull-down through the shared tail"),
    ("N3", "pfet_rvt", "out_p", "in_n", "vdd", 96, "42n", "96 fins rvt: ring near 1 mW at 6 GHz, band 0 top near 9 GHz at tt"),
    ("N4", "nfet_rvt", "out_p", "in_n", "tail", 96, "42n", "96 fins rvt: pull-down through the shared tail"),
    ("N5", "pfet_lvt", "out_n", "out_p", "vdd", 72, "42n", "72 fins: 0.75 of the inverter keeps the outputs complementary and slows band 0"),
    ("N6", "nfet_lvt", "out_n", "out_p", "tail", 72, "42n", "72 fins: 0.75 of the inverter keeps the outputs complementary and slows band 0"),
    ("N7", "pfet_lvt", "out_p", "out_n", "vdd", 72, "42n", "72 fins: 0.75 of the inverter keeps the outputs complementary and slows band 0"),
    ("N8", "nfet_lvt", "out_p", "out_n", "tail", 72, "42n", "72 fins: 0.75 of the inverter keeps the outputs complementary and slows band 0"),
    ("N9", "nfet_slvt", "tail", "vbn", "vss", 36, "42n", "36 fins slvt on vbn: carries the floor current of every band"),
    ("N10", "nfet_slvt", "tail", "vctrl", "vss", 32, "42n", "32 fins slvt on vctrl: sets K_vco, lvt would be off at 0.15 V at ff"),
]

wire_prefix = "C"
wire_load = [
    "in_p", "in_n", "out_p", "out_n", "vctrl", "vbn", "tail",
]
