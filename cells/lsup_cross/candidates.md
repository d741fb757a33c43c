# lsup_cross: the candidate sizings, drawn, extracted and measured

Written by `make candidates` (etv/candidates.py) from cells/lsup_cross/candidates.toml; each candidate
in build/lsup_cross/candidates/<name>/: drawn on the fewest sites (a GDS of its own), DRC as the
library's (Magic drc(full), the kit's KLayout decks and ours, the cell between tap cells), LVS
against its own CDL, Magic R+C extraction by our recipe, and the shifter proof bench
(etv/shiftbench.py) on that netlist at every [shifter] condition of rules/corners.toml. Devices:
W/L nm per finger x fingers. Delays: 50 % of VDDL on A to 50 % of VPWR on X at
5 fF and 0.2 ns input slew, rise / fall; '-': X did not cross. Flips: at every load, both
edges, settled in the window. Lowest VDDL: the bisection's least VDDL that still flips; 'none':
no flip even at its high. Worst SOA: the largest voltage across any two terminals of any
device of each class (hv: thick oxide, lv: 1.8 V; limits lv 1.98 V, hv 5.5 V) over every run.
Input C: the input's charge per volt on each edge, least and most over the corners of the
characterisation index.

Rule (the specification's size sweep): among the candidates clean in DRC and LVS, without an SOA fault, that flip at
tt_025C_3v30 (VDDL 1.80 V) and ss_100C_3v00 (VDDL 1.60 V),
whose input C one Liberty value can stand for (the most over the least at most 1.2222: their
midpoint then within resim's capacitance limit of both), keep the fastest worst edge (the larger of
rise and fall at 5 fF over both); if none flips at ss_100C_3v00, the same at tt_025C_3v30 alone. A tie
goes to the first listed.
ss_n40C_3v00: its lowest VDDL only, reported, not ruled on: the least of any candidate is 1.256 V;
14 of 14 candidates flip there at VDDL 1.60 V.

| candidate | in | pass | p1 | p2 | on | op | sites | area (um2) | DRC | LVS | worst SOA (V) | tt_025C_3v30 rise / fall (ps) | ss_100C_3v00 rise / fall (ps) | flips tt_025C_3v30 / ss_100C_3v00 | lowest VDDL tt_025C_3v30 / ss_100C_3v00 / ss_n40C_3v00 (V) | input C (fF) tt_025C_3v30 / ss_100C_3v00 | worst edge (ps) | qualifies |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1 | 850/500 x2 | 850/500 x4 | 700/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.702 | 330.8 / 373.3 | 477.3 / 504.3 | yes / yes | 1.185 / 1.141 / 1.290 | rise 11.64-11.83, fall 23.93-31.01 / rise 11.45-11.71, fall 24.38-29.89 | 504.3 (ss_100C_3v00 fall) | no: input C spread |
| c2 | 850/500 x2 | 850/500 x5 | 700/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 16 | 31.26 | clean | match | hv 3.716 | 330.4 / 368.9 | 476.7 / 497.9 | yes / yes | 1.187 / 1.142 / 1.290 | rise 12.77-13.03, fall 26.10-32.73 / rise 12.54-12.88, fall 26.58-31.81 | 497.9 (ss_100C_3v00 fall) | no: input C spread |
| c3 | 850/500 x2 | 850/500 x4 | 840/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.693 | 344.0 / 350.5 | 506.6 / 470.7 | yes / yes | 1.232 / 1.182 / 1.329 | rise 11.76-11.97, fall 23.68-30.66 / rise 11.57-11.83, fall 24.10-29.57 | 506.6 (ss_100C_3v00 rise) | no: input C spread |
| c4 | 850/500 x2 | 850/500 x4 | 600/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.710 | 321.3 / 397.2 | 457.7 / 539.7 | yes / yes | 1.147 / 1.105 / 1.256 | rise 11.53-11.73, fall 24.26-31.42 / rise 11.34-11.61, fall 24.74-30.27 | 539.7 (ss_100C_3v00 fall) | no: input C spread |
| c5 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.698 | 336.1 / 362.9 | 488.1 / 490.0 | yes / yes | 1.204 / 1.156 / 1.304 | rise 11.69-11.89, fall 23.81-30.84 / rise 11.50-11.76, fall 24.26-29.75 | 490.0 (ss_100C_3v00 fall) | no: input C spread |
| c6 | 850/500 x2 | 850/500 x4 | 840/500 x1 | 420/500 x1 | 850/500 x1 | 1200/500 x1 | 14 | 27.35 | clean | match | hv 3.693 | 323.8 / 364.6 | 477.6 / 490.1 | yes / yes | 1.232 / 1.184 / 1.329 | rise 11.80-12.00, fall 23.92-31.00 / rise 11.61-11.86, fall 24.32-29.85 | 490.1 (ss_100C_3v00 fall) | no: input C spread |
| c7 | 850/500 x2 | 850/500 x4 | 700/500 x1 | 600/500 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 333.3 / 389.2 | 480.7 / 528.0 | yes / yes | 1.179 / 1.133 / 1.287 | rise 11.67-11.88, fall 26.74-37.45 / rise 11.47-11.75, fall 27.58-35.94 | 528.0 (ss_100C_3v00 fall) | no: input C spread |
| c8 | 850/500 x2 | 850/500 x4 | 700/500 x1 | 420/500 x1 | 850/500 x1 | 1200/500 x1 | 14 | 27.35 | clean | match | hv 3.702 | 310.6 / 389.8 | 448.5 / 526.9 | yes / yes | 1.185 / 1.141 / 1.290 | rise 11.67-11.86, fall 24.21-31.40 / rise 11.48-11.73, fall 24.65-30.21 | 526.9 (ss_100C_3v00 fall) | no: input C spread |
| c9 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/700 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 342.6 / 365.2 | 501.8 / 492.8 | yes / yes | 1.219 / 1.170 / 1.310 | rise 11.86-11.98, fall 22.63-27.56 / rise 11.67-11.85, fall 22.87-26.75 | 501.8 (ss_100C_3v00 rise) | yes |
| c10 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/800 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.700 | 344.9 / 366.6 | 506.4 / 494.9 | yes / yes | 1.224 / 1.171 / 1.310 | rise 11.91-12.01, fall 22.27-26.55 / rise 11.71-11.87, fall 22.59-25.88 | 506.4 (ss_100C_3v00 rise) | yes |
| c11 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/900 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.707 | 347.7 / 368.4 | 511.8 / 497.6 | yes / yes | 1.230 / 1.178 / 1.313 | rise 11.96-12.04, fall 22.04-25.82 / rise 11.77-11.91, fall 22.27-25.24 | 511.8 (ss_100C_3v00 rise) | yes |
| c12 | 850/500 x2 | 850/500 x4 | 840/500 x1 | 420/800 x1 | 850/500 x1 | 840/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 353.7 / 353.5 | 527.6 / 474.6 | yes / yes | 1.252 / 1.199 / 1.335 | rise 11.98-12.08, fall 22.26-26.52 / rise 11.78-11.95, fall 22.55-25.84 | 527.6 (ss_100C_3v00 rise) | yes |
| c13 | 850/500 x2 | 850/500 x4 | 760/500 x1 | 420/800 x1 | 850/500 x1 | 1000/500 x1 | 14 | 27.35 | clean | match | hv 3.699 | 334.3 / 373.2 | 490.2 / 504.1 | yes / yes | 1.224 / 1.171 / 1.310 | rise 11.92-12.02, fall 22.35-26.67 / rise 11.72-11.89, fall 22.66-25.97 | 504.1 (ss_100C_3v00 fall) | yes |
| c14 | 850/500 x2 | 850/500 x5 | 760/500 x1 | 420/800 x1 | 850/500 x1 | 840/500 x1 | 16 | 31.26 | clean | match | hv 3.713 | 344.1 / 363.4 | 504.9 / 490.4 | yes / yes | 1.227 / 1.173 / 1.310 | rise 13.06-13.21, fall 24.47-28.53 / rise 12.82-13.05, fall 24.84-28.00 | 504.9 (ss_100C_3v00 rise) | yes |

Winner: **c9**: the fastest worst edge, 501.8 ps (ss_100C_3v00 rise), among the
candidates that qualify at tt_025C_3v30 and ss_100C_3v00.

Series pass stages: every candidate has one (N = 1: the pass device's fingers are in parallel),
so the Elmore estimate N(N+1)/2 is 1 for each and there is nothing to set beside the measured
delays; cells/lsup_pass/screening.md compares N = 2..8 series gates (schematic, the weak pMOS) with N(N+1)/2.
