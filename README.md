# NIARA

NIARA is a fractional-N clock generator IP for the system-on-chip of an edge
inference processor. It produces 4.0 to 6.0 GHz from a 250 MHz reference and
is designed on ASAP7 FinFETs at 0.70 V (0.665 to 0.735 V), from -40 to 125 C.
It is a pre-layout design on predictive models.

The loop is a charge-pump PLL around a three-stage differential ring with a
4-bit band bank, a multi-modulus divider of TSPC 2/3 cells driven by a MASH
1-1-1 modulator, and a composite PFD. In lock, a replica of nine ring-stage
delays clips each tracking pump pulse to Δt = 1.5 T_vco, so the modulator's
largest phase steps reach the filter reduced in size while the loop gain
stays near one. The acquisition pump (four times the tracking current)
carries the loop until the lock detector switches it off.

```
            +------------------+ up_trk,dn_trk  +----------+
 ref_clk -->| pfd: core, Δt    |--------------->| cp_track |--+
            | window (replica),|  up,dn         +----------+  |   +---------------+   +--------------------+
 div_clk -->| lock window      |--------------->| cp_acq x4|--+-->| loop_filter   |-->| vco: 3-stage ring, |--> vco_p/n
    ^       +------------------+ clip, near     +----------+      | R, C1, C2,    |   | 4-bit band bank    |     |
    |              |                                              | preset switch |   +--------------------+     |
    |              v                                              +---------------+        ^ band[3:0]           v
    |       +-----------------------------------------------+                              |          +-----------------+
    |       | logic (SystemVerilog): MASH 1-1-1, lock       |------------------------------+          | outbuf, clkgate |--> clk_out
    |       | detector, acquisition-to-tracking switch      |--> ratio[4:0] --+                       +-----------------+
    |       +-----------------------------------------------+                 v
    +---------------------------------------------------------------- mmd (TSPC 2/3 chain) <-- vco_p
                     bias (constant-gm) and ring_bias: vbn, vbp, vbn_ring, vpreset
```

## Results

Every figure below comes from the CI run of commit bccfc21 (`make check` in a fresh clone, 2026-12-20), on the schematics
(no layout is drawn on ASAP7). tt is 0.70 V and 25 C, ss 0.665 V and 125 C
with R and C 20 % high, ff 0.735 V and -40 C with R and C 20 % low. A row
marked pending stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| vco_low: lowest frequency of the slowest band (GHz) | ≤ 4.0 | 2.80 | 2.03 | 3.51 | met |
| vco_high: highest frequency of the fastest band (GHz) | ≥ 6.0 | 9.20 | 7.06 | 11.34 | met |
| band_overlap: worst seam (%) | ≥ 5 | 24.4 | 9.07 | 44.9 | met |
| lock_tt_flag, lock_flag: cycles to the lock flag | ≤ 40 | 25 | 25 | 25 | met |
| lock_tt_settle, lock_settle: cycles to 8-cycle mean below 20 ps | ≤ 40 | 12 | 16 | 11 | met |
| power: IP supply in lock at 6.0 GHz (mW) | ≤ 40 (tt) | 1.67 | 1.41 | 2.23 | met |
| switch_phase: shortest output phase across the pump switch (%) | ≥ 40 | 46.7 | 47.6 | 45.4 | met |
| gate_phase: shortest output phase through gating (%) | ≥ 40 | 49.7 | 49.4 | 49.3 | met |
| agreement, cold_start, bandwidth, phase_margin, jitter, spur | see the specification | | | | pending (model not built) |
| logic_bench, logic_reset, loss_of_reference | see the specification | | | | pending (logic bench not built) |
| setup_slack, hold_slack, route_violations | see the specification | | | | pending (flow not built) |
| jitter_stretch, duty_stretch_low, duty_stretch_high | stretch | | | | not measured |

The loop rows come from the `loop` bench: the whole analog top in
transistors at N = 24 in integer mode, the logic in Icarus through
`d_cosim`, started at the locked control voltage with a 50 ps phase error
(start error +0.004 %, -0.013 % and -0.035 % from 6.0 GHz) and the lock
count preloaded with 8. The power excludes the logic and the bench drivers.

![Lock at N = 24, tt](doc/loop_lock.png)

The project's own rows (`signoff/parts/*.toml`) guard the design review's
findings at block level. All pass at every corner except three PFD rows,
which are pending: Δt/T_vco is 1.295 at ss in band 0 (row minimum 1.3),
W_lock is 18 ps at ff (row minimum 20 ps), and one clip flag at ss is
judged wrong by the bench. The datasheet lists the block figures.

## Running it

You need the tools of the machine this project is built on: ngspice 45 with
the OSDI BSIM-CMG model, xschem, Icarus Verilog 13 (with the libvvp that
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

`make check` runs pytest on the measurement code, the logic testbenches and
the schematic generator, then `signoff run` on every configuration in
`signoff/`. It took 63 minutes on 8 cores in the run above, most of it the loop bench at three corners (about 45 minutes each, side by side).

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, one block a file, and the ASAP7 device symbols. The leaves are generated by `tools/leafgen.py` from the descriptions in `xschem/leaves/` (`make schematics`). |
| `spice/` | Hand-written levels above the leaves: `pfd`, `vco`, `mmd` and the analog top `niara_analog`. |
| `rtl/` | SystemVerilog logic that acts in the loop. |
| `benches/` | ngspice decks and the command benches that `signoff` runs. |
| `niara/` | Measurement code used by the benches. |
| `tests/` | pytest, the logic testbenches (`tests/rtl/`) and test inputs (`tests/cases/`). |
| `signoff/` | The sign-off configuration, its locked limits and the pending list. |
| `doc/` | Datasheet, design review, design notes and plots. |
