# Crossings

Each block's shortest benches, run once outside CI on the extracted core (Magic extraction of
`make layout`, through `signoff extract`), at the corners that the specification's ranges allow
beyond the three sign-off corners. In the kit's combined model set ngspice ignores the temperature
coefficient of res_xhigh_po, so the two `_scaled` corners put it back by scaling the length of
every res_xhigh_po segment, Rz included (13 segments in the core, 10 in the bias cell). The
factors, 1.063 at 0 C and 0.894 at 70 C, follow the kit's combined model card for
sky130_fd_pr__res_xhigh_po (about -2.5e-3/K from 25 C). Note that the per-device card under
libs.ref gives -1.47e-3/K (1.038 and 0.939), so these corners take the larger of the kit's two
coefficients.

| Corner | Process | Supply | Temperature | Resistors and capacitors | Resistor length |
|---|---|---|---|---|---|
| ss_cold_typical_passives | ss | 1.4 V | 0 C | typical | x 1 |
| ff_hot_low_supply | ff | 1.4 V | 70 C | low | x 1 |
| ff_hot_high_passives | ff | 1.8 V | 70 C | high | x 1 |
| ss_cold_low_passives | ss | 1.4 V | 0 C | low | x 1 |
| ss_cold_scaled | ss | 1.4 V | 0 C | high | x 1.063 |
| ff_hot_scaled | ff | 1.8 V | 70 C | low | x 0.894 |

`results.txt` holds everything the benches printed. It was made from the repository's root, at
the sizes of runs/size, with

    make netlist layout
    bash runs/crossings/run.sh

which took 17 minutes on 8 cores. In that run the scaling was done by `runs/crossings/prepare.py`
with the factors 1.063 and 0.894 written into it. The scaling has since moved to
`spice/resistor_temperature.py`, which `run.sh` calls and which computes the factors from the card
at each corner's sheet resistance: 1.0672 at 0 C with high passives (2300 ohm/sq) and 0.9011 at
70 C with low ones (1700 ohm/sq). The crossings have not been rerun since that move.

The static start also ran at ss_cold and ff_hot, and the 100 ms supply ramp (`slow_ramp.sp`, 1 uA
into 50 pF) at ss_cold, ff_hot and both scaled corners. The loop bench ran over 30 mismatch samples
at both scaled corners.

## Results

Every block works at every crossing, and every figure is inside the limit of the row it
belongs to. The worst over the six crossing corners is given, from the extracted core.

| Bench | Figure | Worst | Where | Limit |
|---|---|---|---|---|
| static_start | bias within 5% of final after release | 7.12 us | ss_cold_scaled | at most 200 us |
| bias_start | bias within 5% of final after a 100 us ramp | 110.9 us | ss_cold_scaled | at most 200 us |
| regulation | lowest and highest output, nominal | 0.99631 and 1.0014 V | ff_hot_high_passives, ff_hot_scaled | 0.97 to 1.03 V |
| regulation | pass gate above the amplifier's floor | 155 mV | ss_cold_scaled | at least 50 mV |
| loop | phase margin, nominal | 63.9 deg | ff_hot_scaled | at least 45 deg |
| loop | phase margin, lowest of 30 samples | 62.3 deg | ff_hot_scaled | at least 45 deg |
| loop | phase margin, lowest of 30 samples | 80.9 deg | ss_cold_scaled | at least 45 deg |
| psrr | supply rejection at 1 kHz | 32.3 dB | ss_cold_scaled | at least 30 dB |
| load_step | undershoot, 1 to 5 uA into 50 pF | 44.5 mV | ss_cold_scaled | at most 200 mV |
| startup | output within 2% after a 100 us ramp | 125.3 us | ss_cold_scaled | at most 500 us |
| ring | ring decay per period | 0.186 | ss_cold_low_passives | at most 0.25 |
| ring | peak-to-peak 160 to 200 us after the step | 0 uV | every corner | at most 50 uV |

The static start at the two sign-off extremes took 6.83 us at ss_cold and 3.76 us at ff_hot.

On the 100 ms ramp the bias wakes when the supply passes 0.725 V at ss_cold and 0.606 V at
ff_hot, and the rail is within 2% of its final value once the supply reaches 0.990 V and
0.982 V, so the output follows the supply in dropout and never overshoots by more than 0.06 mV.
The scaled corners give nearly the same figures.

| Corner | Bias wakes at | Within 2% at | Final output | Overshoot |
|---|---|---|---|---|
| ss_cold | 51.8 ms, 0.725 V | 70.7 ms, 0.990 V | 0.99995 V | 0.051 mV |
| ff_hot | 33.7 ms, 0.606 V | 54.5 ms, 0.982 V | 1.0013 V | 0.037 mV |
| ss_cold_scaled | 51.8 ms, 0.725 V | 70.7 ms, 0.990 V | 0.99991 V | 0.054 mV |
| ff_hot_scaled | 33.7 ms, 0.606 V | 54.6 ms, 0.982 V | 1.0014 V | 0.033 mV |
