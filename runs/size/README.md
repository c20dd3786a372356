# Sizing run

These are the sizes that the schematics and the layout scripts follow. The run was made on
8 cores, with six decks at a time beside other work, from commit 1b12329 in a clean work tree:

    python -m sizing --population 32 --generations 14 --batch 8 --workers 6 --seed 1 --start runs/size/chosen.json

Its start point was the first release's chosen sizes (runs/size_first_release/chosen.json, then
at runs/size/chosen.json). `record.jsonl` has one JSON line per entry: the command with its
counts, the commit and the circuit constants, the throughput check, one line per generation,
the result and a summary. `stdout.txt` is what the run printed. `chosen.json` holds the chosen
genes, and tests/test_schematic_sizes.py fails if the schematics differ from it.

What changed from the first release's run:

- The start-up is the static stack of the bias cell, and the input pair and mirror load are
  split into two units a side for the common-centroid layout.
- The ss_cold and ff_hot decks scale every res_xhigh_po length by 1.063 and 0.894, since
  ngspice drops the resistor's temperature coefficient.
- The phase floor is 50 deg, 5 deg above the specification's, to leave room for extraction.

The run took 39 minutes for 144 evaluations and 489 decks (3912 circuits). The best cost fell
from 3.46e-6 to 2.57e-6 by generation 6 and did not move after that. Against the first
release's 4.50e-6 (scored without scaled resistors, with a 45 deg floor), the chosen candidate
has a worst phase margin over the batch of 60.4 deg at ff_hot with scaled resistors, where the
first release's sizes gave 46.1 deg. Its worst supply rejection is 30.25 dB, at ss_cold with
the resistors scaled, which sits on the floor of 30 dB; the sizing has no room on that floor.
Iq is 0.354 uA at tt and the undershoot 57 mV (mean plus three sigma). Figures are from the
schematic-level netlists that sizing/circuit.py writes, with mismatch.

After the run the start-up stack was shortened from L = 20 um to 19.5 um, because the kit's ss
parameters for the bin at 20 um are refused by ngspice outside its hsa compatibility mode. The
record's constants still say 20 um. The change raises the stack's current by about 2.5%.

The boost cell was added to the candidate circuit after this run, at fixed sizes. Its devices now
count in the cost's gate area, and its 0.21 um2 kick switches set the smallest gate, so a rerun
would weigh gate area differently. The chosen sizes were not moved, and no sizing run has been
made with the boost.
