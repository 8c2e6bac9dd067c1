* average supply power of the comparator with a preamplifier at 1 MS/s, 11 decisions a conversion
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcmin}
vin diff 0 dc 0 pulse(-1m 1m 50n 0.1n 0.1n 62.4n 125n)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vfast fast 0 pulse(0 1 250n 0.1n 0.1n 42n 62.5n)
vwindow window 0 pulse(0 1 249n 0.1n 0.1n 688n 1u)
bclk clkc 0 v = {vdd}*v(fast)*v(window)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd vss inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn comparator
cl1 outp 0 10f
cl2 outn 0 10f

.ic v(xdut.boost)=1.5

.control
save vdd i(vdd) xdut.boost
tran 0.2n 6u
let supply = -v(vdd)*i(vdd)
meas tran power_avg avg supply from=4u to=6u
meas tran boost_avg avg v(xdut.boost) from=4u to=6u
meas tran boost_low min v(xdut.boost) from=4u to=6u
meas tran boost_high max v(xdut.boost) from=4u to=6u
let power_uw = 1e6*power_avg
echo "power_uw = $&power_uw"
echo "boost_v = $&boost_avg"
echo "boost_low_v = $&boost_low"
echo "boost_high_v = $&boost_high"
.endc
.end
