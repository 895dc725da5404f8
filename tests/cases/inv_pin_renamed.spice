* Same inverter as inv_ref.spice with the output pin renamed Y -> Z: a pin mismatch.
.subckt inv A Z VPWR VGND VPB VNB
XMN Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
