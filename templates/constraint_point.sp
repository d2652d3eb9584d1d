
* POINT {{index}}
let rd = {{r_data}}
let phase = 0
let steps = 0
let t = whi
if {{index}} = 0
  let lo = wlo
  let hi = whi
else
  let width = neighbour
  let lo = prev - width
  let hi = prev + width
end
while phase < 6
  * data edge placed t before (setup) or after (hold) the clock
  let te = tc - direction * t
  let t1 = te - pin * rd
  let t2 = te + (1 - pin) * rd
  let t3 = tearly + rfast
  let vmid = vb + pin * (vc - vb)
  alter @V{{data_source}}[pwl] = [ 0 $&va $&tearly $&va $&t3 $&vb $&t1 $&vb $&te $&vmid $&t2 $&vc ]
  tran $&tstep $&tstop
  let tlast = time[length(time) - 1]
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
  let pass = 0
  if vout_end > vout_th
    if qend > vout_th
      let pass = 1
    end
  else
    if qend < vout_th
      let pass = 1
    end
  end

  * second criterion, pushout ({{event}} = edge) or glitch bound (still)
  let second = 0
  if {{still}} = 1
    let deviation = qmax - vout_rail
    if vout_rail > vout_th
      let deviation = vout_rail - qmin
    end
    if deviation < glitch
      let second = pass
    end
  else
    if phase = 0
      meas tran delay_relaxed trig v({{related_pin}}) val={{v_in_related}} {{related_dir}}=1 td={{t_related_start}} targ v({{output}}) val=$&vout_th {{output_dir}}=1 td={{t_related_start}}
      let relaxed = delay_relaxed
      let second = pass
    else
      if vout_end > vout_th
        if qlate > vout_th
          let second = pass
        end
      else
        if qlate < vout_th
          let second = pass
        end
      end
    end
  end
  echo "step point={{index}} phase=$&phase t=$&t tlast=$&tlast tstop=$&tstop defined=$&dflag pass=$&pass second=$&second qend=$&qend"
  destroy all
  let steps = steps + 1

  * PHASES
  * 0 relaxed end, 1 neighbour's upper end, 2 lower end, 3 bisect pass-fail,
  * 4 upper end of the second criterion, 5 bisect the second criterion
  if phase = 5
    if second = 1
      let hi = t
    else
      let lo = t
    end
    if hi - lo > resolution
      let t = (lo + hi) / 2
    else
      let tsecond = (lo + hi) / 2
      let phase = 6
    end
  end
  if phase = 4
    if second = 1
      let hi = t
      let phase = 5
      let budget = ceil(log10((hi - lo) / resolution) / log10(2)) + 2
      let steps = 0
      let t = (lo + hi) / 2
    else
      if t > whi - resolution
        echo "error point={{index}} second criterion fails at the relaxed end t=$&t"
        let phase = 7
      end
      let lo = t
      let width = 2 * width
      let t = lo + width
      if t > whi
        let t = whi
      end
    end
  end
  if phase = 3
    if pass = 1
      let hi = t
      let second_hi = second
    else
      let lo = t
    end
    if hi - lo > resolution
      let t = (lo + hi) / 2
    else
      let tpf = (lo + hi) / 2
      if second_hi = 1
        let tsecond = tpf
        let phase = 6
      else
        let lo = hi
        let width = neighbour
        let t = lo + width
        let phase = 4
      end
    end
  end
  if phase = 2
    if pass = 0
      let phase = 3
      let budget = ceil(log10((hi - lo) / resolution) / log10(2)) + 2
      let steps = 0
      let t = (lo + hi) / 2
    else
      if lo > wlo
        let hi = lo
        let second_hi = second
        let width = 2 * width
        let lo = prev - width
        if lo < wlo
          let lo = wlo
        end
        let t = lo
      else
        echo "error point={{index}} tight end t=$&t passes"
        let phase = 7
      end
    end
  end
  if phase = 1
    if pass = 1
      let second_hi = second
      let t = lo
      let phase = 2
    else
      let lo = hi
      let width = 2 * width
      let hi = prev + width
      if hi > whi
        let hi = whi
      end
      let t = hi
    end
  end
  if phase = 0
    if pass = 1
      if second = 1
        if {{index}} = 0
          let second_hi = second
          let t = lo
          let phase = 2
        else
          let t = hi
          let phase = 1
        end
      else
        echo "error point={{index}} relaxed end t=$&t fails the second criterion"
        let phase = 7
      end
    else
      echo "error point={{index}} relaxed end t=$&t fails"
      let phase = 7
    end
  end
  if steps > 64
    echo "error point={{index}} bracket search past 64 steps"
    let phase = 7
  end
  if phase = 3
    if steps > budget
      echo "error point={{index}} pass-fail bisection past its step bound"
      let phase = 7
    end
  end
  if phase = 5
    if steps > budget
      echo "error point={{index}} second-criterion bisection past its step bound"
      let phase = 7
    end
  end
end
if phase = 6
  echo "point index={{index}} pass_fail=$&tpf second=$&tsecond relaxed_delay=$&relaxed"
  let prev = tpf
end
