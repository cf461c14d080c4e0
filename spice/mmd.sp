* NIARA multi-modulus divider

.subckt mmd in p0 p1 p2 p3 p4 out vdd vss

* input buffer
xin in ck0 vdd vss mmd_inbuf

* 2/3 chain, cell 0 fastest
x0 ck0 r0 mb1 o0 mb0 vdd vss div23
x1 o0 r1 mb2 o1 mb1 vdd vss div23
x2 o1 r2 mb3 o2 mb2 vdd vss div23

* last cell with range extension
* r4 low parks it with modout_b low, so cell 2 ends every cycle (ratios 8 to 15)
x3 o2 r3 r4 mb3 vdd vss mmd_ext

* output and retiming clock
xout mb1 out rck vdd vss mmd_outbuf

* ratio word, loaded on the output edge
* The word taken here is the one presented during the previous cycle, so the
* logic's clock-to-Q can be anything shorter than one output period.
xr0 p0 rck r0 vdd vss mmd_retime
xr1 p1 rck r1 vdd vss mmd_retime
xr2 p2 rck r2 vdd vss mmd_retime
xr3 p3 rck r3 vdd vss mmd_retime
xr4 p4 rck r4 vdd vss mmd_retime

.ends
