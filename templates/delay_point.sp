
* POINT {{index}}: {{related_pin}} transition {{slew}} ns, load {{load}} pF
{{alters}}
alter CLOAD = {{load_farad}}
tran {{t_step}} {{t_stop}}
let tlast = time[length(time) - 1]
{{measures}}
echo "point index={{index}} tlast=$&tlast tstop={{t_stop}} {{report}}"
destroy all
