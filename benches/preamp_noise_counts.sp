* decision counts of the comparator with a preamplifier under trnoise sized from its noise parts, tt at 0.5 V
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcmin}
vtest diff 0 dc 0
einp inp_clean cm diff 0 0.5
einn inn cm diff 0 -0.5
vnoise inp inp_clean dc 0 trnoise(0 0 0 0)
* the clock is offset from the noise points, on which a coinciding edge stalls the step control
vclk clkc 0 pulse(0 {vdd} 5.02n 0.1n 0.1n 42n 62.5n)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

* the latch input noise enters as the drain current noise of one latch input device, gm times
* its gate noise, since its gate net has no place for a series source. The reset noise of the
* preamplifier outputs is a frozen sample each period and enters with the input source.
inoise xdut.tail xdut.xp dc 0 trnoise(0 0 0 0)

.param boost_start=1.5
.ic v(xdut.boost)={boost_start}

.control
* boost settling
save xdut.boost
tran 0.2n 3u
meas tran boost_settled avg v(xdut.boost) from=2.75u to=3u
let boost_v = boost_settled
set boost_v = "$&boost_v"
alterparam boost_start = $boost_v
reset
destroy all
echo "boost_v = $boost_v"

* trip point without noise, on the second of two decisions at the same input
save outp outn
set lo = -20m
set hi = 20m
repeat 16
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vtest dc = $mid
  tran 50p 110n
  meas tran outp_v find v(outp) at=107.52n
  meas tran outn_v find v(outn) at=107.52n
  if outp_v > outn_v
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let trip = ($lo + $hi)/2
echo "trip_v = $&trip"

* sources from the preamp_noise figures at tt and 0.5 V. The input sits one vn_mv (0.3817 mV) above
* the trip point. The input source carries the preamplifier and reset parts, 0.3187 mV and 0.1934 mV,
* over t_int_s of 17.68 ns, as NA = vn (T/NT)^0.5. The latch part of 0.0821 mV times the gain of 2.875,
* over t_latch_s of 0.494 ns, is a current through the latch_gm_s of 481.1 uS.
let level = trip + 0.3817m
alter vtest dc = $&level
alter @vnoise[trnoise] = [ 1.5677m 1n 0 0 ]
alter @inoise[trnoise] = [ 159.7n 0.25n 0 0 ]
let periods = 256
* a stop time on a noise point stalls the step control
let stop = periods*62.5n + 4.9n
tran 50p $&stop
let k = 0
let high = 0
while k < periods
  let at = 5.02n + k*62.5n + 40n
  meas tran outp_v find v(outp) at=$&at
  meas tran outn_v find v(outn) at=$&at
  if outp_v > outn_v
    let high = high + 1
  end
  let k = k + 1
end
echo "decisions = $&periods"
echo "high = $&high"
.endc
.end
