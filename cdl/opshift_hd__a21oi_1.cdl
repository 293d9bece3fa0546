* opshift_hd__a21oi_1.cdl : written by tcl/cdl.tcl from cells/a21oi/a21oi.spice

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt opshift_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 M VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XMN1 M A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XMP0 P A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XMP1 P A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XMP2 Y B1 P VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
.ends opshift_hd__a21oi_1
