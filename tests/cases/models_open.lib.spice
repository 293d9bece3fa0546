* models_open.lib.spice : a model library whose tt section never ends
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
