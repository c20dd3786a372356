Design failures
===============

Each entry gives what failed, why, and what was changed.

Start-up leaker current
-----------------------

The bias cell's start-up was first drawn with a weak always-on pfet leaker of about 10 nA that
charges the injector's gate while the core is off. No pfet_01v8 gives that current from a gate
at vss: the longest model bin is L = 20 um, and a 0.42 um by 20 um device carries 0.49 to
0.61 uA at 1.8 V over the corners (runs/leaker_current, schematic). A first try at
L = 100 um stopped ngspice with "could not find a valid modelname", since no bin covers it.

Fix: the leaker is now an off pfet_01v8 (gate at vdd, 0.42 um by 0.15 um), which leaks 46 pA
at tt and 6.7 nA at ff 70 C, so it costs nothing in the quiescent budget. It alone is far too
weak at ss 0 C (0.2 pA), so a 5 um by 5 um MIM capacitor from vdd couples the supply ramp onto
the injector's gate, and the sense devices pull that node low once the core runs. A supply ramp
much slower than 100 us, where only the leakage is left to start the core at ss 0 C, has not
been simulated.
