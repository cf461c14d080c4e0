* Retry guard case: an inverter chain at ff, -40 C, driven by 1 ps edges at a 20 ps step limit.
* Every net carries the 0.15 fF wire load. Without the retry guard, ngspice 45 stops here with
* "Timestep too small": an attempt's Newton iterate runs away and every retry starts from NaN.
* {models} and {step} are filled in by tests/test_retry_guard.py.
.include {models}/7nm_FF.pm
.temp -40
vdd vdd 0 0.735
vin in 0 pulse(0 0.735 10p 1p 1p 50p 100p)
np1 a in vdd vdd pmos_slvt nfin=8 l=21n
nn1 a in 0 0 nmos_slvt nfin=8 l=21n
np2 b a vdd vdd pmos_slvt nfin=1 l=21n
nn2 b a 0 0 nmos_slvt nfin=1 l=21n
np3 c b vdd vdd pmos_slvt nfin=1 l=21n
nn3 c b 0 0 nmos_slvt nfin=1 l=21n
ca a 0 0.15f
cb b 0 0.15f
cc c 0 0.15f
.tran {step} 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(a) v(b) v(c)
.endc
.end
