# leith-rail

leith-rail is a capacitor-less low-dropout regulator for SKY130. It holds a 1.0 V always-on rail
for an energy-harvesting sensor hub from a 1.4 to 1.8 V supply, with 1 to 100 uA of load and
5 to 50 pF of rail capacitance, from 0 to 70 C, and draws 0.34 uA itself at the typical corner. An NMOS-input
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

Every figure below comes from one `signoff run signoff/leith_rail.toml` of the sizes in `runs/size`, made on 2026-12-24 on the schematic netlists with estimated wire loads; nothing is extracted yet. Worst is the worst value over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.8 V, 70 C, low), and over 30 mismatch samples where the row says so. The last three rows are the project's own checks that the bias, the gate drive and the start-up are alive.

| Row | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Quiescent current at no load, 1.8 V | at most 0.8 uA | 0.3393 uA | tt | met | schematic, signoff run 2026-12-24 |
| Quiescent current at no load, 1.8 V (stretch) | at most 0.4 uA | 0.3393 uA | tt | met (stretch) | schematic, signoff run 2026-12-24 |
| Output at 1.8 V and 10 uA, typical corner | at least 0.97, at most 1.03 V | 0.9988 V | tt | met | schematic, signoff run 2026-12-24 |
| Output at 1.8 V and 10 uA | at least 0.97, at most 1.03 V | 0.9987 V | ss_cold | met | schematic, signoff run 2026-12-24 |
| Highest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean plus three sigma | at least 0.97, at most 1.03 V | 1.011 V | ff_hot, 3sigma of 30 samples | met | schematic, signoff run 2026-12-24 |
| Lowest output over 1.4 to 1.8 V and 1 to 100 uA, untrimmed, mean minus three sigma | at least 0.97, at most 1.03 V | 0.9871 V | ff_hot, 3sigma of 30 samples | met | schematic, signoff run 2026-12-24 |
| Phase margin over 1 to 100 uA and 5 to 50 pF, Middlebrook double injection | at least 45 deg | 50.13 deg | ff_hot | met | schematic, signoff run 2026-12-24 |
| Output within 2% of final after a 0 to 1.8 V supply ramp of 100 us, reference present | at most 500 us | 103.5 us | ss_cold vdd=1.8 | met | schematic, signoff run 2026-12-24 |
| Bias current within 5% of final after a supply ramp of 100 us to the corner's supply | at most 200 us | 76.73 us | ss_cold | met | schematic, signoff run 2026-12-24 |
| Supply rejection at 1 kHz, 10 uA load | at least 30 dB | 36.82 dB | ss_cold | met | schematic, signoff run 2026-12-24 |
| Undershoot for a 1 to 5 uA load step with 5 us edges into 50 pF | at most 200 mV | 38.8 mV | ss_cold | met | schematic, signoff run 2026-12-24 |
| Model against transistors, DC output at 10 uA | at most 5 mV | not measured | - | not measured | model bench not built (third release) |
| Output noise from 10 Hz to 100 kHz at 10 uA, estimated from .noise densities | at most 300 uV | not measured | - | not measured (stretch) | model bench not built (third release) |
| Mirrored bias unit current after start-up, 0.5 to 2 times its 15.7 nA design value at tt | at least 7.85, at most 31.4 nA | 11.39 nA | ss_cold | met | schematic, signoff run 2026-12-24 |
| Pass gate above the amplifier's output floor at 1.4 V and 100 uA | at least 50 mV | 146.5 mV | ss_cold | met | schematic, signoff run 2026-12-24 |
| Output at the end of the start-up run | at least 0.98, at most 1.02 V | 0.9969 V | ss_cold | met | schematic, signoff run 2026-12-24 |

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
then runs `make check`. `make size` repeats the sizing run (73 minutes on 8 cores for runs/size).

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
