* comparator decision time at 0.5 LSB overdrive about the trip point
vdd vdd 0 {vdd}
vss vss 0 0
vod od 0 {vod}
vcm cm 0 {vcmin}
vpre pre 0 dc 0 pwl(0 0 60n 0 61n 0)
vtest diff pre dc 0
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

.control
* trip point by bisection, one decision from reset each
set lo = -50m
set hi = 50m
let bound = $hi
echo "trip_bound_v = $&bound"
repeat 17
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vtest dc = $mid
  tran 20p 55n
  let od = v(od)[0]
  set od = "$&od"
  let last = length(v(outp)) - 1
  if v(outp)[last] > v(outn)[last]
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let trip = ($lo + $hi)/2
set trip = "$&trip"
echo "trip_v = $trip"

* overdrive of either sign after a decision on 100 mV of the other sign
alter vtest dc = 0
foreach sign 1 -1
  let before = $trip - $sign*100m
  let after = $trip + $sign*$od
  alter @vpre[pwl] = [ 0 $&before 60n $&before 61n $&after ]
  tran 20p 125n
  meas tran t_outp trig v(clkc) val=0.5 rise=2 targ v(outp) val=0.5 cross=last
  meas tran t_outn trig v(clkc) val=0.5 rise=2 targ v(outn) val=0.5 cross=last
  echo "decision_$sign = $&t_outp $&t_outn"
  destroy all
end
.endc
.end
