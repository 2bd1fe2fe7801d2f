Klokvier ring core free-running at a fixed tail bias
* ==============================================================================
* ring_core.sp   Ring core free-running from a mirrored tail bias
* ==============================================================================

vdd    vdd    0    {vdd}

* ------------------------------------------------------------------------------
* Tail bias and injector gates
* ------------------------------------------------------------------------------

* A quarter of 126 uA into a diode a quarter of a tail, which the tails
* mirror four times.
ibias  vdd    vtail  31.5u
xdiode vtail  vtail  0  0  sky130_fd_pr__nfet_01v8 L=1 W=12 nf=3
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* injection off, as in the test mode
rg0    g0     0    2k
rg1    g1     0    2k
rg2    g2     0    2k
rg3    g3     0    2k

xring  vdd 0 vtail g0 g1 g2 g3 op0 on0 op1 on1 op2 on2 op3 on3 ring_core

* ------------------------------------------------------------------------------
* Output buffer converters on all eight outputs
* ------------------------------------------------------------------------------

.subckt converter in vdd vss
xc   in   gate sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 MF=1 m=1
xr1  tap1 amp  vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xr2  tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xr3  tap3 tap2 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xr4  tap4 tap3 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xr5  tap5 tap4 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xr6  gate tap5 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xp   amp  gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.24 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn   amp  gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends converter

xcp0   op0    vdd  0  converter
xcn0   on0    vdd  0  converter
xcp1   op1    vdd  0  converter
xcn1   on1    vdd  0  converter
xcp2   op2    vdd  0  converter
xcn2   on2    vdd  0  converter
xcp3   op3    vdd  0  converter
xcn3   on3    vdd  0  converter

* start the ring away from its balanced point
.ic v(op0)={0.9 * vdd} v(on0)={0.5 * vdd}

.control
set num_threads=1
save v(op0) v(on0)
tran 10p 40n
let diff = v(op0) - v(on0)

* Eight periods after the start kick has settled; a ring that did not start
* has no crossings and fails the measure.
meas tran period8 trig diff val=0 rise=1 td=20n targ diff val=0 rise=9 td=20n
meas tran diff_max max diff from=20n to=40n
meas tran diff_min min diff from=20n to=40n
let f0_mhz = 8 / period8 / 1e6
let swing_mv = (diff_max - diff_min) * 1e3
print f0_mhz
print swing_mv
.endc

.end
