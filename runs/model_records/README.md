# Model records

The model's records that take too long for CI, run on the extracted blocks (Magic extraction of
`make layout`, through `signoff extract`) with the same model bench that CI runs, `python -m
model`. Each record is written by `run.py` and holds the commands that made it, its commit, its
run time and a Failures section, which lists every run that printed no figures.

| Record | Command | What it holds |
|---|---|---|
| `temperature.md` | `make model_temperature` | output error, line and load regulation at tt, ss and ff from 0 to 70 C in 10 C steps, with the full bench against the extracted regulator at ss 0 C and ff 70 C |
| `mismatch.md` | `make model_mismatch` | the same figures over 300 mismatch samples at tt, with the full bench against the extracted regulator over the first 30 |

The temperature corners use the same supplies and resistor and capacitor corners as the sign-off
corners (tt at 1.8 V, ss at 1.4 V with high passives, ff at 1.8 V with low ones). ngspice drops
the temperature coefficient of res_xhigh_po, so `run.py` scales every res_xhigh_po length in the
extracted netlists to each temperature, on the quadratic through 1.063 at 0 C, 1 at 27 C and
0.894 at 70 C, the factors used in `runs/crossings`.

Both records leave their runs under `build/model_records/`. The temperature record takes about
half a minute on 8 cores, the mismatch record about four minutes.

In a mismatch sample, ngspice draws each device's mismatch in the order of the netlist that it
simulates. The block decks and the regulator deck hold their devices in different orders, so the
same seed gives them different draws, and the model and the extracted regulator agree as
distributions over the batch rather than sample by sample. The mismatch record compares the mean
and sigma of the two.
