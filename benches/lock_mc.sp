* Klokvier lock_mc: trim search and locked run of one mismatch sample
* ==============================================================================
* lock_mc.sp   Six-step trim search and 3.2 GHz lock, one sample
* ==============================================================================

.include ../spice/klokvier.spice

* supplies: the IP, and the drivers and load apart from it
vdd   vdd   0 {vdd}
vddl  vddl  0 {vdd}

* trim and test pins, driven by kit buffers
vt0   t0_in   0 0
vt1   t1_in   0 0
vt2   t2_in   0 0
vt3   t3_in   0 0
vt4   t4_in   0 0
vt5   t5_in   0 0
vtest test_in 0 {vdd}
xd0   t0_in   0 0 vddl vddl trim0 sky130_fd_sc_hd__buf_1
xd1   t1_in   0 0 vddl vddl trim1 sky130_fd_sc_hd__buf_1
xd2   t2_in   0 0 vddl vddl trim2 sky130_fd_sc_hd__buf_1
xd3   t3_in   0 0 vddl vddl trim3 sky130_fd_sc_hd__buf_1
xd4   t4_in   0 0 vddl vddl trim4 sky130_fd_sc_hd__buf_1
xd5   t5_in   0 0 vddl vddl trim5 sky130_fd_sc_hd__buf_1
xdt   test_in 0 0 vddl vddl test  sky130_fd_sc_hd__buf_1

* differential input, 50 ohm each leg, antiphase, off during the search
vsp   sp  0 sin(0 0 3.2e9 0 0 0)
vsn   sn  0 sin(0 0 3.2e9 0 0 180)
rsp   sp  inp 50
rsn   sn  inn 50

xdut  vdd 0 inp inn test trim5 trim4 trim3 trim2 trim1 trim0 clk_out klokvier

* output load: a flip-flop clock pin and 20 fF of wire
xload 0 clk_out 0 0 vddl vddl q_load sky130_fd_sc_hd__dfxtp_1
cwire clk_out 0 20f

* temperature that the simulator uses, read back
btemper temper_c 0 v=temper

* Start the ring away from its balanced point. vtail recovers from the kick with
* a time constant of about 8 ns, so every frequency is read after 30 ns.
.ic v(xdut.op0)={0.9 * vdd} v(xdut.on0)={0.5 * vdd}

.control
set wr_singlescale
set wr_vecnames
save v(clk_out) v(inp) v(inn) v(xdut.op0) v(xdut.on0) v(vddl) v(temper_c)

* A vector lives in the plot where it was made, and every tran opens a new
* plot, so the search keeps its state in variables.

* a short run reads the corner's supply for the pin levels
tran 2p 0.1n
let level = v(vddl)[0]
set vsup = "$&level"

* The sample's mismatch is drawn once, when the deck is read. Every step below
* changes sources with alter and never calls reset, so all runs see one ring.
* The last kept trial is the final code, and the last cleared trial is code + 1.
* Each search run ends at 42 ns, which holds the seventh rise after 30 ns down
* to 583 MHz, below any code that a search visits (662 MHz at code 32, ss_cold).
* A slower ring fails t_last, and the failed measure voids the run.
set code = 0
set bit = 32
set f_kept = 0
set f_cleared = 0
while $bit gt 0.5
  let trial = $code + $bit
  set trial = "$&trial"
  alter vt0 dc = $vsup * ($trial - 2 * floor($trial / 2))
  alter vt1 dc = $vsup * (floor($trial / 2) - 2 * floor($trial / 4))
  alter vt2 dc = $vsup * (floor($trial / 4) - 2 * floor($trial / 8))
  alter vt3 dc = $vsup * (floor($trial / 8) - 2 * floor($trial / 16))
  alter vt4 dc = $vsup * (floor($trial / 16) - 2 * floor($trial / 32))
  alter vt5 dc = $vsup * floor($trial / 32)
  tran 20p 42n
  let clk = v(clk_out) - $vsup / 2
  meas tran t_first when clk=0 rise=1 td=30n
  meas tran t_last when clk=0 rise=7 td=30n
  let f_trial = 6 / (t_last - t_first)
  echo search code $trial f0 $&f_trial
  if $bit eq 32
    set f_first = "$&f_trial"
  end
  if f_trial le 800e6
    set code = $trial
    set f_kept = "$&f_trial"
  else
    set f_cleared = "$&f_trial"
  end
  let half_bit = $bit / 2
  set bit = "$&half_bit"
end

* code 0 is never a trial, so it is measured once more when the search ends there
if $code eq 0
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = 0
  tran 20p 42n
  let clk = v(clk_out) - $vsup / 2
  meas tran t_first when clk=0 rise=1 td=30n
  meas tran t_last when clk=0 rise=7 td=30n
  let f_zero = 6 / (t_last - t_first)
  set f_kept = "$&f_zero"
end

* keep the nearer of the bracketing codes
set chosen = $code
set f_chosen = $f_kept
if $code lt 63
  let nearer = abs($f_cleared - 800e6) lt abs($f_kept - 800e6)
  if nearer
    let next = $code + 1
    set chosen = "$&next"
    set f_chosen = $f_cleared
  end
end

* the chosen code once more: the same ring must give the same f0
alter vt0 dc = $vsup * ($chosen - 2 * floor($chosen / 2))
alter vt1 dc = $vsup * (floor($chosen / 2) - 2 * floor($chosen / 4))
alter vt2 dc = $vsup * (floor($chosen / 4) - 2 * floor($chosen / 8))
alter vt3 dc = $vsup * (floor($chosen / 8) - 2 * floor($chosen / 16))
alter vt4 dc = $vsup * (floor($chosen / 16) - 2 * floor($chosen / 32))
alter vt5 dc = $vsup * floor($chosen / 32)
tran 20p 42n
let clk = v(clk_out) - $vsup / 2
meas tran t_first when clk=0 rise=1 td=30n
meas tran t_last when clk=0 rise=7 td=30n
let f_repeat = 6 / (t_last - t_first)
let trim_code = $chosen
let repeat_shift_pct = 100 * abs(f_repeat - $f_chosen) / $f_chosen
let trim_error_pct = 100 * abs($f_chosen - 800e6) / 800e6
let f_code32_mhz = $f_first / 1e6
print trim_code repeat_shift_pct trim_error_pct f_code32_mhz

* Mission mode, 300 mV peak differential at 3.2 GHz. Over the last 32 output
* cycles of 64 ns the phase moves under 1 degree at tt and ss_hot, against the
* 10 degrees that the lock criterion allows.
alter vtest dc = 0
alter @vsp[sin] = [ 0 0.15 3.2e9 0 0 0 ]
alter @vsn[sin] = [ 0 0.15 3.2e9 0 0 180 ]
tran 15p 64n 20n
let vin = v(inp) - v(inn)
let ring = v(xdut.op0) - v(xdut.on0)
let clk = v(clk_out)
wrdata lock_3g20.dat vin ring clk
meas tran temp_c find v(temper_c) at=64n
.endc
.end
