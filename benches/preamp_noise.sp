* input-referred noise of the comparator with a preamplifier at the latch clock, preamplifier, reset and latch parts
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcmin}
vin diff 0 dc 0 ac 1 pwl(0 -0.1 50n -0.1 50.1n 0)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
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

* a differential test current into the preamplifier outputs gives the capacitance that holds the
* reset noise sampled when the clear and short switches open
iinject xdut.om xdut.op dc 0
btemperature temperature 0 v=temper

* replica of the bias and preamplifier on a held boost, outputs held at their mean level during
* integration, where the short-circuit output currents carry the noise
vboost boost_bias 0 dc 1.5
vout out_bias 0 dc 0
* kit devices with the sizes of cmp_bias and cmp_preamp, because the extracted cells are renumbered
* and the gm probe must name a device of this deck. the held outputs leave the extracted output
* capacitance to c_out_f, measured on xdut
xmb pb_bias pb_bias boost_bias boost_bias sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrc pc_bias pb_bias vss sky130_fd_pr__res_xhigh_po_0p35 l=300
xmns pc_bias ng_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmnr ng_bias ng_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrr ng_bias vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=900
xmt middle_bias pb_bias boost_bias boost_bias sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmcas tail_bias pc_bias middle_bias middle_bias sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmip omr inp tail_bias boost_bias sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmin opr inn tail_bias boost_bias sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vsensep opr out_bias 0
vsensem omr out_bias 0
hsensep sp 0 vsensep 1
hsensem sm 0 vsensem 1

* replica of the latch input pair at the latch's own mid-window voltages
vlatchcm gate_bias 0 dc 0
vlatchin ldiff 0 dc 0 ac 1
elatchp lgp gate_bias ldiff 0 0.5
elatchm lgm gate_bias ldiff 0 -0.5
vltail ltail 0 dc 0
vldrain ldrain 0 dc 0
xlp dlp lgp ltail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
xlm dlm lgm ltail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
vlsensep dlp ldrain 0
vlsensem dlm ldrain 0
hlsensep lsp 0 vlsensep 1
hlsensem lsm 0 vlsensem 1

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

* preamplifier gain at the latch clock from inputs of either sign, each after 100 mV of the other sign
set small = 0.5m
save xdut.op xdut.om xdut.gp xdut.gm xdut.xp xdut.xn xdut.lp xdut.lm xdut.tail xdut.reset xdut.clkl xdut.boost
save temperature
foreach sign 1 -1
  let before = -$sign*0.1
  let after = $sign*$small
  alter @vin[pwl] = [ 0 $&before 50n $&before 50.1n $&after ]
  tran 10p 100n
  meas tran t_release when v(xdut.reset)=0.5 fall=1 td=62.5n
  meas tran t_clock when v(xdut.clkl)=0.5 rise=1 td=62.5n
  let preamp = v(xdut.op) - v(xdut.om)
  meas tran preamp_at_clock find preamp at=t_clock
  if $sign > 0
    set preamp_positive = "$&preamp_at_clock"
    let window = t_clock - t_release
    set window = "$&window"
    let output = (v(xdut.op) + v(xdut.om))/2
    meas tran output_mean avg output from=t_release to=t_clock
    meas tran boost_mean avg v(xdut.boost) from=t_release to=t_clock
    meas tran temperature_c find v(temperature) at=t_clock
    set output_mean = "$&output_mean"
    set boost_mean = "$&boost_mean"
    set temperature_c = "$&temperature_c"
    let vint = (v(xdut.xp) + v(xdut.xn))/2
    let vlatch = (v(xdut.lp) + v(xdut.lm))/2
    let from = t_clock
    meas tran latch_start when vint=0.02 rise=1 td=$&from
    meas tran latch_end when vlatch=0.05 rise=1 td=$&from
    let latch_window = latch_end - latch_start
    let latch_middle = latch_start + latch_window/2
    set latch_window = "$&latch_window"
    let vgate = (v(xdut.gp) + v(xdut.gm))/2
    meas tran gate_mid find vgate at=$&latch_middle
    meas tran drain_mid find vint at=$&latch_middle
    meas tran tail_mid find v(xdut.tail) at=$&latch_middle
    set gate_mid = "$&gate_mid"
    set drain_mid = "$&drain_mid"
    set tail_mid = "$&tail_mid"
  else
    set preamp_negative = "$&preamp_at_clock"
  end
  destroy all
end
let gain = ($preamp_positive - $preamp_negative)/(2*$small)

* output capacitance from the test current at zero input
set inject = 1n
foreach sign 1 -1
  alter @vin[pwl] = [ 0 -0.1 50n -0.1 50.1n 0 ]
  let current = $sign*$inject
  alter iinject dc = $&current
  tran 10p 100n
  meas tran t_clock when v(xdut.clkl)=0.5 rise=1 td=62.5n
  let preamp = v(xdut.op) - v(xdut.om)
  meas tran preamp_at_clock find preamp at=t_clock
  if $sign > 0
    set injected_positive = "$&preamp_at_clock"
  else
    set injected_negative = "$&preamp_at_clock"
  end
  destroy all
end
alter iinject dc = 0
let c_out = 4*$inject*$window/($injected_positive - $injected_negative)
echo "t_int_s = $window"
echo "t_latch_s = $latch_window"
echo "gain = $&gain"
echo "c_out_f = $&c_out"
echo "temperature_c = $temperature_c"
echo "output_mean_v = $output_mean"
echo "boost_mean_v = $boost_mean"
echo "latch_gate_v = $gate_mid"
echo "latch_drain_v = $drain_mid"
echo "latch_tail_v = $tail_mid"

* preamplifier density, differential output current referred to the input
delete all
alter vboost dc = $boost_mean
alter vout dc = $output_mean
noise v(sp, sm) vin dec 20 1e3 1e12
setplot noise1
wrdata preamp_density.txt inoise_spectrum
let pair_gm = @m.xmip.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_id = @m.xmip.msky130_fd_pr__pfet_01v8_lvt[id]
echo "pair_gm_s = $&pair_gm"
echo "pair_id_a = $&pair_id"

* latch input density at the mid-window bias
alter vlatchcm dc = $gate_mid
alter vltail dc = $tail_mid
alter vldrain dc = $drain_mid
noise v(lsp, lsm) vlatchin dec 20 1e3 1e12
setplot noise3
wrdata latch_density.txt inoise_spectrum
let latch_gm = @m.xlp.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "latch_gm_s = $&latch_gm"
.endc
.end
