# ----------------------------------------------------------------------------
# sizes.tcl : families and size rows of the opshift_hd cells
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Families
# ---------------------------------------------------------------------------

# Liberty function, Verilog primitive and the kit counterpart's prefix. A
# family given "dont_use 1" is written dont_use and dont_touch in every
# Liberty file, so that no tool maps or swaps it by its function; the
# polymorphic nornand2 must carry it.
set families {
    nand2 {inputs {A B} output Y function "(!A) | (!B)" primitive nand kit sky130_fd_sc_hd__nand2}
    nor2  {inputs {A B} output Y function "(!A&!B)"     primitive nor  kit sky130_fd_sc_hd__nor2}
}

# ---------------------------------------------------------------------------
# Size rows
# ---------------------------------------------------------------------------

# Each device is {W L fingers}, with W per finger in um. Names follow the
# family's schematic template.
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
}
