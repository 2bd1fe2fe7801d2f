Klokvier reference start-up, loop gains and current
* ==============================================================================
* reference.sp   Reference start-up, loop gains and current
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

* one DAC unit into 0.8 V, the current that the start-up is judged on
vunit  unit   0    0.8
xunit1 unit   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* one DAC unit whose drain follows the reference units' drains at vshift
eshift copy   0    xref.vshift 0 1
vcopy  ucopy  copy  0
xunit2 ucopy  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* DAC at code 22 (010110); its gates are the follower's load
xdac   vdd 0 vbp 0 vdd vdd 0 vdd 0 vtail trim_dac

* vtail's own load: the four ring tails at a running tail level and the
* core's decoupling capacitor. Without it the DAC's replica loop has no
* dominant pole and rings into vbp.
vtn    tn     0    0.6
xtail0 tn vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtail1 tn vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtail2 tn vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtail3 tn vtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=48 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcd    vtail  0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1

* vbp wire of the top level
cw_vbp vbp    0    20f

* ------------------------------------------------------------------------------
* Loop-gain test currents
* ------------------------------------------------------------------------------

* Each loop gets a test current at both of its nodes, one at a time. The
* product of the two node-to-node ratios is the return ratio of the two-node
* reduction, T = Yab Yba / (Yaa Ybb), and T = 1 is the closed-loop
* characteristic equation.
itest1 0 xref.vbn    dc 0 ac 1
itest2 0 xref.vloop  dc 0 ac 0
itest3 0 vbp         dc 0 ac 0
itest4 0 xref.vshift dc 0 ac 0

.control
set num_threads=1
save v(vdd) i(vmeas) i(vunit) i(vcopy) v(xref.vbn) v(xref.vloop) v(vbp) v(xref.vshift)

* Start-up
tran 10n 12u
let iunit = i(vunit)
let ifinal = iunit[length(iunit)-1]
let band = abs(iunit/ifinal - 1)
meas tran iavg avg iunit from=11u to=12u
meas tran isupply avg i(vmeas) from=11u to=12u
let iunit_ua = iavg*1e6
let power_uw = isupply*v(vdd)[length(iunit)-1]*1e6
print iunit_ua
print power_uw

* Drain level of the reference units below vdd, for the DAC units to match
meas tran vshift_avg avg v(xref.vshift) from=11u to=12u
let vshift_drop_v = v(vdd)[length(iunit)-1] - vshift_avg
print vshift_drop_v
let supply_end = v(vdd)[length(iunit)-1]
set supply_nominal = "$&supply_end"

* A reference that never started also sits still, so it is caught by its current.
* Its start-up time is then printed as the longest that this run can show.
if ifinal < 0.1u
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

* Beta multiplier: positive-feedback loop gain at 1 kHz
ac lin 1 1k 1k
let forward = real(v(xref.vloop)/v(xref.vbn))
set forward = "$&forward"
alter itest1 ac = 0
alter itest2 ac = 1
ac lin 1 1k 1k
let loop_gain = $forward*real(v(xref.vbn)/v(xref.vloop))
print loop_gain

* Follower: vbp and vshift, swept
alter itest2 ac = 0
alter itest3 ac = 1
ac dec 20 1k 10g
let ratio_ab = v(xref.vshift)/v(vbp)
set first = $curplot
alter itest3 ac = 0
alter itest4 ac = 1
ac dec 20 1k 10g

* The loop is negative feedback, so -T starts near 0 degrees.
let loop = -{$first}.ratio_ab*v(vbp)/v(xref.vshift)
let gain = mag(loop)
let phase = cph(loop)*180/pi
let points = length(gain)
let above = gain gt 1
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let follower_gain_1khz = gain[0]
print follower_gain_1khz

* Only one falling unity crossing in the sweep gives a phase margin; else no figure.
if changes ne 1 or gain[0] le 1
  echo "follower loop: $&changes unity crossings between 1 kHz and 10 GHz, no phase margin"
else
  meas ac crossing when gain=1 fall=1
  meas ac phase_c find phase at=crossing
  let follower_pm_deg = 180 + phase_c
  let follower_fc_mhz = crossing/1e6
  print follower_pm_deg
  print follower_fc_mhz
end

* ------------------------------------------------------------------------------
* Supply sweep
* ------------------------------------------------------------------------------

* Unit current at five supplies, each from its own ramp, at the corner's
* process and temperature. It runs ahead of the temperature runs, which
* change the temperature for the rest of the deck. A measure that fails keeps
* the old value, so each current is preset to -1 and caught by the check.
set sweep_ok = 1
set fixed_max = 0
set fixed_min = 1
set copy_max = 0
set copy_min = 1
foreach supply 1.62 1.71 1.80 1.89 1.98
  alter @vdd[pwl] = [ 0 0 1e-6 $supply ]
  tran 10n 12u
  let unit_fixed = -1
  let unit_copy = -1
  meas tran unit_fixed avg i(vunit) from=11u to=12u
  meas tran unit_copy avg i(vcopy) from=11u to=12u
  if unit_fixed < 0.1u or unit_copy < 0.1u
    echo "supply sweep: no unit current at $supply V"
    set sweep_ok = 0
  end
  echo "supply $supply V: unit $&unit_fixed A into 0.8 V, $&unit_copy A into vshift"
  if $&unit_fixed > $fixed_max
    set fixed_max = "$&unit_fixed"
  end
  if $&unit_fixed < $fixed_min
    set fixed_min = "$&unit_fixed"
  end
  if $&unit_copy > $copy_max
    set copy_max = "$&unit_copy"
  end
  if $&unit_copy < $copy_min
    set copy_min = "$&unit_copy"
  end
  if abs($supply - $supply_nominal) < 1m
    set fixed_nominal = "$&unit_fixed"
    set copy_nominal = "$&unit_copy"
  end
end
alter @vdd[pwl] = [ 0 0 1e-6 $supply_nominal ]
if $sweep_ok = 1
  let unit_supply_pct = 100*($fixed_max - $fixed_min)/$fixed_nominal
  let unit_supply_matched_pct = 100*($copy_max - $copy_min)/$copy_nominal
  print unit_supply_pct
  print unit_supply_matched_pct
end

* ------------------------------------------------------------------------------
* Temperature runs
* ------------------------------------------------------------------------------

* Unit current at -40, 27 and 85 C, each from its own supply ramp. A DC
* temperature sweep of this deck gave ratios 4% away from these runs, so it
* is not used. Vectors stay in their own plot, so each current is carried as
* a string.
set temp = -40
tran 10n 12u
meas tran unit_m40 avg i(vunit) from=11u to=12u
let unit = abs(unit_m40)
set unit_cold = "$&unit"
set temp = 27
tran 10n 12u
meas tran unit_p27 avg i(vunit) from=11u to=12u
let unit = abs(unit_p27)
set unit_room = "$&unit"
set temp = 85
tran 10n 12u
meas tran unit_p85 avg i(vunit) from=11u to=12u
let unit = abs(unit_p85)
set unit_hot = "$&unit"
if $unit_room < 0.1u or $unit_cold < 0.1u or $unit_hot < 0.1u
  echo "reference not started in a temperature run: $unit_cold, $unit_room and $unit_hot A"
else
  let unit_cold_ratio = $unit_cold/$unit_room
  let unit_hot_ratio = $unit_hot/$unit_room
  print unit_cold_ratio
  print unit_hot_ratio
end
.endc

.end
