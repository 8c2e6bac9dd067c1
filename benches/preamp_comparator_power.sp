* supply power of the comparator with a preamplifier at 1 MS/s, 11 decisions a conversion of 16 periods
vdd vdd 0 {vdd}
vss vss 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

* CLKC high for 42 ns in periods 4 to 14
vclk clkc 0 pwl(
+ 0 0
+ 250n 0 250.1n {vdd} 292n {vdd} 292.1n 0
+ 312.5n 0 312.6n {vdd} 354.5n {vdd} 354.6n 0
+ 375n 0 375.1n {vdd} 417n {vdd} 417.1n 0
+ 437.5n 0 437.6n {vdd} 479.5n {vdd} 479.6n 0
+ 500n 0 500.1n {vdd} 542n {vdd} 542.1n 0
+ 562.5n 0 562.6n {vdd} 604.5n {vdd} 604.6n 0
+ 625n 0 625.1n {vdd} 667n {vdd} 667.1n 0
+ 687.5n 0 687.6n {vdd} 729.5n {vdd} 729.6n 0
+ 750n 0 750.1n {vdd} 792n {vdd} 792.1n 0
+ 812.5n 0 812.6n {vdd} 854.5n {vdd} 854.6n 0
+ 875n 0 875.1n {vdd} 917n {vdd} 917.1n 0
+ 1000n 0 r=0)

* residue of an input at a third of full scale, so every decision changes sign
vdiff diff 0 pwl(
+ 0 0.333333
+ 293n 0.333333 294n -0.166667
+ 355.5n -0.166667 356.5n 0.0833333
+ 418n 0.0833333 419n -0.0416667
+ 480.5n -0.0416667 481.5n 0.0208333
+ 543n 0.0208333 544n -0.0104167
+ 605.5n -0.0104167 606.5n 0.00520833
+ 668n 0.00520833 669n -0.00260417
+ 730.5n -0.00260417 731.5n 0.00130208
+ 793n 0.00130208 794n -0.000651042
+ 855.5n -0.000651042 856.5n 0.000325521
+ 942.5n 0.000325521 943.5n 0.333333 1000n 0.333333 r=0)
vcm cm 0 pwl(
+ 0 0.5
+ 293n 0.5 294n 0.25
+ 355.5n 0.25 356.5n 0.125
+ 418n 0.125 419n 0.0625
+ 480.5n 0.0625 481.5n 0.03125
+ 543n 0.03125 544n 0.015625
+ 605.5n 0.015625 606.5n 0.0078125
+ 668n 0.0078125 669n 0.00390625
+ 730.5n 0.00390625 731.5n 0.00195312
+ 793n 0.00195312 794n 0.000976562
+ 855.5n 0.000976562 856.5n 0.000488281
+ 942.5n 0.000488281 943.5n 0.5 1000n 0.5 r=0)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

.param boost_start=1.5
.ic v(xdut.boost)={boost_start}

.control
* boost settling over three conversions
save xdut.boost
tran 0.2n 3u
meas tran boost_settled avg v(xdut.boost) from=2u to=3u
let boost_v = boost_settled
set boost_v = "$&boost_v"
alterparam boost_start = $boost_v
reset
destroy all
delete all
echo "boost_v = $boost_v"

* the second conversion is measured, after the first has set the nodes that float in reset
tran 50p 2u
meas tran q_vdd integ i(vdd) from=1u to=2u
let q_vdd_fc = -1e15*q_vdd
let power_uw = -1e6*v(vdd)[0]*q_vdd/1u
print q_vdd_fc power_uw

* energy from the CLKC driver, which also feeds the delay and the pump, as charge at VDD
let clock_power = -v(clkc)*i(vclk)
meas tran e_clock integ clock_power from=1u to=2u
let q_clock_fc = 1e15*e_clock/v(vdd)[0]
let clock_power_uw = 1e6*e_clock/1u
let total_power_uw = power_uw + clock_power_uw
print q_clock_fc clock_power_uw total_power_uw

* boost over the measured conversion
meas tran boost_start_v find v(xdut.boost) at=1u
meas tran boost_end_v find v(xdut.boost) at=2u
meas tran boost_mean_v avg v(xdut.boost) from=1u to=2u

* static current over the four sampling periods, where CLKC is low
* It is read from the transient, as nodes that float in reset find another leakage balance at the operating point.
meas tran q_static integ i(vdd) from=1u to=1.25u
let i_static_na = -1e9*q_static/250n
print i_static_na

* charge of each period, and decisions that follow the sign of the input 1 ns before CLKC falls
let right = 0
let period = 0
repeat 16
  let from = 1u + period*62.5n
  let to = from + 62.5n
  meas tran q_period integ i(vdd) from=$&from to=$&to
  let q_period_fc = -1e15*q_period
  echo "period $&period draws $&q_period_fc fC"
  if period >= 4 and period <= 14
    let at = from + 41n
    meas tran outp_v find v(outp) at=$&at
    meas tran outn_v find v(outn) at=$&at
    let positive = (period - 2*floor(period/2)) = 0
    if (outp_v > outn_v) = positive
      let right = right + 1
    end
  end
  let period = period + 1
end
let decisions_right = right
print decisions_right
.endc
.end
