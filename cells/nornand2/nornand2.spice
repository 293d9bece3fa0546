* nornand2.spice : supply-polymorphic NOR/NAND schematic template

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
.subckt {cell} A B VGND VNB VPB VPWR Y
XPM0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={PM0.w} l={PM0.l} m={PM0.nf} mult={PM0.nf}
XPM1 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={PM1.w} l={PM1.l} m={PM1.nf} mult={PM1.nf}
XNM0 X A Z VNB sky130_fd_pr__nfet_01v8 w={NM0.w} l={NM0.l} m={NM0.nf} mult={NM0.nf}
XNM1 X B Z VNB sky130_fd_pr__nfet_01v8 w={NM1.w} l={NM1.l} m={NM1.nf} mult={NM1.nf}
XNM2 Z G VGND VNB sky130_fd_pr__{NM2.flavour} w={NM2.w} l={NM2.l} m={NM2.nf} mult={NM2.nf}
XNM3 VPWR VPWR G VNB sky130_fd_pr__{NM3.flavour} w={NM3.w} l={NM3.l} m={NM3.nf} mult={NM3.nf}
* CG couples G to the supply, so that a fast supply drop takes G below the
* point where NM2 still beats the pull-up.
XCG G VPWR G VNB sky130_fd_pr__{CG.flavour} w={CG.w} l={CG.l} m={CG.nf} mult={CG.nf}
XPM4 VGND VGND G VPB sky130_fd_pr__pfet_01v8_lvt w={PM4.w} l={PM4.l} m={PM4.nf} mult={PM4.nf}
XMP5 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP5.w} l={MP5.l} m={MP5.nf} mult={MP5.nf}
XMN5 XB X VGND VNB sky130_fd_pr__nfet_01v8 w={MN5.w} l={MN5.l} m={MN5.nf} mult={MN5.nf}
XMP6 Y XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={MP6.w} l={MP6.l} m={MP6.nf} mult={MP6.nf}
XMN6 Y XB VGND VNB sky130_fd_pr__nfet_01v8 w={MN6.w} l={MN6.l} m={MN6.nf} mult={MN6.nf}
.ends {cell}
