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

This is the first cut: every analog block is transistors in a schematic, and
the divider works at the typical corner. The core is not drawn yet, and the
model, the prescaler and counter and their flow are not built (see
signoff/pending).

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
cells/ and carries the estimated wire loads between them. The injector bias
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

The table below gives the figures of the first full sign-off run of this
schematic (`signoff run signoff/klokvier.toml`, run by `make test` on a clean
clone, 22 minutes on 8 cores). Every figure is from the schematic with
estimated wire loads, never from a layout. Where a row holds at every corner
the worst corner is named.

| Row            | Limit           | Figure (schematic)                        | Status  |
|----------------|-----------------|-------------------------------------------|---------|
| function_tt    | locks, tt       | locked at 3.20 GHz                        | met     |
| function       | locks, all      | locked at every corner                    | met     |
| lock_3g10      | locks, all      | locked at every corner                    | met     |
| lock_3g30      | locks, all      | locked at every corner                    | met     |
| halfwidth      | at least 4.2%   | 4.42% (ss_hot), 6.92% at tt               | met     |
| trim_error     | at most 1%      | 0.51% (ff_cold), 0.30% at tt              | met     |
| trim_step      | at most 2%      | 1.07% (ff_cold), 0.76% at tt              | met     |
| duty           | 45 to 55%       | 49.40% (ss_cold) to 50.81% (ss_hot)       | met     |
| power          | at most 5.5 mW  | 1.99 mW at tt                             | met     |
| trim_mismatch  | every sample    | 9 of 10 samples lock at ss_hot            | pending |
| width_ratio    | 0.4 to 0.6      | 0.497 at tt                               | met     |
| centre_shift   | under 1%        | 0.70% at tt                               | met     |
| dac_monotonic  | at least 0.1 LSB| 0.993 LSB                                 | met     |
| dac_monotonic_mc | at least 0.1 LSB | 0.889 LSB (10 samples)                  | met     |
| startup        | at most 5 us    | 1.67 us (ss_cold)                         | met     |
| reference_loop | at most 0.9     | 0.549                                     | met     |
| band_3g00      | stretch         | 3.039 GHz at ss_hot, 2.92 GHz at tt       | missed  |
| band_3g40      | stretch         | 3.320 GHz at ss_hot, 3.356 GHz at tt      | missed  |
| model, logic and flow rows | | not built yet                             | pending |

The lock bench also prints the figures below at every corner, in the same run.

| Corner  | Code | f0, test mode | Fitted centre | Mode shift | Lowest tail node | Buffer delay | Search maximum |
|---------|------|---------------|---------------|------------|------------------|--------------|----------------|
| tt      | 27   | 797.6 MHz     | 784.7 MHz     | 1.65%      | 0.579 V          | 346 ps       | 828 MHz        |
| ss_hot  | 60   | 800.7 MHz     | 794.8 MHz     | 0.74%      | 0.332 V          | 485 ps       | 801 MHz        |
| ss_cold | 56   | 799.7 MHz     | 781.6 MHz     | 2.31%      | 0.186 V          | 169 ps       | 819 MHz        |
| ff_cold | 1    | 795.9 MHz     | 756.7 MHz     | 5.18%      | 0.813 V          | 228 ps       | 1040 MHz       |

At tt the tail DC current is 126.0 uA at 0 mV, 126.0 uA at 150 mV and
126.0 uA at 300 mV, so no injector DC reaches the ring (main run, `make`).
f(0) and f(63) were not measured at any corner, because no search ended at
code 0 or with code 63 measured. The CPU time of each bench at tt, in the same run, is given below.

| Bench     | CPU time at tt             | Runs                                        |
|-----------|----------------------------|---------------------------------------------|
| reference | about 1 s                  | one deck                                    |
| dac       | about 3 s                  | one deck, 64 codes                          |
| lock      | 800 s                      | 6 search, 1 zero-amplitude, 4 locked runs   |
| lock_mc   | about 540 s a sample       | one deck a sample, at ss_hot                |
| adler     | 1350 s                     | 6 search, 1 zero-amplitude, 10 locked runs  |

The mismatch run trims four of its ten samples at the top code, and sample 4
reaches only 774 MHz there, so it does not lock at 3.2 GHz. The trim range
covers the corner spread with little margin at the slow corners, and this
row stays in signoff/pending until the corners are closed.

## 4. Trim law

The law below comes from `make law` (benches/law.py), which reads the
test-mode f0 and one ring tail's DC current at nine codes at tt, on the
schematic.

| Code | Tail current | f0, test mode |
|------|--------------|---------------|
| 0    | 86.7 uA      | 622.6 MHz     |
| 8    | 98.4 uA      | 676.7 MHz     |
| 16   | 110.1 uA     | 728.8 MHz     |
| 24   | 121.6 uA     | 779.1 MHz     |
| 32   | 133.2 uA     | 827.8 MHz     |
| 40   | 144.7 uA     | 874.8 MHz     |
| 48   | 156.2 uA     | 920.4 MHz     |
| 56   | 167.7 uA     | 964.6 MHz     |
| 63   | 177.7 uA     | 1002.2 MHz    |

The fit f0 = k I^a gives a = 0.66 over the whole range, so a trim step is
about a times the DAC's current step of 1/(58 + code). 800 MHz needs about
127 uA per stage, which is code 27.4; the search at tt picks code 27.
At the other corners the searches of the sign-off run end at codes 60
(ss_hot), 56 (ss_cold) and 1 (ff_cold), which is how far the resistor, MIM
and transistor corners move f0.

## 5. Building and testing

Two commands do the whole set-up on a fresh machine:

```
make          # netlists, Python environment, and the main run at tt
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make` netlists every xschem cell, trims the whole divider at the typical
corner with the six-step search, locks it at 3.10, 3.20 and 3.30 GHz, fits
the Adler relation and writes a plot of the locked waveform to
doc/plots/locked_tt.png. `make sweep` runs transients just inside and just
outside the fitted band edges at every corner and records them in
runs/band_sweep.csv. It is too long for CI.

The project uses these packages:

| Package                               | From                  | Used for                    |
|---------------------------------------|-----------------------|-----------------------------|
| ngspice 45, xschem 3.4                | the machine (Debian's where missing) | simulation, netlisting |
| make, patch, python3-venv             | Debian                | build, planted faults       |
| numpy, scipy, matplotlib, pytest      | PyPI, in build/venv   | measurement, plots, tests   |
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
| benches/         | ngspice decks and the bench drivers                      |
| klokvier/        | the locking measurement (Python package)                 |
| signoff/         | sign-off configuration, locked limits, pending list      |
| tests/           | unit tests, their inputs and the planted faults          |
| doc/             | design review, design notes, plots                       |
