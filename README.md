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
current DAC, fed by a beta-multiplier reference, sets the free-running
frequency f0. In the test mode (pin test high) the injectors are off, and a
tester trims the ring's f0 to 800 MHz, which centres the locking band.

The ring core with its injectors is drawn in Magic, and every bench
simulates its extraction. The reference, the DAC, the injector bias and the
output buffer are transistor schematics with estimated wire loads. The
real-number model, the prescaler and counter with their flow, and the
datasheet are not built yet (see signoff/pending).

## 1. Block diagram

```
  inp, inn ───────────────► inject_bias ◄─────────── test
                            (input MIMs, gate resistors, test switch)
                                  │ g0..g3
  bias_ref ──vbp──► trim_dac ──vtail──► ring_core ──► out_buffer ──► clk_out
  (beta multiplier)    ▲                (4 stages,    (stage 0, dummy     │
                   trim[5:0]             4 injectors)  inputs on 1 to 3)  ▼
                                                          DFF clock pin + 20 fF
```

The top level spice/klokvier.spice instantiates the five leaf cells of
cells/ and carries the estimated wire loads between them. The wiring inside
the ring core comes from its extraction. The injector bias
of inject_bias is mirrored from vtail, so the injected current follows the
tail current and the band follows f0 over the trim range.

## 2. Ports

The IP has the following ports.

| Port      | Direction | Description                                        |
|-----------|-----------|----------------------------------------------------|
| vdd, vss  | supply    | 1.62 to 1.98 V                                     |
| inp, inn  | input     | 3.2 GHz sine, AC-coupled on chip, 50 ohm source    |
| trim[5:0] | input     | DAC code, CMOS levels, higher code is faster       |
| test      | input     | high: injection off, for the trim search           |
| clk_out   | output    | 800 MHz rail-to-rail clock                         |

## 3. Results

The figures below come from the sign-off run of `make test` in a clean clone
(`.ci/run`, 25.5 minutes and 190 CPU minutes on 8 cores, ending SIGNOFF OPEN
for klokvier and SIGNOFF PASS for ring_core). In every lock, adler,
mode_switch and lock_mc figure the whole divider runs with the ring core
extracted from its layout (capacitance only) and the other four blocks as
schematics with estimated wire loads, written "extracted core" below. The
reference and dac benches simulate schematics alone. Where a row holds at
every corner the worst corner is named.

| Row              | Limit             | Figure                                     | From           | Status  |
|------------------|-------------------|--------------------------------------------|----------------|---------|
| function_tt      | locks, tt         | locked at 3.20 GHz                         | extracted core | met     |
| function         | locks, all        | locked at every corner                     | extracted core | met     |
| lock_3g10        | locks, all        | locked at every corner                     | extracted core | met     |
| lock_3g30        | locks, all        | locked at every corner                     | extracted core | met     |
| halfwidth        | at least 4.2%     | 4.40% (ss_hot_low_rc), 4.69% at tt         | extracted core | met     |
| trim_error       | at most 1%        | 0.51% (ff_cold)                            | extracted core | met     |
| trim_step        | at most 2%        | 1.43% (ff_cold)                            | extracted core | met     |
| duty             | 45 to 55%         | 50.11% to 50.91% (ss_hot)                  | extracted core | met     |
| power            | at most 5.5 mW    | 2.12 mW at tt                              | extracted core | met     |
| trim_mismatch    | every sample      | 10 of 10 samples lock at ss_hot            | extracted core | met     |
| width_ratio      | 0.4 to 0.6        | 0.512 at tt                                | extracted core | met     |
| centre_shift     | under 1%          | 0.63% at tt                                | extracted core | met     |
| dac_monotonic    | at least 0.1 LSB  | 0.969 LSB (ss_hot_low_rc)                  | schematic      | met     |
| dac_monotonic_mc | at least 0.1 LSB  | 0.788 LSB (10 samples at tt)               | schematic      | met     |
| startup          | at most 5 us      | 2.38 us (ss_cold)                          | schematic      | met     |
| reference_loop   | at most 0.9       | 0.414 (ss_hot_low_rc)                      | schematic      | met     |
| band_3g00        | stretch           | 3.012 GHz at ss_hot_low_rc                 | extracted core | missed  |
| band_3g40        | stretch           | 3.337 GHz at ss_hot                        | extracted core | missed  |
| model, logic and flow rows | |  not built yet                               |                | pending |

The project's own rows, in the same run, are these.

| Row          | Limit           | Figure                                       | From           | Status  |
|--------------|-----------------|----------------------------------------------|----------------|---------|
| reach_low    | locks           | locked at 4 f0 (1 - 0.042) at every corner   | extracted core | met     |
| reach_high   | locks           | locked at 4 f0 (1 + 0.042) at every corner   | extracted core | met     |
| trim_room    | at least 6%     | 3.50% (ff_cold and ss_cold)                  | extracted core | pending |
| f0_sigma     | at most 1.5%    | 1.07% (10 samples at ss_hot)                 | extracted core | met     |
| repeat_shift | at most 0.05%   | 6e-5%                                        | extracted core | met     |
| sat_margin   | at least 100 mV | 147 mV (ss_cold)                             | extracted core | met     |
| mode_lock    | at most 70 ns   | 29.3 ns (ss_cold)                            | extracted core | met     |
| follower_pm  | at least 60 deg | 66.4 deg (ff_cold)                           | schematic      | met     |

The drawn core has its own configuration, signoff/ring_core.toml, which
passes DRC, LVS and the capacitance extraction. Its row swing (stage 0's
differential swing, free-running at a 126 uA tail through a kit mirror) is
met at every corner, and its planted fault, a stage drawn with one-finger
diode loads, fails LVS. The core measures 60.6 by 51.4 um.

The lock bench prints the figures below at every corner, in the same run,
with the extracted core. The half-width is the reach from the part's own
4 f0 to the nearer fitted edge. The supply current is that of the ring's
loads, locked at 0, 150 and 300 mV.

| Corner        | Code | f0, test | f(0)   | f(63)   | Room  | Half-width | Fitted centre | Supply current     | Tail node | Margin | Buffer delay | Search maximum |
|---------------|------|----------|--------|---------|-------|------------|---------------|--------------------|-----------|--------|--------------|----------------|
| tt            | 21   | 803.5    | 612.7  | 1131.4  | 23.4% | 4.69%      | 796.7         | 267.0, 267.0, 267.2 | 0.580 V  | 341 mV | 337 ps       | 896 MHz        |
| ss_hot        | 40   | 797.1    | 505.3  | 931.7   | 16.5% | 4.65%      | 789.9         | 330.4, 330.6, 330.8 | 0.343 V  | 238 mV | 475 ps       | 847 MHz        |
| ss_hot_low_rc | 14   | 801.6    | 670.4  | 1122.8  | 16.2% | 4.40%      | 794.9         | 329.5, 329.6, 329.8 | 0.347 V  | 192 mV | 460 ps       | 947 MHz        |
| ss_cold       | 56   | 798.7    | 414.3  | 828.0   | 3.50% | 6.02%      | 789.6         | 280.6, 280.7, 281.0 | 0.178 V  | 147 mV | 682 ps       | 816 MHz        |
| ff_cold       | 2    | 795.9    | 772.0  | 1394.1  | 3.50% | 4.81%      | 787.3         | 196.0, 196.0, 196.3 | 0.811 V  | 419 mV | 221 ps       | 1113 MHz       |

Frequencies are in MHz and supply currents in uA. The supply current
moves by under 0.2% from 0 to 300 mV, so the injectors put no DC into the
ring. The mode_switch bench, the whole divider trimmed by its own search
with test falling through its kit buffer and 3.2 GHz applied, locks 14.3 ns
(ss_hot_low_rc) to 29.3 ns (ss_cold) after the edge.

The room beyond 800 MHz is 3.5% at both ends of the trim range, short of
the four sigma of f0 (4.3% with the measured 1.07%) and of the row's 6%.
The reference's unit current falls at cold (0.37 uA at ss_cold against
0.50 uA at tt in the reference bench), and the step from code 0 to 1 at
ss_cold (1.92%) leaves no room to widen the span. Design notes, section 20,
gives the three attempts, and the row stays in signoff/pending.

Two runs too long for CI are recorded with the extracted core. The edge
sweep (runs/band_sweep.csv, `make sweep`) confirmed 22 of its 24 edge
points. The inside points of the lower edge at ss_hot and ff_cold did not
lock, so the lower edge lies inside the sine fit there, and both misses are
listed in the record. The mismatch run at ff_cold
(runs/lock_mc_ff_cold.csv, `make mc-ff-cold`) locked 10 of 10 samples, at
codes 0 to 4. The CPU time of each bench at tt, in the sign-off run with
eight benches sharing the cores, is given below.

| Bench       | CPU time at tt | Runs                                                      |
|-------------|----------------|-----------------------------------------------------------|
| reference   | about 1 s      | one deck                                                  |
| dac         | about 3 s      | one deck, 64 codes                                        |
| lock        | 910 s          | 8 search, 1 zero-amplitude, 1 ring at 150 mV, 5 locked runs |
| lock_mc     | about 250 s a sample | one deck a sample, at ss_hot (user time of `signoff sim` of lock_mc alone, 10 samples, with the earlier DAC base of 42 units) |
| adler       | 1162 s         | 6 search, 1 zero-amplitude, 6 probes, 4 outer points      |
| mode_switch | 338 s          | search, then one run through the mode switch              |

## 4. Trim law

The law below comes from `make law CORNER=tt` (benches/law.py), which reads
the test-mode f0 and one ring tail's DC current at eleven codes, with the
extracted core.

| Code | Tail current | f0, test mode |
|------|--------------|---------------|
| 0    | 90.3 uA      | 612.7 MHz     |
| 1    | 92.3 uA      | 622.1 MHz     |
| 8    | 106.6 uA     | 687.7 MHz     |
| 16   | 122.9 uA     | 759.9 MHz     |
| 24   | 139.1 uA     | 829.3 MHz     |
| 32   | 155.3 uA     | 896.0 MHz     |
| 40   | 171.4 uA     | 960.1 MHz     |
| 48   | 187.5 uA     | 1021.7 MHz    |
| 56   | 203.5 uA     | 1081.1 MHz    |
| 62   | 215.5 uA     | 1124.4 MHz    |
| 63   | 217.4 uA     | 1131.4 MHz    |

The fit f0 = k I^a gives a = 0.70 over the whole range, and a trim step is
about a times the DAC's current step of 1/(44 + code). 800 MHz needs about
132 uA per stage, which is code 20.6, and the search at tt picks code 21.
The largest step is the one from code 0 to 1, 1.53% at tt. At ss_cold
(`make law CORNER=ss_cold`) f0 rises as the current to the power 0.77, and
that step is 1.92%, the largest of the three law runs (tt, ss_cold and
ff_cold).

## 5. Building and testing

Two commands do the whole set-up on a fresh machine:

```
make          # netlists, Python environment, and the main run at tt
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make` netlists every xschem cell, draws the ring core in Magic and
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
| `make mc-ff-cold`       | ten mismatch samples at ff_cold, recorded in runs/lock_mc_ff_cold.csv |

The project uses these packages:

| Package                               | From                  | Used for                    |
|---------------------------------------|-----------------------|-----------------------------|
| ngspice 45, xschem 3.4                | the machine (Debian's where missing) | simulation, netlisting |
| make, patch, python3-venv             | Debian                | build, planted faults       |
| numpy, scipy, matplotlib, pytest      | PyPI, in build/venv   | measurement, plots, tests   |
| magic 8.3                             | the machine (Debian's where missing) | ring core layout |
| klayout                               | the machine           | layout picture (`make layout-png`) |
| SKY130 (sky130A) under $PDK_ROOT      | the machine           | device models, kit cells    |
| signoff                               | the machine           | sign-off                    |

`signoff` is the project's sign-off tool and must be installed. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the list in signoff/pending, which CI prints.

## 6. Files

| Path             | Contents                                                 |
|------------------|----------------------------------------------------------|
| cells/           | xschem leaf cells and symbols                            |
| spice/           | hand-written top level with wire loads                   |
| layout/          | Magic script of the ring core, and its picture script    |
| benches/         | ngspice decks and the bench drivers                      |
| klokvier/        | the locking measurement (Python package)                 |
| signoff/         | sign-off configuration, locked limits, pending list      |
| tests/           | unit tests, their inputs and the planted faults          |
| doc/             | design review, design notes, plots                       |
| runs/            | records of runs too long for CI, each naming its target  |
