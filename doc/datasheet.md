# leith-rail datasheet

leith-rail is a capacitor-less low-dropout regulator for SKY130 (sky130A, sky130_fd_pr devices).
It holds a 1.0 V always-on rail for the wake-up timer, sensor interface and retention registers
of an energy-harvesting sensor hub, from a 1.4 to 1.8 V harvester supply, with 1 to 100 uA of
load and 5 to 50 pF of rail capacitance, from 0 to 70 C. It needs no external capacitor, has no
enable and no logic, and draws 0.36 uA itself at the typical corner with no load (run S below).

An NMOS-input five-transistor amplifier compares vfb with vref and drives the gate of a pfet_01v8
pass device. A MIM Miller capacitor from the gate to the output, in series with a res_xhigh_po
nulling resistor, splits the poles. A PTAT beta multiplier on res_xhigh_po biases the amplifier's
tail and a small nfet bleed at the output, which keeps the output pole clear of the crossover at
the lightest load. The beta multiplier's unit current is 13.35 nA at tt (run P below). The bias
starts statically: a stack of 16 series pfets, each turned on by its gate at vss, carries a
channel current that turns an injector on while the bias mirror carries no current, at any supply
slope. Six bias units pull the injector back off once the core runs. A boost cell beside the
amplifier watches vfb for fast edges and then drives the pass gate through a small auxiliary
amplifier (see Boost below); on the drawn core it does not yet hold the events it was made for.

```
  vdd ──┬────────────────┬─────────────────────────┐
        │                │                         │
  ┌─────┴──────┐   ┌─────┴───────┐   gate   ┌──────┴───────┐
  │ bias       │   │ amplifier   ├─────────►│ pass         ├──────────► vout
  │ beta mult. │   │ 5T, NMOS in │          │ pfet, Cm, Rz │
  │ start-up   │   │ lvt load    │          │ bleed        │
  └─────┬──────┘   └──┬───┬───┬──┘          └──────┬───────┘
        │ nbias       │   │   │                    │
        └─────────────┘   │   └────────────────────┼──────────────── vfb
        └─────────────────┼────────────────────────┘
                   vref ──┘                          all blocks to vss
```

## Pins

| Pin | Direction | Layer and place | Range | Notes |
|---|---|---|---|---|
| vdd | supply | metal3 bus along the top edge | 1.4 to 1.8 V | harvester storage node |
| vss | ground | metal2 along the bottom edge | 0 V | ground and substrate |
| vref | input | metal3, bottom edge | 1.000 V | a gate, no DC current |
| vout | output | metal3, bottom edge | 1.00 V | pass device drain |
| vfb | input | metal3, bottom edge, beside vout | 1.00 V | feedback, a gate; join to vout |

The cell is `leith_rail_core`. `spice/leith_rail.spice` holds a four-pin wrapper (vdd, vss, vref,
vout) with vfb joined to vout, for simulation of the whole hub.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.4 | | 1.8 | V |
| Reference vref | | 1.000 | | V |
| Load current | 1 | | 100 | uA |
| Rail capacitance, wiring and loads | 5 | | 50 | pF |
| Junction temperature | 0 | | 70 | C |
| Supply ramp time from 0 V, reference present | 0.1 | | 100 | ms |

The 100 us ramps are those of run S below. The 100 ms ramp (1 uA into 50 pF, extracted layout) is
recorded in `runs/crossings`.

## Electrical characteristics

The figures come from these runs, each named in the table by its letter.

| Run | What was run | Netlist |
|---|---|---|
| S | `bash .ci/run` on a clean clone of commit c9fb860, 2026-12-25, with an empty HOME: `signoff run` of the core, regulator and temperature-true configurations | extracted layout (Magic, wire capacitance, no wire resistance) |
| T | the temperature-true configuration (`signoff/leith_rail_tc.toml`) inside run S | extracted layout, res_xhigh_po lengths scaled to each corner's temperature by the kit's combined card |
| X | `doc/curves/transients.py` at commit 2f602bf, 2026-12-25 (`doc/curves/transients.txt`) | extracted layout |
| C | `make plots` at commit beda175, 2026-12-25 (`doc/curves/plot.py`, tables in `doc/curves/curves.txt`) | extracted layout |
| M | the model bench (`python -m model`) inside run S | model built from the extracted blocks |
| R | `make model_temperature` and `make model_mismatch` at commit c695aae, 2026-12-25 (`runs/model_records/`) | model built from the extracted blocks, with spot checks on the extracted core |
| P | `signoff sim signoff/leith_rail.toml` of benches psrr and bias_start at tt, ss_cold and ff_hot, at commit 0ffb15f, 2026-12-25, before the boost | extracted layout |

Min, typ and max are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, 0 C, high
resistors and capacitors) and ff_hot (ff, 1.8 V, 70 C, low resistors and capacitors). Typ is tt.
Where a row says so, the range also spans a batch of mismatch samples with signoff's fixed seeds,
and its min and max are the mean minus and plus three sigma. The conditions are 10 uA and 5 pF
unless given.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 10 uA, 1.8 V at every corner | 0.99884 | 0.99888 | 0.99904 | V | extracted, S |
| Output voltage, untrimmed | 1.4 to 1.8 V, 1 to 100 uA, 30 mismatch samples | 0.9854 | | 1.0122 | V | extracted, S |
| Output spread, one sigma | tt, 10 uA, 1.8 V, 30 samples | | 3.77 | | mV | extracted, R |
| Output spread, one sigma | tt, 10 uA, 1.8 V, 300 samples | | 4.02 | | mV | model, R |
| Output voltage over temperature | 10 uA, 0 to 70 C at each process corner, no mismatch | 0.99839 | | 0.99952 | V | model, R |
| Line regulation | 1.4 to 1.8 V | +0.284 | +0.321 | +0.482 | mV | extracted, C |
| Load regulation | 1 to 100 uA, 1.4 and 1.8 V | -4.10 | -2.87 | -2.75 | mV | extracted, C |
| Quiescent current | no load, 1.8 V | 0.283 | 0.358 | 0.482 | uA | extracted, S (typ) and C |
| Quiescent current | no load, 1.4 V | 0.243 | 0.315 | 0.433 | uA | extracted, C |
| Phase margin | 1 to 100 uA, 5 to 50 pF | 66.4 | 73.9 | | deg | extracted, S |
| Phase margin | as above, each of 30 mismatch samples | 64.5 | | | deg | extracted, S |
| Crossover frequency | ff_hot, 1 uA, 50 pF (lowest margin) | | 62.7 | | kHz | extracted, C |
| Supply rejection | 1 kHz | 32.8 | 35.6 | 37.9 | dB | extracted, S |
| Supply rejection | 10 Hz | 58.5 | 62.8 | 62.8 | dB | extracted, C |
| Supply rejection | 100 kHz, 5 and 50 pF | 3.8 | 4.8 | 5.1 | dB | extracted, C |
| Peak gain from vdd to vout | 5 pF, 10 Hz to 10 MHz | +2.20 | +2.70 | +2.91 | dB | extracted, P |
| Frequency of that peak | 5 pF | 1.32 | 1.41 | 1.51 | MHz | extracted, P |
| Peak gain from vdd to vout | 50 pF, 10 Hz to 10 MHz | -1.39 | -0.87 | -0.26 | dB | extracted, P |
| Load step undershoot | 1 to 5 uA, 5 us edges, 50 pF | 35.2 | 38.6 | 44.1 | mV | extracted, S |
| Load step overshoot | 5 to 1 uA, 5 us edges, 50 pF | 33.6 | 37.8 | 42.5 | mV | extracted, C |
| Start-up time, output within 2% | 0 to 1.8 V in 100 us, 1 uA and 50 pF or 100 uA and 5 pF, from the start of the ramp | 81.6 | 92.8 | 103.1 | us | extracted, S |
| Start-up overshoot | as above | 282 | 345 | 361 | mV | extracted, S |
| Bias settled within 5% | 100 us ramp to the corner supply, from the start of the ramp, nbias loaded as in the core | 86.4 | 100.7 | 116.3 | us | extracted, S |
| Bias settled within 5% | released from zero current at the corner supply | 12.1 | 24.0 | 24.0 | us | extracted, S |
| Bias unit current | after that ramp | 9.71 | 13.35 | 18.30 | nA | extracted, S |
| Output noise | 10 Hz to 100 kHz | 70.3 | 71.1 | 71.6 | uV rms | model, M |
| Output noise | 10 Hz to 100 kHz, .noise of the whole regulator, resistor noise added | 63.8 | 65.7 | 68.8 | uV rms | extracted, M |
| Output noise density | 1 kHz, tt | | 521 | | nV/rtHz | model and extracted, C |
| Model against transistors | DC output, 10 uA | 0.033 | 0.033 | 0.043 | mV | model and extracted, S |

The typ start-up time and overshoot are tt at 1 uA and 50 pF. The start-up overshoot grew from
at most 93.6 mV before the boost to 361 mV with it (see Start-up below). The
phase margin's typ is the lowest of tt's ten load and capacitance points, and the highest margin of
all is 130 degrees at 100 uA. The peak gain from vdd is read at the points of a sweep with 100
points a decade.

The output error budget of the model at 10 uA, the sum of the systematic error and the line and
load changes, is at most 5.6 mV without mismatch (ff_hot, run S) and 5.5 mV over 0 to 70 C
(ff at 70 C, run R). With the amplifier's offset at three sigma from 300 samples at tt it is
16.5 mV, against the 30 mV either side of 1.0 V of the output rows (run R).

## Resistors at temperature

ngspice drops res_xhigh_po's temperature coefficient in the kit's combined model set, so the
plain corners see the bias resistor and Rz at their 25 C values. Run T repeats every row with
each res_xhigh_po length scaled by the combined card (x 1.0634 at 0 C, x 0.9951 at 27 C,
x 0.8943 at 70 C). Both are from the extracted layout; every figure is the worst over the three
corners and, where the row says so, over 30 mismatch samples.

| Row | Limit | Worst, plain corners (S) | Worst, resistors at temperature (T) | Status in T |
|---|---|---|---|---|
| Quiescent current at no load, 1.8 V | at most 0.8 uA | 0.35832 uA (tt) | 0.35993 uA (tt) | met |
| Quiescent current at no load, 1.8 V (stretch) | at most 0.4 uA | 0.35832 uA (tt) | 0.35993 uA (tt) | met (stretch) |
| Output at 1.8 V and 10 uA, typical corner | at least 0.97, at most 1.03 V | 0.99888 V (tt) | 0.99888 V (tt) | met |
| Output at 1.8 V and 10 uA | at least 0.97, at most 1.03 V | 0.99884 V (ss_cold) | 0.9988 V (ss_cold) | met |
| Highest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean plus three sigma | at least 0.97, at most 1.03 V | 1.0122 V (ff_hot, 3sigma of 30 samples) | 1.0123 V (ff_hot, 3sigma of 30 samples) | met |
| Lowest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean minus three sigma | at least 0.97, at most 1.03 V | 0.98537 V (ff_hot, 3sigma of 30 samples) | 0.98552 V (ss_cold, 3sigma of 30 samples) | met |
| Phase margin over 1 to 100 uA and 5 to 50 pF, Middlebrook double injection | at least 45 deg | 66.366 deg (ff_hot) | 63.885 deg (ff_hot) | met |
| Output within 2% of final after a 0 to 1.8 V supply ramp of 100 us, reference present | at most 500 us | 103.11 us (ff_hot vdd=1.8) | 102.7 us (ff_hot vdd=1.8) | met |
| Bias current within 5% of final after a supply ramp of 100 us to the corner's supply | at most 200 us | 116.3 us (ss_cold) | 116.91 us (ss_cold) | met |
| Supply rejection at 1 kHz, 10 uA load | at least 30 dB | 32.752 dB (ss_cold) | 32.267 dB (ss_cold) | met |
| Undershoot for a 1 to 5 uA load step with 5 us edges into 50 pF | at most 200 mV | 44.07 mV (ss_cold) | 45.202 mV (ss_cold) | met |
| Model against transistors, DC output at 10 uA | at most 5 mV | 0.042873 mV (ff_hot) | 0.043288 mV (ff_hot) | met |
| Output noise from 10 Hz to 100 kHz at 10 uA, estimated from .noise densities | at most 300 uV | 71.622 uV (ff_hot) | 71.176 uV (ff_hot) | met (stretch) |
| Mirrored bias unit current after start-up, 7.85 to 31.4 nA, about 0.6 to 2.4 times the 13.35 nA unit at tt | at least 7.85, at most 31.4 nA | 9.7095 nA (ss_cold) | 9.1224 nA (ss_cold) | met |
| Pass gate above the amplifier's output floor at 1.4 V and 100 uA | at least 50 mV | 157.1 mV (ss_cold) | 154.99 mV (ss_cold) | met |
| Output at the end of the start-up run | at least 0.98, at most 1.02 V | 0.997 V (ss_cold) | 0.99693 V (ss_cold) | met |
| Bias current within 5% of final after release from the zero-current state at the corner's supply | at most 200 us | 23.984 us (tt) | 23.9 us (tt) | met |
| Phase margin over 1 to 100 uA and 5 to 50 pF, every one of 30 mismatch samples | at least 45 deg | 64.516 deg (ff_hot sample 19) | 62.114 deg (ff_hot sample 19) | met |
| Ring decay per period, second rising-slope peak over the first, after a 10% load step with 100 ns edges, 1 to 100 uA, 5 and 50 pF | at most 0.25 | 0.18526 (tt) | 0.18562 (tt) | met |
| Output peak-to-peak from 160 to 200 us after a 10% load step with 100 ns edges | at most 50 uV | 0.1 uV (tt) | 0.1 uV (ff_hot) | met |
| Undershoot for a 1 to 100 uA load step with 1 us edges into 5 pF | at most 200 mV | 372.37 mV (ss_cold) | 375.54 mV (ss_cold) | open (signoff/pending) |
| Undershoot for a 1 to 100 uA load step with 1 us edges into 50 pF | at most 150 mV | 284.5 mV (ss_cold) | 286.79 mV (ss_cold) | open (signoff/pending) |
| Overshoot for a 100 to 1 uA load step with 1 us edges, 5 and 50 pF | at most 150 mV | 326.56 mV (ss_cold) | 331.93 mV (ss_cold) | open (signoff/pending) |
| Output back within 2% of its settled level after either 1 us edge of the big step, from the edge's start, 5 and 50 pF | at most 10 us | 34.392 us (ss_cold) | 36.161 us (ss_cold) | open (signoff/pending) |
| Output excursion for a 1.4 to 1.8 V supply step and back with 10 us edges, 10 uA, 5 and 50 pF | at most 50 mV | 141.36 mV (ss_cold) | 147.47 mV (ss_cold) | open (signoff/pending) |
| Highest output after the return from a brown-out to 0.6 V or 1.0 V (200 us, 10 us edges), 1 uA into 50 pF | at most 1.1 V | 1.355 V (ff_hot) | 1.3589 V (ff_hot) | open (signoff/pending) |
| Output within 2% of its final level after the brown-out's return edge, from the edge's end | at most 100 us | 29.57 us (tt) | 29.59 us (tt) | met |
| Output peak above its final level after a 0 to 1.8 V supply ramp of 100 us, the brown-out's 1.10 V | at most 100 mV | 360.89 mV (ss_cold) | 360.39 mV (ss_cold) | open (signoff/pending) |
| Quiescent current at no load, 1.8 V, with the boost at rest | at most 0.37 uA | 0.35832 uA (tt) | 0.35993 uA (tt) | met |
| Supply current 50 us after the big step's last edge against its figure before the first, at 1 uA | at most 10 nA | 3.911 nA (ss_cold) | 3.993 nA (ss_cold) | met |
| Supply current 50 us after the brown-out's return edge against its figure before the dip, at 1 uA | at most 10 nA | 10.048 nA (tt) | 10.087 nA (tt) | open (signoff/pending) |

## Area

The drawn core is 342.1 um by 74.1 um, 0.0253 mm2 (`make layout`), of which the boost cell takes
8200 um2. It passes DRC in KLayout and Magic and matches its schematic in Netgen (run S).

![leith_rail_core layout](layout.png)

## Boost

The boost cell (`leith_rail_boost`, drawn between the bias cell and the amplifier) is meant to
hold the hub's large events: the sensor interface switching on (1 to 100 uA in about 1 us), steps
of the harvester's storage node and brown-outs. Two detectors are coupled to vfb by MIM
capacitors. A rise detector (C1 into a diode at uu) trips when the rail rises faster than its
diode can follow, and a common-gate dip detector (C2 into ds), referred to vss so that supply
edges do not trip it, trips when the rail falls. Either one pulls kick to vdd, kick turns on the
tail of a small auxiliary five-transistor amplifier on vfb and vref, and that amplifier drives the
pass gate with microamps in whichever direction the error has. Two nbias units discharge kick
about a microsecond after the last trip. At rest kick is low and the auxiliary amplifier carries
no current, so the boost adds nothing to the loop's small-signal gain, and the loop bench's break
at vfb opens every loop through the output.

The boost costs 18.6 nA at no load (0.3583 uA against 0.3397 uA at tt, run S), 31 nA with 1 uA
of load on the schematic. On the drawn core it does not meet its rows yet. The figures below are
those of run S; every row marked open stands in `signoff/pending`, and `runs/boost` records the
attempts.

| Row | Conditions | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Undershoot, big step | 1 to 100 uA, 1 us edges, 5 pF | at most 200 mV | 331.0 | 372.4 | 326.7 | open |
| Undershoot, big step | as above, 50 pF | at most 150 mV | 266.8 | 284.5 | 265.1 | open |
| Overshoot, big step | 100 to 1 uA, 1 us edges, 5 and 50 pF | at most 150 mV | 311.3 | 326.6 | 307.0 | open |
| Recovery within 2%, big step | from the start of either edge, 5 and 50 pF | at most 10 us | 18.4 | 34.4 | 18.1 | open |
| Supply step excursion | 1.4 to 1.8 V and back, 10 us edges, 10 uA, 5 and 50 pF | at most 50 mV | 124.5 | 141.4 | 110.3 | open |
| Peak after a brown-out | 1.8 V to 0.6 V or 1.0 V for 200 us, 10 us edges, 1 uA, 50 pF | at most 1.10 V | 1.349 | 1.236 | 1.355 | open |
| Recovery within 2% after a brown-out | from the end of the return edge | at most 100 us | 29.6 | 13.7 | 22.9 | met |
| Start-up peak above the final output | 0 to 1.8 V in 100 us | at most 100 mV | 345.1 | 360.9 | 305.7 | open |
| Supply current 50 us after the big step, against before | 1 uA | at most 10 nA | 1.97 | 3.91 | 0.04 | met |
| Supply current 50 us after a brown-out, against before | 1 uA | at most 10 nA | 10.05 | 3.61 | 7.49 | open |
| Quiescent current, boost at rest | no load, 1.8 V | at most 0.37 uA | 0.3583 | | | met |

The boost's own faults are listed in the design review (B1 to B10). Variants tried on the
extracted core since (runs/boost, attempts 14 to 18) are recorded there with their figures; an
lvt mirror in the auxiliary amplifier held the start-up and the brown-out to 0.6 V but leaks into
the pass gate at 70 C, so the cell drawn is unchanged. The auxiliary amplifier's
loop, with kick held on, keeps as little as 5 degrees of phase margin, so the rail rings near
7 MHz while the boost is on. The detectors run on 1.5 to 6 nA, and the layout's 60 to 80 fF on
their nodes delays every trip, which is why the drawn core misses by much more than the schematic.
During a dip to 0.6 V the bias is dead and kick stays high, so the auxiliary amplifier holds the
gate low and the rail follows vdd up on the return.

![Big step, supply step and brown-out on the extracted core](curves/transients.png)

The curves are run X (`doc/curves/transients.py`, with each curve's lowest and highest output in
`doc/curves/transients.txt`).

## Application notes

**Minimum load.** The loop is characterised from 1 uA. The hub's always-on wake-up timer must draw
at least 1 uA from the rail in every state, so the rail never runs lighter than that. The bleed
inside the cell adds its own current to the pass device's. Below 1 uA of load the phase margin
was not measured. With no load at all the output held 1.001 to 1.007 V in the quiescent runs of
run C (highest at ff_hot).

**No external capacitor.** The loop is stable with 5 to 50 pF on the rail, which the rail's wiring
and the gates and decoupling of its loads make up. Keep the total under 50 pF; the lowest margin
is at 1 uA with 50 pF (66.4 degrees at ff_hot). A larger capacitor lowers the output pole further
and was not simulated.

**vfb sensing.** vfb is the amplifier's feedback input and draws no DC current. Join it to vout
at the point where the rail should be held, for example at the timer, so that the IR drop of the
rail wire is inside the loop. The wire from vout to that point and back to vfb must stay short
compared with the loop's crossover (63 kHz at the worst point), which any on-chip route is. The
loop was measured by double injection at the vout to vfb joint.

**Reference.** vref is a gate. The sign-off benches drive it through 100 kOhm from an ideal 1.0 V
source. The output follows vref one to one, with the figures above as its error, so the rail's
accuracy and drift over temperature are those of the reference plus the table's.

**Supply rejection.** The rejection falls from 60 dB at 10 Hz to about 5 dB at 100 kHz. Ripple on
vdd above a few tens of kHz reaches the rail almost unattenuated. With 5 pF on the rail, ripple
near 1.3 to 1.5 MHz is even amplified, by up to 3.3 dB (ss_cold at 1.29 MHz, run C). With 50 pF
the gain from vdd stays below 0 dB, and its highest is -0.1 dB near 417 kHz (ss_cold, run C). The harvester's storage
node should therefore carry its own filtering.

**Start-up.** The output follows the supply up and overshoots at the end of a 100 us ramp before
settling. Before the boost the largest overshoot recorded was 106 mV (105.67 mV in
`runs/crossings/results.txt`, bench startup at ff_hot_high_passives, which is ff at 1.8 V and
70 C with high resistors and capacitors, on the extracted layout). The boost's kick comes up
during the ramp and holds the gate low, so with it the overshoot is 282 to 361 mV at the three
sign-off corners (run S). The loads must tolerate about 1.36 V briefly, and the own row
startup_peak stays open.

**Largest load step.** The hub's sensor interface switches 1 to 100 uA within a microsecond. On
the drawn core the rail then dips by up to 372 mV into 5 pF and 285 mV into 50 pF (ss_cold,
run S), and it overshoots by up to 327 mV when the load falls back; a circuit on the rail must
hold its state down to about 0.63 V. A 1 to 5 uA step with 5 us edges dips only 44 mV into 50 pF
(run S). The 1 to 100 uA step with slower edges was not simulated, and more than 50 pF on the rail
lies outside the characterised loop.

## Curves

Each curve comes from the extracted layout in run C, and its footnote names its commit.

![Load regulation](curves/load_regulation.png)

![Line regulation](curves/line_regulation.png)

![Loop gain and phase at ff_hot](curves/loop_gain.png)

![Supply rejection](curves/supply_rejection.png)

The supply rejection curve of run C runs to 10 MHz. With the boost in place it reads the peak gain
from vdd into 5 pF at +3.1 dB (tt), +3.3 dB (ss_cold) and +2.5 dB (ff_hot), 0.3 to 0.4 dB above
run P, which predates the boost.

![Start-up from a 100 us supply ramp](curves/startup.png)

![Load step from 1 to 5 uA](curves/load_step.png)

The noise density of the model and of the regulator's own .noise run agree within a few percent
below 10 kHz. The kit's res_xhigh_po body is silent in .noise, so the model bench adds each
strip's thermal noise back before either is simulated (`doc/failures.rst`). The figures are
estimates from .noise.

![Output noise density at tt](curves/noise_density.png)
