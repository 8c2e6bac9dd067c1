* trip point of the comparator with a preamplifier against the threshold of each mismatch-bearing device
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

* each comparison is the second clocked decision, after one on -100 mV
let shift = 10m
let base = vector(9)
let base[1] = @m.xdut.xpre.xmip.msky130_fd_pr__pfet_01v8_lvt[delvto]
let base[2] = @m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto]
let base[3] = @m.xdut.xmlp1.msky130_fd_pr__pfet_01v8_lvt[delvto]
let base[4] = @m.xdut.xmln1.msky130_fd_pr__nfet_01v8_lvt[delvto]
let base[5] = @m.xdut.xmipn.msky130_fd_pr__nfet_01v8_lvt[delvto]
let base[6] = @m.xdut.xmipp.msky130_fd_pr__pfet_01v8_lvt[delvto]
let base[7] = @m.xdut.xmclp.msky130_fd_pr__nfet_01v8[delvto]
let base[8] = @m.xdut.xmhp.msky130_fd_pr__nfet_01v8[delvto]
let trips = vector(9)
let undecided = 0
let smallest_gap = 10
let index = 0
repeat 9
  let value = base
  if index > 0
    let value[index] = base[index] + shift
  end
  alter @m.xdut.xpre.xmip.msky130_fd_pr__pfet_01v8_lvt[delvto] = value[1]
  alter @m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[delvto] = value[2]
  alter @m.xdut.xmlp1.msky130_fd_pr__pfet_01v8_lvt[delvto] = value[3]
  alter @m.xdut.xmln1.msky130_fd_pr__nfet_01v8_lvt[delvto] = value[4]
  alter @m.xdut.xmipn.msky130_fd_pr__nfet_01v8_lvt[delvto] = value[5]
  alter @m.xdut.xmipp.msky130_fd_pr__pfet_01v8_lvt[delvto] = value[6]
  alter @m.xdut.xmclp.msky130_fd_pr__nfet_01v8[delvto] = value[7]
  alter @m.xdut.xmhp.msky130_fd_pr__nfet_01v8[delvto] = value[8]
  let low = -16m
  let high = 16m
  repeat 12
    let middle = (low + high)/2
    alter @vin[pwl] = [ 0 -0.1 50n -0.1 50.1n $&middle ]
    tran 50p 107n
    let last = length(time) - 1
    let gap = v(xdut.lp)[last] - v(xdut.lm)[last]
    if abs(gap) < 0.5
      let undecided = undecided + 1
    end
    if abs(gap) < smallest_gap
      let smallest_gap = abs(gap)
    end
    if gap > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
  end
  let trips[index] = (low + high)/2
  let index = index + 1
end

let trip_mv = 1000*trips[0]
let sens_input = (trips[1] - trips[0])/shift
let sens_latch_input = (trips[2] - trips[0])/shift
let sens_latch_cross = (trips[3] - trips[0])/shift
let sens_latch_nfet = (trips[4] - trips[0])/shift
let sens_isolation_nfet = (trips[5] - trips[0])/shift
let sens_isolation_pfet = (trips[6] - trips[0])/shift
let sens_clear = (trips[7] - trips[0])/shift
let sens_hold = (trips[8] - trips[0])/shift
echo "boost_v = $boost_v"
echo "undecided = $&undecided"
echo "smallest_gap_v = $&smallest_gap"
print trip_mv sens_input sens_latch_input sens_latch_cross sens_latch_nfet sens_isolation_nfet sens_isolation_pfet sens_clear sens_hold
.endc
.end
