* sdlxtn.spice : self-destroying D latch schematic template

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
* The cell's taps tie the wells to the rails, so the bodies are on VPWR and
* VGND and the cell has no VPB or VNB pin.
.subckt {cell} D GATE_N VGND VPWR Q

* Always-off stage. B is tied low, so that below V_B the gate's NAND gives 1
* and GI falls to 0 whatever GATE_N does.
XAO_PM0 AO_X GATE_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={AO_PM0.w} l={AO_PM0.l} m={AO_PM0.nf} mult={AO_PM0.nf}
XAO_PM1 AO_X VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={AO_PM1.w} l={AO_PM1.l} m={AO_PM1.nf} mult={AO_PM1.nf}
XAO_NM0 AO_X GATE_N AO_Z VGND sky130_fd_pr__nfet_01v8 w={AO_NM0.w} l={AO_NM0.l} m={AO_NM0.nf} mult={AO_NM0.nf}
XAO_NM1 AO_X VGND AO_Z VGND sky130_fd_pr__nfet_01v8 w={AO_NM1.w} l={AO_NM1.l} m={AO_NM1.nf} mult={AO_NM1.nf}
XAO_NM2 AO_Z AO_G VGND VGND sky130_fd_pr__{AO_NM2.flavour} w={AO_NM2.w} l={AO_NM2.l} m={AO_NM2.nf} mult={AO_NM2.nf}
XAO_NM3 VPWR VPWR AO_G VGND sky130_fd_pr__{AO_NM3.flavour} w={AO_NM3.w} l={AO_NM3.l} m={AO_NM3.nf} mult={AO_NM3.nf}
XAO_CG AO_G VPWR AO_G VGND sky130_fd_pr__{AO_CG.flavour} w={AO_CG.w} l={AO_CG.l} m={AO_CG.nf} mult={AO_CG.nf}
XAO_PM4 VGND VGND AO_G VPWR sky130_fd_pr__pfet_01v8_lvt w={AO_PM4.w} l={AO_PM4.l} m={AO_PM4.nf} mult={AO_PM4.nf}
XAO_MP5 AO_XB AO_X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={AO_MP5.w} l={AO_MP5.l} m={AO_MP5.nf} mult={AO_MP5.nf}
XAO_MN5 AO_XB AO_X VGND VGND sky130_fd_pr__nfet_01v8 w={AO_MN5.w} l={AO_MN5.l} m={AO_MN5.nf} mult={AO_MN5.nf}
XAO_MP6 AO_Y AO_XB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={AO_MP6.w} l={AO_MP6.l} m={AO_MP6.nf} mult={AO_MP6.nf}
XAO_MN6 AO_Y AO_XB VGND VGND sky130_fd_pr__nfet_01v8 w={AO_MN6.w} l={AO_MN6.l} m={AO_MN6.nf} mult={AO_MN6.nf}

* internal gate signal
XIG_MP GI AO_Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={IG_MP.w} l={IG_MP.l} m={IG_MP.nf} mult={IG_MP.nf}
XIG_MN GI AO_Y VGND VGND sky130_fd_pr__nfet_01v8 w={IG_MN.w} l={IG_MN.l} m={IG_MN.nf} mult={IG_MN.nf}

* data complement
XID_MP DB D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={ID_MP.w} l={ID_MP.l} m={ID_MP.nf} mult={ID_MP.nf}
XID_MN DB D VGND VGND sky130_fd_pr__nfet_01v8 w={ID_MN.w} l={ID_MN.l} m={ID_MN.nf} mult={ID_MN.nf}

* set gate
XGS_PM0 GS_X DB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GS_PM0.w} l={GS_PM0.l} m={GS_PM0.nf} mult={GS_PM0.nf}
XGS_PM1 GS_X GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GS_PM1.w} l={GS_PM1.l} m={GS_PM1.nf} mult={GS_PM1.nf}
XGS_NM0 GS_X DB GS_Z VGND sky130_fd_pr__nfet_01v8 w={GS_NM0.w} l={GS_NM0.l} m={GS_NM0.nf} mult={GS_NM0.nf}
XGS_NM1 GS_X GI GS_Z VGND sky130_fd_pr__nfet_01v8 w={GS_NM1.w} l={GS_NM1.l} m={GS_NM1.nf} mult={GS_NM1.nf}
XGS_NM2 GS_Z GS_G VGND VGND sky130_fd_pr__{GS_NM2.flavour} w={GS_NM2.w} l={GS_NM2.l} m={GS_NM2.nf} mult={GS_NM2.nf}
XGS_NM3 VPWR VPWR GS_G VGND sky130_fd_pr__{GS_NM3.flavour} w={GS_NM3.w} l={GS_NM3.l} m={GS_NM3.nf} mult={GS_NM3.nf}
XGS_CG GS_G VPWR GS_G VGND sky130_fd_pr__{GS_CG.flavour} w={GS_CG.w} l={GS_CG.l} m={GS_CG.nf} mult={GS_CG.nf}
XGS_PM4 VGND VGND GS_G VPWR sky130_fd_pr__pfet_01v8_lvt w={GS_PM4.w} l={GS_PM4.l} m={GS_PM4.nf} mult={GS_PM4.nf}
XGS_MP5 GS_XB GS_X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GS_MP5.w} l={GS_MP5.l} m={GS_MP5.nf} mult={GS_MP5.nf}
XGS_MN5 GS_XB GS_X VGND VGND sky130_fd_pr__nfet_01v8 w={GS_MN5.w} l={GS_MN5.l} m={GS_MN5.nf} mult={GS_MN5.nf}
XGS_MP6 S GS_XB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GS_MP6.w} l={GS_MP6.l} m={GS_MP6.nf} mult={GS_MP6.nf}
XGS_MN6 S GS_XB VGND VGND sky130_fd_pr__nfet_01v8 w={GS_MN6.w} l={GS_MN6.l} m={GS_MN6.nf} mult={GS_MN6.nf}

* reset gate
XGR_PM0 GR_X D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GR_PM0.w} l={GR_PM0.l} m={GR_PM0.nf} mult={GR_PM0.nf}
XGR_PM1 GR_X GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GR_PM1.w} l={GR_PM1.l} m={GR_PM1.nf} mult={GR_PM1.nf}
XGR_NM0 GR_X D GR_Z VGND sky130_fd_pr__nfet_01v8 w={GR_NM0.w} l={GR_NM0.l} m={GR_NM0.nf} mult={GR_NM0.nf}
XGR_NM1 GR_X GI GR_Z VGND sky130_fd_pr__nfet_01v8 w={GR_NM1.w} l={GR_NM1.l} m={GR_NM1.nf} mult={GR_NM1.nf}
XGR_NM2 GR_Z GR_G VGND VGND sky130_fd_pr__{GR_NM2.flavour} w={GR_NM2.w} l={GR_NM2.l} m={GR_NM2.nf} mult={GR_NM2.nf}
XGR_NM3 VPWR VPWR GR_G VGND sky130_fd_pr__{GR_NM3.flavour} w={GR_NM3.w} l={GR_NM3.l} m={GR_NM3.nf} mult={GR_NM3.nf}
XGR_CG GR_G VPWR GR_G VGND sky130_fd_pr__{GR_CG.flavour} w={GR_CG.w} l={GR_CG.l} m={GR_CG.nf} mult={GR_CG.nf}
XGR_PM4 VGND VGND GR_G VPWR sky130_fd_pr__pfet_01v8_lvt w={GR_PM4.w} l={GR_PM4.l} m={GR_PM4.nf} mult={GR_PM4.nf}
XGR_MP5 GR_XB GR_X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GR_MP5.w} l={GR_MP5.l} m={GR_MP5.nf} mult={GR_MP5.nf}
XGR_MN5 GR_XB GR_X VGND VGND sky130_fd_pr__nfet_01v8 w={GR_MN5.w} l={GR_MN5.l} m={GR_MN5.nf} mult={GR_MN5.nf}
XGR_MP6 R GR_XB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={GR_MP6.w} l={GR_MP6.l} m={GR_MP6.nf} mult={GR_MP6.nf}
XGR_MN6 R GR_XB VGND VGND sky130_fd_pr__nfet_01v8 w={GR_MN6.w} l={GR_MN6.l} m={GR_MN6.nf} mult={GR_MN6.nf}

* Storage pair of plain NOR gates. Set and reset both high drive both nodes
* to 0, which holds no value.
XSQ_MN0 QN R VGND VGND sky130_fd_pr__nfet_01v8 w={SQ_MN0.w} l={SQ_MN0.l} m={SQ_MN0.nf} mult={SQ_MN0.nf}
XSQ_MN1 QN QBN VGND VGND sky130_fd_pr__nfet_01v8 w={SQ_MN1.w} l={SQ_MN1.l} m={SQ_MN1.nf} mult={SQ_MN1.nf}
XSQ_MP0 QN R SQ_P VPWR sky130_fd_pr__pfet_01v8_hvt w={SQ_MP0.w} l={SQ_MP0.l} m={SQ_MP0.nf} mult={SQ_MP0.nf}
XSQ_MP1 SQ_P QBN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={SQ_MP1.w} l={SQ_MP1.l} m={SQ_MP1.nf} mult={SQ_MP1.nf}
XSB_MN0 QBN S VGND VGND sky130_fd_pr__nfet_01v8 w={SB_MN0.w} l={SB_MN0.l} m={SB_MN0.nf} mult={SB_MN0.nf}
XSB_MN1 QBN QN VGND VGND sky130_fd_pr__nfet_01v8 w={SB_MN1.w} l={SB_MN1.l} m={SB_MN1.nf} mult={SB_MN1.nf}
XSB_MP0 QBN S SB_P VPWR sky130_fd_pr__pfet_01v8_hvt w={SB_MP0.w} l={SB_MP0.l} m={SB_MP0.nf} mult={SB_MP0.nf}
XSB_MP1 SB_P QN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={SB_MP1.w} l={SB_MP1.l} m={SB_MP1.nf} mult={SB_MP1.nf}

* output
XIQ_MP Q QBN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={IQ_MP.w} l={IQ_MP.l} m={IQ_MP.nf} mult={IQ_MP.nf}
XIQ_MN Q QBN VGND VGND sky130_fd_pr__nfet_01v8 w={IQ_MN.w} l={IQ_MN.l} m={IQ_MN.nf} mult={IQ_MN.nf}

.ends {cell}
