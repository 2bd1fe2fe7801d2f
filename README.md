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
cells/ and carries the estimated wire loads between them.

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

RESULTS_TABLE

## 4. Trim law

LAW_TEXT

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
