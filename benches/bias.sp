NIARA bias start-up, unit current and vpreset load

* supply ramp and power-down control
vsupply vdd 0 pwl(0 0 100n {vdd})
vpdin pdin 0 pwl(0 {vdd} 1 {vdd})
rpd pdin pdsrc 1k
cpd pdsrc 0 1f
npdp pd pdsrc vdd vdd pmos_lvt nfin=2 l=21n
npdn pd pdsrc 0 0 nmos_lvt nfin=2 l=21n

xbias pd 0 vbn vbp vpreset vdd 0 bias

* next stages: both pumps parked, the filter, a VCO footer stand-in
xtrk 0 0 0 vbn vbp vctrl vdd 0 chargepump
xacq 0 0 0 vbn vbp vctrl vdd 0 chargepump_acq
vpre preset 0 0
xlf vctrl preset vpreset vdd 0 loop_filter
nfoot vfoot vbn 0 0 nmos_slvt nfin=24 l=42n
vfoot vfoot 0 {vdd/2}

* unit-current probes, drain held at the reference gate voltage
nprobe dprobe vbn 0 0 nmos_slvt nfin=10 l=42n
eprobe dprobe 0 vbn 0 1
nprobep dprobep vbp vdd vdd pmos_slvt nfin=10 l=42n
eprobep dprobep 0 vbp 0 1

* wire loads on the bench's own nodes
cwpd pdsrc 0 {cwire}
cwprobe dprobe 0 {cwire}
cwprobep dprobep 0 {cwire}

* vpreset load: sources 100 uA, then sinks 100 uA
iload vpreset 0 pwl(0 0 1.2u 0 1.21u 100u 1.5u 100u 1.51u -100u 1.8u -100u 1.81u 0)

.option method=trap

.control
set num_threads=1

* Each figure is one crossing time of a settling waveform, so both runs take 200 points over the
* shortest of them, the wake at ff (92 ns).
let limit = 0.46n

* power-up and load steps
tran 1n 2u 0 $&limit uic
let iu = -i(eprobe)/10
let iup = i(eprobep)/10
meas tran iu_final find iu at=1.15u
meas tran iup_final find iup at=1.15u
meas tran vbn_final find v(vbn) at=1.15u
meas tran vbp_final find v(vbp) at=1.15u
meas tran vpre_final find v(vpreset) at=1.15u
meas tran vpre_source find v(vpreset) at=1.48u
meas tran vpre_sink find v(vpreset) at=1.78u
let band = abs(iu - iu_final)/iu_final
meas tran t_up when band=0.02 fall=last to=1.15u
let unit_ua = iu_final*1e6
let unit_p_ua = iup_final*1e6
let load_mv = 1000*max(abs(vpre_source - vpre_final), abs(vpre_sink - vpre_final))
let startup = t_up*1e6
echo "unit_ua = $&unit_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "vbn_v = $&vbn_final"
echo "vbp_v = $&vbp_final"
echo "vpreset_v = $&vpre_final"
echo "vpreset_load_mv = $&load_mv"
echo "startup_us = $&startup"

* Wake from power-down. The segment starts from zero with pd high, as the operating point with pd
* high fails at ff.
let vddv = v(vdd)[length(v(vdd)) - 1]
alter @vsupply[pwl] = [ 0 0 20e-9 $&vddv 1 $&vddv ]
alter @vpdin[pwl] = [ 0 0 100e-9 0 100.05e-9 $&vddv 1 $&vddv ]
alter @iload[pwl] = [ 0 0 1 0 ]
tran 1n 300n 0 $&limit uic
let iu = -i(eprobe)/10
meas tran vbn_pd find v(vbn) at=95n
meas tran vbp_pd find v(vbp) at=95n
meas tran iu_wake find iu at=300n
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran t_pd when v(pd)=$&half fall=1 from=90n
let band = abs(iu - iu_wake)/iu_wake
meas tran t_wake when band=0.02 fall=last
let wake = (t_wake - t_pd)*1e6
let off_vbn = vbn_pd*1000
let off_vbp = (v(vdd)[length(v(vdd)) - 1] - vbp_pd)*1000
echo "wake_us = $&wake"
echo "pd_vbn_mv = $&off_vbn"
echo "pd_vbp_mv = $&off_vbp"
.endc
.end
