* etv130_hv filler, hand-kept: no devices.
.subckt etv130_hv__fill_2 VPWR VGND VPB VNB
.ends etv130_hv__fill_2

* etv130_hv filler, hand-kept: no devices.
.subckt etv130_hv__fill_3 VPWR VGND VPB VNB
.ends etv130_hv__fill_3

* etv130_hv inverter, hand-kept. W/L unitless in um (the kit's models set scale=1e-6).
.subckt etv130_hv__inv_1 Y A VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.69 L=0.5 m=1
.ends etv130_hv__inv_1

* etv130_hv inverter, hand-kept. W/L unitless in um (the kit's models set scale=1e-6).
.subckt etv130_hv__inv_2 Y A VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1.69 L=0.5 m=2
.ends etv130_hv__inv_2

* etv130_hv cross-coupled up-shifter (1.8 V -> 3.3 V), hand-kept, thick oxide only (no 1.8 V device,
* no LV nwell: VDDL drives gates only). MIN pulls N1 down when A is high; MPASS (gate VDDL) pulls N2
* down to A when A is low and is off (Vgs 0) when A is high. The pMOS pair MP1/MP2, each gated by the
* other node, pulls the node that is not pulled down up to VPWR. MON/MOP invert N1 to X = A.
* W/L unitless in um (the kit's models set scale=1e-6).
.subckt etv130_hv__lsup_cross_1 X A VPWR VGND VPB VNB VDDL
XMIN N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=2
XMPASS N2 VDDL A VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=4
XMP1 N1 N2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.76 L=0.5 m=1
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.8 m=1
XMON X N1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=1
XMOP X N1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
.ends etv130_hv__lsup_cross_1

* etv130_hv pass-gate up-shifter (1.8 V -> 3.3 V), hand-kept: the lecture's level restorer.
* A (0..VDDL) passes through MPASS (gate on VDDL) to PASS; MRN/MRP invert PASS to XB; MBLEED (gated
* by XB) restores PASS to VPWR; MON/MOP drive X = A. W/L unitless in um (the kit's models set scale=1e-6).
.subckt etv130_hv__lsup_pass_1 X A VPWR VGND VPB VNB VDDL
XMPASS PASS VDDL A VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=3
XMRN XB PASS VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5 m=3
XMRP XB PASS VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=3.5 m=1
XMBLEED PASS XB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.75 m=1
XMON X XB VGND VNB sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 m=1
XMOP X XB VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 m=1
.ends etv130_hv__lsup_pass_1

* etv130_hv tap cell, hand-kept: no devices, the taps tie the wells to the rails.
.subckt etv130_hv__tap_1 VPWR VGND
.ends etv130_hv__tap_1

