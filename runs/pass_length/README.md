# Pass device length

Off current (Vsg = 0, source at 1.8 V, drain at 1.0 V) and on current (Vsg = 0.8 V, source at 1.4 V, drain at 1.0 V) of a 10 um pfet_01v8 at L = 0.15, 0.16, 0.17, 0.18 and 0.20 um, schematic level, one operating point at ff 70 C and one at ss 0 C with the kit's combined models. `result.txt` holds the printed currents (devices a to e in that order). It was made with

    for c in "ff 70" "ss 0"; do set -- $c
      (head -1 pass_length.sp; echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1"; echo ".temp $2"; tail -n +2 pass_length.sp) > /tmp/pl_$1.sp
      ngspice -b /tmp/pl_$1.sp
    done
