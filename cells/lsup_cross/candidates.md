# lsup_cross: the candidate sizings, drawn, extracted and measured

Written by `make candidates` (etv/candidates.py) from cells/lsup_cross/candidates.toml; each candidate
in build/lsup_cross/candidates/<name>/: drawn on the fewest sites (a GDS of its own), DRC as the
library's (Magic drc(full), the kit's KLayout decks and ours, the cell between tap cells), LVS
against its own CDL, Magic R+C extraction by our recipe, and the shifter proof bench
(etv/shiftbench.py) on that netlist at every [shifter] condition of rules/corners.toml, with each
Liberty corner's stated VDDL range from the ideal ramp and behind the specification's weakest 1.8 V
driver (sky130_fd_sc_hd__o311ai_0): 'offered' when every point flips both ways and no ideal edge slows past
the specification's vddl_range_delay_rel. Devices:
W/L nm per finger x fingers. Delays: 50 % of VDDL on A to 50 % of VPWR on X at
5 fF and 0.2 ns input slew, rise / fall; '-': X did not cross; behind the driver: from its
input at 50 % of VDDL (the same ramp), at the corner's own VDDL. Flips: at every load, both
edges, settled in the window. Lowest VDDL: the bisection's least VDDL that still flips; 'none':
no flip even at its high. Worst SOA: the largest voltage across any two terminals of any
device of each class (hv: thick oxide, lv: 1.8 V; limits lv 1.98 V, hv 5.5 V) over every run.
Input C: the input's charge per volt on each edge, least and most over the corners of the
characterisation index.

Rule (the specification's size sweep): among the candidates clean in DRC and LVS, without an SOA fault, that flip at
tt_025C_3v30 (VDDL 1.80 V) and ss_100C_3v00 (VDDL 1.60 V) and that the bench offers at both Liberty corners,
whose input C one Liberty value can stand for (the most over the least at most 1.2222: their
midpoint then within resim's capacitance limit of both), keep the fastest worst edge (the larger of
rise and fall at 5 fF over both, from the ideal ramp and behind the driver); if none qualifies at
both, the same at tt_025C_3v30 alone. A tie
goes to the first listed.
ss_n40C_3v00: its lowest VDDL only, reported, not ruled on: the least of any candidate is 1.256 V;
14 of 14 candidates flip there at VDDL 1.60 V.

| candidate | in | pass | p1 | p2 | on | op | sites | area (um2) | DRC | LVS | worst SOA (V) | tt_025C_3v30 rise / fall (ps) | ss_100C_3v00 rise / fall (ps) | tt_025C_3v30 behind the driver rise / fall (ps) | ss_100C_3v00 behind the driver rise / fall (ps) | flips tt_025C_3v30 / ss_100C_3v00 | offered tt_025C_3v30 / ss_100C_3v00 | lowest VDDL tt_025C_3v30 / ss_100C_3v00 / ss_n40C_3v00 (V) | input C (fF) tt_025C_3v30 / ss_100C_3v00 | worst edge (ps) | qualifies |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1 | 850/500 x2 | 850/500 x4 | 700/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.702 | 330.8 / 373.3 | 477.3 / 504.3 | 1215.3 / 1063.7 | 1868.1 / 4015.3 | yes / yes | yes / no | 1.185 / 1.141 / 1.290 | rise 11.64-11.83, fall 23.93-31.01 / rise 11.45-11.71, fall 24.38-29.89 | 4015.3 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c2 | 850/500 x2 | 850/500 x5 | 700/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 16 | 31.26 | clean | match | hv 3.716 | 330.4 / 368.9 | 476.7 / 497.9 | 1300.7 / 1067.2 | 1997.6 / 3598.2 | yes / yes | yes / no | 1.187 / 1.142 / 1.290 | rise 12.77-13.03, fall 26.10-32.73 / rise 12.54-12.88, fall 26.58-31.81 | 3598.2 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c3 | 850/500 x2 | 850/500 x4 | 840/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.693 | 344.0 / 350.5 | 506.6 / 470.7 | 1257.2 / 1019.1 | 1949.4 / 3672.8 | yes / yes | yes / no | 1.232 / 1.182 / 1.329 | rise 11.76-11.97, fall 23.68-30.66 / rise 11.57-11.83, fall 24.10-29.57 | 3672.8 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c4 | 850/500 x2 | 850/500 x4 | 600/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.710 | 321.3 / 397.2 | 457.7 / 539.7 | 1184.7 / 1106.2 | 1810.5 / 4338.5 | yes / yes | yes / no | 1.147 / 1.105 / 1.256 | rise 11.53-11.73, fall 24.26-31.42 / rise 11.34-11.61, fall 24.74-30.27 | 4338.5 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c5 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.698 | 336.1 / 362.9 | 488.1 / 490.0 | 1232.5 / 1043.5 | 1899.3 / 3885.9 | yes / yes | yes / no | 1.204 / 1.156 / 1.304 | rise 11.69-11.89, fall 23.81-30.84 / rise 11.50-11.76, fall 24.26-29.75 | 3885.9 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c6 | 850/500 x2 | 850/500 x4 | 840/500 x1 | 420/500 x1 | 850/500 x1 | 1200/500 x1 | 14 | 27.35 | clean | match | hv 3.693 | 323.8 / 364.6 | 477.6 / 490.1 | 1238.1 / 1051.3 | 1920.1 / 3820.3 | yes / yes | yes / no | 1.232 / 1.184 / 1.329 | rise 11.80-12.00, fall 23.92-31.00 / rise 11.61-11.86, fall 24.32-29.85 | 3820.3 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c7 | 850/500 x2 | 850/500 x4 | 700/500 x1 | 600/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 333.3 / 389.2 | 480.7 / 528.0 | 1219.9 / 2566.7 | - / - | yes / yes | yes / no | 1.179 / 1.133 / 1.287 | rise 11.67-11.88, fall 26.74-37.45 / rise 11.47-11.75, fall 27.58-35.94 | - | no: not offered at ss_100C_3v00, input C spread |
| c8 | 850/500 x2 | 850/500 x4 | 700/500 x1 | 420/500 x1 | 850/500 x1 | 1200/500 x1 | 14 | 27.35 | clean | match | hv 3.702 | 310.6 / 389.8 | 448.5 / 526.9 | 1196.5 / 1099.8 | 1839.1 / 4188.6 | yes / yes | yes / no | 1.185 / 1.141 / 1.290 | rise 11.67-11.86, fall 24.21-31.40 / rise 11.48-11.73, fall 24.65-30.21 | 4188.6 (ss_100C_3v00 fall behind the driver) | no: not offered at ss_100C_3v00, input C spread |
| c9 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/700 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 342.6 / 365.2 | 501.8 / 492.8 | 1251.4 / 838.5 | 1935.6 / 1844.7 | yes / yes | yes / yes | 1.219 / 1.170 / 1.310 | rise 11.86-11.98, fall 22.63-27.56 / rise 11.67-11.85, fall 22.87-26.75 | 1935.6 (ss_100C_3v00 rise behind the driver) | yes |
| c10 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/800 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.700 | 344.9 / 366.6 | 506.4 / 494.9 | 1257.0 / 799.1 | 1944.7 / 1620.0 | yes / yes | yes / yes | 1.224 / 1.171 / 1.310 | rise 11.91-12.01, fall 22.27-26.55 / rise 11.71-11.87, fall 22.59-25.88 | 1944.7 (ss_100C_3v00 rise behind the driver) | yes |
| c11 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/900 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.707 | 347.7 / 368.4 | 511.8 / 497.6 | 1262.7 / 774.6 | 1956.1 / 1514.8 | yes / yes | yes / yes | 1.230 / 1.178 / 1.313 | rise 11.96-12.04, fall 22.04-25.82 / rise 11.77-11.91, fall 22.27-25.24 | 1956.1 (ss_100C_3v00 rise behind the driver) | yes |
| c12 | 850/500 x2 | 850/500 x4 | 840/500 x1 | 420/800 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 353.7 / 353.5 | 527.6 / 474.6 | 1284.3 / 784.5 | 2001.7 / 1588.4 | yes / yes | yes / yes | 1.252 / 1.199 / 1.335 | rise 11.98-12.08, fall 22.26-26.52 / rise 11.78-11.95, fall 22.55-25.84 | 2001.7 (ss_100C_3v00 rise behind the driver) | yes |
| c13 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/800 x1 | 850/500 x1 | 1000/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 334.3 / 373.2 | 490.2 / 504.1 | 1245.9 / 808.9 | 1926.3 / 1637.7 | yes / yes | yes / yes | 1.224 / 1.171 / 1.310 | rise 11.92-12.02, fall 22.35-26.67 / rise 11.72-11.89, fall 22.66-25.97 | 1926.3 (ss_100C_3v00 rise behind the driver) | yes |
| c14 | 850/500 x2 | 850/500 x5 | 760/500 x1 | 420/800 x1 | 850/500 x1 | 840/500 x1 | 16 | 31.26 | clean | match | hv 3.713 | 344.1 / 363.4 | 504.9 / 490.4 | 1341.6 / 826.0 | 2072.4 / 1663.2 | yes / yes | yes / yes | 1.227 / 1.173 / 1.310 | rise 13.06-13.21, fall 24.47-28.53 / rise 12.82-13.05, fall 24.84-28.00 | 2072.4 (ss_100C_3v00 rise behind the driver) | yes |

Winner: **c13**: the fastest worst edge, 1926.3 ps (ss_100C_3v00 rise behind the driver), among the
candidates that qualify at tt_025C_3v30 and ss_100C_3v00.

Series pass stages: every candidate has one (N = 1: the pass device's fingers are in parallel),
so the Elmore estimate N(N+1)/2 is 1 for each and there is nothing to set beside the measured
delays; cells/lsup_pass/screening.md compares N = 2..8 series gates (schematic, the weak pMOS) with N(N+1)/2.
