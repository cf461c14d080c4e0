NIARA preset of the loop filter from power-up

* supply ramp, bias enabled
vsupply vdd 0 pwl(0 0 100n {vdd})
xbias 0 vbn vbp vpreset vdd 0 bias

* preset from the sequencer, high from power-up
vpresetin presetin 0 pwl(0 0 100n {vdd})
rpreset presetin preset0 1k
cpreset0 preset0 0 1f
npre1p preset1 preset0 vdd vdd pmos_lvt nfin=3 l=21n
npre1n preset1 preset0 0 0 nmos_lvt nfin=2 l=21n
cpreset1 preset1 0 1f
npre2p preset preset1 vdd vdd pmos_lvt nfin=3 l=21n
npre2n preset preset1 0 0 nmos_lvt nfin=2 l=21n

xlf vctrl preset vpreset vdd 0 loop_filter

* next stages: both pumps parked, VCO footers on vctrl and vbn
xtrk 0 0 0 vbn vbp vctrl vdd 0 chargepump
xacq 0 0 0 vbn vbp vctrl vdd 0 chargepump_acq
nfootc vfoot vctrl 0 0 nmos_slvt nfin=24 l=42n
nfootb vfoot vbn 0 0 nmos_slvt nfin=24 l=42n
vfoot vfoot 0 {vdd/2}

* Limit the step to 20 ps, because at 1 ns ngspice stalls on the bias start-up at ff.
.option method=trap
.tran 10p 2.6u 0 20p uic

.control
set num_threads=1
run
let errv = abs(v(vctrl) - v(vpreset))
let errc = abs(v(xlf.c1) - v(vpreset))
let errmax = errv
let worse = errc gt errv
let errmax = errv + worse*(errc - errv)
meas tran e_v find errv at=2.5u
meas tran e_c find errc at=2.5u
meas tran vpre find v(vpreset) at=2.5u
meas tran t_in when errmax=5m fall=last
let error = 1000*max(e_v, e_c)
let settle = t_in*1e6
echo "error_mv = $&error"
let ev = 1000*e_v
echo "vctrl_error_mv = $&ev"
echo "settle_us = $&settle"
echo "vpreset_v = $&vpre"
.endc
.end
