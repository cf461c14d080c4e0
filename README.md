# NIARA

NIARA is a fractional-N clock generator IP for the system-on-chip of an edge
inference processor. It produces 4.0 to 6.0 GHz from a 250 MHz reference and
is designed on ASAP7 FinFETs at 0.70 V (0.665 to 0.735 V), from -40 to 125 C.
It is a pre-layout design on predictive models.

The loop is a charge-pump PLL around a three-stage differential ring with a
4-bit band bank, a multi-modulus divider of TSPC 2/3 cells driven by a MASH
1-1-1 modulator, and a composite PFD. In lock, a window of ten replica
ring-stage delays, launched a reset delay late, clips each tracking pump
pulse at a phase error of 1.5 T_vco, so the modulator's largest phase steps
reach the filter reduced in size while the detector gain stays near one. The
acquisition pump (four times the tracking current) carries the loop until
the lock detector switches it off. The logic runs the loop from power-up:
bias wait, preset, a counting band search, a loop-gain calibration that sets
the pump current from the oscillator's measured gain, acquisition and tracking, with
loss-of-lock and loss-of-reference handling, programmed over APB.

```
            +------------------+ up_trk,dn_trk  +----------+
 ref_clk -->| pfd: core, Δt    |--------------->| cp_track |--+
            | window (replica),|  up,dn         +----------+  |   +---------------+   +--------------------+
 div_clk -->| lock window      |--------------->| cp_acq x4|--+-->| loop_filter   |-->| vco: 3-stage ring, |--> vco_p/n
    ^       +------------------+ clip, near     +----------+      | R, C1, C2,    |   | 4-bit band bank    |     |
    |              |                                              | preset switch |   +--------------------+     |
    |              v                                              +---------------+        ^ band[3:0]           v
    |       +-----------------------------------------------+                              |          +-----------------+
    |       | logic (SystemVerilog): APB registers,         |------------------------------+          | outbuf, clkgate |--> clk_out
    |       | sequencer, band search, lock, LOR, MASH 1-1-1 |--> ratio[4:0] --+                       +-----------------+
    |       +-----------------------------------------------+                 v
    +---------------------------------------------------------------- mmd (TSPC 2/3 chain) <-- vco_p
                     bias (constant-gm) and ring_bias: vbn, vbp, vbn_ring, vpreset
```

## Results

Every figure below comes from the CI run of commit e02c313 (`.ci/run` in a
fresh clone with an empty HOME, on all 8 cores of an AMD EPYC, 2026-12-22),
unless a row names another run. The figures are of the schematics (no layout
is drawn on ASAP7). tt is 0.70 V and 25 C, ss 0.665 V and 125 C with R and C
20 % high, ff 0.735 V and -40 C with R and C 20 % low. A row marked pending
stands in `signoff/pending` with its reason. Every ngspice run loads the
retry guard (design notes, Simulator stops and the retry guard), and no
bench stopped with "Timestep too small".

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| vco_low: lowest frequency of the slowest band (GHz) | ≤ 4.0 | 2.51 | 1.80 | 3.51 | met |
| vco_low_hot: the same at ff and 125 C (GHz) | ≤ 4.0 | | | 3.58 | met |
| vco_high: highest frequency of the fastest band (GHz) | ≥ 6.0 | 8.95 | 6.81 | 11.33 | met |
| band_overlap: worst seam (%) | ≥ 5 | 32.2 | 17.0 | 44.7 | met |
| lock_tt_flag, lock_flag: cycles to the lock flag (settling run) | ≤ 40 | 24 | 25 | 23 | met |
| lock_tt_settle, lock_settle: cycles to 8-cycle mean below 20 ps (settling run) | ≤ 40 | 12 | 12 | 11 | met |
| power: IP supply in lock at 6.0 GHz (mW) (lock run) | ≤ 40 (tt) | 1.54 | 1.23 | 2.09 | met |
| switch_phase: shortest output phase across the pump switch (%) (lock run) | ≥ 40 | 49.5 | 49.6 | 48.9 | met |
| loop_count_errors, loop_sign_errors (lock run) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| agreement: model against the settling run (%) | ≤ 20 | 10.36 | 5.08 | 10.35 | met |
| gate_phase: shortest output phase through gating (%) | ≥ 40 | 49.8 | 49.3 | 49.3 | met |
| logic_bench: failed checks of the logic bench | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset | 0 | 0 | | | met |
| loss_of_reference: reference periods to lor and parked pumps | ≤ 4 | 3.99 | | | met |
| cold_start: cold start to lock, logic around the model (µs) | ≤ 20 | 10.25 | 12.51 | 11.23 | met |
| bandwidth: closed-loop -3 dB, tracking, over the plan (MHz) | 1 to 4 | 2.20 to 2.63 | 2.32 to 2.79 | 2.39 to 2.58 | met |
| phase_margin: tracking loop, over the plan (deg) | ≥ 45 | 60.4 | 63.8 | 54.2 | met |
| jitter: 10 kHz to 100 MHz at 20 + 1/64, estimate (ps rms) | ≤ 5 (stretch 3.5) | 3.03 | 3.30 | 2.80 | met, stretch met |
| spur: worst fractional spur, 1/256 to 1/2 (dBc) | ≤ -35 | -58.8 | -61.3 | -56.4 | met |
| setup_slack, hold_slack (ns), route_violations | ≥ 0, ≥ 0, 0 | +0.0199, +0.0196, 0 (a) | | | pending (flow outside CI) |
| duty_stretch_low, duty_stretch_high: worst of 20 mismatch seeds (%) | 48 to 52, stretch | 48.26 | 47.39 | 51.90 | low missed at ss (stretch) |

(a) The flow run by hand on commit 3bf6829 (`flow/run_flow.py` and
`benches/flow.py`); CI leaves the flow out for its cost.

The output covers 4.0 to 6.0 GHz over the whole operating range, not only
at the three corners. The ring's fixed footer is biased from a weak-inversion
diode whose threshold drift cancels the rise of the constant-gm unit current
with temperature, so band 15's floor stays flat from -40 to 125 C. The
oscillator bench, run at every crossing of supply (0.665, 0.735 V) and
temperature (-40, 125 C) with each corner's transistors, R and C on commit
151b828, gives band 15 at 3.58 GHz at most (ff, 0.735 V, 125 C), band 0 at
6.81 GHz at least (ss, 0.665 V, 125 C) and seams of 17.0 % or more
(oscillator notes, Results). CI holds ff at 125 C as the project row
`vco_low_hot`. Against the CI run of commit c7ed6f1, the oscillator gain
at the lock point rose at tt and ss (8.4 and 5.8 GHz/V, from 6.7 and 3.2),
so the calibration picks lower pump codes there (3 and 4 to 5, from 5 and
8 to 9) and the jitter estimate rose by 0.3 ps, and the ss lock point moved
into band 0.

The loop rows come from the `loop` bench in two runs, each named beside its
figure by the bench. The settling run closes the transistor PFD, pumps,
filter and bias around a behavioural oscillator and divider fitted at the
corner by the bench's own oscillator and divider runs, from the locked
control voltage with a 50 ps phase error, for the 40 reference cycles of the
lock rows. The lock run is ten reference
cycles on the whole analog top in transistors, started in lock with the
lock count preloaded, through the acquisition-to-tracking switch and a
20 ps reference step. It shows 24 oscillator cycles in every divider period
and a correction of the right sign at every corner. Both runs start with the
logic (in Icarus through `d_cosim`) already in acquire. The power excludes
the logic and the bench drivers. The logic rows come from the `logic` bench,
which runs every testbench in `tests/rtl/` in Icarus and thirteen cases of
the logic closed around the loop model under cocotb.

The model rows come from the `model` bench, which fits the edge-by-edge
loop model (`niara/model.py`) at its own corner from oscillator, pump, bias,
detector and divider runs. The cold start runs the logic in Icarus under
cocotb around that model. The bandwidth and phase margin are those of the
tracking loop over 16 + 1/256, 20 + 1/64, 23 + 255/256 and 24, the spur is
the worst over nine fractions with the dither on, and the jitter is an
estimate from the ring's impulse sensitivity function and `.noise`, shaped
by the model's loop. The `loop` bench runs the same model on its settling
run's case for the agreement row. The datasheet gives every case.

![Settling run at N = 24, tt](doc/loop_lock.png)

The plot is generated by `python3 tools/plot_lock.py WAVEFORM doc/loop_lock.png`
from the waveform of the settling run at tt in the CI run of commit e02c313
(`build/signoff/niara/spec/loop/tt/settle.txt`). The tuning curves
(`doc/vco_tuning.png`) are generated by `python3 benches/vco.py --plot TABLE
PICTURE` from the oscillator bench's table, as the oscillator notes say.

The project's own rows (`signoff/parts/*.toml`) guard the design review's
findings at block level: among them the PFD's clip point, its lock window
W_lock and flag errors, the divider's ratio errors at 10 % above band 0's
top, the model's 200-cycle hold of the settling case (4.90, 6.55 and
6.73 ps at tt, ss and ff, against 20), the acquisition loop's phase margin
(59.3, 53.1 and 63.7°, against 45), the bias and divider at ss and -40 C,
and the oscillator's floor at ff and 125 C. Two are missed and stand in `signoff/pending`: the tracking pump's
net charge in lock at ff (0.035 against 0.025 fC) and the bias start-up at
ss and -40 C (0.2764 against 0.2 µs). The datasheet lists the block figures,
mismatch, the crossings and area.

## Running it

You need the tools of the machine this project is built on: ngspice 45 with
the OSDI BSIM-CMG model, a C compiler for the retry guard, xschem, Icarus Verilog 13 (with the libvvp that
ngspice's `d_cosim` loads), GNU make, Python 3 with the packages in
`requirements.txt`, the ASAP7 kit under `PDK_ROOT`, and the sign-off command
`signoff`. The project needs `signoff` as a tool: only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`.

Build everything and run the transistor loop at the typical corner:

```
make && make loop
```

Run the tests and the whole sign-off (this is what CI runs):

```
make check
```

`make check` runs pytest on the measurement code and the schematic
generator, then `signoff run` on every configuration in `signoff/`; the
logic testbenches and the cocotb cases run inside it as the `logic` bench.

Runs outside CI, each recorded in the datasheet where it has been run:

| Target | What it runs |
|---|---|
| `make crossings` | the model bench at ss with R and C 20 % low and at ff with R and C 20 % high |
| `make loop-full`, `make loop-hold` | the single 32-cycle transistor loop, and the settling run over 100 cycles, at one corner |
| `make mismatch` | the mismatch bench over 20 seeds at tt |
| `make flow` | the logic's stock OpenROAD flow, routed and timed |
| `make temperature` | the block benches at ss and -40 C and at ff, 125 C and 0.665 V, with margin tables |
| `make wire-loads` | every transistor bench at three corners with the wire load doubled, with a margin table |


## CI time

CI fits two cores. Both runs below are `.ci/run` on commit c7ed6f1 in a fresh
clone with an empty HOME (`HOME=$(mktemp -d) CI=true bash .ci/run` under
`/usr/bin/time`), on an 8-core AMD EPYC (`lscpu`: AMD EPYC, family 25,
model 1, one thread a core, KVM). CPU-minutes are the user and system time
of the whole `.ci/run`. Both ended exit 0 and SIGNOFF OPEN with 55 of 60
spec items met, every failure on `signoff/pending`, and the faults 3 of 3
caught, and they printed the same figures digit for digit.

| Run | Cores | Wall time | CPU-minutes |
|---|---|---|---|
| `.ci/run`, alone on the machine | all 8 | 18.2 minutes | 117.4 |
| `taskset -c 0,1 .ci/run` | 2 (0 and 1) | 60.6 minutes | 117.4 |
| `.ci/run` of commit 11ec581, alone on the machine | all 8 | 22.4 minutes | 145.0 |
| `.ci/run` of commit 8bdef03, alone on the machine | all 8 | 22.5 minutes | 149.6 |
| `.ci/run` of commit e02c313, alone on the machine | all 8 | 14.5 minutes | 93.4 |
| `.ci/run` of commit 49b0137, alone on the machine | all 8 | 15.9 minutes | 102.3 |

The two-core run shared the machine, on the other six cores, with a
100-cycle settling run (`make loop-hold`). The runs of commits 11ec581 and
8bdef03, which changed only documents, the pending list and an unread
counter after c7ed6f1, printed the same figures and ended the same way, but
took 24 and 27 % more CPU time in every bench alike (the loop bench 1195 to
1301 CPU-seconds a corner against 951 to 1028), so the same machine's speed
moves from run to run by about a quarter. The run of commit e02c313, after
the footer bias change, ended exit 0 and SIGNOFF OPEN with 56 of 61 spec
items met (the new row `vco_low_hot` among them), every failure on
`signoff/pending` and the faults 3 of 3 caught. It took 93.4 CPU-minutes,
less than any run above, although its oscillator bench now simulates the
bias chain too, so the machine ran faster that day; its loop bench took
724 to 786 CPU-seconds a corner. The run of commit 49b0137, which changed
only documents, the pending list and a shared check in the band search
after e02c313, printed the same figures in 102.3 CPU-minutes; its slowest
bench against its budget was the pump bench, 3.7 of 12 minutes. In the
slowest of them, 8bdef03,
every bench still finished inside half its budget, the pump bench the
closest at 5.4 of 12 minutes. CPU time differs up to 2.6 times
between the machines this project gets: the CI run of commit 9ac6d1a on
another 8-core machine, whose CPU was not recorded, took 40.9 minutes and
252 CPU-minutes, and the same work as that commit took 98 CPU-minutes on an
AMD EPYC like this one (design review, CW-6). The limits of 170 CPU-minutes
and 90 minutes on two cores hold on this machine. On a machine as slow as
that of commit 9ac6d1a, 2.6 times slower for the same work, this run would
take about 300 CPU-minutes, over both limits.

The table gives each command bench's CPU-minutes at one corner from its own
figure `bench_cpu_s` (user and system time of the bench and of every
simulator it ran, from `getrusage`), in the 8-core run of commit c7ed6f1,
beside the figures sampled from `/proc` in the run of commit 9ac6d1a on the
other machine, which are not comparable in size. Every bench finished
inside half its budget in `signoff/parts/` at every corner in both runs of
commit c7ed6f1: the loop bench took 12.6 of 125 minutes on 8 cores and
17.5 on two, the divider bench 5.2 and 5.1 of 30, the pump bench 4.4 and
2.9 of 12.

| Bench | 9ac6d1a: tt, ss, ff | c7ed6f1: tt, ss, ff | What changed |
|---|---|---|---|
| `loop` | 34.5, 35.2, 28.2 (a) | 15.9, 16.1, 17.1 | the retry guard; the lock run by trapezoids at 3.3 ps in place of Gear at 2 ps; the settling run without its shunt and tolerances |
| `model` | 6.4, 7.0, 8.4 | 3.1, 3.2, 3.9 | ring decks at 50 points a cycle, detector, divider and lock-charge decks at 0.83 ps |
| `pfd` | 8.5, 9.0, 8.1 | 2.2, 2.8, 2.8 | detector decks at 2 ps in place of 1 ps, the default `minbreak` |
| `mmd` | 14.2, 6.7, 9.0, and 10.0 at ss and -40 C | 4.6, 4.6, 5.0, and 4.9 at ss and -40 C | no rerun after a stall; the start run at 200 points an input period for the delay, the ratio runs at 50 |
| `buffer` | 4.6, 4.6, 7.3 | 2.1, 2.2, 3.3 | 200 points a period of each deck's clock; one shared operating point in place of the ff probes' fallback |
| `duty` | 2.7, 2.6, 2.9 | 1.5, 1.5, 1.7 | 200 points a period at 6.0 GHz |
| `vco` | 1.5, 1.5, 1.9 | 0.6, 0.5, 0.7 | 50 points a guessed period |
| `pump` | 3.7, 3.7, 3.5 | 3.2, 3.1, 3.1 | a 30 ps limit with 1 ps points at the input edges, in place of 50 ps with 2 ps points |

(a) In that run the ff loop bench stopped at its settling run's stall.

The logic, `lor`, bias and preset benches print no CPU figure. With the
three planted faults (the model bench at tt, the `lor` bench and the bias
bench), pytest and the builds they took the remaining 8 CPU-minutes of the
117.4. The mismatch bench and the flow run outside CI for their cost.

`make loop-full CORNER=tt` (or ss, ff) runs the single 32-cycle transistor
loop at one corner outside CI, in about an hour on the other machine. The datasheet gives its
figures at three corners and the run that made them. `make loop-hold` runs
the settling run alone over 100 cycles at ff (`CORNER=` picks another), in
about 22 CPU-minutes on the AMD EPYC above (commit 81978da), and `make
crossings` runs the model bench at the two passive crossings, in about 13
CPU-minutes (measured on the other machine, not since). Both are outside
CI, and the datasheet gives their runs.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one block a file, and the ASAP7 device symbols. Six leaves are drawn (`band_bank`, `ring_bias`, `ring_filter`, `pump_dac`, `mmd_outbuf`, `mmd_retime`); the others are still generated by `tools/leafgen.py` from the descriptions in `xschem/leaves/` (`make schematics`). |
| `ngspice/` | The retry guard, an OSDI library that every ngspice run loads after the kit's BSIM-CMG, so that a step whose Newton iterate runs away is retried from the last accepted solution (design notes, Simulator stops and the retry guard). |
| `spice/` | Hand-written levels above the leaves: `pfd`, `vco`, `mmd`, and the analog top `niara_analog` with its core `niara_core` (bias, PFD, pumps and filter). |
| `rtl/` | The logic: top `niara_logic`, registers, sequencer, band search and gain calibration with their shared gated count, lock detector, loss-of-reference detector with its reference Gray count, synchroniser and MASH 1-1-1. |
| `benches/` | ngspice decks, the command benches that `signoff` runs (among them `duty` on the ring, `mismatch` and `flow`, the last two outside CI), and the bench-only `d_cosim` wrapper of the logic. |
| `niara/` | The loop model (`model.py`), its fit to the block runs (`model_fit.py`), the jitter estimate (`noise.py`), the gain calibration's twin of the logic (`calibration.py`), the cold starts under cocotb (`coldstart.py`) and the measurement code used by the benches. |
| `tests/` | pytest, the logic testbenches (`tests/rtl/`), the cocotb harness that closes the logic around the model (`tests/cocotb/`), test inputs (`tests/cases/`) and the planted faults (`tests/faults/`). |
| `signoff/` | The sign-off configuration, its locked limits, the parts it includes, the mismatch and flow parts that `make mismatch` and `make flow` add outside CI, and the pending list. |
| `flow/` | The logic's stock OpenROAD flow: its configuration, constraints and run script. |
| `tools/` | The leaf generator, the plots, the netlist comparison of redrawn leaves, the margin table of two runs and the area estimate. |
| `doc/` | Datasheet, design review, design notes and plots. |
