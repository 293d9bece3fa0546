* opshift_hd__nornand2_2.cdl : written by tcl/cdl.tcl from cells/nornand2/nornand2.spice

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt opshift_hd__nornand2_2 A B VGND VNB VPB VPWR Y
XPM0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 m=1 mult=1
XPM1 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15 m=1 mult=1
XNM0 X A Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XNM1 X B Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XNM2 Z G VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 m=16 mult=16
XNM3 VPWR VPWR G VNB sky130_fd_pr__nfet_01v8_lvt w=0.78 l=0.91 m=1 mult=1
* CG couples G to the supply, so that a fast supply drop takes G below the
* point where NM2 still beats the pull-up.
XCG G VPWR G VNB sky130_fd_pr__nfet_01v8_lvt w=1.36 l=2.50 m=2 mult=2
XPM4 VGND VGND G VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.64 m=4 mult=4
XMP5 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15 m=1 mult=1
XMN5 XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 mult=1
XMP6 Y XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=2 mult=2
XMN6 Y XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2
.ends opshift_hd__nornand2_2
