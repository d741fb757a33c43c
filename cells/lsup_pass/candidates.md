# lsup_pass: the candidate sizings, drawn, extracted and measured

Written by `make candidates` (etv/candidates.py) from cells/lsup_pass/candidates.toml; each candidate
in build/lsup_pass/candidates/<name>/: drawn on the fewest sites (a GDS of its own), DRC as the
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
ss_n40C_3v00: its lowest VDDL only, reported, not ruled on: the least of any candidate is 1.971 V;
no candidate flips there at VDDL 1.60 V.

| candidate | pass | rn | rp | bleed | on | op | sites | area (um2) | DRC | LVS | worst SOA (V) | tt_025C_3v30 rise / fall (ps) | ss_100C_3v00 rise / fall (ps) | tt_025C_3v30 behind the driver rise / fall (ps) | ss_100C_3v00 behind the driver rise / fall (ps) | flips tt_025C_3v30 / ss_100C_3v00 | offered tt_025C_3v30 / ss_100C_3v00 | lowest VDDL tt_025C_3v30 / ss_100C_3v00 / ss_n40C_3v00 (V) | input C (fF) tt_025C_3v30 / ss_100C_3v00 | worst edge (ps) | qualifies |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.737 | 4181.1 / 1975.6 | 12166.3 / 3047.9 | - / - | - / - | yes / yes | no / no | 1.647 / 1.545 / 1.974 | rise 10.67-10.67, fall 76.48-86.66 / rise 10.76-10.77, fall 82.03-88.78 | - | no: not offered at tt_025C_3v30 |
| c2 | 850/500 x3 | 850/500 x3 | 420/4000 x1 | 420/500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.749 | 4235.2 / 2220.3 | 12010.0 / 3431.4 | - / - | - / - | yes / yes | no / no | 1.642 / 1.542 / 1.971 | rise 11.08-11.08, fall 84.82-95.05 / rise 11.16-11.17, fall 91.09-98.05 | - | no: not offered at tt_025C_3v30 |
| c3 | 850/500 x3 | 850/500 x3 | 420/3000 x1 | 420/500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.720 | 4162.6 / 1733.5 | 12523.7 / 2668.2 | - / - | - / - | yes / yes | no / no | 1.653 / 1.551 / 1.978 | rise 10.24-10.24, fall 68.22-78.38 / rise 10.35-10.36, fall 73.05-79.64 | - | no: not offered at tt_025C_3v30 |
| c4 | 850/500 x4 | 850/500 x2 | 420/3500 x1 | 420/500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.826 | 4490.9 / 1766.0 | 13379.1 / 2684.9 | - / - | - / - | yes / yes | no / no | 1.659 / 1.557 / 1.980 | rise 11.08-11.08, fall 70.07-78.80 / rise 11.24-11.25, fall 74.52-80.27 | - | no: not offered at tt_025C_3v30 |
| c5 | 850/500 x2 | 850/500 x4 | 420/3500 x1 | 420/500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.646 | 4383.6 / 2190.5 | 12849.9 / 3442.1 | - / - | - / - | yes / yes | no / no | 1.650 / 1.551 / 1.978 | rise 9.62-9.62, fall 82.61-93.76 / rise 9.63-9.64, fall 89.63-95.96 | - | no: not offered at tt_025C_3v30 |
| c6 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/500 x1 | 420/500 x1 | 840/500 x1 | 16 | 31.26 | clean | match | hv 3.722 | 4171.0 / 2199.8 | 12199.2 / 3383.5 | - / - | - / - | yes / yes | no / no | 1.647 / 1.545 / 1.974 | rise 10.67-10.67, fall 79.76-89.61 / rise 10.77-10.77, fall 85.48-92.01 | - | no: not offered at tt_025C_3v30 |
| c7 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 840/500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.640 | 4054.9 / 2174.0 | 11599.8 / 3491.7 | - / - | - / - | yes / yes | no / no | 1.642 / 1.540 / 1.974 | rise 10.72-10.72, fall 129.14-152.77 / rise 10.80-10.81, fall 147.72-162.89 | - | no: not offered at tt_025C_3v30 |
| c8 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/500 x1 | 850/500 x1 | 1690/500 x1 | 16 | 31.26 | clean | match | hv 3.686 | 4410.7 / 2563.0 | 12758.3 / 3909.5 | - / - | - / - | yes / yes | no / no | 1.648 / 1.548 / 1.977 | rise 10.68-10.69, fall 89.25-99.47 / rise 10.78-10.78, fall 95.50-102.61 | - | no: not offered at tt_025C_3v30 |
| c9 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/750 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.762 | 4596.5 / 1980.1 | 13322.0 / 3041.8 | 5161.5 / 3575.9 | - / - | yes / yes | yes / no | 1.656 / 1.556 / 1.978 | rise 10.78-10.78, fall 61.18-67.65 / rise 10.86-10.87, fall 63.58-67.75 | 5161.5 (tt_025C_3v30 rise behind the driver) | yes |
| c10 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/1000 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.771 | 4916.6 / 2004.7 | 14165.7 / 3079.0 | 5483.8 / 3050.8 | 14902.4 / 6215.2 | yes / yes | yes / no | 1.662 / 1.563 / none | rise 10.86-10.87, fall 52.64-57.17 / rise 10.93-10.94, fall 54.95-57.85 | 5483.8 (tt_025C_3v30 rise behind the driver) | yes |
| c11 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/1500 x1 | 420/500 x1 | 420/500 x1 | 16 | 31.26 | clean | match | hv 3.772 | 5354.8 / 2074.0 | 15346.8 / 3183.6 | 5925.5 / 2827.8 | 16088.4 / 4971.8 | yes / yes | yes / no | 1.668 / 1.571 / none | rise 10.97-10.97, fall 45.55-48.38 / rise 11.02-11.02, fall 46.67-48.45 | 5925.5 (tt_025C_3v30 rise behind the driver) | yes |
| c12 | 850/500 x3 | 850/500 x3 | 420/3500 x1 | 420/2000 x1 | 420/500 x1 | 420/500 x1 | 17 | 33.21 | clean | match | hv 3.766 | 5750.1 / 2161.0 | 16438.0 / 3308.6 | 6324.6 / 2804.5 | 17184.3 / 4783.1 | yes / yes | yes / no | 1.673 / 1.579 / none | rise 11.07-11.08, fall 42.06-44.06 / rise 11.11-11.11, fall 42.88-44.12 | 6324.6 (tt_025C_3v30 rise behind the driver) | yes |

Winner: **c9**: the fastest worst edge, 5161.5 ps (tt_025C_3v30 rise behind the driver), among the
candidates that qualify at tt_025C_3v30: none qualifies at ss_100C_3v00, chosen at tt_025C_3v30 alone.

Series pass stages: every candidate has one (N = 1: the pass device's fingers are in parallel),
so the Elmore estimate N(N+1)/2 is 1 for each and there is nothing to set beside the measured
delays; cells/lsup_pass/screening.md compares N = 2..8 series gates (schematic, the weak pMOS) with N(N+1)/2.
