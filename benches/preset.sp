NIARA preset of the loop filter from power-up

* supply ramp, bias enabled
vsupply vdd 0 pwl(0 0 100n {vdd})
xbias 0 high vbn vbp vpreset vdd 0 bias

* preset from the sequencer, high from power-up
vpresetin presetin 0 pwl(0 0 100n {vdd})
rpreset presetin preset0 1k
cpreset0 preset0 0 1f
npre1p preset1 preset0 vdd vdd pmos_lvt nfin=3 l=21n
npre1n preset1 preset0 0 0 nmos_lvt nfin=2 l=21n
cpreset1 preset1 0 1f
npre2p preset preset1 vdd vdd pmos_lvt nfin=3 l=21n
npre2n preset preset1 0 0 nmos_lvt nfin=2 l=21n
cwpre0 preset0 0 {cwire}
cwpre1 preset1 0 {cwire}

xlf vctrl preset vpreset vdd 0 loop_filter

* second preset level for the gain calibration, from 2.55 us to 3.15 us
vhighin highin 0 pwl(0 0 2.55u 0 2.55002u {vdd} 3.15u {vdd} 3.15002u 0)
rhigh highin high0 1k
chigh0 high0 0 1f
nhigh1p high1 high0 vdd vdd pmos_lvt nfin=3 l=21n
nhigh1n high1 high0 0 0 nmos_lvt nfin=2 l=21n
chigh1 high1 0 1f
nhigh2p high high1 vdd vdd pmos_lvt nfin=3 l=21n
nhigh2n high high1 0 0 nmos_lvt nfin=2 l=21n
cwhigh0 high0 0 {cwire}
cwhigh1 high1 0 {cwire}

* next stages: both pumps parked, VCO footers on vctrl and vbn
xtrk 0 0 0 vbn vbp vctrl vdd 0 chargepump
xacq 0 0 0 vbn vbp vctrl vdd 0 chargepump_acq
nfootc vfoot vctrl 0 0 nmos_slvt nfin=24 l=42n
nfootb vfoot vbn 0 0 nmos_slvt nfin=24 l=42n
vfoot vfoot 0 {vdd/2}

.option method=trap

.control
set num_threads=1

* Each figure is one crossing time of a settling waveform, so the run takes 200 points over the
* shortest of them, the settling after preset_high falls at ff (128 ns).
let limit = 0.64n
tran 10p 3.75u 0 $&limit uic
let errv = abs(v(vctrl) - v(vpreset))
let errc = abs(v(xlf.c1) - v(vpreset))
let errmax = errv
let worse = errc gt errv
let errmax = errv + worse*(errc - errv)
meas tran e_v find errv at=2.5u
meas tran e_c find errc at=2.5u
meas tran vpre find v(vpreset) at=2.5u
meas tran t_in when errmax=5m fall=last to=2.5u
let error = 1000*max(e_v, e_c)
let settle = t_in*1e6
echo "error_mv = $&error"
let ev = 1000*e_v
echo "vctrl_error_mv = $&ev"
echo "settle_us = $&settle"
echo "vpreset_v = $&vpre"

* the second level: its step, and the settling of both nodes to within 1 mV after each edge
meas tran vhigh find v(vpreset) at=3.14u
meas tran vback find v(vpreset) at=3.74u
let step = 1000*(vhigh - vpre)
echo "high_step_mv = $&step"
let rise = abs(v(vctrl) - vhigh)
let risec = abs(v(xlf.c1) - vhigh)
let riseworst = rise + (risec gt rise)*(risec - rise)
meas tran t_high when riseworst=1m fall=last from=2.55u to=3.15u
let fall = abs(v(vctrl) - vback)
let fallc = abs(v(xlf.c1) - vback)
let fallworst = fall + (fallc gt fall)*(fallc - fall)
meas tran t_back when fallworst=1m fall=last from=3.15u
let high_settle = (t_high - 2.55u)*1e9
let low_settle = (t_back - 3.15u)*1e9
echo "high_settle_ns = $&high_settle"
echo "low_settle_ns = $&low_settle"
.endc
.end
