# Start-up leaker currents

Drain current at 1.8 V of three leaker candidates, schematic level, one operating point per corner (tt 27 C, ss 0 C, ff 70 C) with the kit's combined models. `result.txt` holds the printed currents. It was made with

    for c in "tt 27" "ss 0" "ff 70"; do set -- $c
      (echo "* $1"; echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1"; echo ".temp $2"; tail -n +2 leaker.sp) > /tmp/leak_$1.sp
      ngspice -b /tmp/leak_$1.sp | grep '^i('
    done

The off devices are 10 um wide. Scaled to the 0.42 um off pfet_01v8 used in the bias cell, they give 46 pA at tt, 0.2 pA at ss 0 C and 6.7 nA at ff 70 C.
