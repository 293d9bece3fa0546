* a21oi.spice : AND-OR-invert schematic template, Y = !((A1 & A2) | B1)

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt {cell} A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 M VNB sky130_fd_pr__nfet_01v8 w={MN0.w} l={MN0.l} m={MN0.nf} mult={MN0.nf}
XMN1 M A2 VGND VNB sky130_fd_pr__nfet_01v8 w={MN1.w} l={MN1.l} m={MN1.nf} mult={MN1.nf}
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w={MN2.w} l={MN2.l} m={MN2.nf} mult={MN2.nf}
XMP0 P A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP0.w} l={MP0.l} m={MP0.nf} mult={MP0.nf}
XMP1 P A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP1.w} l={MP1.l} m={MP1.nf} mult={MP1.nf}
XMP2 Y B1 P VPB sky130_fd_pr__pfet_01v8_hvt w={MP2.w} l={MP2.l} m={MP2.nf} mult={MP2.nf}
.ends {cell}
