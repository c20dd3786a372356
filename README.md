# leith-rail

leith-rail is a capacitor-less low-dropout regulator for SKY130. It holds a 1.0 V always-on rail
for an energy-harvesting sensor hub from a 1.4 to 1.8 V supply, with 1 to 100 uA of load and
5 to 50 pF of rail capacitance, from 0 to 70 C, and draws about 0.34 uA itself at the typical
corner. An NMOS-input five-transistor amplifier drives the gate of a pfet_01v8 pass device, and a
MIM Miller capacitor with a res_xhigh_po nulling resistor splits the poles. A PTAT beta multiplier
biases the amplifier and a small output bleed. Its start-up is static: a long stack of off-biased
pfets pulls the injector's gate up at any supply slope, and the running bias pulls it back down.
The sizes come from a genetic algorithm that scores every candidate over a fixed-seed mismatch
batch (`sizing/`, record in `runs/size`). The whole core is drawn by one Magic script a cell, and
every row is judged on its extracted transistors.

```
  vdd ──┬────────────────┬─────────────────────────┐
        │                │                         │
  ┌─────┴──────┐   ┌─────┴───────┐   gate   ┌──────┴───────┐
  │ bias       │   │ amplifier   ├─────────►│ pass         ├──┬──► vout
  │ beta mult. │   │ 5T, NMOS in │          │ pfet, Cm, Rz │  │
  │ start-up   │   │ lvt load    │          │ bleed        │  │
  └─────┬──────┘   └──┬───┬───┬──┘          └──────┬───────┘  │
        │ nbias       │   │   │ vfb                │          │
        └─────────────┘   │   └────────────────────┼──────────┘
        └─────────────────┼────────────────────────┘
                   vref ──┘
```

## Results

RESULTS

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.4 to 1.8 V | harvester storage node |
| vss | ground | 0 V | substrate and ground |
| vref | input | 1.000 V | gate input, no DC current |
| vout | output | 1.00 V | 1 to 100 uA, 5 to 50 pF, no external capacitor |

The drawn cell is `leith_rail_core`, with vfb as a fifth pin on metal3 beside vout, so that the
rail can be sensed at its load. `spice/leith_rail.spice` holds the four-pin wrapper with vfb
joined to vout, which every bench but the loop bench uses; the loop bench injects at the vout to
vfb joint.

## Set-up

Two commands, from the repository's root on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice, xschem and `signoff`:

    make table      # netlists, layout, both sign-off configurations, the results table
    make check      # CI's test command: pytest, then both sign-off configurations

`bash .ci/run` installs the Python environment (numpy, pytest) and any missing system package,
then runs `make check`. It needs ngspice, xschem, Magic, Netgen, KLayout and `signoff` on the
path. `make layout` draws the core under `build/layout` (the GDS is never committed), and
`make picture` redraws `doc/layout.png` from it. `make size` repeats the sizing run from the
chosen sizes into `build/size` (39 minutes on 8 cores for runs/size); a finished record is copied
into `runs/` by hand.

`signoff` is a tool this project needs. `signoff/leith_rail_core.toml` holds the drawn core: DRC
in KLayout and Magic, LVS against the schematic netlist, extraction, and the core's output at
each corner. `signoff/leith_rail.toml` runs every bench at the corners and mismatch samples of the
locked limits on the extracted core and judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which `make check` prints first.

The regulator has no logic: it is always on and nothing is clocked, so no logic bench, logic
flow or logic fault applies.

## Layout

![leith_rail_core layout](doc/layout.png)

The core is 195.8 um by 74.1 um (0.0145 mm2, from `make layout`). From left to right it holds
the bias cell, the error amplifier and the pass cell, with the supply bus on metal3 along the
top and vss on metal2 along the bottom. The bias resistor is a column of res_xhigh_po strips with
a dummy at each side, and its four beta units sit around M1. The input pair is a common-centroid
array of two units a side with dummies, and the mirror load is interdigitated. The pass cell
holds eight pass units in one well, the Miller MIM beside them, Rz in segments and the bleed row.
Pins vref, vfb and vout are on metal3 at the bottom edge. Each leaf has its own script in
`layout/`, reading its sizes from `runs/size/chosen.json` like the schematic tests do.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bias, amplifier, pass device |
| `spice/` | hand-written core joining the leaves, and the four-pin wrapper |
| `layout/` | Magic scripts drawing each leaf and the core, and the picture script |
| `benches/` | one ngspice testbench per bench of the sign-off configuration |
| `signoff/` | sign-off configurations of the regulator and the drawn core, the copy of the locked limits, the pending list |
| `sizing/` | genetic algorithm, cost, candidate decks and measurements |
| `runs/` | records of sizing, crossing and characterisation runs |
| `tests/` | tests of the sizing package, stored deck outputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review and design failures |
