# ----------------------------------------------------------------------------
# strip_tall.tcl : test strip with a 0.52 um lvt finger below an hvt pull-up
# ----------------------------------------------------------------------------

# 0.52 um puts the lvt gate 0.73 um from the hvt gate above it, 10 nm
# inside the 0.74 um of lvtn.9, so Magic's DRC must flag it.
set strip_under 0.52
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches strip.tcl]
