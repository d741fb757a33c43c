* etv130_hv pass-gate up-shifter (1.8 V -> 3.3 V), hand-kept: the lecture's level restorer.
* A (0..VDDL) passes through MPASS (gate on VDDL) to PASS; MRN/MRP invert PASS to XB; MBLEED (gated
* by XB) restores PASS to VPWR; MON/MOP drive X = A. W/L unitless in um (the kit's models set scale=1e-6).
.subckt {cell} X A VPWR VGND VPB VNB VDDL
XMPASS PASS VDDL A VNB {nfet} W={pass_w} L={pass_l} m={pass_m}
XMRN XB PASS VGND VNB {nfet} W={rn_w} L={rn_l} m={rn_m}
XMRP XB PASS VPWR VPB {pfet} W={rp_w} L={rp_l} m={rp_m}
XMBLEED PASS XB VPWR VPB {pfet} W={bleed_w} L={bleed_l} m={bleed_m}
XMON X XB VGND VNB {nfet} W={on_w} L={on_l} m={on_m}
XMOP X XB VPWR VPB {pfet} W={op_w} L={op_l} m={op_m}
.ends {cell}
