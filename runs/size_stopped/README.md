# Sizing run stopped by ngspice

`python -m sizing --population 32 --generations 40 --batch 8 --workers 8 --seed 1`, stopped in
generation 2 by an ngspice error in one candidate's load-step transient (doc/failures.rst). The
record holds what was written before the stop.
