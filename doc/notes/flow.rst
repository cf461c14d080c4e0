Logic flow
==========

The logic (``niara_logic`` and the other ``rtl/*.sv`` files) is placed and
routed on ASAP7 by the stock OpenROAD-flow-scripts flow, unchanged. Three
files in ``flow/`` drive it:

=========================  ====================================================
File                       Contents
=========================  ====================================================
``config.mk``              design configuration for the flow, platform asap7
``niara_logic.sdc``        clocks, port delays, crossings and derate, in ps
``run_flow.py``            runs synthesis, floorplan, placement, clock tree and
                           routing in a folder of your choice
=========================  ====================================================

Synthesis reads the SystemVerilog with Yosys's built-in ``read_slang`` and maps
to the slow library (``CORNER = WC``). From the floorplan on, the flow loads
both library corners (``CORNERS = slow fast``, the platform's WC and BC NLDM
lists) and repairs setup and hold at both, with 10 ps of setup and 20 ps of
hold margin. The core is filled to 45 % and placed at a density of 0.60.

To run the flow alone, give it a folder outside the repository::

    python3 flow/run_flow.py /tmp/niara-flow

It sets ``NUM_CORES`` to the CPUs that the process may use, so it takes two on
a two-core CI machine. Nothing that the flow writes is committed.

Clocks
------

=========  ========  =============  ================================================
Clock      Period    High time      Source of the figure
=========  ========  =============  ================================================
ref_clk    4000 ps   2000 ps        250 MHz reference
div_clk    1650 ps   206 ps         band 0 at ``vpreset`` over NI = 16 in search
=========  ========  =============  ================================================

``div_clk`` is fastest in band search, where the ratio is NI and the search
counts band 0 at ``vpreset``. The tt band table gives 491.7 MHz there at
NI = 16. Scaled by the oscillator bench's fastest band at ff (11.33 against
9.19 GHz at the window top) this becomes about 606 MHz, the figure that the
logic notes use for the loss-of-reference detector. The divider holds its output
high for two or three ring periods (divider notes), which is 206 ps at 606 MHz
and NI = 16. The high time matters, because ``lor_detect`` passes ``span`` and
``armed`` from the rising to the falling divider edge.

Constraints
-----------

=====================================  ===========================================
Paths                                  Constraint
=====================================  ===========================================
APB inputs, ``clip``, ``near``         input delay 800 ps on ref_clk
``ratio``                              output delay 330 ps on div_clk
other outputs                          output delay 800 ps on ref_clk
``rst_n``                              false path (release through two flops in
                                       each domain)
ref_clk to div_clk                     max delay 500 ps
div_clk to ref_clk                     max delay 1650 ps
between the clocks, hold               false path
every path                             derate 0.95 early, 1.05 late
=====================================  ===========================================

The clocks have no phase relation, and every crossing is one of the schemes
in the logic notes (Crossings). A hold check between them therefore has no
meaning, and the setup relation is replaced by a bounded delay. The bound from
ref_clk to div_clk comes from the loss-of-reference decision, which compares
the live Gray count of reference edges with a stored sample. The detector's
argument needs the Gray bit of the last reference edge in a span to reach the
decision flops 0.5 ns before the divider edge that closes the span (divider
notes, Metastability). The bound is taken from port to port, so it includes both
clock trees. The other crossings into the divider domain pass two flops and
need only some bound. In the other direction, the count acknowledge passes two
flops, the count is read only after it, and ``lor`` sets its flops
asynchronously, so one divider period bounds their latency.

Flow bench
----------

The command bench ``flow`` (``benches/flow.py``) runs the flow in its own
sign-off folder and times the routed database (``5_route.odb``) in OpenROAD's
OpenSTA. Each corner is timed in its own session, with only that corner's
libraries loaded, because two corners in one session can mix their clock
latencies. Parasitics are extracted from the routed wires with the platform's
``rcx_patterns.rules``. The clocks are propagated, and the bench applies the
5 % derate itself after reading the SDC. It prints:

========================  ========================================================
Figure                    Meaning
========================  ========================================================
``setup_slack_ns``        worst setup and recovery slack over both corners
``hold_slack_ns``         worst hold and removal slack over both corners
``violations``            detailed routing's violation count
``area_um2``              area of the placed cells, fillers left out
``cells``                 cell count, fillers left out and tap cells included
``utilisation_pct``       that area over the core area
========================  ========================================================

The violation count is read from the router's metrics and must equal the last
count in its log. The bench fails, and prints no figures, when the flow stops,
a report or a number can't be read, or a corner has no timed path.

You can run it with ``make flow``, or as
``signoff sim signoff/niara.toml flow --corner tt --out DIR``. Its rows are
judged at tt alone, because the flow carries its own library corners.

Results
-------

The bench's run of the routed logic (``signoff sim signoff/niara.toml flow
--corner tt``) had reached detailed routing when these notes were written, so
it has printed no row figure yet. The flow's own reports of that run give the
state before detailed routing. They time both corners in one session, on
parasitics estimated from the global routes, with the SDC's derate:

==============================  ===============================================
Figure                          After global routing
==============================  ===============================================
worst setup slack               -80.57 ps (slow, ``armed_fall``)
setup TNS                       -94.73 ps
hold, after repair              21.33 ps worst at the fast corner
shortest div_clk period         1664.17 ps (600.90 MHz)
shortest ref_clk period         2069.97 ps (483.10 MHz)
design area                     675 um\ :sup:`2`, 49 % of the core
synthesised cells               4588 (620.66 um\ :sup:`2`)
==============================  ===============================================

Repair after global routing found four setup endpoints and left two, both
behind ``armed_fall``. The rows ``setup_slack`` and ``hold_slack`` will
therefore miss until the RTL change below is made, and ``route_violations`` is
not yet known.

Design failures
---------------

**Half-cycle path into armed_fall.** ``lor_detect`` computes ``armed`` as
``enable_sync && filled``, where ``filled`` compares the 5-bit ``fill`` counter
with 18, and ``armed_fall`` samples it on the falling divider edge. That leaves
the 206 ps high time for the clock-to-output delay, the comparison and the
setup time. At the slow corner the path needs about 250 ps, and the flow's
repair stops at -80 ps on this endpoint after placement and after global
routing. The cause is in the RTL. Registering ``filled`` (set when ``fill``
reaches 17) leaves one AND gate between flops, and registering ``armed`` on the
rising edge leaves none. Either change belongs to the logic, whose sequencing is
being changed at the same time, so it is not made here.

Bench sizing
------------

OpenROAD's OpenMP threads spin while they wait. With other benches on the
cores, global placement without IOs took 98 s of CPU time with eight threads
and 4 s with one, for the same result. The flow script therefore sets
``OMP_WAIT_POLICY=PASSIVE``, which took the same placement to 3 s. The largest
remaining cost is pin access, which runs once before global routing and once
in detailed routing.

The bench is new, so there is no earlier time to compare. In its first run,
with eight cores under a load average of 50 to 70 from other simulations, the
flow's stages up to global routing took 567 s of CPU time (9.4 CPU-minutes),
and the global-routing step took 299 s of it, 271 s of wall time being pin
access. That is about twice the five
CPU-minutes aimed at, before detailed routing and the two timing sessions.

Planted fault
-------------

``tests/faults/flow_crossing_units.patch`` enters the bound from ref_clk to
div_clk as 0.5, the figure in ns of the detector's argument, where the ASAP7
flow reads ps. The flow then asks for 0.5 ps on every crossing into the divider
domain. No repair meets it, so the setup slack goes far below zero and the
fault's row ``setup_slack`` fails.

The patched copy was run with
``signoff sim signoff/niara.toml flow --corner tt``. Its run was stopped in the
clock-tree step to free the cores for the clean run, so the bench printed no
figure for it. The flow's own report after detailed placement gave a worst setup
slack of -398.37 ps at the slow corner (against -80.69 ps without the fault),
and repair during the clock-tree step stood at -407 ps over 180 endpoints in
the divider domain. The stages up to then took 308 s of CPU time.
