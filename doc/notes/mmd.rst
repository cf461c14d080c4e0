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
first two output cycles have arbitrary lengths (6 and 8 input periods at tt,
14 and 8 at ss and -40 C), and the word on ``p[4:0]`` is in force from the third rising edge of ``out``.
A loop run that must start in lock can set the retimed word with ``.ic`` on
the ``q`` nodes of the five ``mmd_retime`` instances.

Testbench
---------

Run the bench at one corner with::

    signoff sim signoff/niara.toml mmd --corner tt

``benches/mmd.py`` drives ``in`` from a pulse source through 200 ohm and an
inverter, which stands in for the ring's output stage. A register of five
``mmd_retime`` flip-flops, clocked by ``out`` as the logic is, drives
``p[4:0]``, and ``out`` is loaded by an inverter and 1 fF. The node between
the 200 ohm resistor and the drive inverter and the output of the load
inverter carry a wire load of ``{cwire}`` each, as every net of the leaves
does, so a run with doubled wire loads moves them too. ``out`` keeps its 1 fF,
which holds the phase detector's wire.

The test frequency is found first. The bench runs the loaded oscillator (the
deck of ``niara/oscillator.py``) in band 0 with ``vctrl`` at vdd - 0.15 V and
tests the divider 10 % above that frequency. If the oscillator gives no
frequency, the bench fails, so it runs at any corner name and follows every
change to the ring.

The ratio run at the test frequency then checks these sequences, with the
register's data presented in the middle of each output cycle:

* every ratio from 13 to 28 once, changing every cycle, ordered so that each
  step crosses the extension boundary or flips several bits (13, 28, 14, 27, 15, 16, 26, 17,
  25, 18, 24, 19, 23, 20, 22, 21),
* eight cycles of a MASH 1-1-1 at NI = 16 and F = 21845/65536, which ranges
  over 14 to 19 and crosses the extension boundary,
* six cycles of a MASH 1-1-1 at NI = 24 and F = 52429/65536 (23 to 26).

A short run at ratio 13 first finds the first output cycle that counts the
word, and the data changes are timed from its edges. The same run gives the
delay from an input edge to the rising edge of ``out``, over its output
edges after the two start-up cycles. After the ratio run the
bench checks that every change fell at least three input periods from an
output edge and that the planned sequence was in force. Otherwise it fails,
because the run would not have tested what it claims.

The ratio in force for each cycle is read from ``p[4:0]`` in the middle of the
previous cycle, and the count is the number of input edges between two rising
edges of ``out`` (``niara/mmd_measure.py``). Power is the divider's supply
alone over one output cycle at 6 GHz and ratio 24. A last run at 2 GHz and
ratio 28, below the slowest band, checks that the TSPC nodes hold through the
longest clock phases. It counts the first output cycle after the two start-up
cycles.

Each run limits its step to a fixed fraction of its own input period, 1/200
for the start run, which gives the delay, and 1/50 for the ratio, power and
2 GHz runs, which count cycles or average the supply (Step limits from the
cycle). A run that stops fails the bench with the run's name and limit, and
no run is repeated with a tighter limit.

========================  ===========================================================
Figure                    Meaning
========================  ===========================================================
``band0_top_ghz``         loaded oscillator in band 0, ``vctrl`` at vdd - 0.15 V
``fin_ghz``               test frequency, 1.1 times ``band0_top_ghz``
``ratio_errors``          cycles whose count differs from the ratio in force (row ``mmd_ratio_errors``, at most 0)
``cycles_checked``        cycles compared
``ratios_covered``        distinct ratios of 13 to 28 seen (row ``mmd_ratios_covered``, at least 16)
``changes_misplaced``     data changes within three input periods of an output edge (must be 0)
``delay_ps``              input edge to ``out`` rising edge, start run
``delay_spread_ps``       spread of ``delay_ps`` over the start run's edges after start-up
``power_mw``              divider supply at 6 GHz, ratio 24
``slow_errors``           miscounted cycles at 2 GHz, ratio 28 (row ``mmd_slow_errors``, at most 0)
``run_s``                 bench run time
``retry_guard_restarts``  step attempts in which the retry guard acted, over all the bench's ngspice runs
========================  ===========================================================

Results
-------

Each column is one run of ``signoff sim signoff/niara.toml mmd --corner
CORNER -j 1`` on the schematic at commit 8951693. ss runs at 0.665 V and
125 C, ff at 0.735 V and -40 C.

======================  =========  =========  =========
Figure                  tt         ss         ff
======================  =========  =========  =========
``band0_top_ghz``       9.19       7.042      11.37
``fin_ghz``             10.11      7.746      12.5
``ratio_errors``        0          0          0
``cycles_checked``      31         31         31
``ratios_covered``      16         16         16
``changes_misplaced``   0          0          0
``delay_ps``            71.41      95.84      54.8
``delay_spread_ps``     0.50       0.51       0.43
``power_mw``            0.0172     0.0149     0.0214
``slow_errors``         0          0          0
``run_s``               346        444        707
======================  =========  =========  =========

The ratio run took 170 s at tt with a 3.96 ps step limit, against 1,472 s for
the 193 ns run it replaces. At ff the ratio run stalled at a 3.2 ps limit and
ran again at 2 ps (456 s), which makes ff the longest corner. Each run shared
the machine with at most one other divider or pump bench run and with other
work, so ``run_s`` is an upper bound for the bench alone.

Bench sizing
------------

The bench was sized to what its rows read, so that it fits CI on fewer cores.
Three runs were cut:

* The 2 GHz run counts one output cycle of 28 after the two start-up cycles
  (it counted two) and stops about three input periods after the end of
  that cycle, so it simulates 22.5 ns in place of 38 ns. Every output cycle
  starts from the same end-of-cycle state, and within one 14 ns cycle every
  cell passes through its longest clock phases, so the second cycle only
  repeated the state sequence of the first.
* The 2 GHz run limits the step to 4 ps (it used 2 ps). At 2 GHz this is
  still 125 steps an input period, and only the count is read from it.
* The start run stops after 30 input periods (it ran 44), which still shows
  the first interval of 13 after the start-up intervals of 6 and 8. The power
  run stops three input periods after its counted cycle (41 periods, it ran
  44).

The ratio run and the 6 GHz power run were left as they were. Together they
take about three quarters of the bench. The ratio run already holds every
ratio once, and its two modulator runs are the modulator part of row
``mmd_ratio_errors``. Its step limit can't be raised. With the same deck at
tt, a 5 ps limit stopped with "Timestep too small" at 0.69 ns and an 8 ps
limit at 0.21 ns, both on node ``sr``. In the stalled decks the trap rule
rings from step to step on that node, the gate capacitance behind the 200 ohm
source (20 to 120 uV about the settled level), and the Newton iteration fails
there. Gear integration at 3.96 ps gave a ``delay_ps`` of 72.54 ps over the
five cycles it reached against 71.41 ps, and stalled at 12.4 ns. The 6 GHz run
stays at 2 ps, because it once stalled at ff with 2.5 ps. The KLU solver gave
the same time points but no CPU time gain that showed through the load on
the machine, so the decks keep the default solver.

The sized bench printed the same figures as before at tt, digit for digit,
and the same figures at ss and ff as the last CI run of those corners. Each
column below is one run of ``/usr/bin/time signoff sim signoff/niara.toml mmd
--corner CORNER -j 1``, before the sizing (tt) and after it (tt, ss, ff),
with other simulations sharing the 8 cores. The run rows are the seconds that
the bench prints. Identical decks took up to 10 % more or less time from one
run to the next under that load, and short decks more.

==================  ==========  ==========  ==========  ==========
Run                 tt before   tt after    ss after    ff after
==================  ==========  ==========  ==========  ==========
oscillator, start   34 s        30 s        24 s        33 s
ratio run           257 s       235 s       263 s       381 s
power run           39 s        29 s        38 s        27 s
2 GHz run           148 s       41 s        51 s        102 s
bench, user + sys   476 s       334 s       373 s       542 s
bench, wall         480 s       338 s       378 s       545 s
==================  ==========  ==========  ==========  ==========

At ff both the ratio run and the 2 GHz run stalled at their first limit
(3.2 ps at 14.6 ns, 4 ps at 2.9 ns) and ran again at 2 ps, so ff remains the
longest corner. The last CI run printed ``run_s`` of 462 s at ss and 633 s at
ff for the bench before the sizing.

A second round cut only the oscillator run, which the bench shares with the
loop and detector benches through ``niara/oscillator.py``. It now runs 2 ns
in place of 3 ns and is measured from 1 to 2 ns, and ``outbuf`` is loaded by
the clock gate's input stage in place of the whole gate (design notes of the
phase detector, Bench sizing). ``band0_top_ghz`` rose by 3.1e-5 at tt
(9.19047 to 9.19075 GHz). Measured from 1 to 2 ns on the 3 ns run of the
bench before, the same ring gives 9.19076 GHz, so the shorter window accounts
for the whole change and the lighter load for less than 1e-6. The test
frequency follows it, so ``delay_ps`` printed 71.4 in place of 71.41 ps.
Every other figure printed the same digits.

The bench before this round (commit 4bb0ca9, exported to a folder of its own
with the ``bias`` port of the new preset input tied low) and after it
(commit a5ddf55 at tt, 8bacb2b at ss and ff, which differ only in an error
message of the lock point search) were run side by side at each corner, with
``/usr/bin/time -f "%U user %S sys %e wall" signoff sim signoff/niara.toml
mmd --corner CORNER -j 1 --out build/work/speed-mmd-CORNER-NAME`` (NAME
``before2`` and ``after`` at tt, ``before`` and ``after`` at ss and ff). The
run rows are the seconds that the bench prints, a stalled attempt included,
and the oscillator row is ``run_s`` less the four other runs, so it holds the
bench's own Python time as well.

==================  ======  =====  ======  =====  ======  =====
Run                 tt      tt     ss      ss     ff      ff
                    before  after  before  after  before  after
==================  ======  =====  ======  =====  ======  =====
oscillator          17 s    9 s    12 s    5 s    16 s    7 s
start run           13 s    10 s   8 s     10 s   13 s    22 s
ratio run           233 s   234 s  191 s   191 s  292 s   232 s
power run           36 s    36 s   29 s    30 s   25 s    23 s
2 GHz run           50 s    52 s   39 s    36 s   79 s    77 s
bench, user + sys   345 s   337 s  281 s   274 s  427 s   363 s
bench, wall         351 s   343 s  280 s   273 s  426 s   363 s
==================  ======  =====  ======  =====  ======  =====

The oscillator run saves 7 to 9 s a corner. The other decks did not change,
so their rows show the spread under load, and at ff they show where the
first attempt stalled. At ff the ratio run and the 2 GHz run of both
benches stalled at their first step limit and ran again at 2 ps. The ratio
run of the bench before stalled at 14.6 ns and the one after at 1.4 ns, and
the start run after stalled at 1.4 ns where the one before ran through,
because the test frequency moved by 2.4e-5 (``band0_top_ghz`` 11.3667 to
11.3664 GHz, 3.7e-5 the other way at ss). Most of the 64 s between the ff
columns comes from these stalls, not from the oscillator run. At ss ``fin_ghz`` printed 7.747 in place of
7.746 GHz and ``delay_spread_ps`` 0.5146 in place of 0.5147 ps, and at ff
``delay_spread_ps`` 0.4252 in place of 0.4251 ps. Every row's figure printed
the same digits at all three corners.

The ratio run, the power run and the 2 GHz run were left as they were. The
ratio run holds every ratio once and the two modulator runs of row
``mmd_ratio_errors``, and the power and 2 GHz runs each count a single
output cycle after the start-up.

In CI the bench took about twice as much CPU time at ff as at tt and ss. The
circuit is not the cause. At ff the start, ratio and 2 GHz runs stall at their
first step limit ("Timestep too small" on node ``sr``, at 1.38366 ns with
3.2 ps and at 2.856 ns with 4 ps) and run again from zero at 2 ps. At 2 ps
the ratio run writes 34,133 time points against 23,723 at tt, and the 2 GHz
run 11,799 against 6,134, and the stalled attempts come on top. The start
and ratio runs stall at the same instant, because the ratio deck is the start
deck up to its first data change (2.71 ns at ff, after the 2.40 ns of the
start run).

A third round cuts the stalls that can be cut without moving a figure. No
deck changes at tt or ss, where nothing stalls.

* The ratio run starts from the limit on which the start run ran, whenever
  the start run ends before the first data change. At ff it no longer
  repeats the stall at 3.2 ps.
* The 2 GHz run tries 3 ps before 2 ps, because only its count is read. At
  ff the CI deck, run by hand at 3 ps, wrote 8,019 time points and counted
  [6, 8, 28] as at 2 ps.

The ratio and power runs keep 2 ps at ff, because their delay and power
figures come from 2 ps runs and another limit moves their last digits.

The bench before this round (commit f305248, exported to a folder of its own
with the 20-minute limit of the design failure below dropped) and after it
(commit 17ba106 at tt and ss, 7b10dd2 at ff, which differ only in how the
first data change is found) were run side by side with ``/usr/bin/time signoff sim
CONFIG mmd --corner CORNER``. CONFIG was a copy of ``signoff/niara.toml``
with ``patience = 3``, because 30 to 70 other simulations shared the 8 cores
and every ngspice run got about an eighth of a core. The wall time was
therefore about eight times the CPU time, and the CPU time of a run is
inflated by the load as well. The time points that each run wrote do not
depend on the load.

==================  ========  ========  ========  ============  ============
Run                 tt        tt        ss        ff            ff
                    before    after     after     before        after
==================  ========  ========  ========  ============  ============
start run           1,091     1,091     1,153     872 + 1,573   872 + 1,573
ratio run           23,723    23,723    25,001    872 + 34,133  34,133
power run           3,945     3,945     3,948     3,945         3,945
2 GHz run           6,134     6,134     6,129     789 + 11,799  789 + 8,019
user + sys          396 s     402 s     405 s     577 s         540 s
==================  ========  ========  ========  ============  ============

The rows give the time points of each run, with those of a stalled attempt
first. At tt the two benches ran the same decks, printed the same digits for
every figure and took 396 and 402 s of CPU time, which is the spread of the
CPU time under that load. At ss every figure printed the same digits as the
8-core CI run of commit 23d3aa5, and the CPU time was that of tt. At ff the
ratio run no longer repeated the stall, the 2 GHz run ran at 3 ps, every
figure printed the same digits as before, and the bench took 540 s of CPU
time against 577 s, 6 % less. It still costs about a third more than at tt,
because its start and ratio runs run at 2 ps.
The budget in ``signoff/parts/mmd.toml`` is now 30 minutes, more than three
times the slowest run above (ff, 540 s).

These settings were tried by hand on the CI decks and left out, because none
of them removes the stall:

* ``minbreak=1e-14`` let the ff start deck run through at 3.199 ps with 14 %
  fewer time points, but the ff ratio deck then stalled at 4.27 ns, and the
  tt power deck still stalled at 1.134 ns with 5 ps.
* ``chgtol=1e-18``, which lets the truncation error set the step, had not
  finished the ff start deck after several times the CPU time of the deck
  without it.
* A 1 fF capacitor on ``sr`` ran the ff start deck through at 3.199 ps, where
  the deck without it stalls, but with 1,507 time points against 1,093 at
  3.2 ps.
* A 10 ps limit for the 2 GHz run stalled within the first input edge at tt
  and ff.

The start, power and slow runs each count from the third output edge, and at
ss and -40 C the first interval after the start from zero holds 14 input
periods in place of 6. The start run counted 14 and 8 and ended before the
first interval of 13, so the bench stopped there. The start run now lasts 40
input periods (it lasted 30), the power run 49 (41) and the slow run 53 (45).
At tt this adds 8 periods past the end of each counted cycle, which changes
no earlier time point. The ratio run was not changed. The bench after the
change printed the same figures as the bench before at tt and ss (the last
table above), digit for digit except ``delay_spread_ps`` at tt, 0.4998 in
place of 0.50 in the results. The ff corner was not run after the change.

==================  ======  =====  ======  =====
Run                 tt      tt     ss      ss
                    before  after  before  after
==================  ======  =====  ======  =====
start run           10 s    11 s   10 s    19 s
ratio run           234 s   248 s  191 s   306 s
power run           36 s    56 s   30 s    37 s
2 GHz run           52 s    75 s   36 s    46 s
``run_s``           343 s   396 s  273 s   417 s
==================  ======  =====  ======  =====

The before columns are those of the last sizing round. The ratio run did not
change and took 6 % and 60 % longer, so most of the difference is the load on
the machine, which carried other designers' runs. ``signoff sim`` with
``--corner tt`` or ``ss`` also ran the rows at -40 C at that corner, so each
command took about 1,000 s of CPU time in all.

Crossings
---------

The specification's corners put ss at 125 C and ff at -40 C. ss at -40 C lies
inside the operating range and runs band 0 faster (8.093 GHz at the window
top) against the slowest FinFETs, so the rows ``mmd_ratio_errors_cold``,
``mmd_ratios_covered_cold`` and ``mmd_slow_errors_cold`` hold the divider there.
Run it with::

    signoff sim signoff/niara.toml mmd --corner ss --at temp=-40

With the bench of Bench sizing this gave at ss and -40 C:

======================  =========
Figure                  ss, -40 C
======================  =========
``band0_top_ghz``       8.093
``fin_ghz``             8.902
``ratio_errors``        0
``cycles_checked``      31
``ratios_covered``      16
``changes_misplaced``   0
``delay_ps``            80.86
``delay_spread_ps``     0.46
``power_mw``            0.0139
``slow_errors``         0
``run_s``               603
======================  =========

The start run counted 14, 8 and 13 and the slow run 14, 8 and 28. The ratio
run stalled at a 4.49 ps step limit and ran again at 2 ps, which takes most
of the 597 s of CPU time. The bench before the change stopped in the start run
after 33 s.

Step limits from the cycle
--------------------------

The step limits of the bench were set by past stalls, with a rerun at a
tighter limit whenever a run stopped with "Timestep too small". The stalls
came from the solver, not the circuit (Design failures, Solver stalls on the
input drive), and the retry guard now lets a run go on past them. Each run's limit
now follows from the input period of that run, 50 time points a period where
the run gives counts or an average and 200 where it gives a delay in
picoseconds. A run that still stops fails the bench.

==========  ==================================  ============================================  ======================  ==================
Run         Figures read                        Limit before                                  Limit after             Reason
==========  ==================================  ============================================  ======================  ==================
oscillator  ``band0_top_ghz``                   1 ps                                          1 ps                    oscillator model
start       first counted cycle, and now the    1/25 period, at most 5 ps (3.96 ps at tt),    1/200 period (0.49 ps)  delay in ps
            delay figures                       reruns at 2 and 1 ps
ratios      counts, ratios, placement           as the start run, reruns at 2 and 1 ps        1/50 period (1.98 ps)   counts
power       ``power_mw`` and its count          2 ps, rerun at 1 ps                           3.33 ps (6 GHz)         average of a cycle
2 GHz       ``slow_errors``                     4 ps, reruns at 3, 2 and 1 ps                 10 ps (2 GHz)           counts
==========  ==================================  ============================================  ======================  ==================

The limits after are those at tt. The test frequency sets them for the start
and ratio runs, so they are 0.65 and 2.58 ps at ss, 0.56 and 2.25 ps at ss
and -40 C, and 0.40 and 1.60 ps at ff. The delay figures came from the ratio
run before and come from the start run now. At 200 points a period the
ratio run would need at least 130,000 time points at tt, three times the
40,597 it needs now (estimated from its length, not run). Power is a
charge over one output cycle of 24 input periods and needs no finer step
than a count. The oscillator run belongs to the oscillator model and was not
changed here. The node behind the source resistor (``sr``) and the load
inverter's output (``fbb``) now carry ``{cwire}``. The 10 ps limit of the
2 GHz run, which stalled within the first input edge before the guard (Bench
sizing), now runs through at every corner, with 15 to 247 restarts.

Each column is one run of ``/usr/bin/time -f "%U %S" signoff sim
signoff/niara.toml mmd --corner CORNER --out build/work/RUN``, before on
commit 1c69e6b and after on commit 9bea3bc. ``signoff sim`` runs the rows at
-40 C at the corner named too, so every command ran the bench twice side by
side. At ff, which the specification already puts at -40 C, both benches
printed the same digits, and the table gives one. The CPU is an AMD EPYC with
8 cores (``lscpu``), which other simulations shared during the runs. No run
of the bench before stalled, because the retry guard was already loaded.

========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Figure                    tt       tt       tt -40   tt -40   ss       ss       ss -40   ss -40   ff       ff
                          before   after    before   after    before   after    before   after    before   after
========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
``band0_top_ghz``         9.192    9.192    9.8      9.8      7.043    7.043    8.094    8.094    11.37    11.37
``fin_ghz``               10.11    10.11    10.78    10.78    7.747    7.747    8.903    8.903    12.5     12.5
``ratio_errors``          0        0        0        0        0        0        0        0        0        0
``cycles_checked``        31       31       31       31       31       31       31       31       31       31
``ratios_covered``        16       16       16       16       16       16       16       16       16       16
``changes_misplaced``     0        0        0        0        0        0        0        0        0        0
``delay_ps``              71.63    70.04    66.27    64.88    95.84    94.13    81.93    80.42    55.23    54.22
``delay_spread_ps``       0.5029   0.0002   0.3401   0.0002   0.5144   0.0008   0.4729   0.0004   0.4388   0.0001
``power_mw``              0.01721  0.01725  0.01703  0.01706  0.01485  0.01491  0.01393  0.01399  0.02142  0.02152
``slow_errors``           0        0        0        0        0        0        0        0        0        0
``run_s``                 191      260      166      274      161      241      165      245      152      257
``retry_guard_restarts``  5        56       28       162      0        15       42       67       24       247
========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

The bench before printed no restart count, so its column holds the sum of
the counts in its logs. Every row is met before and after, at every corner
and at -40 C. The counts and the test frequency did not move.

* ``delay_ps`` fell by 1.01 to 1.71 ps. At tt the start run at 3.96 ps gives
  71.55 ps, the same deck without the two new capacitors at 0.49 ps gives
  70.07 ps, and the bench 70.04 ps. So the step limit moves the delay by
  -1.48 ps, the mean over two edges of ratio 13 in place of the 31 checked
  cycles by -0.08 ps, and the wire loads on ``sr`` and ``fbb`` by -0.03 ps.
  At ss the start run at 5 ps gives 95.75 ps against 94.13 ps, and at ff at
  3.2 ps 55.16 ps against 54.22 ps.
* ``delay_spread_ps`` now spans the start run's two edges after start-up,
  which end cycles of the same length, and is below 0.001 ps. Its 0.34 to
  0.51 ps before were the spread over the ratio run's cycles at a step limit
  of 3.2 to 5 ps.
* ``power_mw`` rose by 0.2 to 0.5 % with the 3.33 ps limit in place of 2 ps.
  At tt the power deck without the two new capacitors gives 0.017254 mW, as
  the bench does.

The time points are the data rows that ngspice reports for each run. The
run rows of the last table are the seconds that the corner's bench printed
for each run.

==========  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
Run         tt       tt      tt -40   tt -40  ss       ss      ss -40   ss -40  ff       ff
            before   after   before   after   before   after   before   after   before   after
==========  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======
oscillator  2,008    2,008   2,008    2,008   2,008    2,008   2,008    2,008   2,008    2,008
start       2,123    8,489   1,465    8,493   1,533    8,493   1,464    8,493   1,449    8,489
ratios      34,587   40,597  23,883   40,629  24,999   40,654  24,208   41,128  23,781   40,680
power       4,713    3,047   4,713    3,047   4,716    3,047   4,713    3,047   4,713    3,047
2 GHz       7,222    3,417   7,226    3,643   7,217    3,325   7,220    3,429   7,248    3,842
==========  =======  ======  =======  ======  =======  ======  =======  ======  =======  ======

===================================  =======  =======  =======  =======  =======  =======
Command                              tt       tt       ss       ss       ff       ff
                                     before   after    before   after    before   after
===================================  =======  =======  =======  =======  =======  =======
user + sys, both benches             350 s    524 s    328 s    487 s    301 s    519 s
wall                                 192 s    275 s    166 s    246 s    153 s    266 s
start run, corner's bench            8 s      32 s     6 s      32 s     6 s      33 s
ratio run, corner's bench            137 s    190 s    111 s    176 s    100 s    164 s
power run, corner's bench            18 s     12 s     17 s     14 s     16 s     14 s
2 GHz run, corner's bench            24 s     23 s     23 s     16 s     27 s     42 s
===================================  =======  =======  =======  =======  =======  =======

The bench now takes half to three quarters as much CPU time again as before. The rule asks for
more points a period than the 25 that the start and ratio runs used, and at
200 points a period the start run needs four to six times the time points it
had. The power and 2 GHz runs, whose limits rose, gain back part of it. At
ff the 2 GHz run took longer with half the time points, because the guard
restarted 247 step attempts there. Each command took at most 275 s of wall
time on this machine, about a sixth of the bench's 30-minute budget.

Design failures
---------------

Run limit in wall time
~~~~~~~~~~~~~~~~~~~~~~

The bench gave each ngspice run 20 minutes of wall time. On a machine shared
with about 50 other simulations the ratio run passed that limit at tt and ff,
and the bench failed although the run was sound. The bench now leaves the
limit to ``niara.spice.run``.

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
way with a 2.5 ps limit and ran with 1 ps. The bench then limited the step
to 2.5 ps at the test frequency and above, and to 1 ps for the power and
2 GHz runs.

Bench over its time budget
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench held every ratio for two cycles, ran three modulator
sequences of 16 to 24 cycles, repeated a short sequence at 1.15 and 1.3 times
the test frequency and ran five cycles at 2 GHz with a 1 ps step limit. Its
ratio run alone simulated 193 ns at 10.2 GHz (1,472 s at tt), and with the
other benches sharing the cores it took 41 to 45 minutes a corner against a
45-minute budget, so CI failed on a time-out. The bench now runs each ratio
once with the ratio changing every cycle, two short modulator runs, one
output cycle for power and two cycles at 2 GHz. The speed runs were dropped,
because no row reads them. The budget is 40 minutes, more than three times
the longest corner in the results above (ff, 707 s).

Test frequency typed per corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test frequency was a constant for tt, ss and ff copied from an earlier
oscillator bench, so a change to the ring would leave it stale without a
failure, and no other corner name could run. The bench now measures band 0 at
the window top on the loaded oscillator at run time and fails when it gets
no frequency.

Apparent miscount at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block benches run at ss and -40 C stopped in the divider's start run,
which counted 14 and 8 where 13 was set, at 8.902 GHz. The waveform showed
cell 0 dividing by 2 at full swing and the word loaded on the second output
edge, at 1.6 ns, so the interval of 13 was still due when the 30-period run
ended. The 14 holds the 6 and 8 of the start from zero at tt with the edge
between them missing. The divider itself was not changed. With the longer
start, power and slow runs of Bench sizing it counted every ratio there.

Solver stalls on the input drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 5 ps step limit the 6 GHz power run stopped at tt with "Timestep too
small; time = 1.13417e-09" on the node between the 200 ohm source resistor and
the drive inverter. Hand decks at 2 GHz (tt) stopped in the same way on the
inverter output with a 10 ps limit, also without the resistor, with gear
integration and with trap damping (``xmu=0.45``), and ran with a 5 ps limit
and 20 ps input edges. The ff ratio run stalled at a 3.2 ps limit on the
resistor node (time = 1.45804e-08) and ran at 2 ps. The same deck by hand
without the resistor stalled earlier, at 3.46 ns on the inverter output. No
setting was found that removes the stall, so the 6 and 2 GHz runs start at a 2
ps limit and every run steps down to 1 ps on a stall. The bench first looked
for the message in the exception rather than in the log, so the first stalled
power run ended the bench. It then read the log.

These stalls, and the two above, had one cause, which the design review traces
in finding CW-4. The kit's BSIM-CMG has no voltage limiting, a Newton iterate
runs away on a fast edge, and every retry at a smaller step starts from its
non-finite values. The retry guard that every ngspice run now loads puts back
the last accepted solution instead. With it the bench runs each deck at the
limit that its figures call for and has no reruns (Step limits from the
cycle).
