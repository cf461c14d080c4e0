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
hold margin. The core is filled to 45 % and placed at a density of 0.60, with
one free site on each side of every cell. Global placement is timing-driven
but not routability-driven. Repair runs after placement and in the clock-tree
step, and global routing repairs nothing of its own, so detailed routing can
reuse the access points that global routing computed (``-no_pin_access``).

To run the flow alone, give it a folder outside the repository::

    python3 flow/run_flow.py /tmp/niara-flow

It runs OpenROAD on two threads, or on one when the process may use only one
CPU. It stops at the detailed-routed database (``5_2_route.odb``), because
filler cells change neither the timing nor the routing. Nothing that the flow
writes is committed.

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
sign-off folder and times the routed database (``5_2_route.odb``) in OpenROAD's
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
``area_um2``              area of the placed cells
``cells``                 cell count, tap cells included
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

The figures below come from ``benches/flow.py`` run on the folder of a
``flow/run_flow.py`` run of commit fce3e45, which holds the present flow, RTL
and bench files. The flow had finished there, so the bench found every step up
to date and timed the routed database:

========================  ============  ============  ==========
Figure                    Slow corner   Fast corner   Printed
========================  ============  ============  ==========
``setup_slack_ns``        0.0199        0.1082        0.0199
``hold_slack_ns``         0.0470        0.0196        0.0196
``violations``                                        0
``area_um2``                                          668.23
``cells``                                             5509
``utilisation_pct``                                   49.4
========================  ============  ============  ==========

The worst setup paths at the slow corner are recovery checks from the divider
domain's reset synchroniser (``div_reset[1]``) to the set and reset pins of the
falling-edge flops in ``lor_detect`` (``span_fall``, 19.9 ps, and
``armed_fall``, 40 ps), which get the 206 ps high time. The worst data path is
from ``control.lor_enable`` into the modulator's accumulators (30 ps).
Synthesis gave 4470 cells (612.21 um\ :sup:`2`), and detailed routing ended
after four iterations with 913, 55, 9 and 0 violations.

Design failures
---------------

**Half-cycle path into armed_fall.** ``lor_detect`` computed ``armed`` as
``enable_sync && filled``, where ``filled`` compared the 5-bit ``fill`` counter
with 18, and ``armed_fall`` samples it on the falling divider edge. That left
the 206 ps high time for the clock-to-output delay, the comparison and the
setup time. At the slow corner the path needed about 250 ps, and the flow's
repair stopped at -80.57 ps on this endpoint after global routing (TNS
-94.73 ps, both corners in one session on estimated parasitics). ``filled`` is
now a flop in ``lor_detect`` (logic notes, Design failures). After the change,
repair in the clock-tree step of the present flow found one setup endpoint and
closed it (its report gave a worst setup slack of 13.6 ps and a worst hold
slack of 20.1 ps).

**Setup misses without timing-driven placement.** With
``GPL_TIMING_DRIVEN = 0`` the placed logic entered the clock-tree step with 158
setup endpoints (worst -238.5 ps at ``modulator.large`` in the repair report),
and repair left -14.1 ps there. Timing-driven placement is therefore kept, and only
the routability-driven mode is turned off.

Bench sizing
------------

CPU time is user plus system time. The flow's own logs give it for every
step, and ``/usr/bin/time`` gives it for the whole run. Every run here shared
the 8 cores with other simulations at a load average of 30 to 60. The table
compares the first settings (a run that reached detailed routing), a run with
timing-driven placement turned off and no cell padding, and the present
settings, in seconds of CPU time:

===============================  ================  ================  ==============
Step                             First settings,   No timing-driven  Present,
                                 8 threads         placement, no     2 threads
                                                   padding,
                                                   2 threads
===============================  ================  ================  ==============
synthesis                        28                32                30
floorplan                        38                44                36
global placement                 68                38                52
resizing, detailed placement     50                26                26
clock tree and its repair        43                34                33
global routing                   293               280               64
of which pin access              237               259               46
detailed routing                 not finished      not finished      1400
of which pin access              272               none              none
timing of both corners                                               30
whole bench                                                          1702 (28.4 min)
===============================  ================  ================  ==============

What each setting saves, from these runs:

* Reusing global routing's access points in detailed routing removes the
  second pin access, which took 272 s in the first run.
* One free site on each side of a cell cut pin access from 259 to 46 s,
  because every cell became its own group (5168 groups against 3652).
* Without repair in global routing, global routing less its pin access fell
  from 56 to 18 s. Setup and hold are then repaired only after placement and
  in the clock-tree step, and the routed database still meets both.
* The metric reports, routability-driven placement, the padding and the change
  from eight threads to two together took the steps from the floorplan to the clock tree
  from 199 to 147 s. They were not measured one at a time.
* Timing-driven placement costs about 17 s, but without it repair left
  -14.1 ps (Design failures), so it is kept.
* Stopping at ``5_2_route.odb`` leaves out filler placement, whose time was not
  measured.

The bench costs 28.4 CPU-minutes, far over the 6 CPU-minutes aimed at, and
detailed routing is 82 % of it. Its first two iterations took 571 and 598 s,
the third 174 s and the fourth 22 s. A lower iteration limit would only stop
routing with violations left, so it is not used. Utilisation and the routing
layers were not varied. The bench's time-out is 60 minutes, because the run
above took 37 minutes of wall time at this load.

Planted fault
-------------

``tests/faults/flow_crossing_units.patch`` enters the bound from ref_clk to
div_clk as 0.5, the figure in ns of the detector's argument, where the ASAP7
flow reads ps. The flow then asks for 0.5 ps on every crossing into the divider
domain. No repair meets it, so the setup slack goes far below zero and the
fault's row ``setup_slack`` fails.

The patched copy was run with
``signoff sim signoff/niara.toml flow --corner tt`` on the present settings.
Repair in the clock-tree step stopped at -413.4 ps over 178 endpoints (against
one endpoint, closed, without the fault). The steps up to global routing took
589 s of CPU time, 295 s of it in the clock-tree repair and 85 s in the
floorplan's repair. The run reached the bench's former time-out of 40 minutes
in detailed routing, so the bench was started again in the same folder, where
the flow resumed at detailed routing. It printed:

========================  ============  ============  ==========
Figure                    Slow corner   Fast corner   Printed
========================  ============  ============  ==========
``setup_slack_ns``        -0.4207       -0.2120       -0.4207
``hold_slack_ns``         0.0495        0.0212        0.0212
``violations``                                        0
``area_um2``                                          674.50
``cells``                                             5571
``utilisation_pct``                                   49.9
========================  ============  ============  ==========

The row ``setup_slack`` therefore fails. Detailed routing took 1471 s and the
timing 33 s, so a whole run of the fault costs about 2093 s (34.9 CPU-minutes).
The CPU time of the detailed routing that the time-out stopped is not counted
there. The fault's detailed routing ran at a load average of about 8 and the
clean run's at 30 to 60. The two took 1471 and 1400 s, so the load does not
seem to inflate the CPU time much, although the two netlists differ.
