.. ==============================================================================
.. datasheet.rst   Klokvier divide-by-4 injection-locked clock divider
.. ==============================================================================

Klokvier datasheet
==================

1. Description
--------------

Klokvier divides a 3.2 GHz differential clock by four on SKY130 and
delivers a locked 800 MHz rail-to-rail clock. A four-stage differential CML
ring free-runs near 800 MHz. Each stage's tail node takes the input through
a common-source injector whose drain is AC-coupled to the tail by a MIM
capacitor and loaded by its own poly resistor, so no injector DC reaches
the ring. Stages 0 and 2 take the positive input and stages 1 and 3 the
negative one, so every switching event of every stage sees the fourth
harmonic at the same phase. The band grows linearly with the input
amplitude and stays centred on four times the free-running frequency f0.

A 6-bit binary-weighted PMOS current DAC, fed by a cascoded beta-multiplier
reference, sets the tail current and so f0. The DAC's current reaches the
tails through a mirror whose reference device sits in a replica half-stage,
and an error amplifier drives vtail so that the reference device sees the
ring's own tail voltage, which makes the tail current follow the code and
not the supply. The reference's degeneration is part poly and part
n-diffusion, which sets the unit current's temperature law so that f0 at a
fixed code holds near its 27 C value. In the test mode (test high) the
injector gates are grounded through their bias resistors, and switches
short each antiphase pair of gates and each pair of coupling-capacitor
nodes, which reach the gates through 200 ohm, so the ring runs free with
the input present. A tester trims f0 to 800 MHz through an on-chip two-flop
Johnson prescaler and a frequency counter against a 100 MHz reference,
which centres the locking band. The ring core with its injectors is drawn
in Magic. A real-number model in SystemVerilog takes its parameters from
block simulations and runs the tester's search and the lock band in
Verilator.

The blocks are connected as shown below.

::

  inp, inn ───────────────► inject_bias ◄─────────── test
                            (input MIMs, gate resistors, test switches)
                                  │ g0..g3
  bias_ref ──vbp──► trim_dac ──vtail──► ring_core ──► out_buffer ──► clk_out
  (beta multiplier)    ▲                (4 stages,    (stage 0, dummy     │
                   trim[5:0]             4 injectors)  inputs on 1 to 3)  │
                                                                          ▼
  ref_clk, rst_n, start ──────────────► test_logic: prescaler ÷4 ──► freq_counter
                                                   └──► count[11:0], done, timeout

The analog blocks are xschem leaf cells in cells/, joined by the top level
spice/klokvier.spice with the estimated wire loads between them. The test
logic is synthesisable SystemVerilog in rtl/, the model is
model/klokvier_model.sv, and the drawn core is layout/ring_core.tcl.

2. Ports
--------

The analog IP has the following ports.

========== ========= =========================================================
Port       Direction Description
========== ========= =========================================================
vdd, vss   supply    1.62 to 1.98 V
inp, inn   input     3.2 GHz sine, AC-coupled on chip, 50 ohm source each leg
trim[5:0]  input     DAC code, CMOS levels, binary, a higher code is faster
test       input     high: injection off, for the trim search
clk_out    output    800 MHz rail-to-rail clock, one flip-flop clock pin load
========== ========= =========================================================

In the test mode each input pin sees its two coupling capacitors (270 fF
each) into the closed switches, in place of the gates' small load.

The test logic (sky130_fd_sc_hd, top module test_logic) has the following
ports. Every input but clk_out belongs to the ref_clk domain.

=========== ========= ========================================================
Port        Direction Description
=========== ========= ========================================================
clk_out     input     the divider's output
ref_clk     input     100 MHz test reference
rst_n       input     asynchronous reset, active low
start       input     a rising edge starts a measurement and clears done
count[11:0] output    clk_out / 4 edges in a gate of 256 ref_clk cycles
done        output    the measurement has ended, count is valid
timeout     output    the measurement ended without the counter's return
=========== ========= ========================================================

3. Operating conditions
-----------------------

The IP is specified and simulated under the conditions below.

======================= =====================================================
Quantity                Condition
======================= =====================================================
Supply                  1.62 to 1.98 V
Junction temperature    -40 to 85 C
Input                   differential sine from 50 ohm per leg, 300 mV peak
                        differential at the source (150 mV each leg, in
                        antiphase), AC-coupled on chip
Output load             CLK pin of sky130_fd_sc_hd__dfxtp_1 and 20 fF of wire
Trim and test pins      driven by sky130_fd_sc_hd__buf_1 in every bench
Test reference          100 MHz
======================= =====================================================

Every transistor figure is taken at the five corners below, each with the
kit's own resistor and capacitor corner.

============== ======= ====== ====== ============ ======================================
Corner         Process Supply Temp.  Passives     Stands for
============== ======= ====== ====== ============ ======================================
tt             tt      1.80 V 27 C   typical      typical part
ss_hot         ss      1.62 V 85 C   high         the specification's mismatch corner
ss_cold        ss      1.62 V -40 C  high         least headroom, lowest f0 at a code
ff_hot         ff      1.98 V 85 C   low          highest f0 at a code
fs_hot         fs      1.98 V 85 C   low          weakest injection
============== ======= ====== ====== ============ ======================================

4. Electrical characteristics
-----------------------------

The figures below come from the sign-off, `signoff run` of
signoff/klokvier.toml and signoff/ring_core.toml within .ci/run on a clean
clone of commit f5a44bb, the circuit and benches of this release. It ended
SIGNOFF OPEN for klokvier, every failure on signoff/pending, and SIGNOFF
PASS for ring_core. "Extracted core" means the whole divider with the ring core extracted from
its layout (capacitance only) and the other four blocks as schematics with
estimated wire loads. Where a figure holds at every corner the worst corner
is named. The rows of the specification are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 22 12 10

   * - Row
     - Parameter
     - Limit
     - Figure, worst corner
     - From
     - Run
   * - function_tt, function
     - Locks at 3.20 GHz after the search at the corner's supply and
       temperature
     - locks
     - locked at every corner
     - extracted core
     - sign-off, lock
   * - lock_3g10
     - Locks at 3.10 GHz after the search at the corner's supply and
       temperature
     - locks
     - locked at every corner
     - extracted core
     - sign-off, lock
   * - lock_3g30
     - Locks at 3.30 GHz after the search at the corner's supply and
       temperature
     - locks
     - locked at every corner
     - extracted core
     - sign-off, lock
   * - halfwidth
     - Reach from the part's own 4 f0 to the nearer fitted edge, 300 mV
     - at least 4.2%
     - 2.82% (fs_hot), 3.43% (ff_hot), unmet
     - extracted core
     - sign-off, lock
   * - trim_error
     - f0 error after the six-step search
     - at most 1%
     - 0.48% (fs_hot)
     - extracted core
     - sign-off, lock
   * - trim_step
     - Trim step at the trimmed code
     - at most 2%
     - 1.17% (ff_hot)
     - extracted core
     - sign-off, lock
   * - duty
     - Output duty cycle, locked
     - 45 to 55%
     - 50.10 to 50.90%
     - extracted core
     - sign-off, lock
   * - power
     - Locked power, tt
     - at most 5.5 mW
     - 2.27 mW
     - extracted core
     - sign-off, lock
   * - trim_mismatch
     - Every mismatch sample locks at 3.20 GHz after trim, 10 samples at
       ss_hot
     - every sample
     - 10 of 10 (codes 43 to 47)
     - extracted core
     - sign-off, lock_mc
   * - width_ratio
     - Width at 150 mV over width at 300 mV, tt
     - 0.4 to 0.6
     - 0.513
     - extracted core
     - sign-off, adler
   * - centre_shift
     - Band centre shift from 300 mV to 150 mV, tt
     - under 1%
     - 0.64%
     - extracted core
     - sign-off, adler
   * - dac_monotonic
     - Smallest DAC code step
     - at least 0.1 LSB
     - 0.965 LSB (tt)
     - schematic
     - sign-off, dac
   * - dac_monotonic_mc
     - Smallest DAC code step, 10 samples at tt
     - at least 0.1 LSB
     - 0.733 LSB
     - schematic
     - sign-off, dac
   * - startup
     - Reference start-up after the supply ramp
     - at most 5 us
     - 3.30 us (ss_hot)
     - schematic
     - sign-off, reference
   * - reference_loop
     - Reference positive-feedback loop gain
     - at most 0.9
     - 0.402 (fs_hot)
     - schematic
     - sign-off, reference
   * - model_width
     - Model's 300 mV lock width against the transistors', tt
     - within 15%
     - 2.51% (359.1 against 350.3 MHz)
     - model and extracted core
     - sign-off, adler
   * - model_trim, trim_step_all
     - Search on the model against the transistors; largest step of the
       model's f0 table
     - within 1 code; at most 2%
     - 0 codes at every corner; 1.88% (ss_cold)
     - model and extracted core
     - sign-off, model_trim
   * - logic_bench, logic_reset
     - Failures of the self-checking logic bench; unknown outputs after
       reset
     - 0; 0
     - 0; 0
     - RTL and model
     - sign-off, logic
   * - flow_setup
     - Worst setup slack, slow and fast, 5% derate
     - at least 0 ns
     - -0.003 ns (slow), unmet
     - routed netlist
     - sign-off, flow
   * - flow_hold, flow_routed
     - Worst hold slack; routing violations
     - at least 0 ns; 0
     - 0.095 ns (fast); 0
     - routed netlist
     - sign-off, flow
   * - band_3g00, band_3g40
     - Predicted band edges (stretch)
     - 3.0 and 3.4 GHz
     - 3.091 GHz (fs_hot) and 3.301 GHz (ff_hot), missed
     - extracted core
     - sign-off, lock

The project's own rows guard what the rows above rely on.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 22 12 10

   * - Row
     - Parameter
     - Limit
     - Figure, worst corner
     - From
     - Run
   * - reach_low, reach_high
     - Locks at 4 f0 (1 - 0.042) and 4 f0 (1 + 0.042) after trim
     - locks
     - not locked at fs_hot (both) and ff_hot (high), unmet
     - extracted core
     - sign-off, lock
   * - trim_room
     - Room beyond 800 MHz at codes 0 and 63
     - at least 6%
     - 5.37% (ss_cold), unmet
     - extracted core
     - sign-off, lock
   * - f0_sigma
     - Mismatch sigma over mean of f0 at code 32, ss_hot
     - at most 1.5%
     - 1.14%
     - extracted core
     - sign-off, lock_mc
   * - repeat_shift
     - f0 of the trimmed code measured twice in one sample
     - at most 0.05%
     - 5.8e-5%
     - extracted core
     - sign-off, lock_mc
   * - sat_margin
     - Smallest Vds above Vdsat of the bias, DAC, replica and tail
       sources, locked
     - at least 100 mV
     - 137.5 mV (ff_hot)
     - extracted core
     - sign-off, lock
   * - supply_pushing
     - f0's supply pushing at the trimmed code, 50 mV inside the range
     - under 3%/V
     - 110%/V (ss_cold), unmet
     - extracted core
     - sign-off, lock
   * - trim_once_3g20
     - Trimmed at 27 C, locks at 3.20 GHz at the corner's temperature
     - locks
     - locked at ss_hot, ss_cold, ff_hot and fs_hot
     - extracted core
     - sign-off, trim_once
   * - trim_once_drift
     - f0 of the code trimmed at 27 C, at the corner's temperature
     - within ±2%
     - -2.58% (ss_cold) to +2.03% (fs_hot), unmet
     - extracted core
     - sign-off, trim_once
   * - tail_supply
     - Tail current at code 21 from 1.62 to 1.98 V
     - at most 1%
     - 0.53% (fs_hot)
     - schematic
     - sign-off, dac
   * - unit_supply
     - Reference unit current from 1.62 to 1.98 V
     - at most 0.4%
     - 0.31% (fs_hot)
     - schematic
     - sign-off, reference
   * - tail_loop_pm, tail_startup, tail_settle, tail_headroom
     - Replica loop: phase margin on vtail, start-up after the supply ramp,
       settling after the search's start, input headroom
     - 60 deg; 5 us; 30 ns; 100 mV
     - 66.6 deg (ff_hot); 1.99 us (ss_hot); 22.1 ns (ss_cold); 124 mV (ss_hot)
     - schematic
     - sign-off, tail_loop
   * - follower_pm
     - Phase margin of the follower loop on vbp
     - at least 60 deg
     - 65.9 deg (ff_hot)
     - schematic
     - sign-off, reference
   * - search_fmax_slow, search_fmax_fast
     - Highest clk_out of the search: tt, ss and fs corners; ff_hot
     - 1000 MHz; 1150 MHz
     - 986 MHz (fs_hot); 1031 MHz
     - extracted core
     - sign-off, lock
   * - mode_lock
     - Lock time after test falls, trimmed, 300 mV
     - at most 70 ns
     - 33.9 ns (ss_cold)
     - extracted core
     - sign-off, lock
   * - test_input_free
     - Locked to f_in/4 in the test mode with the 300 mV input on, trimmed
       code, over the last 100 ns of 300 ns
     - not locked
     - free at every corner (lock fraction at most 0.18, tt)
     - extracted core
     - sign-off, lock
   * - swing
     - Drawn core's free-running differential swing (ring_core)
     - at least 373 mV
     - 744 mV (ff_hot)
     - extracted core alone
     - sign-off, ring_core

The lock bench prints the figures below at every corner in the same
sign-off run. The half-width is the reach from the part's own 4 f0 to the
nearer edge, and the fitted half-width is counted about the fitted centre.
f0 is the test-mode f0 of the trimmed code, the pushing is f0's slope from
a second search run 50 mV inside the supply range, and the search maximum is
the highest clk_out that the search visits. Frequencies are in MHz, the
lowest tail-node voltage in V and the smallest saturation margin in mV.

======= ==== ===== ===== ====== ========== ====== ====== ======== ====== ====== =======
Corner  Code f0    f(0)  f(63)  Half-width Fitted Centre Pushing  Tail   Margin Search
======= ==== ===== ===== ====== ========== ====== ====== ======== ====== ====== =======
tt      24   800.2 608.8 1073.8 4.46%      5.55%  791.9  7.6%/V   0.581  196    860
ss_hot  46   800.5 508.4 890.5  4.48%      5.55%  792.3  18.5%/V  0.342  165    812
ss_cold 52   800.3 470.6 842.9  5.84%      7.16%  790.4  110%/V   0.178  146    817
ff_hot  5    798.0 750.9 1265.9 3.43%      4.44%  790.2  3.2%/V   0.989  138    1031
fs_hot  9    803.8 726.5 1203.0 2.82%      3.36%  799.6  4.6%/V   0.897  148    986
======= ==== ===== ===== ====== ========== ====== ====== ======== ====== ====== =======

The test-mode f0 lies 0.52 to 1.25% above the fitted mission-mode centre.
The ring current moves by under 0.2% from 0 to 300 mV, so the injectors put
no DC into the ring. At ss_cold f0 rises 5.5% from 1.62 to 1.67 V while the
tail current rises 0.4%, because the tail node falls to 0.18 V in each
switching event there (design notes, section 44).

In the test mode the trimmed ring runs free with the 300 mV input on. The
table below gives its frequency over the last 100 ns of a 300 ns run
without and with the input, the pull, and the lock fraction (the pull over
the distance from the free frequency to f_in/4, which is 1 when locked).
Frequencies are in MHz.

======= ==== ============= ========== ======== =============
Corner  Code Without input With input Pull     Lock fraction
======= ==== ============= ========== ======== =============
tt      24   800.055       800.045    -0.0013% 0.18
ss_hot  46   800.505       800.432    -0.0091% 0.14
ss_cold 52   800.449       800.580    +0.0164% -0.29
ff_hot  5    797.864       797.875    +0.0014% 0.01
fs_hot  9    803.726       803.725    -0.0002% 0.00
======= ==== ============= ========== ======== =============

Over 100 ns the pull follows the phase of a slow beat, so its sign varies.
The tails' response to the input in the test mode is 0.15 to 0.32% of the
mission mode's (AC analysis, design notes, section 51), so by estimate a
part whose own f0 lies within about 0.02% of 800 MHz can still lock to the
input in the test mode, which moves its count by at most a tenth of one
count.

A part trimmed once at 27 C at its own supply and then run at the corner's
temperature gives the figures below (trim_once bench, same run).

======= ==== =========== =========== ====== ======== ======== ========
Corner  Code f0 at 27 C  f0 at temp. Drift  3.10 GHz 3.20 GHz 3.30 GHz
======= ==== =========== =========== ====== ======== ======== ========
ss_hot  47   798.4       806.1       +0.96% locked   locked   locked
ss_cold 47   798.4       777.8       -2.58% locked   locked   locked
ff_hot  6    802.5       807.3       +0.59% locked   locked   locked
fs_hot  10   796.0       812.2       +2.03% free     locked   locked
======= ==== =========== =========== ====== ======== ======== ========

Frequencies are in MHz. The search and every later run read back the
temperature that was asked for. The drift misses ±2% at ss_cold and fs_hot,
and fs_hot misses 3.10 GHz, which needs a drift within ±1% (design review,
fourth table, finding 2). No one temperature law of the reference holds
both, because the ring needs more current in the cold at slow PMOS and low
supply than at fast PMOS (design notes, section 31).

The CPU time of each bench in the same sign-off run, with the benches
sharing the eight cores of the CI machine, is given below. The whole of
.ci/run took 42.9 minutes and 278 CPU minutes.

=========== ============== ===============================================================
Bench       CPU time       Runs, at each corner or sample
=========== ============== ===============================================================
lock        1094 to 1226 s search, both ends, pushing run, zero amplitude, 150 mV,
                           mode switch, 5 locked, 2 test-mode runs of 300 ns
lock_mc     not printed    search, repeat and locked run in one deck, 10 samples at ss_hot
adler       998 s          search, zero amplitude, 6 probes, 4 outer points, model (tt)
model_trim  192 to 422 s   search, DAC sweep, 5 ring runs, model search
trim_once   278 to 317 s   search at 27 C, 1 test-mode and 3 locked runs at the corner's
                           temperature (not run at tt)
dac         not printed    64 codes and 5 supplies, 5 corners and 10 samples at tt
=========== ============== ===============================================================

The two decks print no CPU time. Run alone before the last change of the
time steps, lock_mc took 215 CPU s a sample at ss_cold (`make
mc-ss-cold`) and the DAC bench 93 CPU s at ss_cold (`signoff sim`).

The model runs the 120 ns locked run of the adler bench (the centre probe
at 4 f0, at 300 mV and code 24) in 193 us of CPU, against 88.7 s for
ngspice on the extracted core in the same run, a speed ratio of 4.6e5.

5. Trim procedure
-----------------

The tester trims f0 in the test mode through the counter. The ring runs
free, the counter counts clk_out / 4 over a gate of 256 ref_clk cycles
(2.56 us), and the count is

    count = f0 x 2.56 us / 4 = f0 x 0.64 us,

so 800 MHz reads 512, one count is 0.2% of f0, and the synchroniser adds
at most one count. The steps are:

1. Hold test high and rst_n low with ref_clk running, then release rst_n
   and wait a few ref_clk cycles, after the reference and the ring have
   started.
2. Set trim to 32. For each bit from bit 5 down to bit 0, set that bit in
   the trial code, give start a rising edge and wait for done. If timeout
   is high, the ring did not run and the part is rejected. If count is
   above 512, f0 is above 800 MHz and the bit is cleared again.
3. The six measurements bracket 800 MHz between two adjacent codes. Keep
   the code whose count is nearer 512. If the bracket ends at code 0 or 63
   without a measurement of that code, measure it once more.
4. Set test low. The injector gates return to their bias and the divider
   locks within the mode_lock figure of section 4.

The lock figures of section 4 hold for a part searched at the supply and
temperature at which it then runs. A part trimmed once at 27 C and 1.80 V
and held at that code does not lock at 3.30 GHz at ss_hot and ss_cold, nor
at 3.10 GHz at fs_hot.

A measurement takes 8 ref_clk cycles to arm, the 256-cycle gate, and at
least three cycles for the counter's return, about 2.67 us. start clears
done at once, and done rises only on the return of the measurement that
start began, so a count is never stale. If the return has not come 512
ref_clk cycles after the gate closed, the measurement ends with count 0,
done and timeout high. A start during a measurement restarts it.

6. Test logic
-------------

The prescaler is a two-flop Johnson counter clocked by clk_out. Its
divided clock is taken from a flop (johnson_0) through a kit clock buffer,
on which the counter's clock is defined. Reset flops are too slow for the
Johnson loop at 1 GHz on the slow Liberty, so the prescaler's reset is
synchronous, in the gate of its inverting step. Every state of a two-flop
Johnson counter lies on its cycle, so the reset only fixes the phase and
its release is not timed.

The counter's gate crosses into the divided clock through a two-flop
synchroniser. Each start clears the counter's domain through its own reset
synchroniser, and the counter returns a flag only for a gate that it saw
open after that clear. The count is read in the ref_clk domain as held
data, two cycles after the flag has crossed back.

The logic goes through the kit's stock OpenROAD flow for sky130hd
(flow/config.mk) with the constraints of flow/constraint.sdc. The settings
that matter are listed below.

===================== =======================================================
Setting               Value
===================== =======================================================
Die, core             100 x 100 um, core 5 to 95 um, about 40% utilised
Corners               ss_100C_1v60 (slow), ff_100C_1v95 (fast)
Derate                5%, late 1.05 and early 0.95, in the SDC
clk_out               1 GHz at both corners in the flow; at the fast corner
                      also 1.15 GHz, above the 1031 MHz that the search
                      visits at ff_hot
Divided clock         clk_out / 4, generated on the buffer after the prescaler
ref_clk               100 MHz
Crossings             5 ns maximum delay between ref_clk and the clk_out
                      domains, hold cut
Prescaler clock       one clkbuf_16 for every clk_out register
Parasitics            the flow's OpenRCX extraction, one corner at a time
===================== =======================================================

The flow bench (benches/flow.sh) times the routed design with each Liberty
corner loaded alone.

The routed timing of the sign-off run is given below.

======================== ============== ==============
Figure                   ss_100C_1v60   ff_100C_1v95
======================== ============== ==============
clk_out period           1.000 ns       0.870 ns
Worst setup slack        -0.003 ns      0.563 ns
Prescaler inverting path -0.003 ns      0.563 ns
Worst hold slack         0.175 ns       0.095 ns
======================== ============== ==============

The detailed router leaves no violation. The Johnson loop holds two
clock-to-Q delays, two setup times and the inverting gate, and at the slow corner with the derate it has about 30 ps
to spare in two periods. The inverting path misses by 3 ps, so flow_setup
stays open (section 9). The flow bench prints the worst slack and the
prescaler's alone, so the slack of the divided clock's and ref_clk's paths
was not read in this run.

7. Real-number model
--------------------

model/klokvier_model.sv is a real-number SystemVerilog module with the IP's
ports. The input is a frequency and an amplitude (inp_freq_hz and
inp_amplitude_v, the source's peak differential amplitude), not a waveform,
and the supplies are implied by the corner of its parameter file. It follows
Adler's equation for a divide-by-4 in output frequency,

    f_out = f0(trim) + E k A sin(phi - alpha),
    dphi/dt = 2 pi (f_in - 4 f_out),

where phi is the input phase less four times the output phase and A the
input amplitude. The model takes one midpoint step of this equation per
output half-period and toggles clk_out, so lock, pulling and beating
follow. With test high the injection term is dropped and the model runs at
f0 of its code. An extra input, restart, holds the model and starts it
afresh for the benches.

The parameters are read at time zero from the file named by
+model_parameters=FILE. It holds one key and one value a line, in this
order: ek_hz_per_v (E k in output hertz per volt of A), alpha_deg, and
f0_hz_00 to f0_hz_63. Comment lines may stand above the first key, and any
missing, extra, misplaced or garbled line stops the model.

The benches write the file from block simulations at their own corner. f0
of every code joins a DC sweep of the DAC over the 64 codes, loaded with
the ring core and inject_bias at their running tail level, with short
free-running transients of the ring and buffer at the vtail of codes 0,
16, 32, 48 and 63. The law of f0 against tail current from the transients
is interpolated in logarithms and applied to the sweep's tail current of
every code. E k and alpha come from the adler bench's fit at 150 mV, and
the model is judged at 300 mV, so the comparison tests the linear regime
that the model assumes.

The model bench is built by `make model` (build/model/Vmodel_bench) and
runs in one of three modes:

======================================================= ===================================================
Command                                                 Does
======================================================= ===================================================
``Vmodel_bench +mode=search +model_parameters=F``       the tester's search through the prescaler and counter
``Vmodel_bench +mode=width +model_parameters=F``        the lock band edges at a code, found by stepping f_in
``+code=N +amplitude=0.3``
``Vmodel_bench +mode=run +model_parameters=F +code=N``  a locked run, repeated, for timing against ngspice
``+freq=3.2e9 +amplitude=0.3 +stop_ns=120 +repeat=K``
======================================================= ===================================================

The width mode takes a frequency as locked as the project's measurement
does: after 2000 output cycles, the mean output frequency over the last 32
cycles equals f_in/4 within 0.05% and the phase moves less than 10 degrees.
Its edges agree with the analytic 4 (f0 +- E k A) within 0.015%.

8. Plots
--------

The plots below are drawn by `make plots`, which runs the main run and the
layout picture and draws the others from the records in runs/. Each names
its run.

.. figure:: plots/f0_temperature.png

   Test-mode f0 at code 21 against temperature at 1.62 and 1.98 V, tt
   process, relative to its 27 C value, before the bias change (dashed,
   commit df55b20) and after it (solid), on the extracted core
   (runs/f0_temperature.csv, `make f0-temperature`).

.. figure:: plots/locked_tt.png

   The last 5 ns of the locked run at 3.20 GHz and 300 mV at tt: the input,
   the ring's stage-0 differential and clk_out (`make main`, build/main,
   on commit f5a44bb).

.. figure:: plots/ring_core_layout.png

   The drawn ring core, 60.6 by 51.4 um (`make layout-png`).

9. Open items and limitations
-----------------------------

The rows below stand in signoff/pending, which CI prints, each with its
figure and its recorded attempts.

* halfwidth, reach_low and reach_high: the injection is too weak at
  ff_hot and fs_hot, where fast NMOS injectors and tails meet the PMOS
  loads at 1.98 V and 85 C. The reach is 3.43% at ff_hot and 2.82% at
  fs_hot. Both still lock at 3.10 and 3.30 GHz, ff_hot with its fitted
  upper edge at 3.301 GHz. At fs, 1.98 V and 85 C with high passives, a
  crossing outside the five corners, the part searched there does not lock
  at 3.30 GHz, from the same weak injection. These corners entered the
  lock with this release, and the bias changes move f0, not the injection.
* supply_pushing: f0 at the trimmed code moves 3.2 to 18.5%/V at four
  corners and 110%/V at ss_cold, against 3%/V, while the tail current at a
  code holds within 0.53% over the supply range. The ring's f0 rises with
  vdd at a fixed tail current, through the pair devices' body effect and,
  at ss_cold, a tail node that falls to 0.18 V (design notes, section 44).
* trim_room: 5.37% at ss_cold against 6%, a ratio of f(63) at ss_cold to
  f(0) at ff_hot of 1.123 against 1.128.
* flow_setup: the prescaler's inverting path misses 1 GHz at ss_100C_1v60
  with the 5% derate by 3 ps after five recorded attempts (design notes,
  section 25).
* trim_once_drift: a part trimmed once at 27 C drifts -2.58% at ss_cold
  and +2.03% at fs_hot against ±2%, though it locks at 3.20 GHz at every
  corner. fs_hot also runs free at 3.10 GHz. A part trimmed once at 27 C
  and 1.80 V and held at that code does not lock at 3.30 GHz at ss_hot and
  ss_cold, nor at 3.10 GHz at fs_hot. Before the bias change the drift at
  ss_cold was -6.16%.

Two records were not made for this release. The edge sweep (`make sweep`)
and the model's f0 table at every corner (`make f0-table`) named the old
corners and were removed, and both stand in signoff/pending. The mismatch
records at the two ends of the trim range, runs/lock_mc_ss_cold.csv (`make
mc-ss-cold`) and runs/lock_mc_ff_hot.csv (`make mc-ff-hot`), locked every
one of their ten samples, at codes 48 to 56 at ss_cold and 3 to 6 at
ff_hot, so no sample rails at either end. Sigma over mean of f0 at code 32
is 2.05% at ss_cold and 0.95% at ff_hot there, against 1.14% at ss_hot in
the sign-off run, where f0_sigma is judged. Both records were made on
commit 7eca7b6, before the test switches of inject_bias.

The following are not covered. Jitter and phase noise are not
characterised. Within a stage of the drawn core the two tap columns are
17.05 and 15.45 um long and the four tail routes 11.2 to 15.8 um, which
`make layout` prints; every stage is the same cell, so the four stages
carry the same lengths. The model holds no supply or temperature of its
own (its parameter file is one corner), does not model a stopped ring, and
centres its band on the test-mode f0 of the code, 0.52 to 1.25% above the
transistors' mission-mode centre, so it is compared with the transistors
on the width of the band and on the search, not on the centre.
