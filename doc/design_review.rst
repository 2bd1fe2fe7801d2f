.. ==============================================================================
.. design_review.rst   Review findings, fixes and covering runs
.. ==============================================================================

Klokvier design review
======================

The plan was reviewed twice by reading before any circuit was drawn, the
first cut was reviewed from its runs, and the plan for the whole supply and
temperature range was reviewed once more. Each finding was worked through
with numbers. Each table gives the failing case, its
severity, the fix carried by the design (or the reason for none), and the
test or run that covers it. Where the part is not built yet the row names it.

1. First review
---------------

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A linear DAC centred on code 32 leaves 1.21 to 1.33 of f(32) above the
       nominal and 1.36 to 1.51 below it, so a slow corner rails at code 63
       and misses the trim error by 6 to 9%.
     - high
     - The nominal code sits near 21 from the measured f0 law (base of 48
       units under the 63 trim units), and a search that ends railed is
       reported.
     - lock bench: trim_code, f_code00_mhz, f_code63_mhz, search_railed at
       every corner. model_trim bench: the model's f0 table over all 64
       codes (trim_step_all) at every corner.
   * - 2
     - A square-law injector in parallel with the tail raises the tail DC by
       2 to 6% at 300 mV, which moves the band centre 1 to 5% with amplitude
       and away from the test-mode centre.
     - high
     - Each injector has its own poly drain load and reaches its tail through
       a MIM capacitor, so no injector DC enters the ring.
     - lock bench: tail_ua_000mv, tail_ua_150mv, tail_ua_300mv and
       mode_shift_pct; adler bench: centre_shift_pct.
   * - 3
     - Grounding the injector gates while their resistors stay on the shared
       replica node starves the replica and the dummies in the test mode.
     - medium
     - The test switch opens the replica end of the gate resistors before it
       grounds them; no dummies share the node.
     - lock bench: f0_test_mhz against centre_mhz (mode_shift_pct).
   * - 4
     - A pfet_01v8 diode load with an lvt pair leaves about 0.11 V on the
       tail node at ss_cold and 1.62 V.
     - high
     - lvt PMOS loads (10 um) and lvt pair (8 um); the injector needs no ring
       headroom.
     - lock bench: tail_min_v at ss_cold.
   * - 5
     - The Adler relation mixed input and output frequency, so the fitted
       half-width was above 300% whatever the circuit did.
     - high
     - f_in/4 - fc = E k sin(phi - alpha) in output frequency, with fc, E k
       and alpha fitted from three locked points.
     - unit tests of the fit (known width, known centre shift), lock bench
       halfwidth_pct.
   * - 6
     - Points half a half-width apart and 0.5 degree of phase error put the
       fitted centre 0.45% rms off, against the 1% centre-shift limit.
     - medium
     - Outer points at 0.85 of the two-point prediction; phase resolved to
       well under 0.2 degree.
     - unit tests with planted 0.5 degree errors (centre within 0.15%);
       adler bench.
   * - 7
     - The prescaler's inverting path at 1 GHz on sky130hd has between -40
       and +35 ps of slack at ss_100C_1v60, and ref_clk was timed as a 1 GHz
       clock.
     - high
     - clk_out constrained at 1 GHz, the counter on the divided clock,
       ref_clk at 100 MHz, the prescaler placed on one clock buffer.
     - flow bench: flow_setup, flow_hold and prescaler_slack_ns. The loop
       misses the slow corner by 3 ps (flow_setup in signoff/pending, design
       notes section 25).
   * - 8
     - 740 ns of transient in one deck took 10 to 27 CPU minutes, over the
       5 minute cap, and the whole CI reached 210 CPU minutes.
     - medium
     - Locked runs of 120 ns and search runs of 15 ns, each locked run in its
       own process, the first locked run timed before the budgets were set.
     - The CPU time of each bench, given in the datasheet, section 4.
   * - 9
     - done stays high with the previous count after start, and a stopped
       ring hangs the search.
     - medium
     - start clears done, done rises on a toggle returned for this
       measurement, and a timeout ends a measurement with a zero count.
     - logic bench (logic_bench): back-to-back and restarted measurements,
       a stopped clock, and the whole search.

2. Second review
----------------

The second review read the plan against the specification. Each case below
was checked with the shortest run that shows it. The table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase taken at clk_out counts the buffer delay td as Adler phase,
       360 f_in td, which changes by 360 x 0.2 GHz x td across the
       3.10 to 3.30 GHz points and biases the fitted width. The case held:
       the lock bench measures td at 228 ps (ff_cold) to 788 ps (ss_cold),
       which would add 16 to 57 degrees across the three points.
     - high
     - The output phase is taken from the ring's stage-0 differential
       crossings, inside the ring; clk_out serves only the division check
       and the duty cycle.
     - Package tests with a known fixed delay on clk (tests/unit); lock
       bench buffer_delay_ps.
   * - 2
     - The trim search can clock the prescaler above the 1 GHz at which it
       is timed, when f0 at code 32 is high, and a prescaler that misses
       setup divides by 6 and misleads the search.
     - high
     - clk_out is timed at 1 GHz at the slow Liberty corner and at 1.15 GHz
       at the fast one, above the highest frequency that the search visits
       at the matching transistor corners.
     - flow bench at both periods; rows search_fmax_slow and
       search_fmax_fast on the lock bench's search_fmax_mhz.
   * - 3
     - A mismatch deck that calls reset after alterparam can draw new
       mismatch at every step, so the locked ring is not the trimmed one.
     - high
     - The lock_mc deck changes only sources, with alter, and never calls
       reset. It measures the chosen code a second time.
     - The project row repeat_shift (lock_mc.repeat_shift_pct, at most
       0.05%) in every mismatch sample; the first run gave at most 6e-5%.
   * - 4
     - No recorded sweep confirms the fitted band edges, so a ring whose
       phase response departs from a sine near the edges passes the
       half-width row on the extrapolated fit. The case held at tt: the
       upper outer point at 0.85 of the prediction did not lock, and the
       lower one at 300 mV needed 0.7.
     - high
     - `make sweep` runs transients at 0.9 and 1.1 of the fitted half-width
       about the fitted centre, at every corner at 300 mV and at tt at
       150 mV, and records every result in runs/band_sweep.csv.
     - `make sweep`, recorded in runs/band_sweep.csv with the extracted
       core. 22 of its 24 edge runs went as the fit predicts. The inside
       points of the lower edge at ss_hot and ff_cold did not lock, so
       the lower edge lies inside the fit there, and the two misses are
       listed in the record. The half-width row reads the upper edge,
       the nearer one, whose inside point locked at all five corners,
       and the row reach_low holds the lower side at 4.2%.

3. Review of the first cut
--------------------------

The first cut was read as netlists, decks and sign-off logs, and three of
its findings were reproduced with short runs. The table gives each finding
with its fix and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input pulled the band centre 0.7% (ss_hot) to 5.2% (ff_cold)
       below the test-mode f0, and the half-width spread from 4.42% to
       12.8%. At ss_hot a part trimmed to code 58 (792.1 MHz) ran free at
       3.30 GHz, and ss_hot_low_rc gave 4.22% with 3.43% of reach on the
       high side.
     - high
     - The injector bias tracks the ring over the corners (design notes,
       section 12): injector and replica at L=0.25 with the same finger,
       the replica at a fifth of a tail, its source on a triode NMOS whose
       gate is at vdd. The lock bench's fit takes every locked 300 mV
       point, and its half-width is the reach from the part's own 4 f0 to
       the nearer edge.
     - Rows reach_low and reach_high (locked at 4 f0 (1 - 0.042) and
       4 f0 (1 + 0.042)) and halfwidth at every corner. The lock bench
       prints ring_ua_000mv, ring_ua_150mv and ring_ua_300mv, the ring
       loads' supply current, in place of the tail source's own current.
   * - 2
     - ss_hot trimmed to code 60 and ff_cold to code 1, and four of ten
       mismatch samples at ss_hot ended at code 63. The sigma of f0 near
       3% came from the reference, not from the tail mirror.
     - high
     - The reference's mismatch was cut (design notes, section 13), the
       tails and the DAC's diode went to L=1, the DAC's base fell from
       58 to 48 units, and the mirror ratio shares the room between
       ss_cold and ff_cold (section 20). The room is still short of four
       sigma at both ends.
     - Rows trim_room (room beyond 800 MHz at codes 0 and 63, at least 6%)
       and f0_sigma (sigma over mean of f0 at code 32, at most 1.5%), so
       that the room is at least four sigma. trim_room is unmet and stands
       in signoff/pending. The lock bench prints f(0), f(63) and the room
       at both ends. `make mc-ss-cold` and `make mc-ff-hot` record ten
       samples at each end of the trim range in runs/.
   * - 3
     - At ss_cold the follower's sink had 7 mV above Vdsat and the DAC
       units 79 mV, and at ss_hot_low_rc the follower lost vbp.
     - high
     - lvt mirror in the beta multiplier, lvt follower and steering
       switches, DAC units of W=2 L=8, lvt injector-bias mirror (design
       notes, section 15).
     - Row sat_margin (at least 100 mV), from the lock bench's worst
       Vds - Vdsat over the bias, DAC, tail and injector-bias sources in
       the locked divider.
   * - 4
     - The test switch, an nfet with its gate at vdd, passed the 0.876 V
       injector bias at ss_cold only after about 10 us.
     - medium
     - A transmission gate (MS1 with MS1P), and a replica current of a
       fifth of a tail, so that the gates recharge quickly.
     - The switch run of the lock bench at every corner (the whole divider
       trimmed by its search, test falling through its kit buffer with
       3.2 GHz applied), row mode_lock (at most 70 ns from the edge to lock).
   * - 5
     - The buffer-delay figure took the next clk_out edge of either sense,
       so at ss_cold it printed 169 ps for 790 ps.
     - medium
     - The delay is taken to the falling edge alone, the sense of the five
       inverting stages (design notes, section 18).
     - Package tests with a delay longer than half a period and both
       senses; the lock bench's buffer_delay_ps.
   * - 6
     - The DAC bench loaded the DAC with four W=32 tails at 0.4 V, a mirror
       ratio of 4 where the circuit had 3, and left out the injector-bias
       mirror.
     - medium
     - The DAC bench loads the DAC with ring_core and inject_bias
       themselves, with the tails held at their running level (the
       balanced level plus the offset that a short transient of the
       running ring measures).
     - The dac bench at every corner, rows dac_monotonic and
       dac_monotonic_mc.
   * - 7
     - The stability of the vbp follower loop (XM6, XM5, XM7 and C1) was
       not shown.
     - medium
     - C1 raised to 7.2 pF (design notes, section 16).
     - The reference bench's follower_pm_deg from two AC current
       injections at vbp and vshift, row follower_pm (at least 60 degrees)
       at every corner.
   * - 8
     - The sweep that confirms the fitted edges was never recorded.
     - medium
     - `make sweep` runs at every corner, with the extracted core.
     - runs/band_sweep.csv, generator named in its first line, misses
       listed in it.

4. Review of the band plan
--------------------------

The plan for holding the band over the whole supply and temperature range
moved the lock to the corners tt, ss_hot, ss_cold, ff_hot and fs_hot and
was read once more by a reviewer with no part in it. The table gives each
finding with its fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A diode-connected replica keeps its drain near 0.6 V while the
       ring's tail node reaches 0.76 V at tt and 0.81 V at ff at 1.98 V,
       so about half of the 6.2% rise of the tail current with the supply
       stays.
     - high
     - An error amplifier drives vtail so that the replica half-stage in
       trim_dac copies the ring's stage and its tail unit sees the ring's
       tail voltage.
     - dac bench: tail_supply_pct (tail current at code 21 from 1.62 to
       1.98 V) at every corner, row tail_supply. tail_loop bench: rows
       tail_loop_pm, tail_startup, tail_settle and tail_headroom at every
       corner. lock bench: supply_pushing_pct_per_v, row supply_pushing.
   * - 2
     - A -0.97% residual and a -2% drift at -40 C put 4 f0 at 3.106 GHz,
       and a 5.2% reach then ends at 3.267 GHz, below 3.30 GHz, so the
       3.10 and 3.30 GHz runs of a part trimmed once cannot be skipped.
     - high
     - The trim-once runs at 3.10 and 3.30 GHz are made at every corner
       and printed, and a miss is listed. They need a drift within ±1%,
       stated beside the ±2% that the 3.20 GHz run needs.
     - trim_once bench at ss_hot, ss_cold, ff_hot and fs_hot: rows
       trim_once_3g20 and trim_once_drift, figures trim_once_3g10 and
       trim_once_3g30 (datasheet, section 9).
   * - 3
     - f(63) at ss_cold (816 MHz) and f(0) at ff_hot (815 MHz) leave a
       ratio of 1.001 against the 1.128 that trim_room needs, and the
       replica alone gives about 1.09.
     - high
     - The ratio is a budget of its own, closed at the source of the
       spread by the reference's resistor and temperature law, with the
       DAC's base kept at 48 units.
     - lock bench: f_code00_mhz, f_code63_mhz and room_pct at every
       corner, row trim_room. `make mc-ss-cold` and `make mc-ff-hot`
       record ten mismatch samples at each end of the trim range in
       runs/lock_mc_ss_cold.csv (codes 48 to 56) and
       runs/lock_mc_ff_hot.csv (codes 3 to 6), all twenty locked.
   * - 4
     - A fitted half-width of 5.2% at fs_hot with 0.4% of centring error
       leaves 4.8% of reach, and over a 5.5 to 8% spread of the half-width
       a single test-mode correction leaves about ±0.45% of centring error.
     - medium
     - The injection budget becomes at least 5.6% fitted at fs_hot and at
       most 7.5% at every corner (7.0% at tt). It belongs to the injection
       and is not built yet.
     - lock bench: fit_halfwidth_pct and mode_shift_pct at every corner.
       The budget's rows are not built yet and stand in signoff/pending.
   * - 5
     - A search is seven 46 ns runs (about 175 CPU seconds), and the
       trim-once runs add 870 to 1220 CPU seconds over four corners, on a
       CI already near 30 minutes.
     - medium
     - The trim-once bench is skipped at tt, where the lock bench's own
       runs serve. The time is bought back in every transient: the DAC's
       unit groups as kit devices with mult, reltol 1e-3, 15 and 20 ps
       steps, a search read to 40 ns and the mode switch run inside the
       lock bench (design notes, section 49).
     - Every bench prints its CPU time, and the README gives the CI time
       on 8 cores with each bench's CPU.

5. Later findings
-----------------

The findings below were made on the released design, from its runs and its
documents. The table gives each with its fix and the row or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Test mode with the input on locked the ring to f_in/4 at four corners.
     - low
     - Switches short each antiphase pair of gates and of coupling nodes,
       with 200 ohm between them.
     - lock bench, row test_input_free.
   * - 2
     - The datasheet never said where a part must be searched, and listed
       the crossings as not built though one misses 3.30 GHz.
     - low
     - The datasheet and the pending list say both.
     - datasheet, sections 4, 5 and 9.
