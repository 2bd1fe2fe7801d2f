<!-- ==============================================================================
     README.md   Klokvier divide-by-4 injection-locked clock divider
     ============================================================================== -->

# Klokvier

Klokvier is a divide-by-4 injection-locked clock divider for a SerDes
transceiver on SKY130. It takes a 3.2 GHz differential line-rate clock and
delivers a locked 800 MHz rail-to-rail clock. A four-stage differential CML
ring free-runs near 800 MHz. Each stage's tail node takes the 3.2 GHz input
through a common-source injector, AC-coupled by a MIM capacitor, with stages
0 and 2 on the positive input and 1 and 3 on the negative one, so every
switching event sees the fourth harmonic at the same phase. A 6-bit PMOS
current DAC, fed by a cascoded beta-multiplier reference, sets the
free-running frequency f0, and its current reaches the ring's tails through
a mirror whose reference device sits in a replica half-stage, regulated by
an error amplifier, so that the tail current follows the code and not the
supply. In the test mode (pin test high) the injectors are off and their
gates shorted in antiphase pairs, so the ring runs free with the input
present, and a tester trims its f0 to 800 MHz, which centres the locking
band.

```
  inp, inn ───────────────► inject_bias ◄─────────── test
                            (input MIMs, gate resistors, test switches)
                                  │ g0..g3
  bias_ref ──vbp──► trim_dac ──vtail──► ring_core ──► out_buffer ──► clk_out
  (beta multiplier)  (DAC, replica            (4 stages,     (stage 0, dummy   │
                      half-stage, amplifier)   4 injectors)   inputs on 1 to 3)│
                       ▲ trim[5:0]                                             ▼
  ref_clk, rst_n, start ──────────────► test_logic: prescaler ÷4 ──► freq_counter
                                                   └──► count[11:0], done, timeout
```

The ring core with its injectors is drawn in Magic, and every bench
simulates its extraction. The reference, the DAC, the injector bias and the
output buffer are transistor schematics with estimated wire loads. A
two-flop Johnson prescaler and a frequency counter in SystemVerilog let the
tester read f0 against a 100 MHz reference, and a real-number model in
Verilator runs the tester's search and the lock band in a fraction of a
second.

The main results are given in the table below, at the lock's five corners:
tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C, high passives), ss_cold (ss,
1.62 V, -40 C, high passives), ff_hot (ff, 1.98 V, 85 C, low passives) and
fs_hot (fast NMOS, slow PMOS, 1.98 V, 85 C, low passives). Every figure
comes from the sign-off within .ci/run on a clean clone of commit f5a44bb,
and the bench that printed it is named. Every row not met stands in
signoff/pending, and the rows of the injection at ff_hot and fs_hot
(halfwidth and the reach runs) belong to the next piece of work.

| Row             | Limit                                                                     | Figure, worst corner               | Bench      |
|-----------------|---------------------------------------------------------------------------|------------------------------------|------------|
| function        | locks at 3.20 GHz after the search at the corner's supply and temperature | locked at every corner             | lock       |
| lock_3g10       | locks at 3.10 GHz after the search at the corner's supply and temperature | locked at every corner             | lock       |
| lock_3g30       | locks at 3.30 GHz after the search at the corner's supply and temperature | locked at every corner             | lock       |
| halfwidth       | at least 4.2%                                                             | 2.82% (fs_hot), 3.43% (ff_hot)     | lock       |
| trim_error      | at most 1%                                                                | 0.48% (fs_hot)                     | lock       |
| trim_step       | at most 2%                                                                | 1.17% (ff_hot)                     | lock       |
| duty            | 45 to 55%                                                                 | 50.10 to 50.90%                    | lock       |
| power           | at most 5.5 mW                                                            | 2.27 mW (tt)                       | lock       |
| trim_mismatch   | 10 of 10 lock                                                             | 10 of 10 at ss_hot, codes 43 to 47 | lock_mc    |
| width_ratio     | 0.4 to 0.6                                                                | 0.513 (tt)                         | adler      |
| centre_shift    | under 1%                                                                  | 0.64% (tt)                         | adler      |
| model_width     | within 15%                                                                | 2.51% (tt)                         | adler      |
| model_trim      | within 1 code                                                             | 0 codes at every corner            | model_trim |
| trim_step_all   | at most 2%                                                                | 1.88% (ss_cold)                    | model_trim |
| trim_room       | at least 6%                                                               | 5.37% (ss_cold, f(63) 842.9 MHz)   | lock       |
| f(0) at ff_hot  | at most 752 MHz                                                           | 750.9 MHz                          | lock       |
| tail_supply     | at most 1%                                                                | 0.53% (fs_hot)                     | dac        |
| unit_supply     | at most 0.4%                                                              | 0.31% (fs_hot)                     | reference  |
| supply_pushing  | under 3%/V                                                                | 110%/V (ss_cold), 7.6%/V (tt)      | lock       |
| tail_loop_pm    | at least 60 deg                                                           | 66.6 deg (ff_hot)                  | tail_loop  |
| tail_settle     | at most 30 ns                                                             | 22.1 ns (ss_cold)                  | tail_loop  |
| mode_lock       | at most 70 ns                                                             | 33.9 ns (ss_cold)                  | lock       |
| test_input_free | not locked to f_in/4 in the test mode, 300 mV on                          | free at every corner               | lock       |
| trim_once_3g20  | locks                                                                     | locked at the four corners but tt  | trim_once  |
| trim_once_drift | within ±2%                                                                | -2.58% (ss_cold), +2.03% (fs_hot)  | trim_once  |
| f0_sigma        | at most 1.5%                                                              | 1.14% (ss_hot)                     | lock_mc    |

The datasheet, doc/datasheet.rst, gives the ports, operating conditions,
electrical characteristics with the run behind each figure, the trim
procedure and the model. The design notes (doc/design_notes.rst) keep each
design failure met on the way, and doc/design_review.rst the review findings
with the tests that cover them.

## 1. Building and testing

Two commands do the whole set-up on a fresh machine:

```
make          # netlists, Python environment, and the main run at tt
make test     # unit tests, then signoff run on every configuration in signoff/
```

The kit is taken from $PDK_ROOT, which defaults to /opt/pdk as in
.ci/run; the Makefile stops at once, naming PDK_ROOT, where no sky130A lies
under it. `make` netlists every xschem cell, draws the ring core in Magic and
extracts it, trims the whole divider at the typical corner with the six-step
search, locks it at 3.10, 3.20 and 3.30 GHz, fits the Adler relation and
writes a plot of the locked waveform to doc/plots/locked_tt.png. The
targets below serve the design work and are too long for CI.

| Target                  | Does                                                              |
|-------------------------|-------------------------------------------------------------------|
| `make layout`           | draws the ring core (build/layout/ring_core.gds)                  |
| `make layout-png`       | draws doc/plots/ring_core_layout.png from the layout              |
| `make extract`          | extracts the core as the sign-off does (build/extracted/)         |
| `make law CORNER=tt`    | f0 and tail current over eleven codes at one corner               |
| `make sweep`            | edge transients at every corner, recorded in runs/band_sweep.csv  |
| `make mc-ss-cold`       | ten mismatch samples at ss_cold, recorded in runs/lock_mc_ss_cold.csv |
| `make mc-ff-hot`        | ten mismatch samples at ff_hot, recorded in runs/lock_mc_ff_hot.csv |
| `make f0-table`         | the model's f0 table at every corner, recorded in runs/f0_table.csv |
| `make f0-temperature`   | f0 at code 21 from -40 to 85 C at 1.62 and 1.98 V, recorded in runs/f0_temperature.csv |
| `make plots`            | the datasheet's plots in doc/plots, from the records in runs/     |
| `make model`, `make logic` | the model bench and the logic bench in Verilator (build/)      |
| `make flow`             | the stock OpenROAD flow of the test logic (build/flow)            |

The project uses these packages:

| Package                               | From                  | Used for                    |
|---------------------------------------|-----------------------|-----------------------------|
| ngspice 45, xschem 3.4                | the machine (Debian's where missing) | simulation, netlisting |
| make, patch, python3-venv             | Debian                | build, planted faults       |
| numpy, scipy, matplotlib, pytest      | PyPI, in build/venv   | measurement, plots, tests   |
| magic 8.3                             | the machine (Debian's where missing) | ring core layout |
| Verilator 5, Icarus Verilog 13        | the machine (Debian's where missing) | model, logic bench, reset test |
| OpenROAD, Yosys, OpenROAD-flow-scripts ($FLOW_HOME) | the machine | flow of the test logic |
| klayout                               | the machine           | layout picture (`make layout-png`) |
| SKY130 (sky130A) under $PDK_ROOT      | the machine           | device models, kit cells    |
| signoff                               | the machine           | sign-off                    |

CI runs `make test` through .ci/run. On a clean clone of commit f5a44bb,
with an empty HOME, .ci/run took 42.9 minutes on 8 cores (278 CPU
minutes) and ended SIGNOFF OPEN for klokvier and SIGNOFF PASS for
ring_core. The specification's benches took 31.7 minutes of it and the
three planted faults 8.6 minutes. That is over the 30 minutes aimed at:
the lock bench's two 300 ns test-mode runs add about 230 CPU s at each
corner, and the faults, whose benches gained no runs, took 8.6 minutes
against 5.1 and 5.8 in the two previous sign-off runs, so the machine also
ran slower. The
CPU time that each bench prints is given below; the two plain decks print
none.

| Bench       | CPU time at each corner | Corners                          |
|-------------|-------------------------|----------------------------------|
| lock        | 1094 to 1226 s          | all five                         |
| adler       | 998 s                   | tt                               |
| model_trim  | 192 to 422 s            | all five                         |
| trim_once   | 278 to 317 s            | ss_hot, ss_cold, ff_hot, fs_hot  |
| lock_mc     | not printed (deck)      | ten samples at ss_hot            |
| dac         | not printed (deck)      | all five, ten samples at tt      |

`signoff` is the project's sign-off tool and must be installed. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the list in signoff/pending, which CI prints.

## 2. Files

| Path             | Contents                                                 |
|------------------|----------------------------------------------------------|
| cells/           | xschem leaf cells and symbols                            |
| spice/           | hand-written top level with wire loads                   |
| layout/          | Magic script of the ring core, and its picture script    |
| rtl/             | prescaler and frequency counter (SystemVerilog)          |
| model/           | real-number model of the divider (SystemVerilog)         |
| flow/            | OpenROAD flow configuration and constraints of the logic |
| benches/         | ngspice decks, Verilator benches and the bench drivers   |
| klokvier/        | the locking measurement (Python package)                 |
| signoff/         | sign-off configuration, locked limits, pending list      |
| tests/           | unit tests, their inputs and the planted faults          |
| doc/             | datasheet, design review, design notes, plots            |
| runs/            | records of runs too long for CI, each naming its target  |
