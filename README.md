# Orcette

Orcette is a fully differential low-noise amplifier for 2.40 to 2.48 GHz on
SKY130, for the receive path of a transceiver, supplied from 1.8 V
(1.62 to 1.98 V) and specified from -40 to 85 C. It carries the four-stage,
DC-coupled, fully differential common-source LNA of "A 60 GHz fully
differential LNA in 90 nm CMOS technology" (Sections II and III) to this
process with three stages. Lumped inductors with Q = 10 replace the coplanar
lines, and a rail regulated to a replica replaces the shared 700 mV rail.

The three stages are DC-coupled: the drains of stages 1 and 2 return through
small inductors to the regulated rail VREG, and the gates of stages 2 and 3
are wired straight to the previous drains. A 5-bit trim DAC pushes its
current into a diode-connected replica of four stage-1 unit devices, placed
on the axis of the stage-1 array, and the regulator holds VREG at that
replica's gate, so stages 1 and 2 run at the replica's current density at
every corner. The replica, the regulator's input pair and its mirror are
sized so that the DAC's range covers process, passive corners and mismatch
with codes to spare. Each tail has an inductor for common-mode
rejection. The tails of stages 1 and 3 are damped by resistors, and those of
stages 2 and 3 are resonated by MIM capacitors.

```
                VREG ─────────┬───────────────┬──────── vdd3 ─ Rd3 ─ VDD
                 │            │               │          │
               Rbias      Ld1 ‖ R1        Ld2 ‖ R2    Ld3 ‖ R3
                 │            │               │          │
 inp ─ Lg ─ Cin ─┴─ M1 ─ d1 ──┴── M2 ─ d2 ────┴── M3 ────┴──── outp
                    │   (Cn to the other side)│    │            (100 ohm
                    Ls                        t2   t3            mixer)
                    │                         │    │
              t1 ── Lt1 ‖ Rt1           Lt2 ‖ Ct2  Lt3 ‖ Ct3 ‖ Rt3
                    │                         │    │
                   VSS                       VSS  VSS3

 iref ─> trim DAC (trim[4:0]) ── Irep ─> replica + Rrs ── rep ─> regulator ─> VREG
```

One side of the signal path is shown. The nodes t1 to t3 are shared by both
sides, and the tank capacitors at d1, d2 and the outputs sit across the pair.
Stage 3 drains to vdd3, 0.2 to 0.3 V below VDD behind the poly drop Rd3 and
bypassed to VSS, which keeps its devices within their 1.95 V rating at
1.98 V. Its tail group returns to VSS3, a ground pin of its own.

## Results

The core (stages, replica, tanks, poly resistors and every MIM) is drawn in
gdstk as two mirror-image halves about one axis and passes DRC in KLayout
and Magic and LVS in `signoff run signoff/orcette_core.toml`, on 60926 um2.
Every bench holds the package of `bench/package.sp`: bonds of 1 nH and
0.1 ohm (one on each input, four on each of vdd, vss and vss3), a 50 fF
pad and the kit's ESD diodes on each input. The figures below come from one
`signoff run signoff/orcette.toml` of commit f731bb0, which ended SIGNOFF
PASS. In it the core is the netlist that Magic extracts from that layout,
and the regulator, trim DAC and inductors are their schematics. Corners are
tt at 27 C and 1.80 V; ss at -40 C and 1.62 V and ss at 85 C and 1.62 V,
both with high resistors and capacitors; ff at -40 C and 1.98 V with low
resistors and capacitors. Every bench runs at the code that the trim search
chooses for the corner, or for each mismatch sample, at 27 C and 1.80 V:
01101b at tt and ss and 10100b at ff. The search is a successive
approximation over the five bits. The model rows come from the cascade
model of the five sections of the same netlist, the others from the whole
circuit.

| Figure | Specification | tt | Worst corner | Unit |
|---|---|---|---|---|
| Differential S21 at 2.44 GHz | at least 15 | 16.63 | 16.42 (ss, 85 C) | dB |
| S21 at the 16 supply and temperature ends, project row | at least 15.5 | 16.43 | 16.24 (ff, -40 C, 1.62 V) | dB |
| Noise figure at 2.44 GHz, ports at 290 K | at most 4.5 typical, 5 every corner | 2.97 | 3.45 (ss, 85 C) | dB |
| Largest Sdd11, 2.40 to 2.48 GHz | at most -8 | -13.65 | -10.39 (ff) | dB |
| CMRR at 2.44 GHz, least of 30 mismatch samples | at least 20, 30 project row | 36.85 | 33.35 (ff) | dB |
| Trimmed S21 of 30 mismatch samples, project row | 16.1 to 17.1 | 16.45 to 16.74 | 16.45 to 16.75 (ss) | dB |
| Codes left at either end, 30 mismatch samples, project row | at least 1 | 10 | 6 (ff) | codes |
| VREG against the replica's gate, 30 mismatch samples, project row | within 3 | -1.68 to 2.66 | 2.81 (ff) | mV |
| Gain spread, code held from 27 C | at most 3 | 0.35 | 0.73 (ff) | dB |
| Power | at most 22 at typical | 14.56 | | mW |
| Transient gain, -40 dBm tone | at least 15 | 16.52 | 16.32 (ss, 85 C) | dB |
| Smallest mu, differential and common mode | at least 1 | 1.0026 | 1.0018 (ss, 85 C) | |
| Common-mode mu, bonds at 0.5 and 3 nH, ports on the board's ground, project row | at least 1 | 1.024 | 1.019 (ss, 85 C, 3 nH) | |
| Common-mode mu, bonds at 0.5 and 3 nH, ports on the die's vss, project row | at least 1 | 1.147 | 1.097 (ss, 85 C, 0.5 nH) | |
| Supply ripple to output common mode, 0.1 to 20 GHz, project row | at most 0 | -6.19 at 1.86 GHz | -5.73 at 1.86 GHz (ff) | dB |
| Stage-3 peak VDS, -22 dBm tone at 1.98 V, project row | at most 1.95 | 1.702 | 1.793 (ff) | V |
| Largest p/n difference of a signal net's wiring capacitance, project row | within 5 % or 1 fF | 0.72 fF, 0.59 % (d1) | | |
| Regulator phase margin | at least 45 | 99.0 | 96.7 (ss, 85 C) | deg |
| Regulator gain margin | at least 10 | 23.4 | 22.8 (ss, -40 C) | dB |
| Trim DAC loop phase margin | at least 45 | 67.1 | 66.8 (ff) | deg |
| Trim DAC loop gain margin | at least 10 | 11.5 | 11.5 (tt) | dB |
| Rail start-up after the supply reaches 90 % | at most 10 | 0.57 | 2.09 (ss, -40 C) | us |
| Model S21 against the whole circuit's | within 1 | 0.015 | 0.016 (ff) | dB |
| Model S21 | at least 15 | 16.64 | 16.43 (ss, 85 C) | dB |
| Input 1 dB compression point, model, stretch | at least -25 | -26.71, missed | -28.09 (ff), missed | dBm |
| Noise figure, stretch | at most 3.5 at typical | 2.97 | | dB |
| Largest Sdd11, stretch | at most -10 | -13.65 | -10.39 (ff) | dB |
| Gain spread at code 10000b, stretch | at most 3 | 2.08 | 3.03 (ff), missed | dB |
| S21 at 10000b within 1.5 dB of the target, 30 samples, stretch | 15.1 to 18.1 | 16.32 to 18.24, missed | 14.22 to 16.31 (ff), missed | dB |

Over the 120 mismatch samples the search chooses codes 10 to 17 at tt, 11
to 17 at ss and 17 to 25 at ff. The compression point comes from the
model. `make p1db` and `make crossings` were not run again on this design.
On the design of commit d8c5482, with the one-unit replica, the 4-bit DAC
and the undamped supply bank, the transient power sweep gave -25.16 dBm at
tt, -27.08 dBm at ff and -24.18 dBm at ss, 85 C, 0.6 to 1.5 dB above the
model, and the 32 crossings all met their rows (`doc/crossings.rst`).

`make overload` drives the whole circuit in its package with a 0 dBm tone
for 200 ns at ff, -40 C, 1.98 V and at ss, 85 C, 1.62 V. The tone puts more
than the 1.95 V rating between the stage-1 gates and drains at both corners,
and across the stage-3 drains and sources at ff for a few ns as it starts.
The ESD diodes stay off, and the gain comes back within 0.5 dB in 316 to
330 ns. Both ratings stand as open items (datasheet, section Overload).

Three planted faults are caught: a replica drawn one finger short (LVS of
the core), the stage-1 neutralization plates wired to their own side
(lna_stability) and the source inductors entered as 5 nH instead of 0.5 nH
(model_gain). `signoff/pending` lists the three stretch rows still missed,
with their best figures, and the two ratings exceeded under a 0 dBm tone.
The datasheet, `doc/datasheet.rst`, gives every figure, the pins with their
bonds and the package. `doc/design_review.rst` holds the reviews,
`doc/design_notes.rst` the failures met while the design was built, and
`doc/crossings.rst` the runs at the corner crossings.

### Self-trim

A detector pair on a tap that sums the input pads and the stage-1 sources
(34 and 14 plates) and, behind a 48 / 5 plate divider, on the outputs, an
auto-zeroed four-stage comparator and a successive-approximation search in `rtl/orcette_search.sv`
set the trim code from a -45 to -30 dBm calibration tone at 2.44 GHz,
chopping the detector chains between the two taps in each comparison. A
search takes 221 cycles (4.42 us at 50 MHz); pin mode keeps the static trim
pins. The figures below come from the sign-off run of the clean-clone CI
run of commit 5804608 (SIGNOFF PASS; extracted core, the other blocks from
their schematics) and the `make selftrim` row from commit d793375;
datasheet section 11 gives the rest.

| Figure | Limit | tt | Unit |
|---|---|---|---|
| S21 error after self-trim, 30 mismatch samples at tt, -40 dBm, project row | within 0.5 | -0.09 to +0.23 | dB |
| S21 error at the four supply and temperature ends, project row | within 0.5 | -0.03 to +0.17 | dB |
| S21 error, 30 samples at ss -40 C, ss 85 C and ff -40 C, project row | within 0.5 | -0.18 to +0.14, -0.32 to +0.49, +0.05 to +0.35 | dB |
| S21 error at -45 and -30 dBm, nominal devices at the four corners, project row | within 0.5 | +0.02 to +0.20 | dB |
| S21 error of the whole loop in ngspice with the logic in Icarus, project row | within 0.5 | +0.32 | dB |
| S21 error of the whole loop at ss -40 C, ss 85 C, ff -40 C and the ends of tt, `make selftrim` (ss points missed, pending) | within 0.5 | +0.69, +0.63, +0.20, +0.26 to +0.47 | dB |
| S21 change from the taps, detector off, four corners, project row | within 0.2 | -0.039 to +0.018 | dB |
| Sdd11 change from the taps, detector off, four corners, project row | within 0.1 | -0.024 to +0.078 | dB |
| NF change from the taps, detector off, four corners, project row | within 0.1 | -0.001 | dB |
| Detector and comparator current, off, four corners, project row | at most 1 | 0.0001 to 0.0084 | uA |
| Search logic: setup / hold slack at the slow view, 5 % derate | at least 0 | 3.27 / 0.19 | ns |
| Search logic: setup / hold slack at the fast view, 5 % derate | at least 0 | 4.61 / 0.096 | ns |

The circuit figures of the table above this section are of f731bb0, before
the taps were added to the pads and outputs; the tap rows give what the
taps move.

## Set-up and use

`signoff` is a required tool: it is the project's sign-off, and only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is on the pending list.
ngspice 45 with its d_cosim code model, Icarus Verilog 13, Python 3.11,
the SKY130 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under
`$FLOW_HOME` (with its openroad and yosys) are also required.

On a fresh machine the first command below installs the Python packages,
builds the gm/ID tables, draws the core and runs the whole sign-off, first
of the drawn core (DRC, LVS, extraction) and then of the whole circuit. The
second installs the packages and runs the tests.

```
make signoff
make test
```

`make sizing` prints every device, inductor, MIM and poly resistor from the
gm/ID tables and fails where `circuit/` differs from it. `make layout`
writes `build/layout/orcette_core.gds`. `make crossings` searches the trim
code at 27 C and 1.80 V for tt, ss and ff with high and with low passives
and for sf and fs, runs the sp and noise benches at the four supply and
temperature ends with that code (32 crossings, PARALLEL corners at once on
two cores each, about 4 minutes at PARALLEL=2), outside CI, and rewrites
`doc/crossings.rst`. `make p1db` steps a 2.44 GHz tone from -45 to
-19 dBm through the whole circuit in its package, with the extracted core,
at the typical corner, at ff_n40C_1v98 and at ss_85C_1v62, outside CI, and
writes the input 1 dB compression points to `build/p1db/` (about 15
minutes). `make overload` runs a 0 dBm 2.44 GHz tone for 200 ns between
-40 dBm probe stretches through the whole circuit in its package, with the
extracted core, at ff_n40C_1v98 and ss_85C_1v62, outside CI, and writes each
device's peak terminal voltages, the ESD currents and the gain recovery to
`build/overload/` (about 20 minutes). `make selftrim` runs the whole
self-trim loop of `bench/selftrim.sp`, with the search RTL in Icarus
Verilog inside ngspice (d_cosim), at ss_n40C_1v62, ss_85C_1v62,
ff_n40C_1v98 and the four supply and temperature crossings of the typical
corner, outside CI, and writes the code found, S21 there and its distance
from the pin search's code to `build/selftrim/` (about 22 minutes a point
on one thread, PARALLEL points at once). `python3 doc/plots.py` redraws
the datasheet plots from the last sign-off run and the layout, and `--help`
lists its options. CI runs `.ci/run`, which calls both commands above.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file |
| bench/ | ngspice testbenches and the package model |
| layout/ | gdstk drawing of the core: arrays, MIMs, poly resistors, floorplan and wiring |
| crossings/ | configuration of the corner crossings |
| p1db/ | configuration of the whole-circuit power sweep |
| overload/ | configuration of the strong-tone runs |
| rtl/ | SystemVerilog of the self-trim search |
| flow/ | OpenROAD-flow-scripts settings and constraints of the search |
| orcette/ | raw-file reader, mixed-mode S-parameters, noise figure, bench posts, trim search, cascade model and its sections, crossings, Touchstone export, whole-circuit power sweep, self-trim loop, decisions and logic flow runners |
| sizing/ | gm/ID sweep deck and the sizing scripts |
| signoff/ | configurations of the whole circuit and of the drawn core, the locked limits copy, pending list |
| tests/ | pytest tests, their decks, and the planted faults |
| doc/ | datasheet, design review, design notes, plots |

## S-parameter files

`make touchstone` runs the sp bench with `signoff sim` at each of the four
corners and writes the wide sweep, 0.1 to 19.95 GHz in 231 points, merged
with 2.30 to 2.60 GHz every 5 MHz, 292 points in all, to
`build/touchstone/orcette_CORNER.s4p`. Each run searches its own trim code
first, so each file holds the four-port at the code chosen for its corner.
The core is the netlist that Magic extracts from the layout, and the
regulator, the trim DAC and the inductors are their schematics. The comment
lines at the top of each file give the corner, the trim code, the commit, the
source of each cell, the package (the bonds on each net, the input pads and
their ESD diodes) and the port order. Ports 1 and 2 sit on the board side of
the input bonds and ports 3 and 4 on the die. The four runs take a little over two
minutes. The files are built from the design and are not committed.

The ports are single-ended and referred to 50 ohm, as listed below. Ports 3
and 4 include the bench's 1 uF DC blocks.

| Port | Pin |
|---|---|
| 1 | inp |
| 2 | inn |
| 3 | outp |
| 4 | outn |

With scikit-rf (2.3 was used here), `se2gmm` pairs ports 1 and 2 as the
differential input and ports 3 and 4 as the differential output, so the
differential two-port, referred to 100 ohm, is its first two ports:

```python
import skrf

net = skrf.Network("build/touchstone/orcette_tt_27C_1v80.s4p")
net.se2gmm(p=2)
sdd = net.subnetwork([0, 1])
print(sdd["2.3-2.6ghz"].s_db[:, 1, 0])    # Sdd21 in dB
```
