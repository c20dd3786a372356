# leith-rail datasheet

leith-rail is a capacitor-less low-dropout regulator for SKY130 (sky130A, sky130_fd_pr devices).
It holds a 1.0 V always-on rail for the wake-up timer, sensor interface and retention registers
of an energy-harvesting sensor hub, from a 1.4 to 1.8 V harvester supply, with 1 to 100 uA of
load and 5 to 50 pF of rail capacitance, from 0 to 70 C. It needs no external capacitor, has no
enable and no logic, and draws 0.34 uA itself at the typical corner with no load (run S below).

An NMOS-input five-transistor amplifier compares vfb with vref and drives the gate of a pfet_01v8
pass device. A MIM Miller capacitor from the gate to the output, in series with a res_xhigh_po
nulling resistor, splits the poles. A PTAT beta multiplier on res_xhigh_po biases the amplifier's
tail and a small nfet bleed at the output, which keeps the output pole clear of the crossover at
the lightest load. The bias starts statically: an always-on leaker turns an injector on while the
bias mirror carries no current, at any supply slope.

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

The figures come from four runs, each named in the table by its letter.

| Run | What was run | Netlist |
|---|---|---|
| S | `bash .ci/run` on a clean clone of commit 3e39bea, 2026-12-25: `signoff run` of both configurations | extracted layout (Magic, wire capacitance, no wire resistance) |
| C | `make plots` at commit 8d770b4, 2026-12-25 (`doc/curves/plot.py`, tables in `doc/curves/curves.txt`) | extracted layout |
| M | the model bench (`python -m model`) inside run S | model built from the extracted blocks |
| R | `make model_temperature` and `make model_mismatch` at commit c695aae, 2026-12-25 (`runs/model_records/`) | model built from the extracted blocks, with spot checks on the extracted core |

Min, typ and max are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, 0 C, high
resistors and capacitors) and ff_hot (ff, 1.8 V, 70 C, low resistors and capacitors). Typ is tt.
Where a row says so, the range also spans a batch of mismatch samples with signoff's fixed seeds,
and its min and max are the mean minus and plus three sigma. The conditions are 10 uA and 5 pF
unless given.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 10 uA, corner supply (1.8 V at tt) | 0.99886 | 0.99889 | 0.99905 | V | extracted, S |
| Output voltage, untrimmed | 1.4 to 1.8 V, 1 to 100 uA, 30 mismatch samples | 0.9855 | | 1.0125 | V | extracted, S |
| Output spread, one sigma | tt, 10 uA, 1.8 V, 30 samples | | 3.77 | | mV | extracted, R |
| Output spread, one sigma | tt, 10 uA, 1.8 V, 300 samples | | 4.02 | | mV | model, R |
| Output voltage over temperature | 10 uA, 0 to 70 C at each process corner, no mismatch | 0.99839 | | 0.99952 | V | model, R |
| Line regulation | 1.4 to 1.8 V | +0.277 | +0.315 | +0.482 | mV | extracted, C |
| Load regulation | 1 to 100 uA, 1.4 and 1.8 V | -4.10 | -2.88 | -2.76 | mV | extracted, C |
| Quiescent current | no load, 1.8 V | 0.269 | 0.340 | 0.456 | uA | extracted, S (typ) and C |
| Quiescent current | no load, 1.4 V | 0.232 | 0.298 | 0.409 | uA | extracted, C |
| Phase margin | 1 to 100 uA, 5 to 50 pF | 66.4 | 74.0 | | deg | extracted, S |
| Phase margin | as above, each of 30 mismatch samples | 64.6 | | | deg | extracted, S |
| Crossover frequency | ff_hot, 1 uA, 50 pF (lowest margin) | | 63.3 | | kHz | extracted, C |
| Supply rejection | 1 kHz | 32.8 | 35.6 | 37.9 | dB | extracted, S |
| Supply rejection | 10 Hz | 58.5 | 62.8 | 62.8 | dB | extracted, C |
| Supply rejection | 100 kHz, 5 and 50 pF | 3.9 | 4.8 | 5.1 | dB | extracted, C |
| Load step undershoot | 1 to 5 uA, 5 us edges, 50 pF | 34.7 | 38.1 | 43.5 | mV | extracted, S |
| Load step overshoot | 5 to 1 uA, 5 us edges, 50 pF | 33.4 | 37.6 | 42.3 | mV | extracted, C |
| Start-up time, output within 2% | 0 to 1.8 V in 100 us, 1 uA and 50 pF or 100 uA and 5 pF, from the start of the ramp | 101.8 | 104.7 | 106.3 | us | extracted, S |
| Start-up overshoot | as above | 35.2 | 48.8 | 93.6 | mV | extracted, C |
| Bias settled within 5% | 100 us ramp to the corner supply, from the start of the ramp | 82.3 | 100.3 | 110.6 | us | extracted, S |
| Output noise | 10 Hz to 100 kHz | 70.3 | 71.1 | 71.6 | uV rms | model, M |
| Output noise | 10 Hz to 100 kHz, .noise of the whole regulator, resistor noise added | 63.8 | 65.7 | 68.8 | uV rms | extracted, M |
| Output noise density | 1 kHz, tt | | 521 | | nV/rtHz | model and extracted, C |
| Model against transistors | DC output, 10 uA | 0.028 | 0.029 | 0.039 | mV | model and extracted, S |

The typ start-up time and overshoot are tt at 1 uA and 50 pF. The phase margin's typ is the lowest
of tt's ten load and capacitance points, and the highest margin of all is 130 degrees at 100 uA.

The output error budget of the model at 10 uA, the sum of the systematic error and the line and
load changes, is at most 5.6 mV without mismatch (ff_hot, run S) and 5.5 mV over 0 to 70 C
(ff at 70 C, run R). With the amplifier's offset at three sigma from 300 samples at tt it is
16.5 mV, against the 30 mV either side of 1.0 V of the output rows (run R).

## Area

The drawn core is 195.8 um by 74.1 um, 0.0145 mm2 (`make layout`). It passes DRC in KLayout and
Magic and matches its schematic in Netgen (run S).

![leith_rail_core layout](layout.png)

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
vdd above a few tens of kHz reaches the rail almost unattenuated, so the harvester's storage node
should carry its own filtering.

**Start-up.** The output follows the supply up and overshoots by up to 94 mV at the end of a
100 us ramp (ff_hot, 1 uA and 50 pF) before settling, so the loads must tolerate 1.1 V briefly.

## Curves

Each curve comes from the extracted layout in run C, and its footnote names its commit.

![Load regulation](curves/load_regulation.png)

![Line regulation](curves/line_regulation.png)

![Loop gain and phase at ff_hot](curves/loop_gain.png)

![Supply rejection](curves/supply_rejection.png)

![Start-up from a 100 us supply ramp](curves/startup.png)

![Load step from 1 to 5 uA](curves/load_step.png)

The noise density of the model and of the regulator's own .noise run agree within a few percent
below 10 kHz. The kit's res_xhigh_po body is silent in .noise, so the model bench adds each
strip's thermal noise back before either is simulated (`doc/failures.rst`). The figures are
estimates from .noise.

![Output noise density at tt](curves/noise_density.png)
