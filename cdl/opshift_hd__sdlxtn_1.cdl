* opshift_hd__sdlxtn_1.cdl : written by tcl/cdl.tcl from cells/sdlxtn/sdlxtn.spice

* m gives each device's fingers to ngspice and to LVS; mult gives them to the
* kit's mismatch model, so that each finger varies on its own as drawn.
* The cell's taps tie the wells to the rails, so the bodies are on VPWR and
* VGND and the cell has no VPB or VNB pin.
.subckt opshift_hd__sdlxtn_1 D GATE_N VGND VPWR Q

* Always-off stage. B is tied low, so that below V_B the gate's NAND gives 1
* and GI falls to 0 whatever GATE_N does.
XAO_PM0 AO_X GATE_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XAO_PM1 AO_X VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XAO_NM0 AO_X GATE_N AO_Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XAO_NM1 AO_X VGND AO_Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XAO_NM2 AO_Z AO_G VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 m=16 mult=16
XAO_NM3 VPWR VPWR AO_G VGND sky130_fd_pr__nfet_01v8 w=0.78 l=0.91 m=1 mult=1
XAO_CG AO_G VPWR AO_G VGND sky130_fd_pr__nfet_01v8 w=1.36 l=2.50 m=2 mult=2
XAO_PM4 VGND VGND AO_G VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.64 m=4 mult=4
XAO_MP5 AO_XB AO_X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15 m=1 mult=1
XAO_MN5 AO_XB AO_X VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 mult=1
XAO_MP6 AO_Y AO_XB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XAO_MN6 AO_Y AO_XB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1

* internal gate signal
XIG_MP GI AO_Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XIG_MN GI AO_Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1

* data complement
XID_MP DB D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XID_MN DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1

* set gate
XGS_PM0 GS_X DB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XGS_PM1 GS_X GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XGS_NM0 GS_X DB GS_Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XGS_NM1 GS_X GI GS_Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XGS_NM2 GS_Z GS_G VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 m=16 mult=16
XGS_NM3 VPWR VPWR GS_G VGND sky130_fd_pr__nfet_01v8 w=0.78 l=0.91 m=1 mult=1
XGS_CG GS_G VPWR GS_G VGND sky130_fd_pr__nfet_01v8 w=1.36 l=2.50 m=2 mult=2
XGS_PM4 VGND VGND GS_G VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.64 m=4 mult=4
XGS_MP5 GS_XB GS_X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15 m=1 mult=1
XGS_MN5 GS_XB GS_X VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 mult=1
XGS_MP6 S GS_XB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XGS_MN6 S GS_XB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1

* reset gate
XGR_PM0 GR_X D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XGR_PM1 GR_X GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XGR_NM0 GR_X D GR_Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XGR_NM1 GR_X GI GR_Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
XGR_NM2 GR_Z GR_G VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 m=16 mult=16
XGR_NM3 VPWR VPWR GR_G VGND sky130_fd_pr__nfet_01v8 w=0.78 l=0.91 m=1 mult=1
XGR_CG GR_G VPWR GR_G VGND sky130_fd_pr__nfet_01v8 w=1.36 l=2.50 m=2 mult=2
XGR_PM4 VGND VGND GR_G VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.64 m=4 mult=4
XGR_MP5 GR_XB GR_X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15 m=1 mult=1
XGR_MN5 GR_XB GR_X VGND VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=1 mult=1
XGR_MP6 R GR_XB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XGR_MN6 R GR_XB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1

* Storage pair of plain NOR gates. Set and reset both high drive both nodes
* to 0, which holds no value.
XSQ_MN0 QN R VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XSQ_MN1 QN QBN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XSQ_MP0 QN R SQ_P VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XSQ_MP1 SQ_P QBN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XSB_MN0 QBN S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XSB_MN1 QBN QN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XSB_MP0 QBN S SB_P VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1
XSB_MP1 SB_P QN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1 mult=1

* output
XIQ_MP Q QBN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1 mult=1
XIQ_MN Q QBN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1

.ends opshift_hd__sdlxtn_1
