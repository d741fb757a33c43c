# lsup_cross: schematic screening of topologies (no layout)

Schematic netlists (thick devices nfet/pfet_g5v0d10v5, 1.8 V nfet_01v8 only where said; W/L only, no
junction areas: the extraction adds the drain junctions, ~30 % on every delay, see candidates.md) on
the shifter bench itself (etv.shiftbench: the conditions and rules of rules/corners.toml [shifter]:
0.2 ns 20-80 % ramp of A, delay 50 % VDDL to 50 % VPWR, 5 fF, 20 ns windows, 10 % band, gmin 1e-18,
one thread; bisection 0.40-1.98 V in 10 steps). tt = tt 25 C 3.30 / 1.80 V; ss = ss 100 C 3.00 /
1.60 V; lowest VDDL at tt, ss 100 C, ss -40 C (3.00 V). Figures in ps; static I(VPWR) (VPWR + VPB) at
tt in pA, A low / A high. N1 is pulled down when A is high (X = NOT N1 by MON/MOP), N2 when A is low.

## Topologies
- plain: MIN (gate A) pulls N1 down, MPASS (gate VDDL, source A: Vgs 0 when A is high, so no path
  into VDDL) pulls N2 down; MP1 (gate N2) and MP2 (gate N1), single short pMOS, restore the other
  node. VDDL drives gates only: no 1.8 V device, no LV nwell.
- selfcut: as plain, but each node's pull-up is MP in series with MC gated by the node itself (off
  once the node is within |Vtp| of VPWR) and weak cross-coupled keepers MK finish the rail, so a
  falling node fights only its keeper until the other node rises (the previous screen's choice).
- fast-node output: X's pMOS on N1 (falls fast when A rises), X's nMOS on Z = NOT N2 (rises fast
  when A falls): the output takes each edge from the node that falls fast.
- 1.8 V input: MIN a 1.8 V nfet_01v8 (L 0.15) under a thick cascode gated by VDDL (its drain never
  above VDDL minus a threshold); MPASS thick.

## Measured (schematic; sizes W/L um x fingers)
| run | topology | sizes | tt rise/fall | ss rise/fall | I(VPWR) A=0/A=1 | lowest VDDL tt/ss100/ss-40 | worst SOA (V) |
|---|---|---|---|---|---|---|---|
| S_sc | selfcut | MIN, MPASS 0.85/0.5 x2, x4; MP/MC 1.69/0.5; MK 0.42/1; MON 0.85, MOP 0.84 | 354/417 | 523/593 | 7.45/3.77 | 0.997/0.959/1.127 | hv 3.89 |
| S_fast1 | fast-node output | selfcut as S_sc, MPASS x5, Z 0.42/0.84, MOP 1.69 | 417/288 | 617/389 | 11.0/3.80 | 0.999/0.960/1.127 | hv 3.89 |
| S_lvsc | selfcut, 1.8 V input | MIN 0.84/0.15 x2 under cascode 0.85/0.5 x3, MPASS x5 | 281/441 | 447/611 | 0.39/3.78 | 0.986/0.946/1.110 | lv 1.98 FAULT |
| S_plv | plain, 1.8 V input | as p6_0.5_4_0.7 with MIN 0.84/0.15 x2 under cascode x3 | 206/319 | 317/421 | 0.39/3.76 | 1.156/1.111/1.259 | lv 1.98 FAULT |
| p6_0.5_4_0.7 | plain | MIN x2, MPASS x4; MP1 0.7/0.5, MP2 0.42/0.5; MON 0.85, MOP 0.84 | 269/278 | 371/369 | 7.44/3.76 | 1.181/1.130/1.287 | hv 3.70 |
| p6_0.5_5_0.7 | plain | as above, MPASS x5 | 269/272 | 372/361 | 7.44/3.77 | 1.182/1.131/1.287 | hv 3.70 |
| p5_0.84_5 | plain | MP1 0.84 | 280/258 | 393/340 | 7.44/3.77 | 1.230/1.176/1.327 | hv 3.70 |
| p5_0.6_5 | plain | MP1 0.6 | 262/285 | 359/381 | 7.44/3.77 | 1.148/1.101/1.256 | hv 3.70 |
| p4_0.84_0.84_5 | plain | MP1 = MP2 = 0.84 | 287/289 | 403/382 | 7.44/3.77 | 1.230/1.176/1.327 | hv 3.69 |
| pl_0.42_0.8_5_0.84 | plain | MP1 = MP2 = 0.42/0.8 | 248/422 | 337/588 | 7.43/3.76 | 1.030/0.982/1.147 | hv 3.70 |
| p6_0.55_5_0.7 | plain | MIN L 0.55 | 288/273 | 404/362 | 3.78/3.77 | 1.233/1.173/1.327 | hv 3.70 |
| p6_m4 | plain | MIN 0.85/0.6 x4 | 250/282 | 337/374 | 4.30/3.76 | 1.164/1.107/1.264 | hv 3.70 |

Every run flips at tt and ss. The previous screen (selfcut only, its best s11) stood at 457 tt / 647
ss worst edge; its pull-ups were two thick pMOS in series.

## What the screen says
- Every edge has one pMOS stage: the rise is A -> N1 falls (MIN against MP1) -> X rises; the fall is
  A -> N2 falls (MPASS against MP2) -> N1 rises (MP1) -> X falls. Stage times (plain, ss): the rise
  waits on N1's contention plateau (MIN at Vgs = VDDL against MP1 at full Vgs) until N2 rises and
  cuts MP1 off; the fall on MP1 pulling N1 up.
- plain beats selfcut on the worst edge (278 / 369 against 417 / 593): one short pMOS pulls a node up
  where selfcut needs two in series, and the extra gate (MC on its own node) loads the node. The
  price is the lowest VDDL: MIN and MPASS, at Vgs = VDDL, fight a pMOS at full Vgs (1.13-1.29 V
  against selfcut's 0.96-1.13 V); both are far above the 0.9 V target, and plain still flips at
  the library's stated 1.60 V at every condition.
- An asymmetric pair is best: MP1 (pulls N1 up on the fall) 0.7-0.84, MP2 (fights MPASS on the fall)
  at the least width.
- The fast-node output trades one edge for the other: the fall drops to 288 ps, but the rise waits
  on Z (X's nMOS stays on until N2 rises): 417 ps. No static output takes both edges from the fast
  nodes: in the state N1 low, Z high X must be 1 after A rises and 0 after A falls.
- The 1.8 V input makes the rise faster (206 against 269 ps) and I(VPWR) with A low smaller (0.39
  against 7.44 pA), but not the worst edge (the fall: the 1.8 V MIN turns off later as A falls, at
  its lower threshold), and its gate-drain sees VDDL itself: 1.98 V at the top of the stated range,
  the SOA limit, flagged as soon as any coupling adds to it. It also needs an hvi hole for the 1.8 V
  diffusion (hvi.5, difftap 0.36 from the thick diffusion: about 3 sites). Not drawn.
- Static I(VPWR) with A low is MIN's off-state leakage (3.7 pA per 0.85/0.5 finger): MIN x2 7.4 pA
  (inside 10 pA), x3 11.1 pA; a longer MIN leaks far less (L 0.55: 3.78 pA for x2), but is slower.
- The 200 ps (tt) / 350 ps (ss) targets are not reached by any topology here (the best schematic
  worst edge 272 / 361 ps); extracted, the drawn candidates reach 363 / 490 ps (candidates.md).

## Recommended: plain, thick oxide only (candidates.toml)
MIN 0.85/0.5 x2, MPASS x4 (14 sites) or x5 (16), MP1 0.6-0.84, MP2 0.42-0.6, MON 0.85, MOP
0.84-1.2. The drawing (etv/cells.py draw_cross_coupled) takes 14 sites with MPASS x4: 27.35 um2.

Found later, on the drawn candidates (candidates.md): the charge A's driver sinks on the fall grows
with the input slew (MPASS fights MP2 until N1 rises: the slower A falls, the longer), 23.8 to 30.8
fF at tt over the index with MP2 at 420/500, more than one Liberty value can stand for within
resim's 10 %. A longer MP2 fights less: 420/700 keeps it within 22.6-27.6 fF at 12 ps on the worst
edge; the candidates' rule now asks for it.
