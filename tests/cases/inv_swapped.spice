* Same inverter as inv_ref.spice but the nfet source is tied to VPWR instead of VGND
* (a swapped connection).
.subckt inv A Y VPWR VGND VPB VNB
XMN Y A VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
