* two process sections, as the kit's combined library holds them
.lib tt
.param mc_mm_switch=0
.include "tt/models.spice"
.endl tt

.lib ss
.param mc_mm_switch=0
.include "ss/models.spice"
.endl ss
