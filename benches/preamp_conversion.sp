* trip point of the comparator with a preamplifier at decisions 1, 3, 6 and 11 of a running conversion
vdd vdd 0 {vdd}
vss vss 0 0

* residue of a conversion of +1/3 V, common mode 0.5 V, 0.25 V, 0.125 V and then 0.1 V
vresidue residue 0 pwl(0 0.325521m 0.1n 333.333m 295.5n 333.333m 295.6n -166.667m 358n -166.667m 358.1n 83.3333m
+ 420.5n 83.3333m 420.6n -41.6667m 483n -41.6667m 483.1n 20.8333m 545.5n 20.8333m 545.6n -10.4167m
+ 608n -10.4167m 608.1n 5.20833m 670.5n 5.20833m 670.6n -2.60417m 733n -2.60417m 733.1n 1.30208m
+ 795.5n 1.30208m 795.6n -0.651042m 858n -0.651042m 858.1n 0.325521m 1u 0.325521m) r=0
vcm cm 0 pwl(0 0.1 0.1n 0.5 295.5n 0.5 295.6n 0.25 358n 0.25 358.1n 0.125 420.5n 0.125 420.6n 0.1 1u 0.1) r=0

* offset from the residue at the measured decisions of the second conversion, set by the search
vprobe diff residue pwl(0 0 1u 0)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* 11 decisions from 250 ns, then five idle periods
vfast fast 0 pulse(0 1 250n 0.1n 0.1n 42n 62.5n)
vgate gate 0 pulse(0 1 249n 0.1n 0.1n 688n 1u)
bclk clkc 0 v = {vdd}*v(fast)*v(gate)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

* the charge pump settles over microseconds, so every search run starts from the boost and the
* flying nodes that a clocked settling run reached at the start of a conversion. Without the flying
* nodes the operating point leaves the pump out of step, and the boost ends the first conversion
* about 4.5 mV high at tt.
.param boost_start=1.5 nodea_start=1 nodeb_start=1
.ic v(xdut.boost)={boost_start} v(xdut.xpump.nodea)={nodea_start} v(xdut.xpump.nodeb)={nodeb_start}

.control
let time_step = 0.2n
let stop_time = 1.915u
let settle_time = 5u
let full_width = 8m
let full_steps = 11
let offset_vth = 3m
let guess_step = 0.8m

* clock edges of decisions 1, 3, 6 and 11 of the second conversion
let decision = vector(4)
let decision[0] = 1
let decision[1] = 3
let decision[2] = 6
let decision[3] = 11
let rise = 1u + 250n + (decision - 1)*62.5n

* vectors made here stay in the constant plot across runs
let residue_value = vector(4)
let boost_at = vector(4)
let boost_v = 0
let boost_drift_mv = 0
let warmup_drift_mv = 0
let trips = vector(12)
let codes = vector(3)
let swing = vector(4)*0
let center = vector(4)*0
let ups = vector(4)*0
let width = full_width
let steps = full_steps
let undecided = 0
let searches = 0
let smallest_gap = 10
let bracket_misses = 0

* pump settling over five conversions
save xdut.boost xdut.xpump.nodea xdut.xpump.nodeb residue
tran $&time_step $&settle_time
let slot = 0
repeat 4
  let sample = rise[slot] + 20n
  meas tran residue_sampled find v(residue) at=$&sample
  let residue_value[slot] = residue_sampled
  let slot = slot + 1
end
let boundary = settle_time - 0.1n
let previous = boundary - 1u
meas tran boost_previous find v(xdut.boost) at=$&previous
meas tran boost_end find v(xdut.boost) at=$&boundary
meas tran nodea_end find v(xdut.xpump.nodea) at=$&boundary
meas tran nodeb_end find v(xdut.xpump.nodeb) at=$&boundary
let boost_drift_mv = 1000*(boost_end - boost_previous)
let boost_v = boost_end
set boost_text = "$&boost_end"
set nodea_text = "$&nodea_end"
set nodeb_text = "$&nodeb_end"
alterparam boost_start = $boost_text
alterparam nodea_start = $nodea_text
alterparam nodeb_start = $nodeb_text
reset
destroy all

* runs: input pfet offset at code 16, at a first code four codes away, then at the code its step gives
let base_input = @m.xdut.xpre.xmip.msky130_fd_pr__pfet_01v8_lvt[delvto]
let value = base_input + offset_vth
alter @m.xdut.xpre.xmip.msky130_fd_pr__pfet_01v8_lvt[delvto] = value
let codes[0] = 16
let runs = 3
let run = 0
while run < runs
  let rest = codes[run]
  let level = rest - 2*floor(rest/2)
  alter vtrim0 dc = $&level
  let rest = floor(rest/2)
  let level = rest - 2*floor(rest/2)
  alter vtrim1 dc = $&level
  let rest = floor(rest/2)
  let level = rest - 2*floor(rest/2)
  alter vtrim2 dc = $&level
  let rest = floor(rest/2)
  let level = rest - 2*floor(rest/2)
  alter vtrim3 dc = $&level
  let rest = floor(rest/2)
  let level = rest - 2*floor(rest/2)
  alter vtrim4 dc = $&level

  * the four decisions are bisected together, since each follows one on its own residue. A
  * narrow bracket that does not hold the trip point is searched again over the full one. The
  * searches count their steps in while loops, because repeat keeps the count of its first entry.
  let retry = 1
  while retry > 0
    let low = center - width
    let high = center + width
    let ups = vector(4)*0
    let count = 0
    while count < steps
      let middle = (low + high)/2
      let delta = middle - residue_value
      let d0 = delta[0]
      let d1 = delta[1]
      let d2 = delta[2]
      let d3 = delta[3]
      alter @vprobe[pwl] = [ 0 0 1u 0 1.0001u $&d0 1.2955u $&d0 1.2956u 0 1.358u 0 1.3581u $&d1 1.4205u $&d1 1.4206u 0 1.5455u 0 1.5456u $&d2 1.608u $&d2 1.6081u 0 1.858u 0 1.8581u $&d3 1.92u $&d3 ]
      save xdut.lp xdut.lm xdut.boost
      tran $&time_step $&stop_time
      let searches = searches + 1
      let gap = v(xdut.lp) - v(xdut.lm)
      let slot = 0
      repeat 4
        let sample = rise[slot] + 39.5n
        meas tran gap_sampled find gap at=$&sample
        if abs(gap_sampled) < 0.5
          let undecided = undecided + 1
        end
        if abs(gap_sampled) < smallest_gap
          let smallest_gap = abs(gap_sampled)
        end
        if gap_sampled > 0
          let high[slot] = middle[slot]
          let ups[slot] = ups[slot] + 1
        else
          let low[slot] = middle[slot]
        end
        let slot = slot + 1
      end
      if run = 0
        if count = 0
          meas tran boost_warm find v(xdut.boost) at=1u
          let warmup_drift_mv = 1000*(boost_warm - boost_v)
          let slot = 0
          repeat 4
            let sample = rise[slot]
            meas tran boost_edge find v(xdut.boost) at=$&sample
            let boost_at[slot] = boost_edge
            let slot = slot + 1
          end
        end
      end
      let count = count + 1
      destroy all
    end
    let retry = 0
    let missed = 0
    let slot = 0
    repeat 4
      if ups[slot] = 0
        let missed = missed + 1
      end
      if ups[slot] = steps
        let missed = missed + 1
      end
      let slot = slot + 1
    end
    if missed > 0
      if width < full_width
        let center = vector(4)*0
        let width = full_width
        let steps = full_steps
        let retry = 1
      else
        let bracket_misses = bracket_misses + missed
      end
    end
  end
  let slot = 0
  repeat 4
    let trips[4*run + slot] = (low[slot] + high[slot])/2
    let slot = slot + 1
  end

  * preamplifier gain at the latch clock, 1 mV either side of each trip point at code 16
  if run = 0
    let sign = 1
    repeat 2
      let delta = sign*1m - residue_value
      let slot = 0
      repeat 4
        let delta[slot] = delta[slot] + trips[slot]
        let slot = slot + 1
      end
      let d0 = delta[0]
      let d1 = delta[1]
      let d2 = delta[2]
      let d3 = delta[3]
      alter @vprobe[pwl] = [ 0 0 1u 0 1.0001u $&d0 1.2955u $&d0 1.2956u 0 1.358u 0 1.3581u $&d1 1.4205u $&d1 1.4206u 0 1.5455u 0 1.5456u $&d2 1.608u $&d2 1.6081u 0 1.858u 0 1.8581u $&d3 1.92u $&d3 ]
      save xdut.op xdut.om xdut.clkl
      tran $&time_step $&stop_time
      let preamp = v(xdut.op) - v(xdut.om)
      let slot = 0
      repeat 4
        let start = rise[slot]
        meas tran clock_edge when v(xdut.clkl)=0.5 rise=1 td=$&start
        meas tran preamp_at_clock find preamp at=clock_edge
        let swing[slot] = swing[slot] + sign*preamp_at_clock
        let slot = slot + 1
      end
      destroy all
      let sign = -1
    end
  end

  * first code four codes towards zero, then the code from the step it shows, each searched
  * about the trip point that the step predicts
  if run = 0
    let codes[1] = 20
    if trips[0] < 0
      let codes[1] = 12
    end
    let slot = 0
    repeat 4
      let center[slot] = trips[slot] - guess_step*(codes[1] - 16)
      let slot = slot + 1
    end
    let width = 2m
    let steps = 9
  end
  if run = 1
    let step = (trips[0] - trips[4])/(codes[1] - 16)
    let codes[2] = 16 + floor(trips[0]/step + 0.5)
    if codes[2] < 0
      let codes[2] = 0
    end
    if codes[2] > 31
      let codes[2] = 31
    end
    if codes[2] = codes[1]
      let runs = 2
    else
      let slot = 0
      repeat 4
        let slope = (trips[slot] - trips[4 + slot])/(codes[1] - 16)
        let center[slot] = trips[4 + slot] - slope*(codes[2] - codes[1])
        let slot = slot + 1
      end
      let width = 0.5m
      let steps = 7
    end
  end
  let run = run + 1
end

* static trip point at the trimmed code and the common mode of each decision, one comparison after a
* decision on -100 mV from the same warm start, as in the static benches
let static_cm = vector(4)
let static_cm[0] = 0.5
let static_cm[1] = 0.25
let static_cm[2] = 0.125
let static_cm[3] = 0.1
let static_trips = vector(4)
let last = runs - 1
alter @vprobe[pwl] = [ 0 0 1u 0 ]
let point = 0
repeat 4
  let level = static_cm[point]
  alter @vcm[pwl] = [ 0 $&level 1u $&level ]
  let center_value = trips[4*last]
  let width = 0.25m
  let steps = 6
  let retry = 1
  while retry > 0
    let low = center_value - width
    let high = center_value + width
    let ups = 0
    let count = 0
    while count < steps
      let middle = (low + high)/2
      alter @vresidue[pwl] = [ 0 -0.1 295.5n -0.1 295.6n $&middle 1u $&middle ]
      save xdut.lp xdut.lm
      tran $&time_step 353n
      let searches = searches + 1
      let gap = v(xdut.lp) - v(xdut.lm)
      meas tran gap_sampled find gap at=352n
      if abs(gap_sampled) < 0.5
        let undecided = undecided + 1
      end
      if abs(gap_sampled) < smallest_gap
        let smallest_gap = abs(gap_sampled)
      end
      if gap_sampled > 0
        let high = middle
        let ups = ups + 1
      else
        let low = middle
      end
      let count = count + 1
      destroy all
    end
    let retry = 0
    if ups = 0 | ups = steps
      if width < full_width
        let center_value = 0
        let width = full_width
        let steps = full_steps
        let retry = 1
      else
        let bracket_misses = bracket_misses + 1
      end
    end
  end
  let static_trips[point] = (low + high)/2
  let point = point + 1
end
alter @m.xdut.xpre.xmip.msky130_fd_pr__pfet_01v8_lvt[delvto] = base_input
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 1

* figures
let untrimmed = vector(4)
let trimmed = vector(4)
let slot = 0
repeat 4
  let untrimmed[slot] = trips[slot]
  let trimmed[slot] = trips[4*last + slot]
  let slot = slot + 1
end
let gain = swing/2m
let trim_effect = trimmed - untrimmed
let untrimmed_shift = untrimmed - untrimmed[0]
let trimmed_shift = trimmed - trimmed[0]
let gain_change = gain/gain[0] - 1
let gain_term = trim_effect - trim_effect[0]
let gain_term_predicted = trim_effect[0]*(gain[0]/gain - 1)
let untrimmed_shift_max_mv = 1000*vecmax(abs(untrimmed_shift))
let trimmed_shift_max_mv = 1000*vecmax(abs(trimmed_shift))
let gain_term_max_mv = 1000*vecmax(abs(gain_term))
let boost_droop_mv = 1000*(boost_at[3] - boost_at[0])
let static_shift = static_trips - static_trips[0]
let excess = vector(4)*0
let excess[1] = trimmed_shift[1] - static_shift[2]
let excess[2] = trimmed_shift[2] - static_shift[3]
let excess[3] = trimmed_shift[3] - static_shift[3]
let excess_max_mv = 1000*vecmax(abs(excess))
let first_against_static_mv = 1000*(trimmed[0] - static_trips[0])
let trim_code = codes[last]
let trim_effect_mv = 1000*trim_effect[0]
echo "boost_v = $&boost_v"
echo "boost_drift_mv = $&boost_drift_mv"
echo "warmup_drift_mv = $&warmup_drift_mv"
echo "boost_droop_mv = $&boost_droop_mv"
echo "undecided = $&undecided"
echo "smallest_gap_v = $&smallest_gap"
echo "bracket_misses = $&bracket_misses"
echo "runs = $&runs"
echo "searches = $&searches"
echo "trim_code = $&trim_code"
echo "trim_effect_mv = $&trim_effect_mv"
echo "first_against_static_mv = $&first_against_static_mv"
let point = 0
repeat 4
  let number = 1000*static_cm[point]
  let value = 1000*static_trips[point]
  echo "static_trip_mv_cm$&number = $&value"
  if point > 0
    let value = 1000*static_shift[point]
    echo "static_shift_mv_cm$&number = $&value"
  end
  let point = point + 1
end
let slot = 0
repeat 4
  let number = decision[slot]
  let value = residue_value[slot]
  echo "residue_v_$&number = $&value"
  let value = boost_at[slot]
  echo "boost_v_$&number = $&value"
  let value = 1000*untrimmed[slot]
  echo "untrimmed_trip_mv_$&number = $&value"
  let value = 1000*trimmed[slot]
  echo "trimmed_trip_mv_$&number = $&value"
  let value = gain[slot]
  echo "gain_$&number = $&value"
  if slot > 0
    let value = 1000*untrimmed_shift[slot]
    echo "untrimmed_shift_mv_$&number = $&value"
    let value = 1000*trimmed_shift[slot]
    echo "trimmed_shift_mv_$&number = $&value"
    let value = 100*gain_change[slot]
    echo "gain_change_pct_$&number = $&value"
    let value = 1000*gain_term[slot]
    echo "gain_term_mv_$&number = $&value"
    let value = 1000*gain_term_predicted[slot]
    echo "gain_term_predicted_mv_$&number = $&value"
    let value = 1000*excess[slot]
    echo "dynamic_excess_mv_$&number = $&value"
  end
  let slot = slot + 1
end
print untrimmed_shift_max_mv trimmed_shift_max_mv gain_term_max_mv excess_max_mv
.endc
.end
