* etv130_hv tap cell, hand-kept: no devices, the taps tie the wells to the rails.
.subckt {cell} VPWR VGND
.ends {cell}
