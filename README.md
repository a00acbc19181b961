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
are wired straight to the previous drains. A trim DAC pushes its current into
a diode-connected copy of one stage-1 unit device, and the regulator holds
VREG at that replica's gate, so stages 1 and 2 run at the replica's current
density at every corner. Each tail has an inductor for common-mode
rejection. The tails of stages 1 and 3 are damped by resistors, and those of
stages 2 and 3 are resonated by MIM capacitors.

```
                VREG ─────────┬───────────────┬──────────────── VDD
                 │            │               │                  │
               Rbias      Ld1 ‖ R1        Ld2 ‖ R2           Ld3 ‖ R3
                 │            │               │                  │
 inp ─ Lg ─ Cin ─┴─ M1 ─ d1 ──┴── M2 ─ d2 ────┴── M3 ─ out ──────┴── outp
                    │   (Cn to the other side)│        │            (100 ohm
                    Ls                        t2       t3            mixer)
                    │                         │        │
              t1 ── Lt1 ‖ Rt1           Lt2 ‖ Ct2   Lt3 ‖ Ct3 ‖ Rt3
                    │                         │        │
                   VSS                       VSS      VSS

 iref ─> trim DAC (trim[3:0]) ── Irep ─> replica + Rrs ── rep ─> regulator ─> VREG
```

One side of the signal path is shown. The nodes t1 to t3 are shared by both
sides, and the tank capacitors at d1, d2 and the outputs sit across the pair.

## Results

The core (stages, replica, tanks, poly resistors and every MIM) is drawn in
gdstk and passes DRC in KLayout and Magic and LVS in
`signoff run signoff/orcette_core.toml`, on 85957 um2. The figures below come
from one `signoff run signoff/orcette.toml` of commit 5db9d1c, which ended
SIGNOFF PASS. In it the core is the netlist that Magic extracts from that
layout, and the regulator, trim DAC and inductors are their schematics.
Corners are tt at 27 C and 1.80 V; ss at -40 C and 1.62 V and ss at 85 C
and 1.62 V, both with high resistors and capacitors; ff at -40 C and 1.98 V
with low resistors and capacitors. The sp, noise, tran and model benches run
at the code that the trim search chooses for the corner at 27 C and 1.80 V:
0101b at tt, 0010b at ss and 1101b at ff. The CMRR bench runs at code 1000b.
The model rows come from the cascade model of the four sections of the same
netlist, the others from the whole circuit.

| Figure | Specification | tt | Worst corner | Unit |
|---|---|---|---|---|
| Differential S21 at 2.44 GHz | at least 15 | 16.52 | 15.54 (ss, -40 C) | dB |
| Noise figure at 2.44 GHz, ports at 290 K | at most 4.5 typical, 5 every corner | 3.21 | 3.72 (ss, 85 C) | dB |
| Largest Sdd11, 2.40 to 2.48 GHz | at most -8 | -11.2 | -9.2 (ff) | dB |
| CMRR at 2.44 GHz, 30 mismatch samples | at least 20 | 31.6 | 26.2 (ff, least sample) | dB |
| Gain spread, code held from 27 C | at most 3 | 1.84 | 2.27 (ff) | dB |
| Power | at most 22 at typical | 14.0 | | mW |
| Transient gain, -40 dBm tone | at least 15 | 16.42 | 15.42 (ss, -40 C) | dB |
| Smallest mu, differential and common mode | at least 1 | 1.0018 | 1.0013 (ss, 85 C) | |
| Regulator phase margin | at least 45 | 104.5 | 102.9 (ss, 85 C) | deg |
| Regulator gain margin | at least 10 | 33.1 | 32.4 (ff) | dB |
| Trim DAC loop phase margin | at least 45 | 69.7 | 69.7 (tt) | deg |
| Trim DAC loop gain margin | at least 10 | 12.5 | 12.4 (ss, 85 C) | dB |
| Rail start-up after the supply reaches 90 % | at most 10 | 0.24 | 0.26 (ff) | us |
| Model S21 against the whole circuit's | within 1 | 0.0007 | 0.0008 (ff) | dB |
| Model S21 | at least 15 | 16.52 | 15.54 (ss, -40 C) | dB |
| Input 1 dB compression point, model, stretch | at least -25 | -26.06, missed | -26.89 (ff), missed | dBm |
| Noise figure, stretch | at most 3.5 at typical | 3.21 | | dB |
| Largest Sdd11, stretch | at most -10 | -11.2 | -9.2 (ff), missed | dB |
| Gain spread at code 1000b, stretch | at most 3 | 3.24 | 5.28 (ff), missed | dB |

The compression point comes from the model. A transient power sweep of the
whole circuit with the extracted core (`make p1db` at commit cf70155,
outside CI) gives -25.07 dBm at tt, -26.21 dBm at ff and -24.66 dBm at
ss, 85 C, within 1 dB of the model. The model's point meets the -27 dBm
budget of "Orcette architecture", section 4, at every corner, and misses
the -25 dBm stretch row at tt and ff.

Three planted faults are caught: a replica drawn one finger short (LVS of
the core), the stage-1 neutralization plates wired to their own side
(lna_stability) and a gate resistance entered ten times too large
(model_gain). `signoff/pending` is empty. The datasheet,
`doc/datasheet.rst`, gives every figure. `doc/design_review.rst` holds the
reviews, `doc/design_notes.rst` the failures met while the design was
built, and `doc/crossings.rst` the runs at the corner crossings.

## Set-up and use

`signoff` is a required tool: it is the project's sign-off, and only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is on the pending list.
ngspice 45, Python 3.11 and the SKY130 kit under `$PDK_ROOT` are also
required.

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
writes `build/layout/orcette_core.gds`. `make crossings` runs the sp and
noise benches at eight corner crossings, outside CI, and rewrites
`doc/crossings.rst`. `make p1db` steps a 2.44 GHz tone from -45 to
-19 dBm through the whole circuit, with the extracted core, at the typical
corner, at ff_n40C_1v98 and at ss_85C_1v62, outside CI, and writes the input 1 dB compression
points to `build/p1db/`. `python3 doc/plots.py` redraws the datasheet plots from
the last sign-off run and the layout, and `--help` lists its options. CI
runs `.ci/run`, which calls both commands above.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file |
| bench/ | ngspice testbenches |
| layout/ | gdstk drawing of the core: arrays, MIMs, poly resistors, floorplan and wiring |
| crossings/ | configuration of the corner crossings |
| p1db/ | configuration of the whole-circuit power sweep |
| orcette/ | raw-file reader, mixed-mode S-parameters, noise figure, bench posts, trim search, cascade model and its sections, crossings, Touchstone export, whole-circuit power sweep |
| sizing/ | gm/ID sweep deck and the sizing scripts |
| signoff/ | configurations of the whole circuit and of the drawn core, the locked limits copy, pending list |
| tests/ | pytest tests, their decks, and the planted faults |
| doc/ | datasheet, design review, design notes, plots |

## S-parameter files

`make touchstone` runs the sp bench with `signoff sim` at each of the four
corners and writes the wide sweep, 0.1 to 19.95 GHz in 231 points, to
`build/touchstone/orcette_CORNER.s4p`. Each run searches its own trim code
first, so each file holds the four-port at the code chosen for its corner.
The core is the netlist that Magic extracts from the layout, and the
regulator, the trim DAC and the inductors are their schematics. The comment
lines at the top of each file give the corner, the trim code, the commit, the
source of each cell and the port order. The four runs take a little over two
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
