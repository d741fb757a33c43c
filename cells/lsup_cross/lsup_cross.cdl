* etv130_hv cross-coupled up-shifter (1.8 V -> 3.3 V), hand-kept, thick oxide only (no 1.8 V device,
* no LV nwell: VDDL drives gates only). MIN pulls N1 down when A is high; MPASS (gate VDDL) pulls N2
* down to A when A is low and is off (Vgs 0) when A is high. The pMOS pair MP1/MP2, each gated by the
* other node, pulls the node that is not pulled down up to VPWR. MON/MOP invert N1 to X = A.
* W/L unitless in um (the kit's models set scale=1e-6).
.subckt {cell} X A VPWR VGND VPB VNB VDDL
XMIN N1 A VGND VNB {nfet} W={in_w} L={in_l} m={in_m}
XMPASS N2 VDDL A VNB {nfet} W={pass_w} L={pass_l} m={pass_m}
XMP1 N1 N2 VPWR VPB {pfet} W={p1_w} L={p1_l} m={p1_m}
XMP2 N2 N1 VPWR VPB {pfet} W={p2_w} L={p2_l} m={p2_m}
XMON X N1 VGND VNB {nfet} W={on_w} L={on_l} m={on_m}
XMOP X N1 VPWR VPB {pfet} W={op_w} L={op_l} m={op_m}
.ends {cell}
