* a two-section model library for the offset copy tests
.lib tt
.param corner_factor=1
.include "no_special.spice"
.include "other.spice"
.endl tt

.lib ss
.include "no_special.spice"
.endl ss
