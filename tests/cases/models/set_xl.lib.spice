* a two-section model library for the offset copy tests
.lib tt
.param corner_factor=1
.include "set_xl.spice"
.include "other.spice"
.endl tt

.lib ss
.include "set_xl.spice"
.endl ss
