Klokvier trim DAC transfer over all codes
* ==============================================================================
* dac.sp   Trim DAC tail current over all 64 codes
* ==============================================================================

.csparam vdd_level = {vdd}

vdd    vdd    0    {vdd}
xref   vdd    0    vbp  bias_ref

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
* DAC and ring tails
* ------------------------------------------------------------------------------

vmeas  vdd    vdac 0
xdac   vdac 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 vtail trim_dac

* Four stage tails, drains held at the ring's tail node; tail 0 is read
vtail0 tail0  0    0.4
vtails tails  0    0.4
xtail0 tail0  vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtail1 tails  vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtail2 tails  vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xtail3 tails  vtail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let itail = vector(64)
let isupply = vector(64)

* Code sweep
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
  op
  let itail[code] = -i(vtail0)
  let isupply[code] = i(vmeas)
  let code = code + 1
end

* Figures
let steps = itail[1,63] - itail[0,62]
let lsb = (itail[63] - itail[0])/63
let step_min_lsb = minimum(steps)/lsb
let step_max_pct = maximum(steps/itail[0,62])*100
let i0_ua = itail[0]*1e6
let i63_ua = itail[63]*1e6
let power_uw = maximum(isupply)*vdd_level*1e6
print step_min_lsb
print step_max_pct
print i0_ua
print i63_ua
print power_uw
.endc

.end
