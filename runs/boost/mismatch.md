# Big step over 30 mismatch samples

Written by runs/boost/mismatch_record.py at commit 63f0f6b, 2026-12-25: the
extracted core, worst copy of the bench in each sample; least, mean and greatest over the samples.

| Row | Unit | Corner | Samples | Least | Mean | Greatest |
|---|---|---|---|---|---|---|
| Undershoot, 5 pF | mV | tt | 30 | 330.5 | 361.1 | 383.5 |
| Undershoot, 5 pF | mV | ss_cold | 30 | 420.2 | 449.5 | 469.1 |
| Undershoot, 5 pF | mV | ff_hot | 30 | 300.1 | 330.6 | 351.9 |
| Undershoot, 50 pF | mV | tt | 30 | 270.2 | 299.5 | 343.6 |
| Undershoot, 50 pF | mV | ss_cold | 30 | 346.7 | 373.2 | 409.8 |
| Undershoot, 50 pF | mV | ff_hot | 30 | 240.5 | 267.4 | 304.6 |
| Overshoot, either edge | mV | tt | 30 | 264.3 | 291.6 | 319.7 |
| Overshoot, either edge | mV | ss_cold | 30 | 278 | 303.7 | 329.5 |
| Overshoot, either edge | mV | ff_hot | 30 | 234.6 | 263.1 | 289.8 |
| Recovery, either edge | us | tt | 30 | 16.15 | 18.36 | 20.66 |
| Recovery, either edge | us | ss_cold | 30 | 12.4 | 17.02 | 20.16 |
| Recovery, either edge | us | ff_hot | 30 | 13.67 | 15.34 | 17.96 |
| Ring decay per period |  | tt | 30 | 0.1862 | 0.6283 | 3.059 |
| Ring decay per period |  | ss_cold | 30 | 0.1381 | 0.7984 | 2.634 |
| Ring decay per period |  | ff_hot | 30 | 0.1792 | 0.5968 | 1.78 |
| Supply current after the step against before | nA | tt | 30 | 0.001 | 0.0088 | 0.015 |
| Supply current after the step against before | nA | ss_cold | 30 | 0.005 | 0.0819 | 0.174 |
| Supply current after the step against before | nA | ff_hot | 30 | 0 | 0.002833 | 0.009 |
