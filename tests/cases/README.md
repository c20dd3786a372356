# Test cases

The folder `deck_tt_batch2` is generated. `build/venv/bin/python tests/cases/make_deck_case.py` wrote it from one real sizing deck at tt (seed 1, two mismatch copies, the first release's chosen sizes, which `tests/test_evaluate.py` holds as GENES), keeping the ngspice log and the three tables that the evaluation reads, gzipped. After a change to the deck, run the script again and retype the figures that `tests/test_evaluate.py` expects.

The stored outputs predate the start-up stack's change from L = 20 um to 19.5 um. The tests take
them as given, and only the gate-area ratio and the cost follow the present constants.

The other cases are made up, with answers worked by hand in the tests that read them:

- `kit/` holds a combined model set cut down to its res_xhigh_po sheets, 1000 ohm/sq typical and
  1000 +/- 0.5 x 400 at the high and low corners.
- `tc/` is a tc configuration of three corners with extractions of the bias, amplifier and pass
  cells; `resistor_bodies.toml` gives their body counts and the core's, and
  `resistor_bodies_short.toml` leaves the pass cell out.
- `strips/` holds resistor strips without a length on their own line.
- `limits/records.limits.toml` gives the model records supplies, temperatures and a batch that
  differ from the sign-off file's.
