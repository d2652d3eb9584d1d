* etalon-drift input capacitance {{cell}} {{pin}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.options reltol=1e-5 abstol=1e-15 vntol=1e-8
{{options_line}}

* SUPPLIES
{{supplies}}

* STIMULUS
{{sources}}

* CELL
X1 {{ports}} {{cell}}

.control
set noaskquit
tran {{t_step}} {{t_stop}}
let tlast = time[length(time) - 1]

* charge from the pin's source over each ramp
meas tran charge_first integ i(V{{source}}) from={{first_start}} to={{first_end}}
meas tran charge_second integ i(V{{source}}) from={{second_start}} to={{second_end}}
echo "capacitance pin={{pin}} tlast=$&tlast tstop={{t_stop}} first={{first_edge}} charge_first=$&charge_first second={{second_edge}} charge_second=$&charge_second"
.endc
.end
