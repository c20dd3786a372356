# Model records

These are the model's records that take too long for CI. They run on the extracted blocks (Magic
extraction of `make layout`, through `signoff extract`) with the same model bench that CI runs,
`python -m model`. Each record holds the commands that made it, its commit, its run time and a
Failures section, which lists every run that printed no figures.

| Record | Command | What it holds |
|---|---|---|
| `temperature.md` | `make model_temperature` | output error, line and load regulation at tt, ss and ff from 0 to 70 C in 10 C steps, with the full bench against the extracted regulator at ss 0 C and ff 70 C |
| `mismatch.md` | `make model_mismatch` | the same figures over 300 mismatch samples at tt, with the full bench against the extracted regulator over the first 30 |

The generator is `model/records.py`, which the two make targets run as
`python -m model.records temperature` and `python -m model.records mismatch`. Both records leave
their runs under `build/model_records/`. The temperature record takes about half a minute on
8 cores, the mismatch record about four minutes.

The temperature corners use the same supplies and resistor and capacitor corners as the sign-off
corners (tt at 1.8 V, ss at 1.4 V with high passives, ff at 1.8 V with low ones). ngspice drops
the temperature coefficient of res_xhigh_po, so every res_xhigh_po length in the extracted
netlists is scaled to the corner's temperature by `spice/resistor_temperature.py`, from the
coefficients of the kit's combined model card at the sheet resistance of the corner's passives
(2000 ohm/sq typical, 2300 high, 1700 low). The factor at tt is 1.0634 at 0 C, 0.9951 at 27 C and
0.8943 at 70 C; ss runs 1.0672 at 0 C and ff 0.9011 at 70 C. The corners, supplies, passives and
the temperature span come from `signoff/leith_rail.limits.toml`, as does the spot check's batch
of 30 samples, the three-sigma output rows' own.

## The committed records

Both records in this folder were made at commit c695aae by `make model_temperature` and
`make model_mismatch`, whose generator was then `runs/model_records/run.py`. That generator
scaled the resistor lengths on a quadratic through 1.063 at 0 C, 1 at 27 C and 0.894 at 70 C, so
the mismatch record's netlists at 27 C were not scaled at all. Apart from the scale, the present
generator computes the same figures, so a rerun will differ from these records by what the small
change of factors moves.

## Mismatch samples

In a mismatch sample, ngspice draws each device's mismatch in the order of the netlist that it
simulates. The block decks and the regulator deck hold their devices in different orders, so the
same seed gives them different draws, and the model and the extracted regulator agree as
distributions over the batch rather than sample by sample. The mismatch record compares the mean
and sigma of the two.
