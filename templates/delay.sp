* etalon-drift delay {{cell}} {{pin}} from {{related_pin}} ({{timing_type}})
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.options reltol=1e-5 abstol=1e-15 vntol=1e-8
{{options_line}}

* SUPPLIES
{{supplies}}

* STIMULUS
{{sources}}

* CELL AND LOAD
X1 {{ports}} {{cell}}
CLOAD {{output}} 0 1f

.control
set noaskquit
let tlast = 0
{{points}}
.endc
.end
