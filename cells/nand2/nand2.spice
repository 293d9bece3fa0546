* nand2.spice : two-input NAND schematic template

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt {cell} A B VGND VNB VPB VPWR Y
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w={MN0.w} l={MN0.l} m={MN0.nf} mult={MN0.nf}
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w={MN1.w} l={MN1.l} m={MN1.nf} mult={MN1.nf}
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP0.w} l={MP0.l} m={MP0.nf} mult={MP0.nf}
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP1.w} l={MP1.l} m={MP1.nf} mult={MP1.nf}
.ends {cell}
