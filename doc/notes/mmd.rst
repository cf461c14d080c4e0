Multi-modulus divider
=====================

The divider counts the oscillator down to ``div_clk``, which clocks the phase
detector's ``fb`` input and the divider domain of the logic. It is a chain of
four true single-phase clocked (TSPC) 2/3 cells of the Vaucher kind, with range
extension on the last cell, so the ratio is the binary word on ``p[4:0]`` from
8 to 31. The frequency plan uses 13 to 28. The hand-written level is
``spice/mmd.sp`` (subcircuit ``mmd``), and it contains five xschem leaves:

==============  =======  =============================================================
Leaf            Devices  Contents
==============  =======  =============================================================
``mmd_inbuf``   4        two inverters from the oscillator's ``out_p`` to cell 0
``div23``       30       one 2/3 cell, used three times (cells 0 to 2)
``mmd_ext``     30       the last 2/3 cell, parked when ``p4`` is low
``mmd_retime``  13       one TSPC flip-flop with a keeper, used five times for ``p[4:0]``
``mmd_outbuf``  8        output driver and the retiming clock
==============  =======  =============================================================

The divider holds 197 FinFETs (3 x 30 + 30 + 5 x 13 + 4 + 8).

Ports
-----

=========  ===  ==============================================================
Port       Dir  Meaning
=========  ===  ==============================================================
in         in   full-swing clock from the oscillator (``out_p``)
p0 to p4   in   ratio word, ``p4`` most significant, ratio = sum of p_k 2^k
out        out  ``div_clk``, timed by its rising edge
vdd, vss   io   supply
=========  ===  ==============================================================

The high phase of ``out`` lasts two or three input periods, so its duty cycle
is far from 50 %. Only the rising edge carries timing.

Operation
---------

Each cell divides its clock by 2, or by 3 once per output cycle when its
modulus input is active and its ``p`` bit is set. The first stage of each of
its two TSPC flip-flops is a logic gate. The prescaler flop computes
``NAND(ob, NAND(m, p))`` and the end-of-cycle flop computes
``NOR(ob, modin_b)``. The modulus signals run active low between cells
(``modin_b``, ``modout_b``) because the end-of-cycle flop then stores ``m``
itself, which is low except at the end of a cycle, and a TSPC output only
loses charge when it holds a high level across a clock edge.

``out`` is ``modout_b`` of cell 1, inverted by ``mmd_outbuf``. Its rising edge
follows the input edge that ends a cycle by the input buffer, cell 0, cell 1
and three inverters.

Range extension
~~~~~~~~~~~~~~~

``mmd_ext`` is the last cell with ``p4`` as an enable. When ``p4`` is low the
cell is parked on its next clock edge with its output low and ``m`` high, so
cell 2 sees a permanent modulus request and ends every one of its own cycles
(ratios 8 to 15, with ``p3`` high). The parked state is exactly the state the
cell holds at the start of a normal cycle. A step from 13 to 15 up to 16 or
more therefore starts with the last cell in phase, which the plain OR-gate
extension does not give.

Ratio timing
------------

The logic changes ``p[4:0]`` a clock-to-Q after a rising edge of ``out``. The
chain reads the word of a cycle from the second input edge after the rising
edge of ``out`` that starts the cycle up to the sixth input edge before the
one that ends it. At 10 GHz the second input edge comes about 130 ps after
the rising edge of ``out`` at tt, which leaves too little for the logic's
clock-to-Q. The word is therefore retimed inside the divider:

* The five ``mmd_retime`` flip-flops load ``p[4:0]`` on the rising edge of
  ``rck``, which ``mmd_outbuf`` drives in parallel with ``out``. This falls
  inside the window in which no cell reads the word.
* The word presented during output cycle k therefore sets the length of cycle
  k + 1. The logic's clock-to-Q may be anything up to one output period less
  the flip-flop's setup time.
* The hold margin is the logic's clock-to-Q, because the inverters that drive
  ``out`` and ``rck`` share one input.

The one-cycle delay between the word and the count must be kept in the loop
model. It has no effect in integer mode.

Start-up
~~~~~~~~

The TSPC nodes have no defined DC state, so every deck that contains the
divider must start the transient with ``uic``. From an all-zero start the
first two output cycles have arbitrary lengths (6 and 8 input periods at tt),
and the word on ``p[4:0]`` is in force from the third rising edge of ``out``.
A loop run that must start in lock can set the retimed word with ``.ic`` on
the ``q`` nodes of the five ``mmd_retime`` instances.

Testbench
---------

Run the bench at one corner with::

    signoff sim signoff/niara.toml mmd --corner tt

``benches/mmd.py`` drives ``in`` from a pulse source through 200 ohm and an
inverter, which stands in for the ring's output stage. A register of five
``mmd_retime`` flip-flops, clocked by ``out`` as the logic is, drives
``p[4:0]``, and ``out`` is loaded by an inverter and 1 fF. The bench first runs
seven output cycles at ratio 24 to find the edge times, then repeats the run with the
register's data changing in the middle of each output cycle. Every ratio from
13 to 28 is held for two cycles, followed by three MASH 1-1-1 sequences
(NI = 16, 20 and 24) that change the ratio every cycle and cross the
extension boundary.

The ratio in force for each cycle is read from ``p[4:0]`` in the middle of the
previous cycle, and the count is the number of input edges between two rising
edges of ``out`` (``niara/mmd_measure.py``). The speed runs repeat a short
sequence at 1.15 and 1.3 times the test frequency and stop at the first
failure. Power is the divider's supply alone at 6 GHz and ratio 24.

The test frequency is 10 % above the top of band 0 at the top of the control
window. The oscillator bench gave 9.20 GHz for that at tt and 7.06 GHz at ss,
so the divider is tested at 10.1 and 7.8 GHz. No ff figure was available, so
ff is tested at 12.0 GHz, which is 30 % above the tt oscillator. When the
oscillator changes, you must update ``TEST_FREQ`` in the bench. A last run at
2 GHz and ratio 28, below the slowest band, checks that the TSPC nodes hold
through the longest clock phases.

======================  ===========================================================
Figure                  Meaning
======================  ===========================================================
``fin_ghz``             test frequency at this corner
``ratio_errors``        cycles whose count differs from the ratio in force (row ``mmd_ratio_errors``, at most 0)
``cycles_checked``      cycles compared
``ratios_covered``      distinct ratios of 13 to 28 seen (row ``mmd_ratios_covered``, at least 16)
``fmax_ghz``            highest frequency of the speed runs that counted right
``fmax_margin_pct``     ``fmax_ghz`` over the test frequency
``delay_ps``            input edge to ``out`` rising edge
``power_mw``            divider supply at 6 GHz, ratio 24
``slow_errors``         miscounted cycles at 2 GHz, ratio 28 (row ``mmd_slow_errors``, at most 0)
``run_s``               bench run time
======================  ===========================================================

Results
-------

Each column is one ``signoff sim signoff/niara.toml mmd --corner CORNER`` run
on the schematic.

======================  =========  =========  =========
Figure                  tt         ss         ff
======================  =========  =========  =========
``fin_ghz``             10.1       7.8        12.0
``ratio_errors``        0          0          0
``cycles_checked``      95         95         95
``ratios_covered``      16         16         16
``fmax_ghz``            13.13      10.14      13.8
``delay_ps``            70.5       94.7       54.7
``power_mw``            0.0168     0.0146     0.0204
``slow_errors``         0          0          not run
``run_s``               about 970  1094       see below
======================  =========  =========  =========

At tt and ss both speed runs passed, so ``fmax_ghz`` there is a lower bound
(1.3 times the test frequency). At ff the run at 15.6 GHz miscounted three
cycles of odd ratio (15, 21 and 13), each one short, so the ff limit lies
between 13.8 and 15.6 GHz.

Two runs did not finish, and their last figures are partial:

* The tt run stopped in its last step, the 2 GHz run, because the count check
  then required input edges after the last output edge. The check now only
  requires an input edge inside the last interval. The tt ``slow_errors``
  figure is that run's waveform counted again with the corrected check (five
  cycles of 28). Its run time is the sum of the simulation times in its log.
* The ff run stopped at the power step with "Timestep too small" on the drive
  inverter's input (6 GHz, 2.5 ps step limit). The ff ``power_mw`` figure is
  the same deck run by hand with a 1 ps limit, which the bench now uses for
  the power and slow runs. The ff slow run was not reached, and the bench
  with the 1 ps limit has not yet been run through ``signoff sim`` at any
  corner.

Design failures
---------------

No DC operating point
~~~~~~~~~~~~~~~~~~~~~

The first hand deck (tt, 8 GHz, not kept) stopped with "Timestep too small"
at the initial time point, after gmin and source stepping failed. The TSPC
nodes that float while the clock is low have no DC solution. Every deck that
contains the divider now starts the transient with ``uic``.

Last cell out of phase after range extension
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cycle model of the chain (not kept) with the usual OR gate on cell 2's
modulus input counted 18 of 293 random ratios wrong, each 8 short, and every
one was a step from 13 to 15 up to 16 or more. While the last cell is bypassed
it keeps dividing its clock by 2, so it re-enters in either phase. The last
cell is now parked by ``p4`` in its start-of-cycle state (``mmd_ext``), and the
same model counted all cycles right with the word loaded anywhere from five
input edges before the output edge to two after it.

Output charge lost at the falling clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first transistor deck (tt, 8 GHz, ratio 28) the last cell's output node
fell from 0.68 V to 0.50 V within 40 ps of each falling clock edge, and the
chain stopped. The third TSPC stage had its evaluate device next to the output
and the clocked device below it. When the precharged node turned the upper
device on, the output shared its charge with the stack node, which holds
0.15 fF of wire load like every other net and sat at 0 V. The clocked device
is now next to the output in every flip-flop, so the output is isolated while
the clock is low.

End-of-cycle output glitch
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same deck the end-of-cycle flop of cell 1, which held its output high
through most clock edges, dipped to 0.53 V at each of them. This is the usual
TSPC evaluate glitch of a held-high output, and the node fed ``out`` and cell
0's modulus input. The flop now stores ``m``, which is high for one clock
period per cycle, and the modulus signals between cells run active low.

Double toggle in the slow cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the previous two fixes cell 2 toggled twice per clock period (tt,
8 GHz). During its 250 ps clock-high phase the first-stage node rose from 0 V
to 0.23 V by sharing charge with the node between the data and clock pull-up
devices, and the second stage then discharged slowly enough to toggle the
output again. The clocked pull-up device is now next to the first-stage node
in every flip-flop. The next run divided by 28 at tt and 8 GHz.

Transient stall in the drive inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hand deck at ss, 125 C, with a 1 or 2 GHz input and a step limit of one
fiftieth of the period (10 to 20 ps) stopped with "Timestep too small" on the
drive inverter's input. With a 2 ps limit it ran, and ratio 28 counted right
at 2 GHz. The ff power run of the bench (6 GHz, -40 C) later stalled the same
way with a 2.5 ps limit and ran with 1 ps. The bench now limits the step to
2.5 ps at the test frequency and above, and to 1 ps for the power and 2 GHz
runs.
