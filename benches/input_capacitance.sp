* comparator input capacitance against input voltage, CLKC low and after the decision
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 dc 0 ac 0 pwl(0 0 1 0)
vinn inn 0 dc 0 ac 0
vclk clkc 0 dc 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
destroy all

* ac at 1 MHz on one input while the other is held, both inputs at the same voltage
* With CLKC high the operating point is the decided latch, the state from the decision to the falling edge.
foreach eval 0 1
  let level = $eval*$vsup
  alter vclk dc = $&level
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
    if $eval = 0
      echo "cin_inp_ff = $cp"
      echo "cin_inn_ff = $cn"
    else
      echo "cin_eval_inp_ff = $cp"
      echo "cin_eval_inn_ff = $cn"
    end
  end
end
alter vinn ac = 0

* charge of a 10 mV step on INP at 0.5 V, the run without the step subtracted
alter vinp dc = 0.5
alter vinn dc = 0.5
foreach eval 0 1
  let level = $eval*$vsup
  alter vclk dc = $&level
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
  if $eval = 0
    echo "cin_step_inp_ff = $&c"
  else
    echo "cin_step_eval_inp_ff = $&c"
  end
end

* the same step in the reset of a running clock, 3.9 ns after CLKC falls
alter @vclk[pulse] = [ 0 $vsup 5n 0.1n 0.1n 42n 62.5n ]
foreach step 0 1
  let top = 0.5 + 0.01*$step
  alter @vinp[pwl] = [ 0 0.5 51n 0.5 52n $&top 67n $&top ]
  tran 10p 67n
  meas tran q_inp integ i(vinp) from=50n to=67n
  let q = -q_inp
  set q_$step = "$&q"
  destroy all
end
let c = 1e15*($q_1 - $q_0)/0.01
echo "cin_step_clocked_inp_ff = $&c"
.endc
.end
