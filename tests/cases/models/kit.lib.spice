* a two-section model library for the offset copy tests
.lib tt
.param corner_factor=1
.include "devices.spice"
.include "other.spice"
.endl tt

.lib ss
.include "devices.spice"
.endl ss
