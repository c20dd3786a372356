# Sizing run stopped by a pair unit below the least width

This run, `make size` on 8 cores with six workers (its command is the record's first line), stopped
in its first generation. Its record holds only the command and the throughput check. The input
pair had just been split into two units a side, each of W = pair_w/2, and pair_w still had the
lower bound of 0.5 um, so one random candidate drew units of 0.385 um. No nfet_01v8 model bin
covers that width, and ngspice stopped with "could not find a valid modelname" on
deck00010_tt_s1. The lower bound of pair_w is now 0.9 um. The same change raised the upper
bound of rz_l from 40 to 60 um, since the chosen Rz sat at 39.06 um.
