# leith-rail

leith-rail is a capacitor-less low-dropout regulator for SKY130. It holds a 1.0 V always-on rail
for an energy-harvesting sensor hub from a 1.4 to 1.8 V supply, with 1 to 100 uA of load and
5 to 50 pF of rail capacitance, from 0 to 70 C, and draws about 0.36 uA itself at the typical
corner. An NMOS-input five-transistor amplifier drives the gate of a pfet_01v8 pass device, and a
MIM Miller capacitor with a res_xhigh_po nulling resistor splits the poles. A PTAT beta multiplier
biases the amplifier and a small output bleed. Its unit current is 13.35 nA at tt (extracted
layout, `signoff sim` of bench bias_start at commit 0ffb15f). Its start-up is static: a long stack
of pfets, each turned on by its gate at vss, pulls the injector's gate up at any supply slope, and
the running bias pulls it back down. A boost cell adds current to the amplifier's own tail while
vfb stands away from vref: two lvt sensors with their sources on vfb, copies of diodes that stand
a threshold above and below vref, carry their nanoamp rest currents times exp(|error| / n Vt),
and mirrors turn that into tail current behind a limit on nbias. It has no memory and costs about
16 nA at rest. It cuts the rail's dip in the big load step by a third, but it does not yet meet
the boost's own rows (see the datasheet's Boost section).
The sizes come from a genetic algorithm that scores every candidate over a fixed-seed mismatch
batch (`sizing/`, record in `runs/size`). The whole core is drawn by one Magic script a cell, and
every row is judged on its extracted transistors. The datasheet, with its curves, is
[doc/datasheet.md](doc/datasheet.md).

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

## Results

Every figure below comes from one `bash .ci/run` on a clean clone of commit 63f0f6b, made on
2026-12-25 with an empty HOME: `signoff run` of the three configurations on the extracted core
(Magic extraction of the drawn layout with its wire capacitance, without wire resistance). Worst
is the worst value over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.8 V, 70 C, low), and over 30 mismatch samples where the row
says so. Where a row names a supply, its bench sets that supply at every corner, so the rows of
the output at 1.8 V and 10 uA run at 1.8 V at ss_cold as well. The rows after the two model rows
are the project's own: a live bias, gate drive and start-up, a static start at the supply's full
value, the phase margin of every mismatch sample and with the tail held (printed only), the ring
of the local loop that the loop break leaves closed, and the boost's rows. The core
configuration ends in SIGNOFF PASS: DRC in KLayout and Magic and LVS for every cell, boost
included. The regulator's two configurations end in SIGNOFF OPEN: every row of the specification
is met, and the boost's own rows that are missed stand in `signoff/pending` with their best
figures and the bound (records in `runs/boost`, review in `doc/design_review.rst`). Of the
planted faults, injector_on_nbias fails static_start, amp_inputs_swapped fails model_agreement,
and pair_unit_swapped fails LVS; boost_sense_on_vref is open, because big_step_undershoot fails
without it too. That CI run took 20 minutes on 8 cores; with the reference and the top it takes 37 (run T
below), and 45 with the trim search's samples at every corner (run U); run Z took 55, and the temperature-true configuration alone took 45 in run AA. The regulator's two configurations share no files and run side by side.

| Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Quiescent current at no load, 1.8 V | at most 0.8 uA | 0.35606 uA | tt | met | extracted, signoff run 63f0f6b |
| Quiescent current at no load, 1.8 V (stretch) | at most 0.4 uA | 0.35606 uA | tt | met (stretch) | extracted, signoff run 63f0f6b |
| Output at 1.8 V and 10 uA, typical corner | at least 0.97, at most 1.03 V | 0.99901 V | tt | met | extracted, signoff run 63f0f6b |
| Output at 1.8 V and 10 uA | at least 0.97, at most 1.03 V | 0.99895 V | ss_cold | met | extracted, signoff run 63f0f6b |
| Highest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean plus three sigma | at least 0.97, at most 1.03 V | 1.0133 V | ff_hot, 3sigma of 30 samples | met | extracted, signoff run 63f0f6b |
| Lowest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean minus three sigma | at least 0.97, at most 1.03 V | 0.9867 V | ss_cold, 3sigma of 30 samples | met | extracted, signoff run 63f0f6b |
| Phase margin over 1 to 100 uA and 5 to 50 pF, Middlebrook double injection | at least 45 deg | 64.115 deg | ff_hot | met | extracted, signoff run 63f0f6b |
| Output within 2% of final after a 0 to 1.8 V supply ramp of 100 us, reference present | at most 500 us | 105.45 us | ss_cold vdd=1.8 | met | extracted, signoff run 63f0f6b |
| Bias current within 5% of final after a supply ramp of 100 us to the corner's supply | at most 200 us | 124.35 us | ss_cold | met | extracted, signoff run 63f0f6b |
| Supply rejection at 1 kHz, 10 uA load | at least 30 dB | 32.81 dB | ss_cold | met | extracted, signoff run 63f0f6b |
| Undershoot for a 1 to 5 uA load step with 5 us edges into 50 pF | at most 200 mV | 43.235 mV | ss_cold | met | extracted, signoff run 63f0f6b |
| Model against transistors, DC output at 10 uA | at most 5 mV | 0.33413 mV | ff_hot | met | model and extracted, signoff run 63f0f6b |
| Output noise from 10 Hz to 100 kHz at 10 uA, estimated from .noise densities | at most 300 uV | 71.621 uV | ff_hot | met (stretch) | model, signoff run 63f0f6b |
| Mirrored bias unit current after start-up, 7.85 to 31.4 nA, about 0.6 to 2.4 times the 13.35 nA unit at tt | at least 7.85, at most 31.4 nA | 9.7111 nA | ss_cold | met | extracted, signoff run 63f0f6b |
| Pass gate above the amplifier's output floor at 1.4 V and 100 uA | at least 50 mV | 157.59 mV | ss_cold | met | extracted, signoff run 63f0f6b |
| Output at the end of the start-up run | at least 0.98, at most 1.02 V | 0.99678 V | ss_cold | met | extracted, signoff run 63f0f6b |
| Bias current within 5% of final after release from the zero-current state at the corner's supply | at most 200 us | 19.994 us | ss_cold | met | extracted, signoff run 63f0f6b |
| Phase margin over 1 to 100 uA and 5 to 50 pF, every one of 30 mismatch samples | at least 45 deg | 49.59 deg | ff_hot sample 24 | met | extracted, signoff run 63f0f6b |
| Phase margin at 1 and 100 uA, 5 and 50 pF, with a bench sink holding the amplifier's tail at three times its 160 nA rest | at least 45 deg | 32.894 deg | ss_cold | missed (stretch) | extracted, signoff run 63f0f6b |
| Ring decay per period, second rising-slope peak over the first, after a 10% load step with 100 ns edges, 1 to 100 uA, 5 and 50 pF | at most 0.25 | 0.1988 | ff_hot | met | extracted, signoff run 63f0f6b |
| Output peak-to-peak from 160 to 200 us after a 10% load step with 100 ns edges | at most 50 uV | 0 uV | tt | met | extracted, signoff run 63f0f6b |
| Undershoot for a 1 to 100 uA load step with 1 us edges into 5 pF | at most 200 mV | 452.16 mV | ss_cold | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Undershoot for a 1 to 100 uA load step with 1 us edges into 50 pF | at most 150 mV | 374.11 mV | ss_cold | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Highest output above the level that each edge settles to, after either 1 us edge of the 1 to 100 uA step, 5 and 50 pF | at most 150 mV | 304.22 mV | ss_cold | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Output back within 2% of its settled level after either 1 us edge of the big step, from the edge's start, 5 and 50 pF | at most 10 us | 18.341 us | tt | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Ring decay per period after either 1 us edge of the 1 to 100 uA step, second slope peak over the first, 5 and 50 pF | at most 0.25 | 1.4731 | ss_cold | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Output excursion for a 1.4 to 1.8 V supply step and back with 10 us edges, 10 uA, 5 and 50 pF | at most 50 mV | 155.14 mV | ss_cold | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Highest output from the start of the falling edge to the end of the run, brown-out to 0.6 V or 1.0 V (200 us, 10 us edges), 1 uA into 50 pF | at most 1.1 V | 1.7239 V | ff_hot | open (signoff/pending) | extracted, signoff run 63f0f6b |
| Output within 2% of its final level after the brown-out's return edge, from the edge's end | at most 100 us | 38.69 us | ss_cold | met | extracted, signoff run 63f0f6b |
| Output peak above its final level after a 0 to 1.8 V supply ramp of 100 us, the brown-out's 1.10 V | at most 100 mV | 96.57 mV | ff_hot | met | extracted, signoff run 63f0f6b |
| Quiescent current at no load, 1.8 V, with the boost at rest | at most 0.37 uA | 0.35606 uA | tt | met | extracted, signoff run 63f0f6b |
| Supply current 50 us after the big step's last edge against its figure before the first, at 1 uA | at most 10 nA | 0.078 nA | ss_cold | met | extracted, signoff run 63f0f6b |
| Supply current 50 us after the brown-out's return edge against its figure before the dip, at 1 uA | at most 10 nA | 14.198 nA | ss_cold | open (signoff/pending) | extracted, signoff run 63f0f6b |

The temperature-true configuration (`signoff/leith_rail_tc.toml`, same run) holds every row with
each res_xhigh_po length scaled to its corner's temperature. Its verdict is SIGNOFF OPEN too, with
the same open rows. The rows that move most are the phase margin (62.0 deg at ff_hot against
64.1 deg) and the supply rejection (32.3 dB at ss_cold against 32.8 dB); the datasheet lists both
configurations side by side.

The crossings beyond these corners, with the resistor temperature coefficient restored by scaling, are in `runs/crossings`; every figure there is inside its row too.

## Stand-alone top

`leith_rail_top` joins an on-chip reference, `leith_rail_ref`, to the core, so the rail needs
nothing from outside but its supply and a 5-bit trim code. The reference stacks five
subthreshold source-coupled levels on a vertical pnp's Vbe and is biased by its own beta
multiplier; 31 equal pfet units steered onto the pnp's base trim it by about 2.9 mV a code, and a
super source follower drives vref against the boost's nanoamps. It draws 28 nA at tt. Its
start-up compares copies of the generator's K-side and diode-side units and pulls until the
generator carries half its running current, so the rail comes up from a slow supply too. The trim
pins come from the hub's always-on registers on the rail, with the reset code 10000. Datasheet:
"Stand-alone top with the on-chip reference".

```
  vdd ──┬──────────────────────────────┬──────────────────────────┐
        │        trim[4:0] (on the rail)│                          │
  ┌─────┴────────────────────────┐     │                   ┌──────┴──────┐
  │ reference                    │vref │                   │ core        │
  │ beta multiplier, pnp Vbe,    ├─────┼──────────────────►│ bias, amp,  ├──┬──► vout
  │ 5 levels, trim DAC, follower │     │                   │ boost, pass │  │
  └─────┬────────────────────────┘     │                   └──────┬──────┘  │
        │                              │                vfb ◄─────┼─────────┘
  vss ──┴──────────────────────────────┴──────────────────────────┘
```

The reference's and the top's rows run in the temperature-true configuration alone, on the
extracted top with every res_xhigh_po body scaled to the corner's temperature; the top's output
row (analog configuration) runs in the core configuration. The rows marked run AA come from
`signoff run` of the temperature-true configuration on the tree that draws the reference without
the n-well that d1cb5e3 had put under its source and trim rows (doc/failures.rst, "The stand-alone
top passed supply ripple at slow and cold, 1.8 V"), made on 2026-12-27 in 45 minutes on 8 cores,
and from `signoff sim` on that tree of top_psrr at 1.4 to 1.8 V with `--at vdd=...` and of the
core configuration's top_dc; its drawn reference is that of 8013137. Run W was `signoff sim` of each bench on the tree of commit 8013137, made on
2026-12-27, which made the start-up's comparator of whole units and restarts the top's benches
from their ramps (doc/failures.rst, "The start-up's comparator stood two sigma from its switching
point"); run V, a clean-clone `bash .ci/run` of 7cd971f, first drew the comparator, of quarter
units, and the project's CI of that commit ran for 5308 s and failed on the top's big step at
ss_cold and the trim fault, both mended in 8013137. Run Y (`signoff sim`) and run Z (the
clean-clone CI of d1cb5e3) were made with the n-well, which no longer stands. The rows marked run T are of the reference before
either change and were not read again. Run T is one
`bash .ci/run` on a clean clone of commit 3cae7a5, made on 2026-12-26 with an empty HOME, whose
circuit and layout are those of 40f8218 (records in `runs/reference`). Run T ends in SIGNOFF PASS
for the core configuration (DRC and LVS of the drawn top, 351 devices) and SIGNOFF OPEN for the
two regulator configurations: every row it misses stands in `signoff/pending` with its figure,
and the trim fault (trim_bit_wrong_tap) fails trim_monotonic_nominal. Run T took 37 minutes on
8 cores (253 CPU-minutes), over the 30 minutes aimed at; the mismatch rows of both regulator
configurations, the top's large-signal benches and the trim search take most of it. A second
clean-clone run, of b3ab71d (which changes the trim search's include reader and the documents),
ended with the same three verdicts and the same figures for every row quoted here, in 38 minutes.
Run U (bcc5aee, below the table) ended with the same three verdicts in 45 minutes (308
CPU-minutes).

| Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Reference supply current, reset code, 1.8 V | at most 40 nA | 28.8 nA | tt | met | extracted, run AA |
| Top quiescent current, no load, 1.8 V | at most 0.41 uA | 0.387 uA | tt | met (also under the 0.4 uA stretch row) | extracted, run AA |
| Top output at 10 uA, reset code (analog configuration) | 0.97 to 1.03 V | 0.9739 V | ff_hot (1.0243 V at ss_cold) | met | extracted, run AA |
| Reference within 1% after release from zero current | at most 200 us | 359 us | ss_cold | open (signoff/pending) | extracted, run AA |
| Top start-up within 2%, trim pins on the rail | at most 500 us | 367 us | ss_cold | met | extracted, run AA |
| Top output from 0.5 ms after a 0 to 1.4 V supply ramp of 100 ms, 1 uA into 50 pF | 0.97 to 1.03 V | 0.9805 to 1.0230 V | ff_hot (low), ss_cold (high) | met | extracted, run AA |
| Untrimmed output at the reset code, mean and three sigma | 0.97 to 1.03 V | 0.933 to 1.064 V | ff_hot (low), ss_cold (high), decided samples of 30 at each corner; tt 0.955 to 1.043 V | open (signoff/pending) | extracted, run AA |
| Trimmed output at the corner's temperature, mean and three sigma | 0.99 to 1.01 V | 0.988 to 1.014 V | ss_cold (low), ff_hot (high), decided samples; tt 0.994 to 1.003 V | open (signoff/pending) | extracted, run AA |
| Trimmed output at the corner's temperature | 0.99 to 1.01 V | 0.996 to 1.006 V | nominal draw, all corners | inside (the row is judged on the samples) | extracted, run AA |
| Trim step over the mean step, all 32 codes | 0.5 to 1.5 | 0.56 to 1.16 | ff_hot (low), ss_cold (high), 88 decided samples of 90 | open: runs undecided (signoff/pending) | extracted, run AA |
| Trim step over the mean step, all 32 codes, nominal draw | at least 0.5 | 0.836 | ff_hot | met | extracted, run AA |
| Top supply rejection at 1 kHz, 10 uA, the corner's supply | at least 30 dB | 15.9 dB | ss_cold (1.4 V) | open: fails at ss_cold at every supply from 1.4 to 1.8 V (10.2 dB at 1.5 V the lowest), at tt at 1.4 and 1.5 V (11.2 and 23.4 dB) and at ff_hot at 1.4 V (23.9 dB) (signoff/pending) | extracted, run AA |
| Top supply rejection at 1 kHz, 10 uA, 1.8 V | at least 30 dB | 29.8 dB | ss_cold (32.0 and 34.5 dB at tt and ff_hot) | open after three attempts (signoff/pending) | extracted, run AA |
| Reference drift, 0 to 70 C, box | 50 ppm/C (stretch) | 44.3 ppm/C in run T | tt | not measured now (stretch, printed): the bench's transient at 20 C stops with a timestep too small in run AA, as in `signoff sim` of 779983c and in the clean-clone CI of d1cb5e3; the cause was not looked for | extracted, run T |
| Top output noise, 10 Hz to 100 kHz | 300 uV (stretch) | 1098 uV | ff_hot | missed (stretch, printed) | model, run AA |
| Model against the top, reset code, 10 uA | at most 5 mV | 1.31 mV | ss_cold | met | model and extracted, run AA |
| Big step undershoot on the top, 5 pF | at most 200 mV | 477 mV | ss_cold | open (signoff/pending) | extracted, run AA |
| Lowest 1 trim bit through the big step | at least 0.5 V | 0.547 V | ss_cold | met | extracted, run AA |
| Supply step on the top | at most 50 mV | 241 mV | ss_cold | open (signoff/pending) | extracted, run AA |
| Brown-out peak on the top | at most 1.10 V | 1.256 V | tt, dip to 0.6 V (1.167 to 1.238 V at ss_cold and ff_hot) | open (signoff/pending) | extracted, run AA |
| Recovery after a brown-out to 0.6 V on the top at 1.4 V, within 2% for good | at most 100 us | 767 us | ss_cold (372 and 221 us at tt and ff_hot) | open (signoff/pending) | extracted, run AA |

The trim search draws 30 samples at every corner. Since 8013137 it settles its supply ramp again
by a run restarted from the ramp's node voltages, which the operating points agree with
(doc/failures.rst). In run AA, as in run Z, 88 of its 90 runs decide; in tt sample 11 and ss_cold sample 2 one
code's operating point lands on the dead state, and the bench fails those runs. Over the decided
samples the trimmed output misses its window at ss_cold and ff_hot: trimmed at 27 C, the samples
drift apart by the corner's temperature (sigma 2.4 to 2.6 mV against 0.8 mV at tt). Run U, a
clean-clone `bash .ci/run` of bcc5aee, before the start-up was replaced, had five of its 93
trim-search runs undecided.

## Model

`model/` builds the regulator's output error and noise from three block simulations at the corner
being judged: the amplifier alone (gain, transconductance, input noise and the input at which its
output current is zero), the pass cell with Cm and Rz (gain, output admittance, noise) and the
bias cell (unit current and the noise on nbias). The output sits where the amplifier's output
current is zero, at each supply and load, which gives the error at the operating point and the
line and load changes. The loop gain is the amplifier's transconductance into its own output
admittance and the pass cell's gate admittance, times the pass cell's gain from gate to vout.
Each block's noise is referred to vout through that loop and integrated from 10 Hz to 100 kHz. The bench then simulates the extracted regulator at the same
corner and prints the difference of the two DC outputs (row model_agreement). Its long records,
over temperature and over 300 mismatch samples, are in `runs/model_records`.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.4 to 1.8 V | harvester storage node |
| vss | ground | 0 V | substrate and ground |
| vref | input | 1.000 V | the amplifier's gate and the boost's level chains (see Boost), so the pin carries a DC current of nanoamps that changes with the supply; drive it from no more than the 100 kOhm of the sign-off benches |
| vout | output | 1.00 V | 1 to 100 uA, 5 to 50 pF, no external capacitor |

The drawn cell is `leith_rail_core`, with vfb as a fifth pin on metal3 beside vout, so that the
rail can be sensed at its load. `spice/leith_rail.spice` holds the four-pin wrapper with vfb
joined to vout, which every bench but the loop bench uses; the loop bench injects at the vout to
vfb joint.

## Set-up

Two commands, from the repository's root on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice, xschem and `signoff`:

    make table      # netlists, layout, the three sign-off configurations, both results tables
    make check      # CI's test command: pytest, then the three sign-off configurations

`bash .ci/run` installs the Python environment (numpy, pytest) and any missing system package,
then runs `make check`. It needs ngspice, xschem, Magic, Netgen, KLayout and `signoff` on the
path. `make layout` draws the core under `build/layout` (the GDS is never committed), and
`make picture` redraws `doc/layout.png` from it. `make plots` redraws the datasheet's curves in
`doc/curves` on the extracted core (2.6 minutes on 8 cores), `build/venv/bin/python
doc/curves/transients.py` draws the boost's transient curves, and `make model_temperature` and
`make model_mismatch` write the model's long records into `runs/model_records` (half a minute
and four minutes). `make size` repeats the sizing run from the
chosen sizes into `build/size` (39 minutes on 8 cores for runs/size); a finished record is copied
into `runs/` by hand.

`signoff` is a tool this project needs. `signoff/leith_rail_core.toml` holds the drawn core: DRC
in KLayout and Magic, LVS against the schematic netlist, extraction, and the core's output at
each corner. `signoff/leith_rail.toml` runs every bench at the corners and mismatch samples of the
locked limits on the extracted core and judges every row. `signoff/leith_rail_tc.toml` runs the
same benches and rows (both include `signoff/leith_rail.benches.toml`) on copies of the extracted
netlists whose res_xhigh_po lengths are scaled to each corner's temperature, because ngspice drops
that resistor's temperature coefficient in the kit's combined model set, and also runs the reference's and
the stand-alone top's benches and rows (`signoff/leith_rail_top.benches.toml`) with the trim fault; `make tc_netlists` writes
the copies with `spice/resistor_temperature.py`, by the combined card at each corner's own sheet resistance (x 1.0672 at ss_cold, 0 C, high;
x 0.9951 at tt, 27 C; x 0.9011 at ff_hot, 70 C, low). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which `make check` prints first.

The regulator has no logic: it is always on and nothing is clocked, so no logic bench, logic
flow or logic fault applies.

## Layout

![leith_rail_core layout](doc/layout.png)

The core is 251.6 um by 74.1 um (0.0186 mm2, from `make layout`). From left to right it holds
the bias cell, the boost cell, the error amplifier and the pass cell, with the supply bus on metal3
along the top and vss on metal2 along the bottom. nbias crosses the boost and the amplifier on metal4;
pg runs from the bias cell to the boost in the first gap and the amplifier's tail from the boost
in the second. The bias resistor is a column of res_xhigh_po strips with a dummy at each
side, and its four beta units sit around M1. The boost cell is 51.3 um by 54.3 um (2781 um2,
against an aim of at most 3000 um2). It draws each sensor among the units of the diode it copies,
with dummies at the row ends, each sink's units beside its diode, the limit in one row along vss
and the level chains' series units abutted. The input pair is a common-centroid
array of two units a side with dummies, and the mirror load is interdigitated. The pass cell
holds eight pass units in one well, the Miller MIM beside them, Rz in segments and the bleed row.
Pins vref, vfb and vout are on metal3 at the bottom edge. Each leaf has its own script in
`layout/`. The bias, amplifier and pass scripts read their sizes from `runs/size/chosen.json`
like the schematic tests do, and the boost script takes its devices, sizes and nets from
`sizing/circuit.py`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bias, amplifier, pass device, and the boost and the reference with the scripts that write them |
| `spice/` | hand-written core joining the leaves, the stand-alone top joining the reference to the core, the four-pin wrapper, and the resistor temperature scaling |
| `layout/` | Magic scripts drawing each leaf, the core and the stand-alone top, and the picture script |
| `benches/` | one ngspice testbench per bench of the sign-off configurations, and the top's command benches (trim search, drift, and the core's decks run on the top from its settled nets) |
| `signoff/` | sign-off configurations of the regulator and the drawn core, the copy of the locked limits, the pending list |
| `sizing/` | genetic algorithm, cost, candidate decks and measurements, and the boost's and the reference's fixed sizes tables |
| `model/` | output-error and noise model, its block decks and its bench (`python -m model`) |
| `runs/` | records of sizing, crossing, characterisation, model, boost and reference runs |
| `tests/` | tests of the sizing package and the model, stored deck outputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet and its curves (`doc/curves`, with their script and decks), design review, design failures |
