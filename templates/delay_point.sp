
* POINT {{index}}: {{related_pin}} transition {{slew}} ns, load {{load}} pF
{{alters}}
alter CLOAD = {{load_farad}}
tran {{t_step}} {{t_stop}}
let tlast = time[length(time) - 1]
if tlast < {{t_stop}} * (1 - 1e-6)
  echo "retry point={{index}} tlast=$&tlast tstop={{t_stop}}"
  destroy all
  tran {{retry_step}} {{t_stop}}
  let tlast = time[length(time) - 1]
end
{{measures}}
echo "point index={{index}} tlast=$&tlast tstop={{t_stop}} {{report}}"
destroy all
