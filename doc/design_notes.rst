.. ==============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ==============================================================================

Klokvier design notes
=====================

Each failure below was met in a simulation of the first cut. The note gives
what was seen, its cause and the fix that the design now carries.

1. Injection far outside the linear regime
------------------------------------------

The first injector (nfet_01v8 W=4 um, about 115 uA) locked the ring from
-30% to +13% of f0 at 300 mV and from -16% to +13% at 150 mV, so the band was
neither centred nor proportional to the amplitude. The injected current at
3.2 GHz was more than half of the tail current, which is far beyond the small
injection that the harmonic-injection analysis assumes. The injector is now
W=1 um at about 30 uA, biased in square law, which gave 8.7% and 4.5% half-width
at 140 mV and 70 mV on the gate in the same exploration.

2. Tail node collapse at ss_cold
--------------------------------

With 3 um diode loads and 4 um pair devices the ring's tail node fell to
0.05 V at ss, 1.62 V and -40 C, because the large swing left the crossing
point low and the pair's Vgs ate the rest. The diode loads are now 10 um
and the pair 8 um (both lvt), which keeps the lowest tail-node voltage near
0.2 V there.

3. Operating point of the whole divider
---------------------------------------

An `op` of the whole divider in the mismatch deck failed in gmin and source
stepping, because the ring's balanced point is a poor starting guess. The
deck now reads the supply from a 0.1 ns transient, whose operating point
starts from the ring's initial conditions.

4. Search state lost between transients
---------------------------------------

In the ngspice control language a vector belongs to the plot in which it was
made, and every `tran` opens a new plot, so the search's code and bit were
gone after its first step. The search keeps its state in variables.

5. Corner spread larger than the trim range
-------------------------------------------

With the cross-coupled loads at 0.4 of the diode loads, f0 at code 22 ran
from -45% (ss_cold) to +13% (ff_cold) of typical, which no code of the DAC
could cover. The near-latching loads made the swing, and with it the delay,
grow where the PMOS devices are weak. The cross-coupled devices are now 0.2 of
the diode loads, which gives a small swing and a delay set by the load's gm,
and the spread at a fixed code fell to about -32% to +25%. The remaining
spread follows the resistor and MIM corners, and the trim range covers it with
little margin (see the README).

6. Injection too strong after the load change
---------------------------------------------

With the small-swing ring the 30 uA injectors gave a 15% half-width at
300 mV, and the fitted centre sat 4.9% below the test-mode f0, because the
phase response was no longer the small-injection sine. The injectors are now
W=0.7 um at 10 uA (one reference unit), which gives 7.2% at 300 mV and 3.5%
at 150 mV at tt.

7. Search read an unsettled ring
--------------------------------

At ss_cold the trim search chose code 50 for 800 MHz, but the settled ring ran
at 777 MHz there. The start kick leaves the tail nodes 0.5 V above their
running level, and the step couples through the injector capacitors into the
drain loads, which take about 15 ns to recover. The search runs are now 32 ns
long and every frequency is read after 18 ns.

8. Outer Adler points past the real band edge
---------------------------------------------

The adler bench placed its outer points at 0.85 of the half-width predicted
from the zero-amplitude f0, and the upper point at 300 mV did not lock. The
centre held at f0 was 1% high, and the real band is narrower than the sine
fit near its edges. The prediction now comes from three probes at f0 and
2% either side, and an outer point that does not lock is retried at 0.7 and
0.55 of the prediction. The fraction used is printed with the fit.

9. Half-width fell with the trim code
-------------------------------------

With the injector replica fed from the reference, the 300 mV half-width was
15.5% at ff_cold (code 1) and 4.1% at ss_hot (code 60), below the 4.2% limit,
because the injected current stayed fixed while the tail current followed
the code. The replica current is now mirrored from the DAC output (a quarter
of its diode), so the injector current, and with it the band, follows the
tail current.

10. Output buffer stuck at ss_cold
----------------------------------

With the small-swing ring the first-cut output buffer held clk_out low at
ss_cold: the ring swung only 0.3 V, the first inverter gave 0.4 V, and the
keepers between the two rails latched. A gain stage with the ratio of the
first inverter now sits before the keepers on both rails, and clk_out
toggles rail to rail at every corner.

11. Mismatch sample beyond the trim range (open)
------------------------------------------------

In the 10-sample mismatch run at ss_hot four samples were trimmed to the top
code 63, and sample 4 reached only 774 MHz there, so it did not lock at
3.2 GHz. At ss_hot the nominal ring already needs code 60, and mismatch moves
f0 at code 32 over 638 to 689 MHz. This is the first recorded attempt. The
fix under study widens the trim range by lowering the DAC's base from 58 to
48 units while the tail mirror ratio rises from 3 to 3.4, which keeps code 27
at 800 MHz at tt and moves ss_hot to about code 56 and ff_cold to about code 4.
The largest step at code 0 then rises to about 2% at ss_cold, which the
model's trim_step_all row must show first.
