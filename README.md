# leith-rail

leith-rail is a capacitor-less low-dropout regulator for SKY130. It holds a 1.0 V always-on rail
for an energy-harvesting sensor hub from a 1.4 to 1.8 V supply, with 1 to 100 uA of load and
5 to 50 pF of rail capacitance, from 0 to 70 C, and draws about 0.4 uA itself. An NMOS-input
five-transistor amplifier drives the gate of a pfet_01v8 pass device, and a MIM Miller capacitor
with a res_xhigh_po nulling resistor splits the poles. A PTAT beta multiplier biases the
amplifier and a small output bleed. The sizes come from a genetic algorithm that scores every
candidate over a fixed-seed mismatch batch (`sizing/`, record in `runs/size`).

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

RESULTS_TABLE

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.4 to 1.8 V | harvester storage node |
| vss | ground | 0 V | substrate and ground |
| vref | input | 1.000 V | gate input, no DC current |
| vout | output | 1.00 V | 1 to 100 uA, 5 to 50 pF, no external capacitor |

`spice/leith_rail.spice` also defines `leith_rail_core`, the same circuit with vfb as a fifth
pin, which the loop bench uses to inject at the vout to vfb joint.

## Set-up

Two commands, from the repository's root on a machine with the SKY130 PDK under `$PDK_ROOT`,
ngspice, xschem and `signoff`:

    make table      # netlists from the schematics, every bench at every corner, the results table
    make check      # CI's test command: pytest, then `signoff run signoff/leith_rail.toml`

`bash .ci/run` installs the Python environment (numpy, pytest) and any missing system package,
then runs `make check`. `make size` repeats the sizing run (about 40 minutes on 8 cores).

`signoff` is a tool this project needs: it runs the benches of `signoff/leith_rail.toml` at the
corners and mismatch samples of the locked limits and judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, `signoff/pending`, which `make check` prints first.

The regulator has no logic: it is always on and nothing is clocked, so no logic bench, logic
flow or logic fault applies.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bias, amplifier, pass device |
| `spice/` | hand-written top level joining the leaves |
| `benches/` | one ngspice testbench per bench of the sign-off configuration |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `sizing/` | genetic algorithm, cost, candidate decks and measurements |
| `runs/` | records of sizing and characterisation runs |
| `doc/` | design review and design failures |
