# ----------------------------------------------------------------------------
# sizes.tcl : families and size rows of the opshift_hd cells
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Families
# ---------------------------------------------------------------------------

# Liberty function, Verilog primitive (or gates {primitive output inputs}
# through internal wires) and the kit counterpart's prefix. A
# family given "dont_use 1" is written dont_use and dont_touch in every
# Liberty file, so that no tool maps or swaps it by its function; the
# polymorphic nornand2 must carry it. A family given supplies has only
# those supply pins, because its own taps tie the wells to the rails, as
# in the kit's tapvpwrvgnd_1.
set families {
    nand2 {inputs {A B} output Y function "(!A) | (!B)" primitive nand kit sky130_fd_sc_hd__nand2}
    nor2  {inputs {A B} output Y function "(!A&!B)"     primitive nor  kit sky130_fd_sc_hd__nor2}
    nornand2 {inputs {A B} output Y function "(!A&!B)"  primitive nor  kit sky130_fd_sc_hd__nor2 dont_use 1}
    a21oi {inputs {A1 A2 B1} output Y function "(!A1&!B1) | (!A2&!B1)"
           primitive {{and and0 A1 A2} {nor Y and0 B1}} kit sky130_fd_sc_hd__a21oi}
    o21ai {inputs {A1 A2 B1} output Y function "(!A1&!A2) | (!B1)"
           primitive {{or or0 A1 A2} {nand Y or0 B1}} kit sky130_fd_sc_hd__o21ai}
    sdlxtn {inputs {D GATE_N} output Q latch {enable !GATE_N data D} kit sky130_fd_sc_hd__dlxtn dont_use 1
            supplies {VGND VPWR}}
}

# Why a family is wider than its kit counterpart, for the datasheet
foreach family {a21oi o21ai} {
    dict set families $family width_reason "The recipe gives B1 a diffusion run of its own\
        beside the A inputs' run, so that every input takes its poly contact and a pin over two\
        met1 tracks in the one row between the strips, clear of the drain wiring. The second run\
        costs one site."
}
dict set families nornand2 width_reason "Beside the NOR2 inputs the cell holds NM3 and the G\
    capacitor CG, two lvt fingers of 1.36/2.50 um, in a notch of the n-well, the sixteen lvt fingers\
    of NM2 with the four of PM4 over them, and a buffer of two inverters. The lvt devices keep their\
    LVTN 0.38 um from the left edge and from the HVTP over the hvt inputs, and the full-width HVTP\
    band at the top edge leaves PM4 room only over NM2, in an n-well lowered locally (the row-edge\
    rule of the opshift_hd architecture, section 2)."

# ---------------------------------------------------------------------------
# Size rows
# ---------------------------------------------------------------------------

# Each device is {W L fingers ?flavour?}, with W per finger in um. Names
# follow the family's schematic template, and a device whose model the
# template leaves open carries the kit's flavour, such as nfet_01v8_lvt.
# The nornand2 rows give the drawn fingers: NM2 in sixteen and PM4 in
# four, PM4 standing over NM2 at twice its pitch, and CG in two beside NM3
# (cells/nornand2/nornand2.tcl).
set sizes {
    opshift_hd__nand2_1 {
        family nand2  drive 1  sites 3
        devices {
            MN0 {0.65 0.15 1}
            MN1 {0.65 0.15 1}
            MP0 {1.00 0.15 1}
            MP1 {1.00 0.15 1}
        }
    }
    opshift_hd__nand2_2 {
        family nand2  drive 2  sites 5
        devices {
            MN0 {0.65 0.15 2}
            MN1 {0.65 0.15 2}
            MP0 {1.00 0.15 2}
            MP1 {1.00 0.15 2}
        }
    }
    opshift_hd__nand2_4 {
        family nand2  drive 4  sites 9
        devices {
            MN0 {0.65 0.15 4}
            MN1 {0.65 0.15 4}
            MP0 {1.00 0.15 4}
            MP1 {1.00 0.15 4}
        }
    }
    opshift_hd__nor2_1 {
        family nor2  drive 1  sites 3
        devices {
            MN0 {0.65 0.15 1}
            MN1 {0.65 0.15 1}
            MP0 {1.00 0.15 1}
            MP1 {1.00 0.15 1}
        }
    }
    opshift_hd__nor2_2 {
        family nor2  drive 2  sites 5
        devices {
            MN0 {0.65 0.15 2}
            MN1 {0.65 0.15 2}
            MP0 {1.00 0.15 2}
            MP1 {1.00 0.15 2}
        }
    }
    opshift_hd__nor2_4 {
        family nor2  drive 4  sites 9
        devices {
            MN0 {0.65 0.15 4}
            MN1 {0.65 0.15 4}
            MP0 {1.00 0.15 4}
            MP1 {1.00 0.15 4}
        }
    }
    opshift_hd__nornand2_1 {
        family nornand2  drive 1  sites 43
        devices {
            PM0 {0.58 0.15 1}
            PM1 {0.58 0.15 1}
            NM0 {0.65 0.15 1}
            NM1 {0.65 0.15 1}
            NM2 {0.42 0.18 16 nfet_01v8_lvt}
            NM3 {0.78 0.91 1 nfet_01v8_lvt}
            CG  {1.36 2.50 2 nfet_01v8_lvt}
            PM4 {0.42 0.64 4}
            MP5 {0.57 0.15 1}
            MN5 {0.64 0.15 1}
            MP6 {1.00 0.15 1}
            MN6 {0.65 0.15 1}
        }
    }
    opshift_hd__nornand2_2 {
        family nornand2  drive 2  sites 44
        devices {
            PM0 {0.58 0.15 1}
            PM1 {0.58 0.15 1}
            NM0 {0.65 0.15 1}
            NM1 {0.65 0.15 1}
            NM2 {0.42 0.18 16 nfet_01v8_lvt}
            NM3 {0.78 0.91 1 nfet_01v8_lvt}
            CG  {1.36 2.50 2 nfet_01v8_lvt}
            PM4 {0.42 0.64 4}
            MP5 {0.57 0.15 1}
            MN5 {0.64 0.15 1}
            MP6 {1.00 0.15 2}
            MN6 {0.65 0.15 2}
        }
    }
    opshift_hd__a21oi_1 {
        family a21oi  drive 1  sites 4
        devices {
            MN0 {0.65 0.15 1}
            MN1 {0.65 0.15 1}
            MN2 {0.65 0.15 1}
            MP0 {1.00 0.15 1}
            MP1 {1.00 0.15 1}
            MP2 {1.00 0.15 1}
        }
    }
    opshift_hd__a21oi_2 {
        family a21oi  drive 2  sites 8
        devices {
            MN0 {0.65 0.15 2}
            MN1 {0.65 0.15 2}
            MN2 {0.65 0.15 2}
            MP0 {1.00 0.15 2}
            MP1 {1.00 0.15 2}
            MP2 {1.00 0.15 2}
        }
    }
    opshift_hd__a21oi_4 {
        family a21oi  drive 4  sites 14
        devices {
            MN0 {0.65 0.15 4}
            MN1 {0.65 0.15 4}
            MN2 {0.65 0.15 4}
            MP0 {1.00 0.15 4}
            MP1 {1.00 0.15 4}
            MP2 {1.00 0.15 4}
        }
    }
    opshift_hd__o21ai_1 {
        family o21ai  drive 1  sites 5
        devices {
            MN0 {0.65 0.15 1}
            MN1 {0.65 0.15 1}
            MN2 {0.65 0.15 1}
            MP0 {1.00 0.15 1}
            MP1 {1.00 0.15 1}
            MP2 {1.00 0.15 1}
        }
    }
    opshift_hd__o21ai_2 {
        family o21ai  drive 2  sites 8
        devices {
            MN0 {0.65 0.15 2}
            MN1 {0.65 0.15 2}
            MN2 {0.65 0.15 2}
            MP0 {1.00 0.15 2}
            MP1 {1.00 0.15 2}
            MP2 {1.00 0.15 2}
        }
    }
    opshift_hd__o21ai_4 {
        family o21ai  drive 4  sites 14
        devices {
            MN0 {0.65 0.15 4}
            MN1 {0.65 0.15 4}
            MN2 {0.65 0.15 4}
            MP0 {1.00 0.15 4}
            MP1 {1.00 0.15 4}
            MP2 {1.00 0.15 4}
        }
    }
    opshift_hd__sdlxtn_1 {
        family sdlxtn  drive 1  sites 148
        devices {
            AO_PM0 {0.42 0.15 1}
            AO_PM1 {0.42 0.15 1}
            AO_NM0 {0.65 0.15 1}
            AO_NM1 {0.65 0.15 1}
            AO_NM2 {0.42 0.18 16 nfet_01v8_lvt}
            AO_NM3 {0.78 0.91 1 nfet_01v8}
            AO_CG  {1.36 2.50 2 nfet_01v8}
            AO_PM4 {0.42 0.64 4}
            AO_MP5 {0.57 0.15 1}
            AO_MN5 {0.64 0.15 1}
            AO_MP6 {1.00 0.15 1}
            AO_MN6 {0.65 0.15 1}
            IG_MP  {1.00 0.15 1}
            IG_MN  {0.65 0.15 1}
            ID_MP  {0.42 0.15 1}
            ID_MN  {0.42 0.15 1}
            GS_PM0 {0.42 0.15 1}
            GS_PM1 {0.42 0.15 1}
            GS_NM0 {0.65 0.15 1}
            GS_NM1 {0.65 0.15 1}
            GS_NM2 {0.42 0.18 16 nfet_01v8_lvt}
            GS_NM3 {0.78 0.91 1 nfet_01v8}
            GS_CG  {1.36 2.50 2 nfet_01v8}
            GS_PM4 {0.42 0.64 4}
            GS_MP5 {0.57 0.15 1}
            GS_MN5 {0.64 0.15 1}
            GS_MP6 {1.00 0.15 1}
            GS_MN6 {0.65 0.15 1}
            GR_PM0 {0.42 0.15 1}
            GR_PM1 {0.42 0.15 1}
            GR_NM0 {0.65 0.15 1}
            GR_NM1 {0.65 0.15 1}
            GR_NM2 {0.42 0.18 16 nfet_01v8_lvt}
            GR_NM3 {0.78 0.91 1 nfet_01v8}
            GR_CG  {1.36 2.50 2 nfet_01v8}
            GR_PM4 {0.42 0.64 4}
            GR_MP5 {0.57 0.15 1}
            GR_MN5 {0.64 0.15 1}
            GR_MP6 {1.00 0.15 1}
            GR_MN6 {0.65 0.15 1}
            SQ_MN0 {0.42 0.15 1}
            SQ_MN1 {0.42 0.15 1}
            SQ_MP0 {0.42 0.15 1}
            SQ_MP1 {0.42 0.15 1}
            SB_MN0 {0.42 0.15 1}
            SB_MN1 {0.42 0.15 1}
            SB_MP0 {0.42 0.15 1}
            SB_MP1 {0.42 0.15 1}
            IQ_MP  {1.00 0.15 1}
            IQ_MN  {0.65 0.15 1}
        }
    }
}
