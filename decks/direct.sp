direct-run reference, @cell at @corner, @pair
.lib "@models" @section
.include "@netlist"
.temp @temperature
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17

.param x=0 remainder=0 first=0 before=0 after=0 sign=-1 ramp=1n fraction=0.5
.param tc=@tc tearly=@tearly quick=@quick

@supplies
@held
vclock @clock 0 pwl(@clockwave)
vdata @data 0 pwl(0 {first} {tearly} {first} {tearly+quick} {before}
+ {tc+sign*(x+remainder)-fraction*ramp} {before} {tc+sign*(x+remainder)-fraction*ramp+ramp} {after})
xcell @ports @cell
cload @output 0 @load

.control
set num_threads=1
set numdgt=12

* curve 0 is the setup curve, curve 1 its hold partner
compose firsts values @firsts
compose befores values @befores
compose afters values @afters
compose signs values (-1) (1)
compose ramps values @ramps
compose fractions values @fractions
compose fars values @fars
compose fails values @fails
compose dthresholds values @dthresholds
compose qtargets values @qtargets
compose qstores values @qstores
compose singles values (0) (1)
compose runs values @runs
compose windows values @windows
compose lows values @lows
compose counts values @counts
compose steps values @steps

let swing = @swing
let qthreshold = @qthreshold
let cthreshold = @cthreshold
let tc = @tc
let tcs = @tcs
let tce = @tce
let settle = @settle
let limit = @limit
let relax = @relax
let flat = @flat
let pushout = @pushout

* every state vector lives in the const plot, so let updates it after each tran
let curve = 0
let phase = 0
let count = 0
let x = 0
let rest = 0
let lo = 0
let hi = 0
let far = 0
let fail = 0
let tinf = 0
let ok = 0
let okback = 0
let okback2 = 0
let tcq = 0
let tcqback = 0
let tcqback2 = 0
let running = 0
let tmove = 0
let tstop = 0
let window = 0
let low = 0
let samples = 0
let index = 0
let tclk = -1
let tdat = -1
let tout = -1
let second = -1
let qstore = -1
let qend = -1
let tlast = -1
let missing = 0
let clockcross = -1
let datacross = -1
let outcross = -1
let secondcross = -1
let stored = -1
let orientation = 0
let duration = 0
let share = 0
let dthreshold = 0
let qtarget = 0
let qstored = 0
let single = 0
let level = 0
let attempt = 0
let step = 0
let width = 0
let value = 0
let tsetup = 0
let tpcq = 0
let three = 0
let slope = 0
let slopeback = 0
let slopegood = 0
@heldstate

while curve < 2
  let value = firsts[curve]
  alterparam first = $&value
  let value = befores[curve]
  alterparam before = $&value
  let value = afters[curve]
  alterparam after = $&value
  let orientation = signs[curve]
  alterparam sign = $&orientation
  let duration = ramps[curve]
  alterparam ramp = $&duration
  let share = fractions[curve]
  alterparam fraction = $&share
  let far = fars[curve]
  let fail = fails[curve]
  let dthreshold = dthresholds[curve]
  let qtarget = qtargets[curve]
  let qstored = qstores[curve]
  let single = singles[curve]
  let step = steps[curve]
  let width = 4*step
  let window = windows[curve]
  let low = lows[curve]
  let samples = counts[curve]

  echo "curve $&curve begin"
  let phase = 0
  let count = 0
  let x = far
  let lo = fail
  let hi = far
  let okback = 0
  let okback2 = 0
  let running = runs[curve]
  if running = 0
    echo "skipped"
  end

  * a window sweeps its samples and nothing else
  if window > 0
    let phase = 4
    let index = 0
    let x = low
  end
  while running > 0
    if count >= limit
      echo "abort the count of $&count transients is spent"
      break
    end

    * run length
    let tmove = tc + orientation*x
    let tstop = tmove - share*duration + duration
    if tstop < tc
      let tstop = tc
    end
    let tstop = tstop + settle

    * round the stop up to a whole picosecond and read it back from its own text, because $& writes
    * six digits and the completion test below must see the stop that tran got; x goes over in two
    * parts, the digits $& keeps and the rest
    let tstop = ceil(tstop*1e12)*1e-12
    let tstop = $&tstop
    let rest = x - ($&x)
    alterparam x = $&x
    alterparam remainder = $&rest
    reset

    * a transient that ends short of its stop, as one that stops with "timestep too small" does, is run
    * once more at the second step limit
    let attempt = 0
    while attempt < 2
      if attempt = 0
        tran 10p $&tstop 0 @largest
      else
        echo "retry"
        tran 10p $&tstop 0 @fallback
      end
      let tlast = -1
      let tlast = time[length(time)-1]
      if tlast >= tstop - @shortfall
        break
      end
      let attempt = attempt + 1
    end

    * measures
    let tclk = -1
    let tdat = -1
    let tout = -1
    let second = -1
    let qstore = -1
    let qend = -1
    meas tran tclk when v(@clock)=$&cthreshold rise=2
    meas tran tdat when v(@data)=$&dthreshold cross=last
    meas tran tout when v(@output)=$&qthreshold cross=last from=$&tcs
    meas tran second when v(@output)=$&qthreshold cross=2 from=$&tcs
    meas tran qstore find v(@output) at=$&tcs
    let qend = v(@output)[length(v(@output))-1]
@heldreads
    let clockcross = tclk
    let datacross = tdat
    let outcross = tout
    let secondcross = second
    let stored = qstore
    let count = count + 1

    * capture
    let ok = 0
    if abs(qend - qtarget) < 0.1*swing
      let ok = 1
    end
    if (single > 0) & (secondcross > 0)
      let ok = 0
    end
    let tcq = outcross - clockcross
    echo "sample"
    print curve phase x clockcross datacross outcross secondcross stored qend tlast tstop ok@heldnames
    destroy all

    if tlast < tstop - @shortfall
      let missing = tstop - tlast
      echo "abort the transient stopped $&missing s before its stop"
      break
    end
@heldchecks
    if (clockcross < 0) | (datacross < 0)
      echo "abort the clock or data crossing was not measured"
      break
    end
    if abs(stored - qstored) > 0.1*swing
      echo "abort the storing edge left the output at $&stored"
      break
    end

    * search
    if phase = 4
      let index = index + 1
      let x = low + index*step
      if index >= samples
        let running = 0
      end
    else
      if phase = 0
        if ok = 0
          echo "abort the far sample does not capture"
          break
        end
        let tinf = tcq
        if curve = 0
          let tsetup = tcq
        end
        let level = pushout*tsetup
        if (tpcq > 0) & (tpcq < level)
          let level = tpcq
        end
        let phase = 1
        let x = fail
      else
        if phase = 1
          if ok > 0
            echo "abort the failing end captures"
            break
          end
          let phase = 2
          let x = (lo + hi)/2
        else
          if phase = 2
            if ok > 0
              let hi = x
            else
              let lo = x
            end
            let x = (lo + hi)/2
            if hi - lo <= width
              echo "dense from lo"
              print lo
              let phase = 3
              let x = lo + step
              let okback = 0
              let okback2 = 0
              let slopegood = 0
            end
          else
            let three = (ok gt 0) & (okback gt 0) & (okback2 gt 0)
            if three
              let slope = (tcq - tcqback2)/(2*step)
              if (curve = 0) & (tpcq = 0) & (slopegood > 0) & (slopeback < -1) & (slope >= -1)
                let tpcq = tcqback2 + (tcqback - tcqback2)*(-1 - slopeback)/(slope - slopeback)
              end
              let slopeback = slope
              let slopegood = 1
            else
              let slopegood = 0
            end

            * setup stops past the slope of -1 and under the push-out level, once within 1 % of tinf or flat
            if (curve = 0) & three & (tcq <= pushout*tinf) & (tcq - tcqback2 >= -2*step)
              if (tcq <= relax*tinf) | (tcq - tcqback2 >= -2*flat*step)
                let running = 0
              end
            end

            * hold stops once three samples lie under tpcq and the push-out level
            if (curve = 1) & three & (tcqback2 <= level)
              let running = 0
            end
            let okback2 = okback
            let tcqback2 = tcqback
            let okback = ok
            let tcqback = tcq
            let x = x + step
            if (running > 0) & (x > far)
              echo "abort the dense sweep reached the far end without relaxing"
              break
            end
          end
        end
      end
    end
  end
  echo "curve $&curve end"
  let curve = curve + 1
end
echo "run end"
.endc
.end
