Design notes
============

These notes keep each design failure met while NIARA was built, with its
cause and its fix, and the figures that decided a choice. Every figure names
the command that made it. The notes of each block follow the loop notes.

Closing the loop
----------------

The loop bench (``benches/loop.py``, ``signoff sim signoff/niara.toml loop
--corner tt``) finds the band and control voltage for 6.0 GHz on the
oscillator with its real loads, solves the bias, pumps, filter, PFD and
divider at rest, checks the start frequency in the whole netlist with the
pumps parked, then closes the loop with the reference 50 ps ahead of the
divider at the PFD inputs. The logic runs in Icarus through ``d_cosim`` and
drives the IP through real inverters. The figures of the closed run are
listed in the datasheet.

Loop filter from the measured oscillator gain
  The plan's filter (R = 5 kOhm, C1 = 65 pF, C2 = 4 pF) was sized for K_vco
  of 0.45 f_vco per volt. The oscillator bench measured 6.7 GHz/V at 6 GHz at
  tt, 3.2 GHz/V at ss and 11.9 GHz/V at ff (``signoff sim
  signoff/niara.toml vco``), so the plan's filter would have given a 7 MHz
  tracking bandwidth at tt. A linear analysis of the third-order loop with
  the measured gains and pump currents (25 uA tracking, 125 uA with the
  acquisition pump) chose R = 1.5 kOhm, C1 = 100 pF and C2 = 6 pF: a
  closed-loop bandwidth of 2.7, 1.8 and 3.6 MHz at tt, ss and ff with phase
  margins of 54, 54 and 50 degrees, and about 12 MHz with the acquisition
  pump at tt. This analysis is not the model the specification asks for,
  so the bandwidth and phase-margin rows stay pending.

Behavioural closure at N = 24
  The development deck ``benches/loop_behavioural.sp`` (``make
  behavioural``) closes the loop with a PFD of XSPICE flip-flops, a B-source
  pump of 125 uA, an oscillator that integrates its phase at the measured
  6.72 GHz/V and a divider that rises as the phase passes a multiple of 24,
  around the filter above. It settles a 50 ps step below 20 ps (8-cycle
  mean) in 10 reference cycles. An earlier run of the same deck with the
  plan's gain (2.7 GHz/V) and R = 3 kOhm settled in 13 cycles.

Stand-ins inside the transistor loop bench
  The blocks were not swapped into the transistor bench one at a time. A
  version of the loop bench that replaced the PFD, pumps, oscillator and
  divider by behavioural subcircuits stopped with "Timestep too small" near
  a reference edge about 20 ns into every run (Gear or trapezoidal
  integration, 1 ps or 2 ps step limit, longer bridge and co-simulation
  delays all failed alike), so it was taken out, and the whole transistor
  loop was closed at once. The failures of that step are the ones below.

Acquisition pump instanced with m=4 gave the tracking current
  ngspice 45 applies ``m`` on an X line to the ideal R and C inside the
  subcircuit but not to the OSDI FinFETs, so an ``m=4`` pump drew 25 uA.
  The analog top now writes out four copies of the pump.

Ring stalled on the bias block's vbn
  The ring's footers were sized on a one-fin diode at 20 uA (0.48 V at tt),
  but the bias block's ``vbn`` is a 20-fin diode at 1 uA a fin (0.22 V). With
  that ``vbn`` the ring at band 0 and 0.15 V did not start, and the PFD
  replica ran at 3.3 to 3.7 GHz. A leaf of its own, ``ring_bias``, mirrors
  20 units from ``vbp`` into a one-fin diode and feeds ``vbn_ring`` to the
  ring and to the replica chain.

No operating point for the whole loop
  ngspice finds no operating point for the whole netlist. The divider's TSPC
  nodes need a shunt to ground (``rshunt`` of 1 GOhm or less) to converge,
  and the PFD then fails to converge with that shunt. Starting from zero with
  ``uic`` does not serve either: the bias needs 0.2 us to start, and with
  bias nodes set by ``.ic`` under ``uic`` the OSDI devices start with
  inconsistent charges, which kicked ``vbp`` from 0.463 V to 0.517 V and the
  ring from 6.0 to 4.3 GHz. The bench now solves the bias, ring bias, pumps,
  filter and PFD at rest in one operating point, and the divider in another
  with the shunt, and holds all those nodes with ``.ic`` while the whole
  loop's operating point is solved. The start run then reads -0.04 % at tt.

Logic registers never reset
  The reset source started at 0 V, so Icarus saw no falling edge on
  ``rst_n`` and the lock detector stayed unknown, which the output bridge
  showed as 0. ``acq_en`` never rose and the pumps stayed parked while the
  phase error grew by 15 ps a cycle. The reset now starts high and falls at
  0.1 ns.

Time step too small at a logic edge
  With trapezoidal integration and a 2 ps step limit the closed run stopped
  at 6.5 ns ("Timestep too small") where the logic's outputs switch. A 1 ps
  limit ran through, and so did Gear integration at 2 ps, which takes half
  the points. The loop bench uses Gear at 2 ps.

Time per step
  The analog top holds 861 FinFETs (PFD with its replica chain 328, divider 197, five pump copies 180, output path 68, oscillator 54, bias 28, filter switches 6), and the bench adds 60 in its drivers. The closed run at tt took 2024 s for
  67,788 time points (29.9 ms a point) over 130 ns of simulated time, Gear at
  a 2 ps limit, on one core while another simulation ran on the machine
  (``signoff sim signoff/niara.toml loop --corner tt``, the run that stopped
  on the missing ``clk_en`` drive). With its lock-point search, operating
  points and start run the bench takes about 40 minutes a corner, which is
  over the 30 minutes a corner that the specification allows for a single
  run. The two-run form (a settling run with behavioural oscillator and
  divider fitted at the corner, and ten reference cycles on transistors
  started in lock) is left for the next step.

Output gate never enabled
  The bench drove the logic's ``clk_en`` onto a net of another name, so the
  gate's enable floated low and ``clk_out`` never toggled. The run reported
  "no complete phase in the waveform" for ``min_phase_pct``. The driver now
  lands on the IP's ``clk_en`` port.

No operating point for the PFD at ff
  At ff the PFD and its replica chain have no operating point that ngspice
  finds, with or without a shunt to ground or a larger gmin. The bench now
  settles the PFD for 4 ns from zero, with its footer bias and vctrl held at
  the values the bias operating point gives, and takes the last point as the
  PFD's starting values.

.. include:: notes/vco.rst
.. include:: notes/pump.rst
.. include:: notes/mmd.rst
.. include:: notes/pfd.rst
.. include:: notes/outbuf.rst
.. include:: notes/logic.rst
