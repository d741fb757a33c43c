* etv130_hv inverter, hand-kept. W/L unitless in um (the kit's models set scale=1e-6).
.subckt {cell} Y A VPWR VGND VPB VNB
XMN Y A VGND VNB {nfet} W={wn} L={l} m={fingers}
XMP Y A VPWR VPB {pfet} W={wp} L={l} m={fingers}
.ends {cell}
