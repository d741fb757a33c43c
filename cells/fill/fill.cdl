* etv130_hv filler, hand-kept: no devices.
.subckt {cell} VPWR VGND VPB VNB
.ends {cell}
