Klokvier tail loop: phase margin, start-up, headroom and settling
* ==============================================================================
* tail_loop.sp   Replica loop on vtail: margin, start-up, settling
* ==============================================================================

.csparam vdd_level = {vdd}

* ------------------------------------------------------------------------------
* Supply, reference and DAC at code 21
* ------------------------------------------------------------------------------

vdd    vdd    0    dc {vdd} pwl(0 0 1u {vdd})
xref   vdd    0    vbp  bias_ref

* Trim pins follow the supply, as a driver on the same rail would
vtrim0 trim0  0    dc {vdd} pwl(0 0 1u {vdd})
vtrim1 trim1  0    dc 0
vtrim2 trim2  0    dc {vdd} pwl(0 0 1u {vdd})
vtrim3 trim3  0    dc 0
vtrim4 trim4  0    dc {vdd} pwl(0 0 1u {vdd})
vtrim5 trim5  0    dc 0
xdac   vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 vtail trim_dac

* ------------------------------------------------------------------------------
* Load on vtail: the divider in test mode
* ------------------------------------------------------------------------------

rinp   inp    0    50
rinn   inn    0    50
xinj   vdd 0 vtail inp inn vdd g0 g1 g2 g3 inject_bias
xring  vdd 0 vtail g0 g1 g2 g3 op0 on0 op1 on1 op2 on2 op3 on3 ring_core
xbuf   vdd 0 op0 on0 op1 on1 op2 on2 op3 on3 clk_out out_buffer
cload  clk_out 0   20f

* wire loads of the top level
cw_vbp   vbp    0  20f
cw_vtail vtail  0  15f
cw_inp   inp    0  10f
cw_inn   inn    0  10f
cw_g0    g0     0  5f
cw_g1    g1     0  5f
cw_g2    g2     0  5f
cw_g3    g3     0  5f
cw_op0   op0    0  3f
cw_on0   on0    0  3f
cw_op1   op1    0  3f
cw_on1   on1    0  3f
cw_op2   op2    0  3f
cw_on2   on2    0  3f
cw_op3   op3    0  3f
cw_on3   on3    0  3f

* The start-up and the loop gain are taken with stage 0 shorted, so that the
* ring stays at its balanced point and a 12 us run needs no ps steps. The short
* moves no DC level and leaves every gate on vtail in place.
rshort op0    on0  100

* the search's start kick
.ic v(op0)={0.9 * vdd} v(on0)={0.5 * vdd}

* ------------------------------------------------------------------------------
* Loop-gain test currents
* ------------------------------------------------------------------------------

* Two-node return ratio, as in reference.sp: T = Yab Yba / (Yaa Ybb)
itest1 0 vtail        dc 0 ac 0
itest2 0 xdac.dac_out dc 0 ac 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Start-up on the supply ramp
* ------------------------------------------------------------------------------

save v(vtail) v(xdac.dac_out) v(xdac.rep_tail)
tran 10n 12u
let final = v(vtail)[length(v(vtail))-1]
let offset_mv = 1e3*(v(xdac.dac_out)[length(v(vtail))-1] - v(xdac.rep_tail)[length(v(vtail))-1])
let vtail_final_v = final
print vtail_final_v

* A loop that never started leaves vtail low and the DAC's node far from the
* replica's tail, and then no start-up time is printed.
if final < 0.3 or abs(offset_mv) > 20
  echo "tail loop did not start: vtail $&final V, DAC node $&offset_mv mV off the replica"
  quit 1
end
let band = abs(v(vtail)/final - 1)
meas tran settled when band=0.01 cross=last
let tail_startup_us = (settled - 1u)*1e6
if tail_startup_us < 0
  let tail_startup_us = 0
end
print tail_startup_us

* ------------------------------------------------------------------------------
* Headroom at the corner's supply
* ------------------------------------------------------------------------------

save all
op
let input_a = abs(@m.xdac.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let input_b = abs(@m.xdac.xminn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source = abs(@m.xdac.xmsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xmsource.msky130_fd_pr__pfet_01v8[vdsat])
let low = input_a
if input_b < low
  let low = input_b
end
if source < low
  let low = source
end
let tail_headroom_mv = 1e3*low
print tail_headroom_mv
let reference = @m.xdac.xmref.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmref.msky130_fd_pr__nfet_01v8[vdsat]
let copy = @m.xdac.xmcopy.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmcopy.msky130_fd_pr__nfet_01v8[vdsat]
let low = reference
if copy < low
  let low = copy
end
let replica_margin_mv = 1e3*low
print replica_margin_mv
let gm_id = @m.xdac.xmref.msky130_fd_pr__nfet_01v8[gm]/@m.xdac.xmref.msky130_fd_pr__nfet_01v8[id]
set gm_id = "$&gm_id"

* ------------------------------------------------------------------------------
* Phase margin
* ------------------------------------------------------------------------------

alter itest1 ac = 1
ac dec 20 1k 10g
let ratio_ab = v(xdac.dac_out)/v(vtail)
set first = $curplot
alter itest1 ac = 0
alter itest2 ac = 1
ac dec 20 1k 10g

* The loop is negative feedback, so -T starts near 0 degrees.
let loop = -{$first}.ratio_ab*v(vtail)/v(xdac.dac_out)
let gain = mag(loop)
let phase = cph(loop)*180/pi
let points = length(gain)
let above = gain gt 1
let changes = mean(abs(above[1,points-1] - above[0,points-2]))*(points-1)
let tail_loop_gain_db = 20*log10(gain[0])
print tail_loop_gain_db
if changes ne 1 or gain[0] le 1
  echo "tail loop: $&changes unity crossings between 1 kHz and 10 GHz, no phase margin"
  quit 1
end
meas ac crossing when gain=1 fall=1
meas ac phase_c find phase at=crossing
let tail_loop_pm_deg = 180 + phase_c
let tail_loop_fc_mhz = crossing/1e6
print tail_loop_pm_deg
print tail_loop_fc_mhz
alter itest2 ac = 0

* ------------------------------------------------------------------------------
* Settling in a search run
* ------------------------------------------------------------------------------

* The search's own run: supply at its level from the start, ring kicked by the
* .ic and free to run, f0 read from 30 ns on.
alter @vdd[pwl] = [ 0 $&vdd_level 1u $&vdd_level ]
alter @vtrim0[pwl] = [ 0 $&vdd_level 1u $&vdd_level ]
alter @vtrim2[pwl] = [ 0 $&vdd_level 1u $&vdd_level ]
alter @vtrim4[pwl] = [ 0 $&vdd_level 1u $&vdd_level ]
alter rshort = 1e12
save v(vtail) v(op0) v(on0)
tran 10p 46n
let ring = v(op0) - v(on0)
meas tran swing_max max ring from=30n to=46n
if swing_max < 0.1
  echo "ring did not start in the settling run: swing $&swing_max V"
  quit 1
end

* vtail averaged over each ring period, which removes its ripple at 2 f0. The
* count of whole periods comes from ten of them, so that no measure runs past
* the last crossing.
meas tran first when ring=0 rise=2
meas tran tenth when ring=0 rise=12
let periods = floor((46n - first)/((tenth - first)/10)) - 1
let period_mean = vector(periods)
let ends = vector(periods)
let count = 0
let k = 2
while k < periods
  meas tran start when ring=0 rise=$&k
  let next = k + 1
  meas tran stop when ring=0 rise=$&next
  meas tran level avg v(vtail) from=$&start to=$&stop
  let period_mean[count] = level
  let ends[count] = stop
  let count = count + 1
  let k = k + 1
end

* f0 goes as the tail current to the power 0.71, and the tail current moves by
* gm/Id per volt of vtail: the band is 0.05% of f0.
let final = mean(period_mean[count-4,count-1])
let band_mv = 1e3*0.0005/(0.71*$gm_id)
let outside = abs(period_mean[0,count-1] - final)*1e3 gt band_mv
let last = 0
let k = 0
while k < count
  if outside[k] > 0.5
    let last = ends[k]
  end
  let k = k + 1
end
let tail_settle_ns = last*1e9
print band_mv
print tail_settle_ns
.endc

.end
