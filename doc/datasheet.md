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
amplifier adds current to the amplifier's tail while vfb stands away from vref (see Boost below);
it shrinks the big load step's excursions but does not yet hold the events it was made for.

```
  vdd ──┬────────────────┬─────────────────────────────────┬──────────────────┐
        │                │                                 │                  │
  ┌─────┴──────┐   ┌─────┴───────┐  pg ┌──────────────┐    │           ┌──────┴───────┐
  │ bias       ├───┼─────────────┼────►│ boost        │    │    gate   │ pass         ├──┬──► vout
  │ beta mult. │   │             │     │ vfb sensors  │    │  ┌───────►│ pfet, Cm, Rz │  │
  │ start-up   │   │ amplifier   │tail │ tail sinks   │    │  │        │ bleed        │  │
  └─────┬──────┘   │ 5T, NMOS in │◄────┤ nbias limit  │    │  │        └──────┬───────┘  │
        │ nbias    │ lvt load    ├─────┼──────────────┼────┼──┘               │          │
        │          └──┬───┬───┬──┘     └──┬───┬───┬───┘    │                  │          │
        ├─────────────┘   │   │ vfb       │   │   │ vfb    │                  │          │
        ├─────────────────┼───┴───────────┼───┼───┴────────┼──────────────────┼──────────┘
        └─────────────────┼───────────────┘   │            │   nbias to pass  │
                   vref ──┴───────────────────┘                               ┘
```

## Pins

| Pin | Direction | Layer and place | Range | Notes |
|---|---|---|---|---|
| vdd | supply | metal3 bus along the top edge | 1.4 to 1.8 V | harvester storage node |
| vss | ground | metal2 along the bottom edge | 0 V | ground and substrate |
| vref | input | metal3, bottom edge | 1.000 V | the amplifier's gate and the boost's level chains (see Boost), so the pin carries a DC current of nanoamps that changes with the supply; drive it from no more than the 100 kOhm of the sign-off benches |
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
| S | `bash .ci/run` on a clean clone of commit 63f0f6b, 2026-12-25, with an empty HOME: `signoff run` of the core, regulator and temperature-true configurations | extracted layout (Magic, wire capacitance, no wire resistance) |
| T | the temperature-true configuration (`signoff/leith_rail_tc.toml`) inside run S | extracted layout, res_xhigh_po lengths scaled to each corner's temperature by the kit's combined card |
| X | `doc/curves/transients.py` at commit 82edc0e, 2026-12-25 (`doc/curves/transients.txt`) | extracted layout |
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
| Output voltage | 10 uA, 1.8 V at every corner | 0.99895 | 0.99901 | 0.99942 | V | extracted, S |
| Output voltage, untrimmed | 1.4 to 1.8 V, 1 to 100 uA, 30 mismatch samples | 0.9867 | | 1.0133 | V | extracted, S |
| Output spread, one sigma | tt, 10 uA, 1.8 V, 30 samples | | 3.77 | | mV | extracted, R |
| Output spread, one sigma | tt, 10 uA, 1.8 V, 300 samples | | 4.02 | | mV | model, R |
| Output voltage over temperature | 10 uA, 0 to 70 C at each process corner, no mismatch | 0.99839 | | 0.99952 | V | model, R |
| Line regulation | 1.4 to 1.8 V | +0.284 | +0.321 | +0.482 | mV | extracted, C: the circuit before the tail boost, not measured since |
| Load regulation | 1 to 100 uA, 1.4 and 1.8 V | -4.10 | -2.87 | -2.75 | mV | extracted, C |
| Quiescent current | no load, 1.8 V | | 0.356 | | uA | extracted, S; min and max were measured only before the tail boost and are withdrawn |
| Quiescent current | no load, 1.4 V | 0.243 | 0.315 | 0.433 | uA | extracted, C: the circuit before the tail boost, not measured since |
| Phase margin | 1 to 100 uA, 5 to 50 pF | 64.1 | 73.5 | | deg | extracted, S |
| Phase margin | as above, each of 30 mismatch samples | 49.6 | | | deg | extracted, S |
| Phase margin, tail held at three times its rest | 1 and 100 uA, 5 and 50 pF | 32.9 | 35.0 | | deg | extracted, S |
| Crossover frequency | ff_hot, 1 uA, 50 pF (lowest margin) | | 62.7 | | kHz | extracted, C: the circuit before the tail boost, not measured since |
| Supply rejection | 1 kHz | 32.8 | 36.1 | 40.0 | dB | extracted, S |
| Supply rejection | 10 Hz | 58.5 | 62.8 | 62.8 | dB | extracted, C |
| Supply rejection | 100 kHz, 5 and 50 pF | 3.8 | 4.8 | 5.1 | dB | extracted, C |
| Peak gain from vdd to vout | 5 pF, 10 Hz to 10 MHz | +2.20 | +2.70 | +2.91 | dB | extracted, P |
| Frequency of that peak | 5 pF | 1.32 | 1.41 | 1.51 | MHz | extracted, P |
| Peak gain from vdd to vout | 50 pF, 10 Hz to 10 MHz | -1.39 | -0.87 | -0.26 | dB | extracted, P |
| Load step undershoot | 1 to 5 uA, 5 us edges, 50 pF | 29.1 | 35.7 | 43.2 | mV | extracted, S |
| Load step overshoot | 5 to 1 uA, 5 us edges, 50 pF | 33.6 | 37.8 | 42.5 | mV | extracted, C |
| Start-up time, output within 2% | 0 to 1.8 V in 100 us, 1 uA and 50 pF or 100 uA and 5 pF, from the start of the ramp | 100.8 | 104.2 | 119.0 | us | extracted, S |
| Start-up overshoot | as above | 0 | 43.8 | 96.6 | mV | extracted, S |
| Bias settled within 5% | 100 us ramp to the corner supply, from the start of the ramp, nbias loaded as in the core | 94.5 | 102.4 | 124.4 | us | extracted, S |
| Bias settled within 5% | released from zero current at the corner supply | 11.8 | 14.0 | 20.0 | us | extracted, S |
| Bias unit current | after that ramp | 9.71 | 13.35 | 18.30 | nA | extracted, S |
| Output noise | 10 Hz to 100 kHz | 70.3 | 71.1 | 71.6 | uV rms | model, M |
| Output noise | 10 Hz to 100 kHz, .noise of the whole regulator, resistor noise added | 63.8 | 65.7 | 68.8 | uV rms | extracted, M |
| Output noise density | 1 kHz, tt | | 521 | | nV/rtHz | model and extracted, C |
| Model against transistors | DC output, 10 uA | 0.095 | 0.095 | 0.334 | mV | model and extracted, S |

The typ start-up time and overshoot are tt at 1 uA and 50 pF. With the tail boost the start-up
overshoot is at most 96.6 mV (ff_hot), against 93.6 mV before any boost and 361 mV with the kicked
boost it replaced (see Start-up below). The phase margin's typ is the lowest of tt's ten load and
capacitance points, and the highest margin of all is 142.7 degrees at 100 uA (ff_hot). The
margin with the tail held at three times its rest is printed only: it is the loop's margin while
the boost acts, not a row (typ is tt's lowest of four points). The peak gain from vdd is read at the points of a sweep with 100
points a decade.

The output error budget of the model at 10 uA, the sum of the systematic error and the line and
load changes, is at most 5.6 mV without mismatch (ff_hot, run S) and 5.5 mV over 0 to 70 C
(ff at 70 C, run R). With the amplifier's offset at three sigma from 300 samples at tt it is
16.5 mV, against the 30 mV either side of 1.0 V of the output rows (run R).

## Resistors at temperature

ngspice drops res_xhigh_po's temperature coefficient in the kit's combined model set, so the
plain corners see the bias resistor and Rz at their 25 C values. Run T repeats every row with
each res_xhigh_po length scaled by the combined card at the corner's own sheet resistance
(x 1.0672 at ss_cold, x 0.9951 at tt, x 0.9011 at ff_hot). Both are from the extracted layout; every figure is the worst over the three
corners and, where the row says so, over 30 mismatch samples.

| Row | Limit | Worst, plain corners (S) | Worst, resistors at temperature (T) | Status in T |
|---|---|---|---|---|
| Quiescent current at no load, 1.8 V | at most 0.8 uA | 0.35606 uA (tt) | 0.35765 uA (tt) | met |
| Quiescent current at no load, 1.8 V (stretch) | at most 0.4 uA | 0.35606 uA (tt) | 0.35765 uA (tt) | met (stretch) |
| Output at 1.8 V and 10 uA, typical corner | at least 0.97, at most 1.03 V | 0.99901 V (tt) | 0.99902 V (tt) | met |
| Output at 1.8 V and 10 uA | at least 0.97, at most 1.03 V | 0.99895 V (ss_cold) | 0.9989 V (ss_cold) | met |
| Highest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean plus three sigma | at least 0.97, at most 1.03 V | 1.0133 V (ff_hot, 3sigma of 30 samples) | 1.0134 V (ff_hot, 3sigma of 30 samples) | met |
| Lowest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean minus three sigma | at least 0.97, at most 1.03 V | 0.9867 V (ss_cold, 3sigma of 30 samples) | 0.98665 V (ss_cold, 3sigma of 30 samples) | met |
| Phase margin over 1 to 100 uA and 5 to 50 pF, Middlebrook double injection | at least 45 deg | 64.115 deg (ff_hot) | 62.001 deg (ff_hot) | met |
| Output within 2% of final after a 0 to 1.8 V supply ramp of 100 us, reference present | at most 500 us | 105.45 us (ss_cold vdd=1.8) | 105.71 us (ss_cold vdd=1.8) | met |
| Bias current within 5% of final after a supply ramp of 100 us to the corner's supply | at most 200 us | 124.35 us (ss_cold) | 125.44 us (ss_cold) | met |
| Supply rejection at 1 kHz, 10 uA load | at least 30 dB | 32.81 dB (ss_cold) | 32.302 dB (ss_cold) | met |
| Undershoot for a 1 to 5 uA load step with 5 us edges into 50 pF | at most 200 mV | 43.235 mV (ss_cold) | 44.362 mV (ss_cold) | met |
| Model against transistors, DC output at 10 uA | at most 5 mV | 0.33413 mV (ff_hot) | 0.31386 mV (ff_hot) | met |
| Output noise from 10 Hz to 100 kHz at 10 uA, estimated from .noise densities | at most 300 uV | 71.621 uV (ff_hot) | 71.205 uV (ff_hot) | met (stretch) |
| Mirrored bias unit current after start-up, 7.85 to 31.4 nA, about 0.6 to 2.4 times the 13.35 nA unit at tt | at least 7.85, at most 31.4 nA | 9.7111 nA (ss_cold) | 9.0915 nA (ss_cold) | met |
| Pass gate above the amplifier's output floor at 1.4 V and 100 uA | at least 50 mV | 157.59 mV (ss_cold) | 155.35 mV (ss_cold) | met |
| Output at the end of the start-up run | at least 0.98, at most 1.02 V | 0.99678 V (ss_cold) | 0.99673 V (ss_cold) | met |
| Bias current within 5% of final after release from the zero-current state at the corner's supply | at most 200 us | 19.994 us (ss_cold) | 21.058 us (ss_cold) | met |
| Phase margin over 1 to 100 uA and 5 to 50 pF, every one of 30 mismatch samples | at least 45 deg | 49.59 deg (ff_hot sample 24) | 50.859 deg (ff_hot sample 24) | met |
| Phase margin at 1 and 100 uA, 5 and 50 pF, with a bench sink holding the amplifier's tail at three times its 160 nA rest | at least 45 deg | 32.894 deg (ss_cold) | 32.017 deg (ss_cold) | missed (stretch) |
| Ring decay per period, second rising-slope peak over the first, after a 10% load step with 100 ns edges, 1 to 100 uA, 5 and 50 pF | at most 0.25 | 0.1988 (ff_hot) | 0.20091 (ff_hot) | met |
| Output peak-to-peak from 160 to 200 us after a 10% load step with 100 ns edges | at most 50 uV | 0 uV (tt) | 0 uV (tt) | met |
| Undershoot for a 1 to 100 uA load step with 1 us edges into 5 pF | at most 200 mV | 452.16 mV (ss_cold) | 464.27 mV (ss_cold) | open (signoff/pending) |
| Undershoot for a 1 to 100 uA load step with 1 us edges into 50 pF | at most 150 mV | 374.11 mV (ss_cold) | 384.94 mV (ss_cold) | open (signoff/pending) |
| Highest output above the level that each edge settles to, after either 1 us edge of the 1 to 100 uA step, 5 and 50 pF | at most 150 mV | 304.22 mV (ss_cold) | 310.12 mV (ss_cold) | open (signoff/pending) |
| Output back within 2% of its settled level after either 1 us edge of the big step, from the edge's start, 5 and 50 pF | at most 10 us | 18.341 us (tt) | 18.329 us (tt) | open (signoff/pending) |
| Ring decay per period after either 1 us edge of the 1 to 100 uA step, second slope peak over the first, 5 and 50 pF | at most 0.25 | 1.4731 (ss_cold) | 1.7063 (ss_cold) | open (signoff/pending) |
| Output excursion for a 1.4 to 1.8 V supply step and back with 10 us edges, 10 uA, 5 and 50 pF | at most 50 mV | 155.14 mV (ss_cold) | 158.91 mV (ss_cold) | open (signoff/pending) |
| Highest output from the start of the falling edge to the end of the run, brown-out to 0.6 V or 1.0 V (200 us, 10 us edges), 1 uA into 50 pF | at most 1.1 V | 1.7239 V (ff_hot) | 1.7255 V (ff_hot) | open (signoff/pending) |
| Output within 2% of its final level after the brown-out's return edge, from the edge's end | at most 100 us | 38.69 us (ss_cold) | 39.21 us (ss_cold) | met |
| Output peak above its final level after a 0 to 1.8 V supply ramp of 100 us, the brown-out's 1.10 V | at most 100 mV | 96.57 mV (ff_hot) | 96.485 mV (ff_hot) | met |
| Quiescent current at no load, 1.8 V, with the boost at rest | at most 0.37 uA | 0.35606 uA (tt) | 0.35765 uA (tt) | met |
| Supply current 50 us after the big step's last edge against its figure before the first, at 1 uA | at most 10 nA | 0.078 nA (ss_cold) | 0.105 nA (ss_cold) | met |
| Supply current 50 us after the brown-out's return edge against its figure before the dip, at 1 uA | at most 10 nA | 14.198 nA (ss_cold) | 19.376 nA (ss_cold) | open (signoff/pending) |

## Area

The drawn core is 251.6 um by 74.1 um, 0.0186 mm2 (`make layout`), of which the boost cell takes
2781 um2 (51.3 um by 54.3 um). It passes DRC in KLayout and Magic and matches its schematic in
Netgen (run S).

![leith_rail_core layout](layout.png)

## Boost

The boost cell (`leith_rail_boost`, drawn between the bias cell and the amplifier) is meant to
hold the hub's large events: the sensor interface switching on (1 to 100 uA in about 1 us), steps
of the harvester's storage node and brown-outs. It adds current to the error amplifier's own tail,
so that the pair turns a large error into a large gate current in either direction. It holds no
latch, no capacitor and no second amplifier, so every current in it follows the error at once and
falls back with it.

Two level chains of four bias units in series pass about 3.4 nA through vref. The upper one runs
from the bias cell's pfet mirror (pg) into eight lvt nfet diode units whose sources sit on vref,
so vgn stands a diode above vref. The lower one runs from vref through sixteen lvt pfet diode
units into four nbias units, so vgp stands a diode below it. One unit of each diode is copied
with its source on vfb itself: the nfet sensor carries an eighth of the chain's current times
exp(-e / n Vt) and the pfet sensor a sixteenth times exp(+e / n Vt), where e is vfb - vref, with
no node to charge first. The nfet sensor's current comes through an lvt pfet mirror into a diode
that drives five sink units on the tail; the pfet sensor draws its current from the rail, so it
also sinks the rail while it is high, and its diode drives three sink units. Both sinks stand
behind a limit of four short nbias units, so nothing in the boost acts while the bias is dead.

At rest the boost costs 16.4 nA (0.3561 uA at tt with no load, run S, against 0.3397 uA for the
core without it in runs/boost). The figures below are those of run S on the extracted core, worst
copy at each corner, beside the bound: the ideal class-AB tail of runs/boost (tail80, the pair's
starved side kept at its 80 nA rest, 3 uA limit, acting at once) and the core with no boost, both
on the extraction of commit e98613b. Every row marked open stands in `signoff/pending`.

| Row | Conditions | Limit | tt | ss_cold | ff_hot | Bound (ideal) | No boost | Status |
|---|---|---|---|---|---|---|---|---|
| Undershoot, big step | 1 to 100 uA, 1 us edges, 5 pF | at most 200 mV | 362.8 | 452.2 | 333.1 | 200 to 210 | 450 to 535 | open |
| Undershoot, big step | as above, 50 pF | at most 150 mV | 299.9 | 374.1 | 268.6 | 151 to 164 | 393 to 453 | open |
| Rise above the settled level, big step | either edge, 5 and 50 pF | at most 150 mV | 292.5 | 304.2 | 265.6 | 136 to 152 | 324 to 348 | open |
| Recovery within 2%, big step | from the start of either edge, 5 and 50 pF | at most 10 us | 18.3 | 14.1 | 15.6 | 12.3 to 14.2 | 16.9 to 20.1 | open |
| Ring decay per period, big step | either edge, 5 and 50 pF | at most 0.25 | 0.28 | 1.47 | 0.90 | 0.51 to 0.63 | 0.12 to 0.19 | open |
| Supply step excursion | 1.4 to 1.8 V and back, 10 us edges, 10 uA, 5 and 50 pF | at most 50 mV | 112.7 | 155.1 | 73.4 | 50 | 108 to 215 | open |
| Peak after a brown-out | 1.8 V to 0.6 V or 1.0 V for 200 us, 10 us edges, 1 uA, 50 pF | at most 1.10 V | 1.540 | 1.399 | 1.724 | 1.10 to 1.11 | 1.43 to 1.52 | open |
| Recovery within 2% after a brown-out | from the end of the return edge | at most 100 us | 33.8 | 38.7 | 30.1 | | | met |
| Start-up peak above the final output | 0 to 1.8 V in 100 us | at most 100 mV | 43.8 | 30.1 | 96.6 | 30 to 91 | 20 to 94 | met |
| Supply current 50 us after the big step, against before | 1 uA | at most 10 nA | 0.01 | 0.08 | 0.01 | | | met |
| Supply current 50 us after a brown-out, against before | 1 uA | at most 10 nA | 0.29 | 14.20 | 0.08 | | | open |
| Quiescent current, boost at rest | no load, 1.8 V | at most 0.37 uA | 0.3561 | | | | 0.3397 | met |

Over 30 mismatch samples at each corner the 5 pF undershoot reaches 469 mV and the 50 pF one
410 mV (ss_cold), and the rise after the step down 330 mV (runs/boost/mismatch.md, written by
runs/boost/mismatch_record.py on the extracted core of 63f0f6b).
The bound's brown-out peak of 1.10 to 1.11 V is without a wind-up limit; with the wind-up limit
and a supply-edge lift the ideal tail held 1.07 V (runs/boost). In the temperature-true
configuration (run T) the same rows are open; the largest difference is the supply current after
the brown-out, 19.4 against 14.2 nA at ss_cold.

The ideal transfers of runs/boost set the bound beside these figures. A tail that keeps the
pair's starved side at its 80 nA rest and grows at once meets the 5 pF undershoot only with a
6 uA limit at tt and ss_cold, and a 50 ns lag in sensing the error costs 56 mV of it at tt. The
cell's sensors act at once but rest at a few nanoamps, so they start from less current than the
pair's own. The design review lists what the cell still lacks (doc/design_review.rst, N1 to N8):
the rail-low sensor runs short of headroom at 1.4 V, which is why ss_cold is the worst corner; the
ring after the big step grows because the boosted tail raises the loop's gain-bandwidth; and after
the deep brown-out the rail-low sensor winds the gate down on the return edge, so the rail peaks
higher than with no boost.

![Big step, supply step and brown-out on the extracted core](curves/transients.png)

The curves are run X (`doc/curves/transients.py`, with each curve's lowest and highest output in
`doc/curves/transients.txt`).

## Stand-alone top with the on-chip reference

`leith_rail_top` (`spice/leith_rail_top.spice`, drawn by `layout/leith_rail_top.tcl`) places the
on-chip reference `leith_rail_ref` beside the core and feeds its vref, so the regulator needs no
outside reference. The reference stacks five subthreshold source-coupled levels on a vertical
pnp's Vbe: four lvt pairs add n Vt ln K each (PTAT), and one pair with an nfet_01v8 input against
an lvt diode takes their threshold difference back off, which sets where the sum stops moving with
temperature. A weak-inversion beta multiplier on res_xhigh_po (K = 4) feeds every level, and a
super source follower drives vref, because the boost's level chains pass a few nanoamps through
it. The reference draws 28.8 nA at tt (run AA below), and the top 0.387 uA with no load.

The reference starts itself at any supply slope. Its start-up compares a copy of one of the
generator's K-side units, its source on the resistor, with a copy of a diode-side unit. The two
carry equal currents while the generator is dead and stand 1 to 4 once it runs, whatever the
current, so the start-up keeps pulling the generator's gates down until it carries half its
running current, and then lets go. Whole units keep both states ten or more sigma of mismatch
from the switching point (100 copies of the comparator drawn at each corner, plain ngspice on the
schematic's devices). A supply that rises from 0 to 1.4 V in 100 ms, as a harvester
charges its storage node, finds the rail inside 0.97 to 1.03 V when it arrives, at every corner.

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.4 to 1.8 V | |
| vss | ground | 0 V | ground and substrate |
| trim[4:0] | input | 0 or the rail | static CMOS levels from the hub's always-on registers; reset code 10000 |
| vout | output | 1.00 V | |
| vfb | input | 1.00 V | feedback; join to vout |

The trim pins draw no current; each gates one nfet and one lvt pfet that steer 2^b equal pfet
units of about 0.42 nA onto, or away from, the pnp's base resistor. One unit moves vout by about
2.9 mV (run AA), so the 32 codes span about 90 mV, 46 mV below the reset code and 44 mV above it. The
registers that drive the pins sit on the rail, so at power-up a 1 bit follows the rail and the
reset code comes up with it.

Trim procedure: at 27 C, 1.8 V and 10 uA, measure vout at each code (or search by halves, which
the monotonic steps allow) and write the code nearest 1.000 V into the always-on registers. After
each write the reference rings at about 4 kHz, 10 to 15 mV at first, for about three periods
(the extracted reference alone with 1 pF on vref, ss_cold, 1.4 V: the model bench's code steps,
run by `signoff sim` of the temperature-true configuration during this work), so read
vout 1 ms after the write; after 0.5 ms it can still move by more than a millivolt.

| Row | Conditions | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Reference supply current | reset code, 1.8 V | at most 40 nA | 28.8 | | | met |
| Top quiescent current | no load, 1.8 V | at most 0.41 uA | 0.387 | | | met |
| Output, untrimmed | reset code, 1.4 to 1.8 V, 1 to 100 uA, nominal draw | 0.97 to 1.03 V | 0.999 to 1.003 | 1.020 to 1.025 | 0.977 to 0.982 | |
| Output, untrimmed, mean and three sigma | as above, decided samples of 30 (run AA) | 0.97 to 1.03 V | 0.955 to 1.043 | 0.976 to 1.064 | 0.933 to 1.022 | open |
| Code found at 27 C | 1.8 V, 10 uA, nominal draw | | 15 | 7 | 23 | |
| Output, trimmed at 27 C | held code, corner's temperature, 1.4 to 1.8 V, 1 to 100 uA, nominal draw | 0.99 to 1.01 V | 0.996 to 1.001 | 0.997 to 1.002 | 1.000 to 1.006 | |
| Output, trimmed, mean and three sigma | as above, decided samples of 30 (run AA) | 0.99 to 1.01 V | 0.994 to 1.003 | 0.988 to 1.009 | 0.995 to 1.014 | open |
| Trim step over the mean step | all 32 codes, 27 C, nominal draw | 0.5 to 1.5 | 0.86 to 1.03 | 0.88 to 1.03 | 0.84 to 1.03 | met |
| Trim step over the mean step | as above, decided samples of 30 (run AA) | 0.5 to 1.5 | 0.59 to 1.15 | 0.60 to 1.16 | 0.56 to 1.14 | open: runs undecided |
| Reference start from zero current | within 1%, steady supply | at most 200 us | 332 | 359 | 254 | open |
| Start-up from a supply ramp | 0 to the corner's supply in 100 us, within 2% | at most 500 us | 331 | 367 | 269 | met |
| Output after a slow supply ramp | 0 to 1.4 V in 100 ms, 1 uA into 50 pF, from 0.5 ms after the ramp | 0.97 to 1.03 V | 1.002 | 1.023 | 0.980 | met |
| Start-up peak above the final level | 100 us ramp, as above | 100 mV (stretch) | 161 | 156 | 135 | printed |
| Supply rejection | 1 kHz, 10 uA, the corner's supply | at least 30 dB | 32.0 | 15.9 | 34.5 | open: fails at ss_cold at every supply from 1.4 to 1.8 V, at tt at 1.4 and 1.5 V (11.2 and 23.4 dB) and at ff_hot at 1.4 V (23.9 dB) |
| Supply rejection | 1 kHz, 10 uA, 1.8 V | at least 30 dB | 32.0 | 29.8 | 34.5 | open at ss_cold |
| Recovery after a brown-out to 0.6 V | 1.4 V, 1 uA into 50 pF, within 2% of the level before the dip for good | at most 100 us | 372 | 767 | 221 | open |
| Drift, code held | 0 to 70 C, box method | 50 ppm/C (stretch) | 44.3 (run T) | | | not measured now: the bench stops at 20 C with a timestep too small (run AA, as in `signoff sim` of 779983c and the CI of d1cb5e3) |
| Model against the top | reset code, 10 uA, DC | at most 5 mV | 0.20 | 1.31 | 0.40 | met |

The reference's temperature figures all come from the temperature-true configuration, which
scales every res_xhigh_po body to the corner's temperature, since ngspice drops the resistor's
coefficient; the drift bench scales them again at each 10 C step, and the trim search scales
them back to 27 C for its search. From a supply ramp the top is up within 0.5 ms at every
corner, but from zero current at a steady supply the reference takes 254 to 359 us to settle, so
that row misses. The top passes supply ripple at 1 kHz at slow and cold: at ss_cold it fails
at every supply from 1.4 to 1.8 V (15.9 dB at 1.4 V, 10.2 dB at 1.5 V, 29.8 dB at 1.8 V), where
the core alone holds 32 dB at ss_cold and 1.4 V; at tt it fails at 1.4 and 1.5 V and at ff_hot at
1.4 V (runs/reference, run AA). The reference runs on nanoamps, so at 1 kHz femtofarads from its
supply-following nets to the substrate move the rail (doc/failures.rst).
The boost's rows run on the top as well, with
the trim pins riding on the rail; they miss as the core's do (undershoot 477 mV into 5 pF at
ss_cold against the core's 464 in the same configuration, run AA). After a dip from 1.8 to 0.6 V
the reference restarts behind the core: the rail peaks at 1.17 to 1.26 V on the return edge, then
falls with vref to 0.47 to 0.53 V 33 to 45 us later, and it has not settled when the bench ends
160 us after the edge (run AA). At 1.4 V the restart is slower: the rail falls to 0.18 V at tt
and ss_cold (0.41 V at ff_hot) and is back within 2% of its level before the dip for good only
372, 767 and 221 us after the edge at tt, ss_cold and ff_hot (bench top_brownout_1v4, run AA;
runs/reference). Through the big step the 1 bit
stays at or above 0.547 V (ss_cold, run AA), so its switch stays on.

In some mismatch samples the top's supply ramp ends in a resting state that neither an operating
point nor a transient restarted from its node voltages reproduces, 5 to 9 mV below the level
that both of those give (doc/failures.rst, "One mismatch sample's reference stops off its
operating point"). The trim search and the top's event benches therefore settle each ramp again
by such a restart and read from it. The search still fails a run that it cannot decide: in run
AA, 88 of the 90 samples decide (tt sample 11 and ss_cold sample 2 each
have one code's operating point on the dead state), and the sampled rows stand open. Over the
decided samples the untrimmed output, mean and three sigma, spans 0.955 to 1.043 V at tt, 0.976 to
1.064 V at ss_cold and 0.933 to 1.022 V at ff_hot, the trimmed output 0.9943 to 1.0034 V, 0.9884
to 1.0090 V and 0.9947 to 1.0143 V, and the step ratios 0.56 to 1.16. Trimmed at 27 C, the samples
drift apart at 0 C and 70 C (sigma 2.6 and 2.4 mV against 0.8 mV at tt), so the trimmed window
misses at ss_cold (0.9884 V) and ff_hot (1.0143 V).

The model holds the reference from a block simulation at each corner: its output at every code,
its line sensitivity (0.45 to 0.73 mV/V) and its noise density, 8.7 to 10.3 uV/sqrt(Hz) at 1 kHz,
so the top's output noise from 10 Hz to 100 kHz is 0.93 to 1.10 mVrms, three to four times the
specification's 300 uV stretch row (run AA). The reference's resistors are heard in that estimate: the
kit's res_xhigh_po body is silent in .noise, so the model adds each strip's thermal noise back.

The rows of the reference's supply current, the top's quiescent current, the two starts, the
slow ramp, the start-up peak, the supply rejection, the brown-out, the nominal trim rows, the
sampled rows, the model's rows and its noise estimate are run AA: `signoff run` of the temperature-true configuration on the extracted top
as drawn now, made on 2026-12-27, with `signoff sim` of the supply rejection at 1.4 to 1.8 V
(`--at vdd=...`) on the same tree (README, "Stand-alone top"). The other
figures of this section, and the curves below, are run T (a clean-clone run of 3cae7a5) and run
U (bcc5aee), made before the start-up was replaced and the generator's resistor shortened by 6%; they were not read again.
Figures are of the nominal draw unless a count of samples is given (runs/reference). The curves
are drawn by `doc/curves/reference.py` (figures in `doc/curves/reference.txt`).

![Output against code and reference drift](curves/reference.png)

## Application notes

**Minimum load.** The loop is characterised from 1 uA. The hub's always-on wake-up timer must draw
at least 1 uA from the rail in every state, so the rail never runs lighter than that. The bleed
inside the cell adds its own current to the pass device's. Below 1 uA of load the phase margin
was not measured. With no load at all the output held 1.001 to 1.007 V in the quiescent runs of
run C (highest at ff_hot).

**No external capacitor.** The loop is stable with 5 to 50 pF on the rail, which the rail's wiring
and the gates and decoupling of its loads make up. Keep the total under 50 pF; the lowest margin
is at 1 uA with 50 pF (64.1 degrees at ff_hot, run S). A larger capacitor lowers the output pole further
and was not simulated.

**vfb sensing.** vfb is the amplifier's feedback input and draws no DC current. Join it to vout
at the point where the rail should be held, for example at the timer, so that the IR drop of the
rail wire is inside the loop. The wire from vout to that point and back to vfb must stay short
compared with the loop's crossover, which any on-chip route is. The
loop was measured by double injection at the vout to vfb joint.

**Reference.** vref is the amplifier's gate and the boost's level chains (see Boost), so the pin
carries a DC current of nanoamps that changes with the supply. Drive it from no more than the
100 kOhm through which the sign-off benches drive it from an ideal 1.0 V source. The output follows vref one to one, with the figures above as its error, so the rail's
accuracy and drift over temperature are those of the reference plus the table's.

**Supply rejection.** The rejection falls from 60 dB at 10 Hz to about 5 dB at 100 kHz. Ripple on
vdd above a few tens of kHz reaches the rail almost unattenuated. With 5 pF on the rail, ripple
near 1.3 to 1.5 MHz is even amplified, by up to 3.3 dB (ss_cold at 1.29 MHz, run C). With 50 pF
the gain from vdd stays below 0 dB, and its highest is -0.1 dB near 417 kHz (ss_cold, run C). The harvester's storage
node should therefore carry its own filtering.

**Start-up.** The output follows the supply up until the bias starts, near 1.4 V of supply, and
overshoots before settling. Before any boost the largest overshoot recorded was 106 mV (105.67 mV
in `runs/crossings/results.txt`, bench startup at ff_hot_high_passives, which is ff at 1.8 V and
70 C with high resistors and capacitors, on the extracted layout). The tail boost acts only once
the bias runs, and the overshoot at the three sign-off corners is at most 96.6 mV (ff_hot, run S),
so the rail stays under about 1.10 V. The boost's limit loads nbias lightly on purpose: with a
limit of eight units of W 12 um the bias started later and the overshoot at ff_hot was 100.7 mV.

**Largest load step.** The hub's sensor interface switches 1 to 100 uA within a microsecond. On
the drawn core the rail then dips by up to 452 mV into 5 pF and 374 mV into 50 pF (ss_cold,
run S; 363 and 300 mV at tt), and it rises by up to 304 mV when the load falls back, so a circuit
on the rail must hold its state down to about 0.55 V. After the step up the rail rises only 2.9
to 4.1 mV above its 100 uA level. A 1 to 5 uA step with 5 us edges dips only 43 mV into 50 pF
(run S). The 1 to 100 uA step with slower edges was not simulated, and more than 50 pF on the rail
lies outside the characterised loop.

**Brown-out.** After a dip of the supply to 1.0 V the rail peaks at 1.14 to 1.27 V on the return,
and after a dip to 0.6 V at up to 1.72 V (ff_hot, run S), higher than the 1.52 V of the core
without a boost (runs/boost; design review, N3). Loads that cannot take that must be held in reset by the
hub's supply monitor until the rail has settled, 39 us after the return edge at most (run S).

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
