* models_good.lib.spice : a model library with two sections
.lib ss
.include corners/ss.spice
.endl ss
.lib tt
.param MC_MM_SWITCH=0
* a comment
.include "continuous/models_fet.spice"
.include /abs/corners/tt.spice
.endl tt
