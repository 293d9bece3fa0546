* opshift_hd__nornand2_1.cdl : written by tcl/cdl.tcl from cells/nornand2/nornand2.spice

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt opshift_hd__nornand2_1 A B VGND VNB VPB VPWR Y
XPM0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 m=1 mult=1
XPM1 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18 m=1 mult=1
XNM0 X A Z VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1 mult=1
XNM1 X B Z VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 m=1 mult=1
XNM2 Z G VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=10 mult=10
XNM3 VPWR VPWR G VNB sky130_fd_pr__nfet_01v8_lvt w=0.59 l=0.70 m=1 mult=1
XPM4 VGND VGND G VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.58 m=3 mult=3
XMP5 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=1 mult=1
XMN5 XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XMP6 Y XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XMN6 Y XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
.ends opshift_hd__nornand2_1
