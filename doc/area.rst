.. Written by tools/area.py: FinFETs at 27 nm fin pitch and 54 nm gate pitch, capacitors at 23.6 fF/um2 (0.0688 fF a fin, nmos_lvt at 0.7 V, tt), both times 2 for wells, contacts and spacing.

============================================  =========  =============  ================  ===========
Block                                         Instances  FinFETs (um2)  Capacitors (um2)  Total (um2)
============================================  =========  =============  ================  ===========
band_bank                                     13         18.2           112.4             130.6
bias                                          1          2.6            563.5             566.1
chargepump                                    1          3.4            186.4             189.8
chargepump_acq                                1          11.4           694.9             706.3
clkgate                                       1          1.0            0.0               1.0
div23                                         3          1.0            0.0               1.0
loop_filter                                   1          0.3            8898.0            8898.3
loop_filter_acq                               1          0.3            2542.3            2542.6
mmd_ext                                       1          0.2            0.0               0.2
mmd_inbuf                                     1          0.1            0.0               0.1
mmd_outbuf                                    1          0.1            0.0               0.1
mmd_retime                                    5          0.4            0.0               0.4
outbuf                                        1          0.2            0.0               0.2
pfd_core                                      1          0.4            0.0               0.4
pfd_window                                    1          1.6            0.0               1.6
pump_dac                                      1          0.7            42.4              43.1
ring_bias                                     1          0.2            0.0               0.2
ring_filter                                   1          0.0            1694.9            1694.9
ring_stage                                    14         90.6           0.0               90.6
analog, total                                            132.7          14734.8           14867.4
logic (flow core, make flow, commit 3bf6829)                                              1353.0
IP, total                                                                                 16220.4
============================================  =========  =============  ================  ===========
