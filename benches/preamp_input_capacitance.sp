* input capacitance of the comparator with a preamplifier against input voltage, CLKC low and in a running clock
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 dc 0 ac 0 pwl(0 0 1 0)
vinn inn 0 dc 0 ac 0
vclk clkc 0 dc 0 pulse(0 {vdd} 5n 0.1n 0.1n 42n 62.5n)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

.param boost_start=1.5
.ic v(xdut.boost)={boost_start}

* the operating points of .ac and of a held clock have no pump, so the boost is held at its settled
* level through rhold, which stays open in the settling run
vhold hold 0 dc 1.5
rhold hold xdut.boost 1e12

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
delete all
echo "boost_v = $boost_v"
alter vhold dc = $boost_v
alter rhold resistance = 1
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all

* ac at 1 MHz on one input while the other is held, both inputs at the same voltage, CLKC low
alter vclk dc = 0
foreach vin 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vinp dc = $vin
  alter vinn dc = $vin
  alter vinp ac = 1
  alter vinn ac = 0
  ac lin 1 1e6 1e6
  let c = -1e15*imag(i(vinp))/(2*pi*frequency)
  set cp = "$&c"
  destroy all
  alter vinp ac = 0
  alter vinn ac = 1
  ac lin 1 1e6 1e6
  let c = -1e15*imag(i(vinn))/(2*pi*frequency)
  set cn = "$&c"
  destroy all
  echo "vin_v = $vin"
  echo "cin_inp_ff = $cp"
  echo "cin_inn_ff = $cn"
end
alter vinn ac = 0

* charge of a 10 mV step on INP with CLKC held low, the run without the step subtracted
alter vinp dc = 0.5
alter vinn dc = 0.5
alter @vclk[pulse] = [ 0 0 0 0.1n 0.1n 1u 2u ]
foreach step 0 1
  let top = 0.5 + 0.01*$step
  alter @vinp[pwl] = [ 0 0.5 2n 0.5 3n $&top 20n $&top ]
  tran 10p 20n
  meas tran q_inp integ i(vinp) from=0 to=20n
  let q = -q_inp
  set q_$step = "$&q"
  destroy all
end
let c = 1e15*($q_1 - $q_0)/0.01
echo "cin_step_inp_ff = $&c"

* The preamplifier pair conducts in both phases and its outputs never reach the held operating
* point of CLKC high, where they rise to the boost, so the evaluation is measured in a running clock.
* The step comes 3.9 ns after CLKC falls, 2 ns after it rises and 22 ns after it rises, after the
* latch has decided, with INN 20 mV below INP so that the decision before the step is clear.
* The pump holds the boost here, from its settled level.
alter rhold resistance = 1e12
alter @vclk[pulse] = [ 0 $vsup 5n 0.1n 0.1n 42n 62.5n ]
foreach level 0.5 0
  let below = $level - 0.02
  alter vinn dc = $&below
  foreach phase 1 2 3
    if $phase = 1
      set edge = 51n
    end
    if $phase = 2
      set edge = 69.6n
    end
    if $phase = 3
      set edge = 89.5n
    end
    foreach step 0 1
      let top = $level + 0.01*$step
      let stepped = $edge + 1n
      let stop = $edge + 15n
      let from = $edge - 1n
      alter @vinp[pwl] = [ 0 $level $edge $level $&stepped $&top 200n $&top ]
      tran 10p $&stop
      meas tran q_inp integ i(vinp) from=$&from to=$&stop
      let q = -q_inp
      set q_$step = "$&q"
      destroy all
    end
    let c = 1e15*($q_1 - $q_0)/0.01
    echo "vin_v = $level"
    if $phase = 1
      echo "cin_step_reset_inp_ff = $&c"
    end
    if $phase = 2
      echo "cin_step_integration_inp_ff = $&c"
    end
    if $phase = 3
      echo "cin_step_decided_inp_ff = $&c"
    end
  end
end
.endc
.end
