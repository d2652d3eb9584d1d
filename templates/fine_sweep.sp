* etalon-drift fine sweep {{cell}} {{pin}} {{timing_type}} {{data_edge}} data, {{table}} at {{related_slew}} ns by {{data_slew}} ns
.lib "{{models}}" {{section}}
{{netlist}}
.temp {{temp}}
.options reltol=1e-5 abstol=1e-15 vntol=1e-8
{{options_line}}

* SUPPLIES
{{supplies}}

* STIMULUS
{{sources}}

* CELL AND LOAD
X1 {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}

.control
set noaskquit

* DECK CONSTANTS
let tclock = {{t_clock}}
let tquiet = {{t_quiet}}
let tstop = {{t_stop}}
let direction = {{direction}}
let share = {{share}}
let ramp = {{ramp}}
let vb = {{v_before}}
let vc = {{v_after}}
let vx = vb + share * (vc - vb)
let vth = {{v_threshold}}
let high_end = {{high_end}}
let rail = {{v_rail}}
let rail_high = {{rail_high}}
let still = {{still}}
let from_data = {{from_data}}
let glitch = {{glitch}}
let pushout = {{pushout}}

* SWEEP STATE
let index = 0
let t = 0
let te = 0
let t1 = 0
let t2 = 0
let tbase = 0
let tlast = 0
let qstart = 0
let qend = 0
let qlow = 0
let qhigh = 0
let excursion = 0
let delay = 0
let relaxed = 0
let measured = 0
let defined = 0
let pass = 0
let second = 0

* The measured edge is written into a vector, because $& substitution keeps six digits and would
* round an edge near 2 ns to 10 fs, a tenth of a 0.1 ps step.
compose wave values {{data_prefix}} 0 0 0 0 0 0

* the first offset is the relaxed run that gives the delay the pushout bound scales
foreach offset {{offsets}}
  let t = $offset
  let te = tclock - direction * t
  let t1 = te - share * ramp
  let t2 = t1 + ramp
  let wave[{{edge_first}}] = t1
  let wave[{{edge_first}} + 1] = vb
  let wave[{{edge_first}} + 2] = te
  let wave[{{edge_first}} + 3] = vx
  let wave[{{edge_first}} + 4] = t2
  let wave[{{edge_first}} + 5] = vc
  alter @V{{data}}[pwl] = wave
  tran {{max_step}} {{t_stop}}

  * raw quantities
  let tlast = time[length(time) - 1]
  let qend = v({{output}})[length(time) - 1]
  meas tran qfound find v({{output}}) at=$&tquiet
  let qstart = qfound
  let inside = time ge tquiet
  let qlow = vecmin(v({{output}}) * inside + rail * (1 - inside))
  let qhigh = vecmax(v({{output}}) * inside + rail * (1 - inside))
  let excursion = qhigh - rail
  if rail_high = 1
    let excursion = rail - qlow
  end
  let defined = 0
  if qstart > -1e30
    if qend > -1e30
      if excursion > -1e30
        let defined = 1
      end
    end
  end

  * pass-fail
  let pass = 0
  if high_end = 1
    if qend > vth
      let pass = 1
    end
  else
    if qend < vth
      let pass = 1
    end
  end

  * delay to the output's last threshold crossing, taken only when the output ends switched
  let tbase = tclock
  if from_data = 1
    let tbase = te
  end
  let measured = 0
  let delay = 0
  if still = 0
    if pass = 1
      meas tran qcross when v({{output}})=$&vth {{output_edge}}=LAST td=$&tquiet
      let delay = qcross - tbase
      let measured = 1
    end
  end
  if index = 0
    let relaxed = delay
  end

  * second criterion
  let second = 0
  if pass = 1
    if still = 1
      if excursion < glitch
        let second = 1
      end
    else
      if delay <= pushout * relaxed
        let second = 1
      end
    end
  end

  echo "sweep index=$&index offset=$&t tlast=$&tlast tstop=$&tstop defined=$&defined pass=$&pass second=$&second qstart=$&qstart qend=$&qend measured=$&measured delay=$&delay excursion=$&excursion"
  destroy all
  let index = index + 1
end
.endc
.end
