* opshift_hd__nand2_1.cdl : written by tcl/cdl.tcl from cells/nand2/nand2.spice

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt opshift_hd__nand2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
.ends opshift_hd__nand2_1
