Phase noise and jitter estimate
===============================

The jitter row is an estimate. ngspice has no periodic noise analysis, and its
devices are silent in a transient, so the estimate is built analytically from
two kinds of simulation: charge kicks into the running ring, which give its
impulse sensitivity function (ISF), and ``.noise`` runs at the ring's bias
points and on the pump and bias blocks, which give the noise sources. The
sources are then shaped by the model's linear tracking loop at the jitter point
(NI = 20, F = 1024, 5.00390625 GHz) and integrated from 10 kHz to 100 MHz. A
noiseless transient is never read as random jitter.

``niara.noise.jitter`` does all of this at one corner. The model bench calls it
with the corner's fit and the jitter point's band and ``vctrl`` from that fit,
and prints ``jitter_ps``. Every deck and data file of the estimate goes into
``noise/`` in the bench's run folder.

Ring
----

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The ring is run as in the IP: the ``vco`` subcircuit with its divider input
buffer, output buffer and the input stage of the clock gate, as in the
model's oscillator decks, at the jitter point's band and ``vctrl``. The first stage is swapped for a copy of ``ring_stage``
whose tail node is a port, so a kick can reach it. ``vctrl`` and the footer
bias ``vbn_ring`` are held at their operating points, the latter taken from
the bias deck below. Three transients run, up to two at a time, with trap
integration and a 0.999 ps step limit, 200 points a cycle (Step limits from
the cycle):

- 20 kicks on ``s1_n``, a stage output,
- 20 kicks on the stage 1 tail,
- no kick, as the reference.

Each kick is 1 fC (a 0.5 mA pulse with 1 ps edges and a 1 ps top), placed by
a piecewise-linear source. The first comes 0.8 ns in, and the kicks follow
every 2 + 1/20 periods, so the 20 kicks step once through the cycle. A kick of
0.5 fC gave half the shift, so the kicks are small.

The edges are the crossings of ``vco_p - vco_n`` in both directions. The
delay of each kicked edge behind the same edge of the reference run is fitted
by least squares as a constant plus one step at each kick. Edges less than
1.2 periods after a kick are left out while the amplitude recovers. In a
run with one kick of 1 fC at tt, the period after the kick's own period was
12 fs long of the rest, against a shift of 517 fs, and the next one 3 fs. The fit
fails if any kept edge strays more than 1 % of a period from it, if the two
runs do not have the same edges, or if a kick has no settled edge after it.
A step of Δt at charge q is an ISF of h = -2π Δt / (T q) in rad/C, and the
phase of each kick is read against the reference run's rising edges.

The samples are turned into a smooth ISF on 48 phases through their Fourier
series. ``out_p`` takes the ``out_n`` ISF half a cycle later. The three stages
are taken as alike, so the third stage's extra load (divider input and
output buffer) is not resolved.

Device noise
~~~~~~~~~~~~

The node voltages of stage 1 over the last cycle of the reference run give
each device's drain, gate, source and bulk voltage at 48 phases. Every
``ring_stage`` FinFET is placed at every phase in one deck, each held by ideal
sources, and a chain of current-controlled sources sums their drain currents
into one output. One ``.noise`` run then gives each device's own drain current
noise at 1 kHz to 1 GHz, one point a decade. Each density is fitted as
S(f) = S_w + K / f, and the fit must hold within 5 % at every point. A device
in cutoff shows a rise of up to 30 % at 10 GHz through its capacitances,
which is why the fit stops at 1 GHz. The same
deck takes the transconductance of the footers by a 1 mV step of their gates.

A device's noise current leaves its drain node and enters its source node, so
it sees the weight w = h(source) - h(drain). With three stages alike, the
frequency noise of the ring is

- white: A_w = 3 Σ mean(w² S_w), over the phases and devices,
- flicker: A_f = 3 Σ mean(w √K)², so only the ISF's mean upconverts flicker,

and its phase noise is L(f) = (A_w + A_f / f) / (2 (2πf)²). This is the
Hajimiri and Lee result with the one-sided density written out: a white
current of density S through an ISF h makes the phase a random walk of
variance h_rms² S τ / 2 over a time τ. A pytest checks that figure against a
Monte Carlo walk.

The ISF and this formula were checked together at tt, on an earlier model
bench run into ``build/work/noise-model-tt`` (the same ring, band and
``vctrl`` as the tt column of the results). ``noise.injection_check`` adds a seeded white current of 2e-21 A²/Hz (a
piecewise-linear source with a new value every picosecond) into ``s1_n`` of
the same ring, and takes the period jitter of its rising edges against the
unkicked run. Over four seeds (11 to 14, 40 periods each) the rms period
jitter was 188, 219, 163 and 204 fs, which pools to 195 fs against the 189 fs
that the measured ISF predicts. With 160 periods, the pooled variance is
good to about 11 %. Each seed was run with ``python3 -c "from niara import
noise; print(noise.injection_check('build/work/noise-model-tt/spec/model/tt/noise',
'build/work/noise-model-tt/spec/model/tt/header.spice',
'build/work/noise-model-tt/spec/model/tt/cells.spice', 6, 0.3317, 0.4827,
2e-21, SEED))"``.

As a check of the ISF's scale, the same weights and the ``vctrl`` footer's
transconductance give the oscillator gain. The bench prints it beside the
fit's gain. The ISF's figure came out 7 % high at tt and 6 % high at ss
(see the results below), so the ring's terms are probably pessimistic by about
as much. The third stage, whose heavier load the first stage's ISF does not
resolve, would explain it, but no run with kicks on the third stage was made.

Noise parameters of the models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ASAP7 model cards have an empty noise section, so every noise parameter
takes its BSIM-CMG default. ``showmod`` in ngspice 45 on the loaded OSDI model
shows the values below for both ``nmos_*`` and ``pmos_*``, and they match the
defaults in the BSIM-CMG 111.0.0 Verilog-A source in the PDK
(``bsimcmg_parameters.include``).

=========  ===================  ============================================
Parameter  Value                Meaning
=========  ===================  ============================================
NOIA       6.25e39              flicker, low-field term
NOIB       3.125e24             flicker
NOIC       8.75e7               flicker
EF         1.0                  flicker frequency exponent
EM         4.1e7 V/m            flicker, saturation field
LINTNOI    0                    length offset for flicker
TNOIMOD    0                    charge-based channel thermal noise
NTNOI      1.0                  channel thermal noise factor
=========  ===================  ============================================

The cards set ``rdsmod = 0`` and ``igcmod = 1``, so the source and drain
resistances add thermal noise and the gate current adds shot noise. The cards'
``version = 107`` is not a parameter of the OSDI model and is ignored. No
flicker data of the kit stands behind these defaults. They put the corner of
a ring footer near 1 MHz and that of the ring as a whole near 0.28 MHz (tt),
so the flicker part of the estimate is only as good as those defaults.

Pump, filter and bias
---------------------

The tracking pump is placed twice in one ``.noise`` deck with its bias, the
ring's footer bias and, where the netlist has them, the footer bias filter and
the pump current DAC at the loop's code. The filter's bypass is open
(``preset`` low), as in lock, so the ``vbn_ring`` noise is the filtered one and
holds the filter resistor's own noise. One copy pumps (``up`` and ``dn`` high), the other is idle (both
low, ``en`` high). Each output is held at the jitter point's ``vctrl`` and its
current noise read through a current-controlled source. The same deck gives
the noise of ``vbn_ring``.

In lock each source is on for t_rst plus half the mean clipped modulator error
in every reference period, which is a duty d near 2.3 %. The white part of
the pumping density passes as d and its flicker excess as d², because the
flicker current is held through each pulse and reaches the filter as a charge.
The white level is the pumping density's least value from 1 to 100 MHz, since
the pump's own filters roll it off above the band. The idle density passes as
1 - d.

The pump noise is a timing error i T_ref / (g I_trk) at the detector. The
resistor's 4kTR reaches ``vctrl`` through C1 / (C1 + C2 + sRC1C2). The
``vbn_ring`` noise moves the ring through the footer gain, the ISF weights
times the ``vbn`` footer's transconductance.

Modulator and reference
-----------------------

The divider's phase error is taken from 2^18 cycles of the model's MASH 1-1-1
at F = 1024 with the dither on. The dither lifts the mean ratio by half an LSB,
so the error is taken about its fitted line, not its mean. It is clipped at
c = (Δt - t_rst) / T_vco at the jitter point, and its spectrum is taken by
Welch's method (Hann, 2^14 cycles a segment). Dividing by the detector gain
``g = P(|x| < c)`` refers it to the detector input. The clipped spectrum holds the
shaped modulator noise, the folded floor and the F = 1/64 tone at 3.9 MHz.

The reference is a floor of -150 dBc/Hz at 250 MHz, multiplied by N² to the
output.

Loop and total
--------------

``model.linear`` gives the closed-loop transfer H at the jitter point, with
the detector gain g. The ring, the footer bias and the resistor are shaped
by ``|1 - H|²``, and the pump, modulator and reference by ``|H|²``. The spectra are
summed on 401 points from 10 kHz to 100 MHz and integrated by the trapezoid
rule.

The estimate leaves out the divider and output buffer (0.3 ps in the
architecture's budget), the band switches' channel noise, the parked
acquisition pump, the detector's own jitter and the noise of the window's
replica chain. The ISF of the third stage, which carries the divider and
buffer loads, is taken to be that of the first. The ring's own noise that a
stage couples back into ``vbn_ring`` through the footer's gate is not
counted, because that node is held in the kicked runs.

The bench writes two tables beside its figures:

==============================  ================================================
File                            Contents
==============================  ================================================
``noise_spectrum_CORNER.csv``   L(f) in dBc/Hz of each source and the total
``noise_jitter_CORNER.csv``     rms jitter in ps of each source and the total
==============================  ================================================

To draw them, run ``tools/plot_noise.py RUN_FOLDER CORNER PICTURE``.

Footer bias filter
------------------

``ring_filter`` is placed in ``niara_core`` between the output of
``ring_bias`` and ``vbn_ring``, which feeds every footer gate on that node
(the ring's three stages and the eleven stages of the window's replica chain).
A 500 kΩ resistor (times ``rscale``) feeds 20 pF (times ``cscale``), a corner
of 16 kHz at tt, 11 kHz at ss and 25 kHz at ff. The footer gates draw only
leakage (0.42 nA at ss), so ``vbn_ring`` keeps the DC value of ``ring_bias``
within the offsets below. The benches that
place ``ring_bias`` alone (oscillator, detector, divider and buffer benches,
and the model's fit) therefore drive the footers from the unfiltered node at
the same DC value.

An RC of 10 µs can't settle inside the preset, and the band search counts the
ring from the end of the preset on. A transmission gate of two lvt fins a side
therefore shorts the resistor while ``preset`` is high (bias wait, preset,
search and calibration) and opens when acquisition starts. In lock the bypass
is open and the node is filtered.

The checks below come from one small deck per corner, run with ``ngspice -b``
in a folder holding the ``.spiceinit`` of a sign-off run folder. The deck
includes the corner's ``header.spice`` from the model run of the same corner
(below), and ``bias``, ``ring_bias`` and ``ring_filter`` from ``build/xschem``.
The 14 footers on ``vbn_ring`` are one ``nmos_slvt`` of 504 fins, gate on
``vbn_ring`` and drain held at 0.15 V. The supply ramps up in 10 ns from zero
(``uic``), ``preset`` follows it and falls in 50 ps at 4 µs, and the run
ends at 6 µs. The offsets are two operating points of the same circuit with
``preset`` low and high. The ss transient deck, without its measure lines,
reads as follows, and the others differ only in the header.

.. code-block:: spice

   Ring bias filter: settling in preset, step at release, offset in lock
   .include build/work/filter-model-ss/spec/model/ss/header.spice
   .include build/xschem/bias.spice
   .include build/xschem/ring_bias.spice
   .include build/xschem/ring_filter.spice
   vdd vdd 0 pwl 0 0 10n {vdd}
   vpd pd 0 0
   vhigh high 0 0
   vpre preset 0 pwl 0 0 10n {vdd} 4u {vdd} 4.00005u 0
   xbias pd high vbn vbp vpreset vdd 0 bias
   xring_bias vbp vbn_rb vdd 0 ring_bias
   xring_filter vbn_rb preset vbn_ring vdd 0 ring_filter
   vtail tail 0 0.15
   nfoot tail vbn_ring 0 0 nmos_slvt nfin=504 l=42n
   .control
   tran 2n 6u uic
   wrdata tran_ss.txt v(vbn_rb) v(vbn_ring)
   .endc
   .end

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``vbn_ring`` less ``ring_bias`` output, bypass open (lock)
     - -58 µV
     - -254 µV
     - -15 µV
   * - the same, bypass closed
     - -0.6 µV
     - -2.9 µV
     - -0.1 µV
   * - step of ``vbn_ring`` 2 ns after ``preset`` falls
     - 0.20 µV
     - 0.33 µV
     - -0.02 µV
   * - largest excursion in the 20 ns after ``preset`` falls
     - 0.39 µV
     - 0.38 µV
     - 0.69 µV
   * - ``vbn_ring`` within 0.1 mV of its final value, from power-up
     - 2.52 µs
     - 3.08 µs
     - 1.44 µs
   * - ``vbn_ring`` at 2.7 µs (search starts) less its final value
     - -54 µV
     - -326 µV
     - 0 µV

The offset in lock is the footers' gate leakage through the resistor. Without
the footers it is -2.6 µV at ss, so the switch's own
leakage hardly counts. The ss offset moves the ring by 1.0 MHz (footer gain
3.84 GHz/V), which the loop takes up with about 0.25 mV of ``vctrl``. It
builds up over the filter's time constant after ``preset`` falls. The step
that the switch's charge leaves on 20 pF is below 1 µV at every corner.

The node is slow to settle from power-up because the bypass puts 20 pF on the
diode of ``ring_bias``. Without the filter the same node is within
0.1 mV at ss after 45 ns. At the start of the search it is still 0.33 mV low
at ss, which moves the ring by 1.3 MHz (0.025 %), against one count of the
search's 256-cycle window (0.4 %).

The transistor loop was run once at tt with the filter in the analog top,
``NIARA_LOOP_WORKERS=1 signoff sim signoff/niara.toml loop --corner tt -j 1
--out build/work/filter-loop-tt`` (21.6 minutes). Both its settling run on
``niara_core`` and its lock run on ``niara_analog`` hold the filter, with the
bypass open. It locked in band 4 at 0.37855 V with pump code 5, and every row
of the bench held:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - lock flag, settled (``flag_cycles``, ``settle_cycles``)
     - 24, 11 cycles
   * - start error of the lock run
     - -0.0021 %
   * - count errors, sign errors
     - 0, 0
   * - power
     - 1.6352 mW
   * - least switch phase
     - 46.83 %
   * - agreement of the model with the settling run
     - 4.02 %

Results
-------

The jitter by source, in ps rms from 10 kHz to 100 MHz, against the
architecture's budget, with the footer bias filter (500 kΩ, 20 pF) in place.
Each column is one run of the model bench, ``NIARA_LOOP_WORKERS=1 signoff sim
signoff/niara.toml model --corner CORNER -j 1 --out
build/work/filter-model-CORNER``. Every run takes the pump code that the
calibration chose at the jitter point.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
     - tt
     - ss
     - ff
   * - ring
     - 1.5
     - 2.08
     - 2.71
     - 1.77
   * - ring footer bias (``vbn_ring``, filtered, with its resistor)
     -
     - 0.54
     - 0.22
     - 0.90
   * - pump
     - 1.0 with the resistor
     - 0.59
     - 0.40
     - 0.68
   * - filter resistor
     -
     - 1.36
     - 1.00
     - 1.67
   * - modulator with folding
     - 0.8
     - 0.76
     - 0.72
     - 0.82
   * - reference
     -
     - 0.06
     - 0.05
     - 0.06
   * - total
     - 2.5
     - 2.72
     - 3.01
     - 2.80

Every total meets the jitter limit of 5 ps and its stretch of 3.5 ps, and
none meets the architecture's budget of 2.5 ps. The ring's own noise is over
its budget at every corner and is now the largest source, and the loop filter
resistor comes next.

.. list-table:: The loop and the ring at the jitter point, same runs
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, ``vctrl``
     - 6, 0.3319 V
     - 2, 0.2942 V
     - 14, 0.3759 V
   * - pump code
     - 5
     - 8
     - 2
   * - bandwidth, phase margin
     - 2.57 MHz, 62.0°
     - 2.66 MHz, 64.0°
     - 2.40 MHz, 54.2°
   * - clip point, g
     - 1.571 T_vco, 0.987
     - 1.555 T_vco, 0.985
     - 1.584 T_vco, 0.988
   * - oscillator gain, by the ISF and by the fit
     - 7.14, 6.66 GHz/V
     - 4.19, 3.96 GHz/V
     - 10.10, 9.45 GHz/V
   * - footer bias gain
     - 7.37 GHz/V
     - 3.85 GHz/V
     - 11.11 GHz/V
   * - ``vbn_ring``
     - 0.4827 V
     - 0.5523 V
     - 0.4285 V
   * - ring flicker corner
     - 0.28 MHz
     - 0.15 MHz
     - 0.37 MHz
   * - largest kick shift, fit spread
     - 932 fs, 0.7 fs
     - 1382 fs, 1.0 fs
     - 663 fs, 0.9 fs
   * - CPU time of the estimate
     - 117 s
     - 89 s
     - 91 s

The same runs gave these rows of the model bench, all met:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - cold start
     - 10.17 µs
     - 12.29 µs
     - 10.79 µs
   * - bandwidth (highest over the cases)
     - 2.593 MHz
     - 2.697 MHz
     - 2.501 MHz
   * - phase margin (least over the cases)
     - 60.8°
     - 63.55°
     - 54.32°
   * - spur
     - -59.72 dBc
     - -61.38 dBc
     - -56.59 dBc
   * - jitter
     - 2.721 ps
     - 3.012 ps
     - 2.802 ps

The tt and ss runs overlapped by about two minutes, and the ss and ff runs by
about three. The whole bench took 5.8, 6.1 and 6.1 minutes of wall time at tt,
ss and ff. Before the filter the totals were 24.29, 8.42 and 30.88 ps
(``build/work/noise-final-CORNER``), almost all from the footer bias.

.. figure:: ../noise_tt.png

   Phase noise by source at tt with the footer bias filter, drawn by
   ``python3 tools/plot_noise.py build/signoff/niara/spec/model/tt tt
   doc/noise_tt.png`` from the model bench of the CI run of commit 3f6d0e6
   (2.72 ps in all). ``doc/noise_ss.png`` is the same plot at ss, the worst
   corner, from the CI run of commit e02c313 (3.30 ps).

Kick count
----------

The three ISF runs take most of the estimate's CPU time. The pump noise deck
takes 1.3 CPU-s and the device noise deck 2.8 CPU-s, so their frequency
points were not changed. To see whether 20 kicks are enough, the whole
estimate was run at tt on the fit of one model bench run with every count
from 8 to 32, with

``python3 tools/jitter_kicks.py RUN OUT --kicks 16 12 10 8 --workers 4``

and again with ``--kicks 24 32 --workers 2``, where RUN is the tt folder of
the model bench run on the unchanged bench (the 20-kick figures are that
run's own). The same count is used on ``s1_n`` and on the tail.

.. list-table::
   :header-rows: 1

   * - Kicks
     - 8
     - 10
     - 12
     - 16
     - 20
     - 24
     - 32
   * - ring (ps)
     - 2.227
     - 1.955
     - 2.113
     - 2.060
     - 2.081
     - 2.101
     - 2.132
   * - ring footer bias (ps)
     - 0.518
     - 0.539
     - 0.528
     - 0.526
     - 0.535
     - 0.535
     - 0.535
   * - total (ps)
     - 2.831
     - 2.627
     - 2.744
     - 2.704
     - 2.721
     - 2.737
     - 2.760

Below 16 kicks the total swings by up to 4 % from one count to the next. From
16 kicks on it climbs steadily, by about 0.02 ps for every four kicks, and it
has not settled at 32. The estimate at 20 kicks is therefore not converged:
it reads 1.4 % under the 32-kick figure, and the ring part 2.4 % under. The
count stays at 20, so the bench's figure is unchanged. Note that it may read a
few percent low. Fewer kicks would save about a fifth of the estimate's time
at 16 kicks, but they would move the figure further down, so the count was
not lowered. The four estimates from 8 to 16 kicks took 301 CPU-s in all, and
the two at 24 and 32 kicks took 339 CPU-s.

Ring loads in the ISF runs
--------------------------

The ISF runs carried the whole ``clkgate`` with ``clk_en`` low and 20 fF on
its output. Its two flip-flops are clocked by the gate's own inverted and
buffered clock, so they load only nodes inside the gate, two stages away
from the ring. They now run with the gate's input stage alone
(``gate_input``), which the model's oscillator decks already use for the
same load, and the 20 fF goes with the gate's output.

The estimate was run at tt on the fit of the model bench run of commit
f305248, at that run's jitter point (band 6, 0.33192 V, pump code 5), once
with each deck, both at the same time on the shared machine, through
``noise.jitter`` from a short script:

==========================  ===========  ===========
Figure                      Whole gate   Input stage
==========================  ===========  ===========
ring (ps)                   2.0808       2.0808
ring footer bias (ps)       0.5351       0.5351
pump (ps)                   0.5907       0.5907
filter resistor (ps)        1.3628       1.3628
modulator (ps)              0.7610       0.7610
total (ps)                  2.7211       2.7211
unkicked period (ps)        199.856      199.856
CPU time of the estimate    127 s        85 s
==========================  ===========  ===========

Every line that the estimate prints came out the same, and the spectrum by
source moved by 0.001 dB at most.

The estimate with the input stage alone was also run at ss, on the fit of
the CI run of commit 23d3aa5 (band 2, 0.29418 V, pump code 8), and at ff, on
the fit of the model bench run of commit f305248 (band 14, 0.37592 V, pump
code 5). Against the same runs' own estimates with the whole gate, every
part at ss came out the same to 0.0001 ps (3.0118 ps in all). At ff the ring
part rose from 1.5093 to 1.5094 ps and the total from 2.5035 to 2.5036 ps,
which the bench prints as 2.504 ps in place of 2.503. The estimate took 80
and 84 CPU-s.

Step limits from the cycle
--------------------------

The ISF runs read edge shifts of a few hundred femtoseconds, a timing
figure, so their limit is 200 points a cycle at the jitter point
(``ISF_STEP``, 0.999 ps at 5.0039 GHz) in place of 1 ps. The kicks' 1 ps
edges are corners of their source, so ngspice steps onto them at any limit.
The ring's input stage of the clock gate (``gate_input``) now carries the
wire loads of its NAND's nets too, as in the ``clkgate`` leaf.

The model bench was run before (commit 1c69e6b) and after (commit d0779ed)
with ``signoff sim signoff/niara.toml model --corner C --out OUT`` (model
notes, Step limits from the cycle). The three ISF runs took 9,358, 9,092
and 9,358 time points before and 9,361, 9,101 and 9,361 after at every
corner, with no retry guard restarts, and the estimate took 31 to 34 CPU-s
after against 34 to 38 before.

=====================  =========  =========  =========  =========  =========  =========
Jitter (ps)            tt before  tt after   ss before  ss after   ff before  ff after
=====================  =========  =========  =========  =========  =========  =========
ring                   2.0814     2.0994     2.7120     2.7311     1.7678     1.7846
ring footer bias       0.5352     0.5329     0.2158     0.2163     0.8997     0.9028
pump                   0.5908     0.5889     0.3971     0.3965     0.6789     0.6771
filter resistor        1.3629     1.3592     0.9986     0.9977     1.6687     1.6645
modulator              0.7609     0.7573     0.7191     0.7170     0.8197     0.8146
reference              0.0554     0.0553     0.0544     0.0543     0.0563     0.0562
total                  2.7216     2.7317     3.0127     3.0291     2.8027     2.8099
=====================  =========  =========  =========  =========  =========  =========

To tell the limit from the rest, the estimate was run again from a short
script through ``noise.jitter``, on the fit of the tt run before and at its
jitter point (band 6, 0.3319 V, pump code 5), with the code after. At 1 ps
it gave 2.7217 ps, so the gate input's wire loads add 0.0001 ps. At 0.999 ps
it gave 2.7227 ps, so the limit adds 0.0010 ps. The rest of the move, up to
0.016 ps over the corners, follows the jitter point itself. The model's ring
decks now read the ring up to 6e-4 slow, so the jitter point's ``vctrl``
rose by 0.3 mV at tt and 0.8 mV at ss and by 0.2 mV at ff (model notes). The
20 kicks then fall at other phases of the ISF (the largest shift on
``s1_n`` went from 933 to 1000 fs at tt), and the ring part moves by up to
1 %, inside the scatter from one kick count to the next (Kick count).

Design failures met
-------------------

Footer bias noise
~~~~~~~~~~~~~~~~~

``vbn_ring`` carries the bias block's noise, 0.35 µV/√Hz at 10 kHz and 0.10
to 0.07 µV/√Hz from 1 to 100 MHz at tt. In a ``.noise`` run of an earlier
netlist at 1 MHz, most of it came from the beta multiplier's core (its
devices and 15.5 kΩ resistor) and the one-fin diode of ``ring_bias``. The
fixed footer carries most of the ring current, so the footer gain is as large
as the oscillator gain (7.4 GHz/V by the ISF at tt, and 6.9 GHz/V from two
transients of an earlier netlist with ``vbn_ring`` forced 5 mV apart at tt).
Nothing filters this node, and the loop removes its noise only below its
bandwidth. It makes 24 ps of the estimate at tt, 7.9 ps at ss and 31 ps at ff. A
low-pass on ``vbn_ring`` at the ring would cure it, because the footer gates
draw almost no DC current. Filtering the same spectra in the estimate, with
the filter resistor's own 4kTR added behind the same corner, 200 kΩ with 20 pF
(40 kHz) leaves 1.15, 0.55 and 1.29 ps at tt, ss and ff, and 100 kΩ with
50 pF (32 kHz) leaves 0.88, 0.39 and 0.97 ps.

The fix is the footer bias filter above. A first build with 200 kΩ and 20 pF
gave 1.10, 0.39 and 1.83 ps for the footer bias and totals of 2.89, 3.03 and
3.22 ps (``NIARA_LOOP_WORKERS=1 signoff sim signoff/niara.toml model --corner
CORNER -j 1 --out build/work/filter-model-CORNER`` at tt, ss and ff, the
folders since renamed to ``filter200k-model-CORNER``). At ff
the estimate above had left out that R and C are both 20 % low, so the corner
sits at 62 kHz and the footer gain is the highest (11.1 GHz/V), which left
0.28 ps below the stretch limit. A larger resistor lowers both the bias
noise and the resistor's own noise above the corner, which falls as 1/(R C²),
so the resistor was raised to 500 kΩ. The capacitor was not raised, because it
sets how slowly the node starts up in preset.

Modulator error with the dither on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The running sum of ratio - N.F climbs by half an LSB a cycle with the dither
on, about 2 periods over 2^18 cycles. Taken about its mean, the error then
spread to ±2.9 periods with an rms of 0.91, and the clipped floor came out
wrong. Taken about its fitted line it is ±2.0 periods with an rms of 0.71.

Kicks that repeat and a ring that settles slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first kicked runs used a pulse source with the kick spacing as its
period, and fitted one steady edge train with steps to each run alone. At ss
the fit strayed by 150 fs and gave an oscillator gain of a third of the
fit's. A pulse source repeats past the last kick, so a 21st kick fell before
the end of the run, where no step was fitted. The ring at ss also still
settles over the run (its period moves by 30 fs in 45 periods), which the
quadratic drift of that fit follows only roughly. The kicks are now placed by
a piecewise-linear source, and every kicked run is measured against an
unkicked one, which leaves a spread of 1.5 fs or less at every corner. The
unkicked run alone, with the pulse source kept, still strayed by 290 fs, so
the repeated kick was the main fault.

ngspice noise plots
~~~~~~~~~~~~~~~~~~~

After a ``noise`` command in a control block, the current plot holds the
integrated noise, and the plots are numbered together with the operating
points. Each deck therefore runs its noise analyses first and names
``noise1``, ``noise3`` and ``noise5`` before it writes a spectrum.
