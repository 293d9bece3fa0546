* opshift_hd__o21ai_4.cdl : written by tcl/cdl.tcl from cells/o21ai/o21ai.spice

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt opshift_hd__o21ai_4 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 N A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4
XMN1 N A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4
XMN2 Y B1 N VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4
XMP0 P A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=4 mult=4
XMP1 Y A2 P VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=4 mult=4
XMP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=4 mult=4
.ends opshift_hd__o21ai_4
