Klokvier reference start-up and loop gain
* ==============================================================================
* reference.sp   Reference start-up, loop gain and current
* ==============================================================================

* ------------------------------------------------------------------------------
* Reference on a ramped supply
* ------------------------------------------------------------------------------

vdd    vdd    0    dc {vdd} pwl(0 0 1u {vdd})
vmeas  vdd    vddr 0
xref   vddr   0    vbp  bias_ref

* ------------------------------------------------------------------------------
* Consumers
* ------------------------------------------------------------------------------

* one reference unit into 0.8 V, the current that the start-up is judged on
vunit  unit   0    0.8
xunit1 unit   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* DAC at code 22 (010110)
xdac   vdd 0 vbp 0 vdd vdd 0 vdd 0 vtail trim_dac

* ------------------------------------------------------------------------------
* Loop-gain test currents
* ------------------------------------------------------------------------------

* Both nodes of the beta-multiplier loop get a test current. The loop gain is
* the product of the two node-to-node ratios, one from each injection, which
* holds because each node reaches the other only through a gate.
itest1 0 xref.vbn   dc 0 ac 1
itest2 0 xref.vloop dc 0 ac 0

.control
set num_threads=1
save v(vdd) i(vmeas) i(vunit) v(xref.vbn) v(xref.vloop)

* Start-up
tran 10n 12u
let iunit = i(vunit)
let ifinal = iunit[length(iunit)-1]
let band = abs(iunit/ifinal - 1)
meas tran iavg avg iunit from=11u to=12u
meas tran isupply avg i(vmeas) from=11u to=12u
let iref_ua = iavg*1e6
let power_uw = isupply*v(vdd)[length(iunit)-1]*1e6
print iref_ua
print power_uw

* A reference that never started also sits still, so it is caught by its current.
* Its start-up time is then printed as the longest that this run can show.
if ifinal < 1u
  echo "reference did not start: unit current $&ifinal A at 12 us"
  let startup_us = 12 - 0.9
  print startup_us
else
  meas tran settled when band=0.01 cross=last
  let startup_us = (settled - 0.9u)*1e6
  if startup_us < 0
    let startup_us = 0
  end
  print startup_us
end

* Loop gain at 1 kHz
ac lin 1 1k 1k
let forward = real(v(xref.vloop)/v(xref.vbn))
set forward = "$&forward"
alter itest1 ac = 0
alter itest2 ac = 1
ac lin 1 1k 1k
let loop_gain = $forward*real(v(xref.vbn)/v(xref.vloop))
print loop_gain
.endc

.end
