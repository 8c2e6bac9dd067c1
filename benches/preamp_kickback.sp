* kickback charge of the comparator with a preamplifier into each input over one decision and its reset
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 dc 0
vpre pre 0 dc 0 pwl(0 0 60n 0 61n 0)
einp sp cm pre 0 0.5
einn sn cm pre 0 -0.5
vinp sp rp 0
vinn sn rn 0
vclk clkc 0 pulse(0 {vdd} 5n 0.1n 0.1n 42n 62.5n)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

* top-plate impedance of a side, 1.5 ns over the 2.37 pF of its array
rtp rp inp 630
rtn rn inn 630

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
delete all

* decision on 1 mV after a decision on 100 mV of the other sign, charge from the second CLKC rise
* to its fall (evaluation) and on to the third rise (reset)
foreach vcmin 0 0.5
  alter vcm dc = $vcmin
  foreach sign 1 -1
    let before = -$sign*100m
    let after = $sign*1m
    alter @vpre[pwl] = [ 0 $&before 60n $&before 61n $&after ]
    tran 10p 130n
    meas tran qp_eval integ i(vinp) from=67n to=109.5n
    meas tran qn_eval integ i(vinn) from=67n to=109.5n
    meas tran qp_reset integ i(vinp) from=109.5n to=130n
    meas tran qn_reset integ i(vinn) from=109.5n to=130n
    meas tran outp_v find v(outp) at=109n
    meas tran outn_v find v(outn) at=109n
    let decided = (outp_v gt outn_v) eq ($sign gt 0)
    let kick_inp_fc = 1e15*qp_eval
    let kick_inn_fc = 1e15*qn_eval
    let kick_common_fc = 1e15*(qp_eval + qn_eval)/2
    let kick_differential_fc = 1e15*(qp_eval - qn_eval)
    let reset_common_fc = 1e15*(qp_reset + qn_reset)/2
    let reset_differential_fc = 1e15*(qp_reset - qn_reset)
    echo "vcmin_v = $vcmin"
    echo "vdiff_v = $&after"
    print decided kick_inp_fc kick_inn_fc kick_common_fc kick_differential_fc reset_common_fc reset_differential_fc
    destroy all
  end
end
.endc
.end
