
* POINT {{index}}
let rd = {{r_data}}
let rc = {{r_clock}}
let nwide = {{n_wide}}
let relaxed_run = {{relaxed_run}}
let group = {{group}}
let phase = 1
if relaxed_run = 1
  let phase = 0
else
  let relaxed = relaxed_of[group]
end
let steps = 0
let gsteps = 0
let haspos = 0
let hasneg = 0
let lo_known = 0
let long = 0
let smax = 0

* PREDICTION
let start = {{start}}
let ppf = {{predict_pass_fail}}
let psc = {{predict_second}}
* the second criterion is predicted as a gap above the pass-fail result
let gap = psc - ppf
let width = 2
if start = 0
  let ncentre = 0
  let nhi = nwide
  let nlo = 0 - nwide
else
  let ncentre = floor(ppf / lattice + 0.5)
  let nhi = ncentre + width
  let nlo = ncentre - width
end
if nhi > nwide
  let nhi = nwide
end
if nlo < 0 - nwide
  let nlo = 0 - nwide
end
if nlo > nhi - 1
  let nlo = nhi - 1
end
if nhi < nlo + 1
  let nhi = nlo + 1
end
let ncur = nhi

while phase < 6
  * data edge placed t before (setup) or after (hold) the clock's threshold crossing, and the clock
  * edge placed so that the earlier ramp starts right after the initialising cycle
  let t = ncur * lattice
  let ramp = rd
  if phase = 0
    let t = {{relaxed_sign}} * {{n_relaxed}} * lattice
    let ramp = {{r_relaxed}}
  end
  if phase > 3
    let t = mcur * fine
  end
  let lead = direction * t + pin * ramp
  if lead < pclk * rc
    let lead = pclk * rc
  end

  * ngspice can abort a transient with timestep too small at a data edge (seen with method=gear, where
  * moving that edge by a few fs avoids it), so an aborted transient is run once more with both edges
  * 1 ps later, which keeps their spacing
  let shift = 0
  let tries = 0
  while tries < 2
    let tc = tready + shift + lead
    let te = tc - direction * t
    let pwl_data[6] = te - pin * ramp
    let pwl_data[8] = te
    let pwl_data[10] = te + (1 - pin) * ramp
    let pwl_clock[{{clock_at}}] = tc - pclk * rc
    let pwl_clock[{{clock_cross}}] = tc
    let pwl_clock[{{clock_end}}] = tc + (1 - pclk) * rc

    * a data breakpoint within 1 fs of a clock breakpoint is moved onto it, because ngspice 45 aborts
    * with timestep too small between two breakpoints 1.5e-17 s apart (seen at ss_100C_1v60, where the
    * data ramp's lead equalled the clock ramp's share before its threshold to the deck's six digits)
    foreach data_point 6 8 10
      foreach clock_point {{clock_at}} {{clock_cross}} {{clock_end}}
        if abs(pwl_data[$data_point] - pwl_clock[$clock_point]) < 1e-15
          let pwl_data[$data_point] = pwl_clock[$clock_point]
        end
      end
    end
    alter @V{{data_source}}[pwl] = pwl_data
    alter @V{{clock_source}}[pwl] = pwl_clock

    * settling window from the end of both ramps, a multiple of the relaxed delay once that is known,
    * never longer than the long window
    let tedges = tc + (1 - pclk) * rc
    if te + (1 - pin) * ramp > tedges
      let tedges = te + (1 - pin) * ramp
    end
    let window = wlong
    if phase > 0
      if long = 0
        if multiple > 0
          if multiple * relaxed < wlong
            let window = multiple * relaxed
          end
        end
      end
    end
    * half a step past a whole number of steps, where ngspice 45 can end just short and abort
    let tstop = (ceil((tedges + window) / tstep - 1e-6) + 0.5) * tstep
    let tend = tstop - 1e-12
    let ttrig = {{trigger_start}} - 1e-12
    tran $&tstep $&tstop
    let tlast = time[length(time) - 1]
    let tries = tries + 1
    if tlast < tstop * (1 - 1e-6)
      if tries < 2
        echo "retry point={{index}} phase=$&phase t=$&t tlast=$&tlast tstop=$&tstop"
        destroy all
        let shift = 1e-12
      end
    else
      let tries = 2
    end
  end
  if phase = 0
    meas tran delay_relaxed trig v({{trigger_pin}}) val={{v_trigger}} {{trigger_dir}}=1 td=$&ttrig targ v({{output}}) val=$&vout_th {{relaxed_output_dir}}=1 td=$&ttrig
    let relaxed = delay_relaxed
  end
  meas tran qend find v({{output}}) at=$&tend
  let deadline = {{delay_base}} + pushout * relaxed
  meas tran qlate find v({{output}}) at=$&deadline
  meas tran qmax max v({{output}}) from=$&tearly to=$&tend
  meas tran qmin min v({{output}}) from=$&tearly to=$&tend
  let dflag = 0
  if qend > -1e30
    if qmax > -1e30
      if qmin > -1e30
        if qlate > -1e30
          let dflag = 1
        end
      end
    end
  end

  * pass-fail: the output ends on the right side of its threshold
  let margin_end = qend - vout_th
  if vout_end < vout_th
    let margin_end = vout_th - qend
  end
  let pass = 0
  if margin_end > 0
    let pass = 1
  end

  * second criterion as a quantity, positive where it passes: the margin at the pushout deadline
  * ({{event}} = edge) or the glitch bound less the excursion (still), never above the pass-fail margin
  if {{still}} = 1
    let deviation = qmax - vout_rail
    if vout_rail > vout_th
      let deviation = vout_rail - qmin
    end
    let quantity = glitch - deviation
  else
    let quantity = qlate - vout_th
    if vout_end < vout_th
      let quantity = vout_th - qlate
    end
  end
  if margin_end < quantity
    let quantity = margin_end
  end

  * an output between the decision levels at the window's end is never judged
  let undecided = 0
  if qend > band
    if qend < vdd - band
      let undecided = 1
    end
  end
  let railend = 0
  if qend > vdd / 2
    let railend = vdd
  end
  let tsettle = vecmax(time * (abs(v({{output}}) - railend) gt band))
  let settle = (tsettle - tedges) / relaxed
  if settle < 0
    let settle = 0
  end
  echo "step point={{index}} phase=$&phase t=$&t tlast=$&tlast tstop=$&tstop window=$&window defined=$&dflag undecided=$&undecided pass=$&pass q=$&quantity qend=$&qend settle=$&settle"
  destroy all
  let steps = steps + 1
  let rerun = 0
  if undecided = 1
    if window < wlong
      let rerun = 1
      let long = 1
    else
      echo "error point={{index}} output undecided at the end of the long window t=$&t"
      let phase = 7
    end
  end
  if rerun = 0
    let long = 0
    if phase > 0
      if settle > smax
        let smax = settle
      end
    end

  * passing lattice points of the pass-fail search that bound the second criterion from either side
  if phase > 0
    if phase < 4
      if pass = 1
        if quantity > 0
          if haspos = 0
            let haspos = 1
            let mpos = 10 * ncur
            let qpos = quantity
          end
          if 10 * ncur < mpos
            let mpos = 10 * ncur
            let qpos = quantity
          end
        else
          if hasneg = 0
            let hasneg = 1
            let mneg = 10 * ncur
            let qneg = quantity
          end
          if 10 * ncur > mneg
            let mneg = 10 * ncur
            let qneg = quantity
          end
        end
      end
    end
  end

  * PHASES
  * 0 relaxed delay, 1 upper end, 2 lower end, 3 bisect pass-fail on the 1 ps lattice,
  * 4 grow the second criterion's bracket upward, 5 root of the second criterion on its lattice (mstep)
  let skip = 0
  if phase = 0
    let relaxed_of[group] = relaxed
    let phase = 1
    let skip = 1
    if {{still}} = 1
      * a still arc's relaxed run lies at the tight end, where the output must switch
      if pass = 1
        echo "error point={{index}} tight end t=$&t passes at the relaxed run"
        let phase = 7
      end
    else
      if pass = 1
        * a relaxed run at the upper end of a wide bracket is that end's transient too
        if {{relaxed_is_end}} = 1
          if start = 0
            let skip = 0
          end
        end
      else
        echo "error point={{index}} relaxed run t=$&t fails"
        let phase = 7
      end
    end
  end
  if phase = 5
    let rsteps = rsteps + 1
    let mprev = mlast
    let qprev = qlast
    let mlast = mcur
    let qlast = quantity
    if quantity > 0
      let mb = mcur
      let qb = quantity
      let fb = quantity
      if lastside = 1
        let fa = fa / 2
      end
      let lastside = 1
    else
      let ma = mcur
      let qa = quantity
      let fa = quantity
      if lastside = -1
        let fb = fb / 2
      end
      let lastside = -1
    end
  end
  if phase = 4
    let gsteps = gsteps + 1
    if quantity > 0
      let mb = mcur
      let qb = quantity
      let phase = 5
      let enter_root = 1
    else
      if mcur > 10 * nwide - 0.5
        echo "error point={{index}} second criterion fails at the relaxed end t=$&t"
        let phase = 7
      else
        let ma = mcur
        let qa = quantity
        let psteps = psteps + 1
        let mcur = ma + wsecond
        let wsecond = 2 * wsecond
        * a first miss steps along the previous point's slope to just past the root
        if psteps = 1
          if prev_slope > 0
            let mcur = mstep * ceil((ma - qa / prev_slope) / mstep - 1e-6)
            let wsecond = wsecond / 2
            if mcur < ma + mstep
              let mcur = ma + mstep
            end
          end
        end
        if mcur > 10 * nwide
          let mcur = 10 * nwide
        end
      end
    end
  end
  if phase = 3
    let bsteps = bsteps + 1
    if pass = 1
      let nhi = ncur
      let qhi = quantity
    else
      let nlo = ncur
      let qlo = quantity
    end
    if bsteps > budget
      echo "error point={{index}} pass-fail bisection past its step bound"
      let phase = 7
    end
  end
  if phase = 2
    let gsteps = gsteps + 1
    if pass = 0
      let nlo = ncur
      let qlo = quantity
      let phase = 3
      let enter_bisect = 1
    else
      if nlo < 1 - nwide
        echo "error point={{index}} tight end t=$&t passes"
        let phase = 7
      else
        let nhi = nlo
        let qhi = quantity
        let width = 2 * width
        let nlo = ncentre - width
        if nlo < 0 - nwide
          let nlo = 0 - nwide
        end
        let ncur = nlo
      end
    end
  end
  if phase = 1
    if skip = 0
      let gsteps = gsteps + 1
      if pass = 1
        let qhi = quantity
        let phase = 2
        let ncur = nlo
        if lo_known = 1
          let phase = 3
          let enter_bisect = 1
        end
      else
        if nhi > nwide - 1
          echo "error point={{index}} relaxed end t=$&t fails"
          let phase = 7
        else
          let nlo = nhi
          let qlo = quantity
          let lo_known = 1
          let width = 2 * width
          let nhi = ncentre + width
          if nhi > nwide
            let nhi = nwide
          end
          let ncur = nhi
        end
      end
    end
  end

  * NEXT STEP
  if enter_bisect = 1
    let enter_bisect = 0
    let bsteps = 0
    let budget = ceil(log10(nhi - nlo) / log10(2)) + 2
  end
  if phase = 3
    if nhi - nlo < 1.5
      let tpf = (nlo + 0.5) * lattice
      * the second criterion starts from the pass-fail bracket and the passing points already run
      let ma = 10 * nhi
      let qa = qhi
      * above the passing point the second criterion ends on the 1 ps lattice, because the quantity ripples
      * by a few mV from one 0.1 ps step to the next and the bracket found there depended on the start;
      * a root below it lies where the quantity jumps from the pass-fail margin, which 0.1 ps resolves
      let mstep = 10
      if qhi > 0
        let mstep = 1
        let ma = 10 * nlo
        let qa = qlo
        let mb = 10 * nhi
        let qb = qhi
        let phase = 5
        let enter_root = 1
      else
        if hasneg = 1
          if mneg > ma
            let ma = mneg
            let qa = qneg
          end
        end
        let phase = 4
        if haspos = 1
          if mpos > ma
            let mb = mpos
            let qb = qpos
            let phase = 5
            let enter_root = 1
          end
        end
      end
      if phase = 4
        let psteps = 0
        let wsecond = 20
        let mcur = ma + wsecond
        if start > 0
          let mcur = mstep * ceil((tpf + gap) / (mstep * fine) - 1e-6)
          if mcur < ma + mstep
            let mcur = ma + wsecond
          end
        end
        let wsecond = 2 * wsecond
        if mcur > 10 * nwide
          let mcur = 10 * nwide
        end
        if ma > 10 * nwide - 0.5
          echo "error point={{index}} second criterion fails at the relaxed end"
          let phase = 7
        end
      end
    else
      let ncur = floor((nlo + nhi) / 2)
    end
  end
  if enter_root = 1
    let enter_root = 0
    let fa = qa
    let fb = qb
    let lastside = 0
    let rsteps = 0
    let mprev = ma
    let qprev = qa
    let mlast = mb
    let qlast = qb
    let width_old = mb - ma
    let width_mid = mb - ma
  end
  if phase = 5
    if mb - ma < mstep + 0.5
      let tsecond = (ma + (mb - ma) * (0 - qa) / (qb - qa)) * fine
      let phase = 6
    end
  end
  if phase = 5
    if rsteps > root_steps - 1
      echo "error point={{index}} second-criterion root past its step bound of $&root_steps"
      let phase = 7
    end
  end
  if phase = 5
    if mb - ma > mstep + 0.5
      * the first step follows the previous point's slope at its root, later ones the secant through
      * the last two iterates where these lie within 2 ps of each other, and the Illinois step where
      * neither applies or lands outside the bracket. A bracket that two steps have not halved is
      * bisected, because near a saturated end the secant creeps.
      let estimate = ma + (mb - ma) * (0 - fa) / (fb - fa)
      let slope = 0
      if rsteps = 0
        let slope = prev_slope
      end
      if abs(mlast - mprev) < 20.5
        if abs(mlast - mprev) > 0
          let slope = (qlast - qprev) / (mlast - mprev)
        end
      end
      if slope > 0
        let secant = mlast - qlast / slope
        if secant > ma
          if secant < mb
            let estimate = secant
          end
        end
      end
      if rsteps > 1
        if mb - ma > width_old / 2
          let estimate = (ma + mb) / 2
        end
      end
      let width_old = width_mid
      let width_mid = mb - ma
      * the step lands just past the estimated root from the last iterate, so that a good estimate
      * closes the bracket at once
      let mcur = mstep * ceil(estimate / mstep - 1e-6)
      if qlast > 0
        let mcur = mstep * floor(estimate / mstep + 1e-6)
      end
      if mcur < ma + mstep
        let mcur = ma + mstep
      end
      if mcur > mb - mstep
        let mcur = mb - mstep
      end
    end
  end
  if gsteps > 64
    echo "error point={{index}} bracket search past 64 steps"
    let phase = 7
  end
  end
end
* a failed point ends the deck, because later points may predict from it
if phase = 7
  quit
end
if phase = 6
  let relaxed_out = relaxed
  if {{still}} = 1
    let relaxed_out = 0
  end
  echo "point index={{index}} pass_fail=$&tpf second=$&tsecond relaxed_delay=$&relaxed_out scale=$&relaxed start=$&start settle=$&smax"
  let res_pf[{{index}}] = tpf
  let res_sc[{{index}}] = tsecond
  let prev_slope = (qb - qa) / (mb - ma)
end
