# Test cases

The folder `deck_tt_batch2` is generated. `build/venv/bin/python tests/cases/make_deck_case.py` wrote it from one real sizing deck at tt (seed 1, two mismatch copies, the first release's chosen sizes, which `tests/test_evaluate.py` holds as GENES), keeping the ngspice log and the three tables that the evaluation reads, gzipped. After a change to the deck, run the script again and retype the figures that `tests/test_evaluate.py` expects.

The stored outputs predate the start-up stack's change from L = 20 um to 19.5 um. The tests take
them as given, and only the gate-area ratio and the cost follow the present constants.
