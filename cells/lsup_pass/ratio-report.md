# lsup_pass: the pass-to-bleed ratio, open loop

Written by `make ratio` (etv/ratio.py); tests/test_3_ratio.py regenerates it and holds every figure
to 1%. The lecture's method (Lecture 9, "Level Restorer Sizing"): the loop opened, the
bleed's gate held at 0 V (fully on), A at 0 V, the pass device's gate at VDDL, PASS starting at VPWR;
the level PASS settles at must lie below the restoring inverter's switching point VM, or the
pass device cannot flip the cell on a falling input. Schematic from cells/lsup_pass/lsup_pass.cdl
and cells/lsup_pass/candidates.toml, the kit's models (libs.tech/combined/sky130.lib.spice), one
ngspice run: section ss, 100 C, VPWR 3.00 V, VDDL 1.60 V (the lowest stated), gmin 1e-18 S.
PASS read 200 ns after the start (settled: it moves less than 0.1 mV after 150 ns).

ratio = (m W / L of the pass device) / (m W / L of the bleed), W and L per finger (nm). A sweep keeps
the candidates' pass and bleed fingers and scales the pass device's finger count m; the settled PASS
depends on nothing else (the inverter's gates draw no current at rest).

| ratio | s1: PASS settled (V) | s2: PASS settled (V) | s3: PASS settled (V) | s4: PASS settled (V) | s5: PASS settled (V) | s6: PASS settled (V) |
|---|---|---|---|---|---|---|
| 0.5 | 2.6446 | 2.6509 | 2.6641 | 2.6653 | 2.6776 | 2.6823 |
| 1 | 2.2150 | 2.2276 | 2.2523 | 2.2634 | 2.2865 | 2.2943 |
| 1.25 | 1.9552 | 1.9701 | 1.9966 | 2.0199 | 2.0449 | 2.0511 |
| 1.5 | 1.6464 | 1.6610 | 1.6776 | 1.7256 | 1.7412 | 1.7367 |
| 1.75 | 1.2697 | 1.2751 | 1.2458 | 1.3352 | 1.2917 | 1.2295 |
| 2 | 0.8910 | 0.8873 | 0.8227 | 0.8875 | 0.8147 | 0.7521 |
| 2.25 | 0.6342 | 0.6299 | 0.5796 | 0.6109 | 0.5670 | 0.5315 |
| 2.5 | 0.4927 | 0.4896 | 0.4560 | 0.4729 | 0.4459 | 0.4235 |
| 3 | 0.3538 | 0.3520 | 0.3326 | 0.3404 | 0.3252 | 0.3119 |
| 4 | 0.2350 | 0.2339 | 0.2231 | 0.2264 | 0.2179 | 0.2102 |
| 6 | 0.1433 | 0.1427 | 0.1370 | 0.1382 | 0.1335 | 0.1292 |
| 8 | 0.1035 | 0.1031 | 0.0992 | 0.0999 | 0.0966 | 0.0936 |

| sweep | pass finger | bleed finger | candidates |
|---|---|---|---|
| s1 | 850/500 | 420/500 | c1, c2, c3, c4, c5, c6, c8 |
| s2 | 850/500 | 840/500 | c7 |
| s3 | 850/500 | 420/750 | c9 |
| s4 | 850/500 | 420/1000 | c10 |
| s5 | 850/500 | 420/1500 | c11 |
| s6 | 850/500 | 420/2000 | c12 |

The restoring inverter's switching point VM (its output equal to its input), a DC sweep of rn and
rp in 0.5 mV steps at the same condition; the threshold ratio, where the settled PASS
meets VM (interpolated in log ratio between the sweep points either side):

| candidates | rn | rp | VM (V) | sweep | threshold ratio |
|---|---|---|---|---|---|
| c1, c6, c8 | 3 x 850/500 | 1 x 420/3500 | 0.8092 | s1 | 2.077 |
| c2 | 3 x 850/500 | 1 x 420/4000 | 0.7991 | s1 | 2.086 |
| c3 | 3 x 850/500 | 1 x 420/3000 | 0.8210 | s1 | 2.065 |
| c4 | 2 x 850/500 | 1 x 420/3500 | 0.8390 | s1 | 2.048 |
| c5 | 4 x 850/500 | 1 x 420/3500 | 0.7888 | s1 | 2.096 |
| c7 | 3 x 850/500 | 1 x 420/3500 | 0.8092 | s2 | 2.073 |
| c9 | 3 x 850/500 | 1 x 420/3500 | 0.8092 | s3 | 2.013 |
| c10 | 3 x 850/500 | 1 x 420/3500 | 0.8092 | s4 | 2.068 |
| c11 | 3 x 850/500 | 1 x 420/3500 | 0.8092 | s5 | 2.005 |
| c12 | 3 x 850/500 | 1 x 420/3500 | 0.8092 | s6 | 1.968 |

Where each candidate sits (PASS settled with its own devices, the same open loop):

| candidate | ratio | threshold | ratio / threshold | PASS settled (V) | VM (V) | PASS below VM |
|---|---|---|---|---|---|---|
| c1 | 6.071 | 2.077 | 2.924 | 0.1413 | 0.8092 | yes |
| c2 | 6.071 | 2.086 | 2.91 | 0.1413 | 0.7991 | yes |
| c3 | 6.071 | 2.065 | 2.94 | 0.1413 | 0.8210 | yes |
| c4 | 8.095 | 2.048 | 3.952 | 0.1022 | 0.8390 | yes |
| c5 | 4.048 | 2.096 | 1.931 | 0.2314 | 0.7888 | yes |
| c6 | 6.071 | 2.077 | 2.924 | 0.1413 | 0.8092 | yes |
| c7 | 3.036 | 2.073 | 1.465 | 0.3455 | 0.8092 | yes |
| c8 | 6.071 | 2.077 | 2.924 | 0.1413 | 0.8092 | yes |
| c9 | 9.107 | 2.013 | 4.524 | 0.0862 | 0.8092 | yes |
| c10 | 12.14 | 2.068 | 5.872 | 0.0636 | 0.8092 | yes |
| c11 | 18.21 | 2.005 | 9.083 | 0.0402 | 0.8092 | yes |
| c12 | 24.29 | 1.968 | 12.34 | 0.0290 | 0.8092 | yes |

The library's etv130_hv__lsup_pass_1 is drawn with c9 (cell.toml, the winner of cells/lsup_pass/candidates.md):
ratio 9.107, 4.524 times its threshold.
