* Made-up model library with two sections
.lib tt
.param corner_factor=1
.include "corner/tt.spice"
.LIB shared.lib.spice base
.endl tt

.lib ss
.include corner/ss.spice
.endl ss
