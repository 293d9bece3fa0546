* models_garbled.lib.spice : a model library whose tt section holds a stray line
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.option scale=1e-6
.endl tt
