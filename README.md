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
rejection. The stage-1 tail is damped by resistors, and the tails of stages
2 and 3 are resonated by MIM capacitors.

```
                VREG ─────────┬───────────────┬──────────────── VDD
                 │            │               │                  │
               Rbias      Ld1 ‖ R1        Ld2 ‖ R2           Ld3 ‖ R3
                 │            │               │                  │
 inp ─ Lg ─ Cin ─┴─ M1 ─ d1 ──┴── M2 ─ d2 ────┴── M3 ─ out ──────┴── outp
                    │   (Cn to the other side)│        │            (100 ohm
                    Ls                        t2       t3            mixer)
                    │                         │        │
              t1 ── Lt1 ‖ Rt1           Lt2 ‖ Ct2   Lt3 ‖ Ct3
                    │                         │        │
                   VSS                       VSS      VSS

 iref ─> trim DAC (trim[3:0]) ── Irep ─> replica + Rrs ── rep ─> regulator ─> VREG
```

One side of the signal path is shown. The nodes t1 to t3 are shared by both
sides, and the tank capacitors at d1, d2 and the outputs sit across the pair.

## Results

The figures below come from one `signoff run signoff/orcette.toml` on the
schematic with estimated wire loads. The core is not drawn yet, so no figure
is extracted. Corners are tt at 27 C and 1.80 V; ss at -40 C and 1.62 V and
ss at 85 C and 1.62 V, both with high resistors and capacitors; ff at -40 C
and 1.98 V with low resistors and capacitors. Every bench runs at code 1000b
except loop, startup and trim.

| Figure | Specification | tt | Worst corner | Unit |
|---|---|---|---|---|
| Differential S21 at 2.44 GHz | at least 15 | 19.3 | 16.3 (ff) | dB |
| Noise figure at 2.44 GHz, ports at 290 K | at most 4.5 typical, 5 every corner | 2.87 | 3.25 (ss, 85 C) | dB |
| Largest Sdd11, 2.40 to 2.48 GHz | at most -8 | -14.3 | -9.7 (ff) | dB |
| CMRR at 2.44 GHz, 30 mismatch samples | at least 20 | 39.5 (least sample) | 36.5 (ff) | dB |
| Gain spread, code held from 27 C | at most 3 | 1.97 | 2.50 (ff) | dB |
| Power | at most 22 at typical | 14.9 | | mW |
| Transient gain, -40 dBm tone | at least 15 | 19.2 | 16.1 (ff) | dB |
| Smallest mu, differential and common mode | at least 1 | 1.0026 | 1.0021 (ss, 85 C) | |
| Regulator phase margin | at least 45 | 104.7 | 103.4 (ss, 85 C) | deg |
| Regulator gain margin | at least 10 | 33.1 | 32.4 (ff) | dB |
| Rail start-up after the supply reaches 90 % | at most 10 | 0.23 | 0.26 (ff) | us |
| Noise figure, stretch | at most 3.5 at typical | 2.87 | | dB |
| Largest Sdd11, stretch | at most -10 | -14.3 | -9.7 (ff), missed | dB |
| Gain spread at code 1000b, stretch | at most 3 | 1.82 | 6.0 (ff), missed | dB |

The model rows (model agreement and the input compression point) are not
built yet, and stand in `signoff/pending` with the undrawn core and the
three planted faults. The datasheet, `doc/datasheet.rst`, gives every
figure and the operating point. `doc/design_review.rst` holds the review of
the plan, and `doc/design_notes.rst` the failures met while it was built.

## Set-up and use

`signoff` is a required tool: it is the project's sign-off, and only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is on the pending list.
ngspice 45, Python 3.11 and the SKY130 kit under `$PDK_ROOT` are also
required.

On a fresh machine the first command below installs the Python packages,
builds the gm/ID tables and runs the whole sign-off. The second installs the
packages and runs the tests.

```
make signoff
make test
```

`make sizing` prints every device, inductor, MIM and poly resistor from the
gm/ID tables and fails where `circuit/` differs from it. `python3
doc/plots.py` redraws the datasheet plots from the last sign-off run. CI
runs `.ci/run`, which calls both commands above.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file |
| bench/ | ngspice testbenches |
| orcette/ | raw-file reader, mixed-mode S-parameters, noise figure, bench posts, trim search |
| sizing/ | gm/ID sweep deck and the sizing scripts |
| signoff/ | configuration, the locked limits copy, pending list |
| tests/ | pytest tests and their decks |
| doc/ | datasheet, design review, design notes, plots |
