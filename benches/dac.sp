Klokvier trim DAC transfer over all codes
* ==============================================================================
* dac.sp   Trim DAC and ring tail current over all 64 codes
* ==============================================================================

.csparam vdd_level = {vdd}

vdd    vdd    0    {vdd}
xref   vdd    0    vbp  bias_ref
cw_vbp vbp    0    20f

* ------------------------------------------------------------------------------
* Trim drivers
* ------------------------------------------------------------------------------

* Each bit comes through an inverter, so its source holds the complement
vbit0  in0    0    0
vbit1  in1    0    0
vbit2  in2    0    0
vbit3  in3    0    0
vbit4  in4    0    0
vbit5  in5    0    0

.subckt driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends driver

xdrv0  in0    trim0 vdd 0 driver
xdrv1  in1    trim1 vdd 0 driver
xdrv2  in2    trim2 vdd 0 driver
xdrv3  in3    trim3 vdd 0 driver
xdrv4  in4    trim4 vdd 0 driver
xdrv5  in5    trim5 vdd 0 driver

* ------------------------------------------------------------------------------
* DAC and its next stage
* ------------------------------------------------------------------------------

vmeas  vdd    vdac 0
xdac   vdac 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 vtail trim_dac
cw_vtail vtail 0   15f

* The ring and the injector bias in test mode, as the trim search sees them.
* With the injectors off, the ring's vss pin carries the four tail currents alone.
rinp   inp    0    50
rinn   inn    0    50
vtest  test   0    {vdd}
xinj   vdd 0 vtail inp inn test g0 g1 g2 g3 inject_bias
vring  ring_vss 0  0
xring  vdd ring_vss vtail g0 g1 g2 g3 op0 on0 op1 on1 op2 on2 op3 on3 ring_core

* ------------------------------------------------------------------------------
* Tail nodes at their running level
* ------------------------------------------------------------------------------

* At its balanced DC point the ring holds its tail nodes about 0.1 V below
* their running mean, which reads the tail current low, most at ss_cold where
* the tails are near triode. A transient at code 32 measures that offset. Each
* code is then solved with the four tail nodes held at the balanced level plus
* the offset. The holds are open (1 Tohm) otherwise.
rhold0 xring.tail0 hold 1e12
rhold1 xring.tail1 hold 1e12
rhold2 xring.tail2 hold 1e12
rhold3 xring.tail3 hold 1e12
vhold  hold   0    0

* start the ring away from its balanced point
.ic v(op0)={0.9 * vdd} v(on0)={0.5 * vdd}

.control
set num_threads=1
let itail = vector(64)
let idac = vector(64)
let isupply = vector(64)
let vtail_level = vector(64)

* Code 32: running and balanced tail levels
alter vbit5 dc = 0
alter vbit4 dc = $&vdd_level
alter vbit3 dc = $&vdd_level
alter vbit2 dc = $&vdd_level
alter vbit1 dc = $&vdd_level
alter vbit0 dc = $&vdd_level
save v(xring.tail0) v(xring.tail1) v(xring.tail2) v(xring.tail3) v(op0) v(on0) v(vtail) i(vring) i(vmeas)
tran 10p 32n
let tails = (v(xring.tail0) + v(xring.tail1) + v(xring.tail2) + v(xring.tail3))/4
let swing = v(op0) - v(on0)
meas tran swing_min min swing from=20n to=32n
meas tran swing_max max swing from=20n to=32n
meas tran run_tail avg tails from=20n to=32n

* A ring that did not start leaves no swing, and its balanced level would pass as running.
if swing_max - swing_min < 0.2
  echo "ring did not start: differential swing $&swing_min to $&swing_max V"
  quit 1
end
set run_tail = "$&run_tail"

* Every operating point of the loop below needs gmin stepping, so the plain
* Newton attempt is skipped.
option noopiter
op
let balanced_tail = (v(xring.tail0) + v(xring.tail1) + v(xring.tail2) + v(xring.tail3))/4
let offset = $run_tail - balanced_tail
set offset = "$&offset"
let tail_offset_mv = $offset*1e3
print tail_offset_mv

* Balanced tail level at nine codes. Every operating point of the loop needs
* gmin stepping, so each code is solved once, held at the level interpolated
* between these, which is smooth in the code to under a millivolt.
setplot const
let anchor = vector(9)*8
let anchor[8] = 63
let anchor_level = vector(9)
let k = 0
while k < 9
  let rest = anchor[k]
  let bit = 0
  while bit < 6
    if rest - 2*floor(rest/2) > 0.5
      alter vbit$&bit dc = 0
    else
      alter vbit$&bit dc = $&vdd_level
    end
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let anchor_level[k] = (v(xring.tail0) + v(xring.tail1) + v(xring.tail2) + v(xring.tail3))/4 + $offset
  let k = k + 1
end

* Code sweep, its counters in the const plot that every operating point sees
setplot const
alter rhold0 = 1m
alter rhold1 = 1m
alter rhold2 = 1m
alter rhold3 = 1m
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    if rest - 2*floor(rest/2) > 0.5
      alter vbit$&bit dc = 0
    else
      alter vbit$&bit dc = $&vdd_level
    end
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let segment = floor(code/8)
  if segment > 7
    let segment = 7
  end
  let fraction = (code - anchor[segment])/(anchor[segment + 1] - anchor[segment])
  let level = anchor_level[segment] + fraction*(anchor_level[segment + 1] - anchor_level[segment])
  alter vhold dc = $&level
  op
  let itail[code] = i(vring)/4
  let idac[code] = @m.xdac.xmref.msky130_fd_pr__nfet_01v8[id]
  let isupply[code] = i(vmeas)
  let vtail_level[code] = v(vtail)
  let code = code + 1
end
alter rhold0 = 1e12
alter rhold1 = 1e12
alter rhold2 = 1e12
alter rhold3 = 1e12

* ------------------------------------------------------------------------------
* Tail current over the supply at code 21
* ------------------------------------------------------------------------------

* Each supply is solved balanced and then with the tail nodes held at the
* balanced level plus the offset from code 32. The bit drivers and the test
* pin follow the supply.
setplot const
let supply = vector(5)*0.09 + 1.62
let itail_supply = vector(5)
let idac_supply = vector(5)
let k = 0
while k < 5
  let level_now = supply[k]
  alter vdd dc = $&level_now
  alter vtest dc = $&level_now
  alter vbit0 dc = 0
  alter vbit1 dc = $&level_now
  alter vbit2 dc = 0
  alter vbit3 dc = $&level_now
  alter vbit4 dc = 0
  alter vbit5 dc = $&level_now
  op
  let level = (v(xring.tail0) + v(xring.tail1) + v(xring.tail2) + v(xring.tail3))/4 + $offset
  alter vhold dc = $&level
  alter rhold0 = 1m
  alter rhold1 = 1m
  alter rhold2 = 1m
  alter rhold3 = 1m
  op
  let itail_supply[k] = i(vring)/4
  let idac_supply[k] = @m.xdac.xmref.msky130_fd_pr__nfet_01v8[id]
  alter rhold0 = 1e12
  alter rhold1 = 1e12
  alter rhold2 = 1e12
  alter rhold3 = 1e12
  let k = k + 1
end
alter vdd dc = $&vdd_level
alter vtest dc = $&vdd_level

* Figures
let steps = itail[1,63] - itail[0,62]
let lsb = (itail[63] - itail[0])/63
let step_min_lsb = minimum(steps)/lsb
let step_max_pct = maximum(steps/itail[0,62])*100
let i0_ua = itail[0]*1e6
let i32_ua = itail[32]*1e6
let i63_ua = itail[63]*1e6
let idac0_ua = idac[0]*1e6
let idac32_ua = idac[32]*1e6
let idac63_ua = idac[63]*1e6
let power_uw = maximum(isupply)*vdd_level*1e6
print step_min_lsb
print step_max_pct
print i0_ua
print i32_ua
print i63_ua
print idac0_ua
print idac32_ua
print idac63_ua
print power_uw

* Tail current at code 21 over 1.62 to 1.98 V, and the DAC's own share of its spread
let itail_supply_ua = itail_supply*1e6
let tail_supply_pct = 100*(maximum(itail_supply) - minimum(itail_supply))/itail_supply[2]
let dac_supply_pct = 100*(maximum(idac_supply) - minimum(idac_supply))/idac_supply[2]
let tail_slope_pct_v = 100*(itail_supply[4] - itail_supply[0])/(itail_supply[2]*0.36)
print itail_supply_ua
print tail_supply_pct
print dac_supply_pct
print tail_slope_pct_v

* Mean tail current and vtail per code, for the model's f0 law
let itail_ua = itail*1e6
print itail_ua
let vtail_v = vtail_level
print vtail_v
.endc

.end
