NIARA bias start-up, unit current and vpreset load

* supply ramp and power-down control
vsupply vdd 0 pwl(0 0 100n {vdd})
vpdin pdin 0 pwl(0 {vdd} 1 {vdd})
* 500 Ohm, because with 1 kOhm the wake run stalled 22 ps into the pd edge at tt and ff once the pumps
* had their steering gates, at every grid and integration method tried
rpd pdin pdsrc 500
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

* vpreset load: sources 100 uA, then sinks 100 uA
iload vpreset 0 pwl(0 0 1.2u 0 1.21u 100u 1.5u 100u 1.51u -100u 1.8u -100u 1.81u 0)

* time points every 1 ps across the pd edge of the wake run, placed there by its alter
vgrid grid 0 pulse(0 1m 3u 1p 1p 1p 4p 100)
rgrid grid 0 1k

.option method=trap

.control
set num_threads=1

* power-up and load steps
tran 1n 2u 0 1n uic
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

* Wake from power-down. ngspice stalls on the pd edge at step limits of 10 ps and above, so the grid
* source puts time points every 1 ps from 50 ps before the edge to 350 ps after it, and the step
* limit elsewhere is 100 ps. The grid pulse must have a non-zero width, because with a zero width
* ngspice set none of its breakpoints, the steps grew to 13 ps across the edge and the run stalled
* there at ss and -40 C.
* The segment starts from zero with pd high, as the operating point with pd high fails at ff.
let vddv = v(vdd)[length(v(vdd)) - 1]
alter @vsupply[pwl] = [ 0 0 20e-9 $&vddv 1 $&vddv ]
alter @vpdin[pwl] = [ 0 0 100e-9 0 100.05e-9 $&vddv 1 $&vddv ]
alter @iload[pwl] = [ 0 0 1 0 ]
alter @vgrid[pulse] = [ 0 1e-3 99.95e-9 1e-12 1e-12 1e-12 4e-12 100 ]
tran 5p 300n 0 100p uic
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
