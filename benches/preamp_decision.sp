* decision time, trim step and terminal voltages of the comparator with a preamplifier, on the third clocked decision
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcmin}
vin diff 0 dc 0 pwl(0 -0.1 50n -0.1 50.1n 0)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vclk clkc 0 pulse(0 {vdd} 5n 0.1n 0.1n 42n 62.5n)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

* the charge pump settles over microseconds, so every comparison starts from the boost that a
* clocked settling run reached
.param boost_start=1.5
.ic v(xdut.boost)={boost_start}

.control
save xdut.lp xdut.lm xdut.boost
tran 0.2n 3u
meas tran boost_settled avg v(xdut.boost) from=2.75u to=3u
let boost_v = boost_settled
set boost_v = "$&boost_v"
alterparam boost_start = $boost_v
reset
destroy all

* trip point at codes 16, 0 and 31, each on the second decision, after one on -100 mV
let codes = vector(3)
let codes[0] = 16
let codes[1] = 0
let codes[2] = 31
let trips = vector(3)
let index = 0
repeat 3
  let rest = codes[index]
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
  let low = -30m
  let high = 30m
  repeat 14
    let middle = (low + high)/2
    alter @vin[pwl] = [ 0 -0.1 50n -0.1 50.1n $&middle ]
    tran 50p 107n
    let last = length(time) - 1
    if v(xdut.lp)[last] > v(xdut.lm)[last]
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  let trips[index] = (low + high)/2
  let index = index + 1
end
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 1
let trip_mv = 1000*trips[0]
let step_mv = 1000*(trips[1] - trips[2])/31
let half_range_mv = 15.5*step_mv
let trip = trips[0]

* overdrive of either sign about the trip point, after 100 mV of the other sign
let od = 0.88m
let sign = 1
repeat 2
  let before = trip - sign*0.1
  let after = trip + sign*od
  alter @vin[pwl] = [ 0 $&before 50n $&before 50.1n $&after ]
  save outp outn xdut.op xdut.om xdut.clkl xdut.boost inp xdut.lp xdut.lm
  tran 10p 125n
  if sign > 0
    meas tran t_cross when v(outp)=0.5 rise=1 td=67.6n
    meas tran right find v(outp) at=109n
  else
    meas tran t_cross when v(outn)=0.5 rise=1 td=67.6n
    meas tran right find v(outn) at=109n
  end
  meas tran t_clock when v(xdut.clkl)=0.5 rise=1 td=67.6n
  let preamp = v(xdut.op) - v(xdut.om)
  meas tran preamp_at_clock find preamp at=t_clock
  let common = (v(xdut.op) + v(xdut.om))/2
  meas tran common_low min common from=62.5n to=125n
  let well_drain_p = v(xdut.boost) - v(xdut.op)
  let well_drain_m = v(xdut.boost) - v(xdut.om)
  meas tran well_drain_pmax max well_drain_p from=40n to=125n
  meas tran well_drain_mmax max well_drain_m from=40n to=125n
  let well_drain_max = well_drain_pmax
  if well_drain_mmax > well_drain_pmax
    let well_drain_max = well_drain_mmax
  end
  let well_gate = v(xdut.boost) - v(inp)
  meas tran well_gate_max max well_gate from=40n to=125n
  let t_ns = 1e9*(t_cross - 67.55n)
  let latch_clock_ns = 1e9*(t_clock - 67.55n)
  let preamp_mv = 1000*preamp_at_clock*sign
  let common_low_v = common_low
  let wrong = 0
  if right < 0.5
    let wrong = 1
  end
  if sign > 0
    echo "t_ns_positive = $&t_ns"
    echo "wrong_positive = $&wrong"
    echo "preamp_mv_positive = $&preamp_mv"
  else
    echo "t_ns_negative = $&t_ns"
    echo "wrong_negative = $&wrong"
    echo "preamp_mv_negative = $&preamp_mv"
  end
  echo "latch_clock_ns = $&latch_clock_ns"
  echo "common_low_v = $&common_low_v"
  echo "well_drain_v = $&well_drain_max"
  echo "well_gate_v = $&well_gate_max"
  destroy all
  let sign = -1
end
echo "boost_v = $boost_v"
print trip_mv step_mv half_range_mv
.endc
.end
