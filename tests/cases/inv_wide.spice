* Same inverter as inv_ref.spice but the pfet is wider (W 1.12 -> 1.5): a property error.
.subckt inv A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends
