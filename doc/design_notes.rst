.. ==============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ==============================================================================

Klokvier design notes
=====================

Each failure below was met in a simulation of the design. The note gives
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
little margin (see the datasheet, section 4).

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
long and every frequency is read after 18 ns. With the extracted core f0
is within 0.1% of its settled value 14 ns after the kick, so the runs are
now 28 ns long and read after 14 ns.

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

11. Mismatch sample beyond the trim range
-----------------------------------------

In the 10-sample mismatch run at ss_hot four samples were trimmed to the top
code 63, and sample 4 reached only 774 MHz there, so it did not lock at
3.2 GHz. At ss_hot the nominal ring already needs code 60, and mismatch moves
f0 at code 32 over 638 to 689 MHz. This is the first recorded attempt. The
fix under study widens the trim range by lowering the DAC's base from 58 to
48 units while the tail mirror ratio rises from 3 to 3.4, which keeps code 27
at 800 MHz at tt and moves ss_hot to about code 56 and ff_cold to about code 4.
The largest step at code 0 then rises to about 2% at ss_cold, which the
model's trim_step_all row must show first.

The second attempt cut the mismatch at its source (note 13) and lowered the
base of the DAC to 42 units, so that every corner trims well inside the range.
Its outcome, and the bases of 44 and 48 units that followed, are in notes 20
and 27.

12. Injection strength spread threefold over the corners
--------------------------------------------------------

In the first cut the fitted half-width at 300 mV ran from 4.22%
(ss_hot_low_rc) to 12.8% (ff_cold), and the fitted centre sat up to 5.2%
below the test-mode f0. Operating points of the locked divider showed the
half-width following the injector's transconductance over the tail current,
which ran from 0.77 per volt (ss_hot) to 2.25 per volt (ff_cold). Three
causes added up. A square-law injector has a transconductance that grows
as the square root of its current and its mobility, while the tail current
that gives 800 MHz is 1.8 times larger at ss_hot than at ff_cold. The
replica (Vds 0.8 V) and the injector (Vds 1.5 to 1.8 V) had L=0.15, whose
drain-induced barrier lowering doubled the injector's current over the
replica's. At ff_cold the injector ran below threshold, where its
rectification and its fundamental grow faster than the amplitude.

The injector and its replica now have L=0.25 and the same 0.5 um finger,
the replica carries a fifth of a tail, and its source sits on an NMOS in
triode with its gate at vdd. That device's resistance goes as
1/(beta (vdd - Vt)), so the injector's overdrive rises where the supply is
low and the threshold high, which is where the mobility is low. In a bench
of the bias network and one injector the fundamental of the injected
current over the tail current then spread by 1.1 over the five corners,
against 2.5 before. The lock bench on the schematic gave a fitted
half-width of 6.02% to 6.58% and a centre 1.2% to 1.4% below the
test-mode f0 at every corner.

13. Mismatch of f0 set by the reference, not the tail mirror
------------------------------------------------------------

In 20 fixed-seed samples at ss_hot, code 32, the mean of the four tail
currents had a sigma of 3.5%. Lengthening the tail mirror from L=0.5 to L=2
at equal W/L moved it only to 3.4%. The beta multiplier's PMOS mirror
(about 1.7% each), its resistor (1.5%), M1 (0.95%) and the reference unit
XM6 (0.8%, of another length than the DAC units) set it. The multiplier now
has K=16 in moderate inversion with lvt mirrors of 800 um2, a resistor of
nine parallel strips and a reference unit made of twenty DAC units, which
cut the sigma of the DAC current to 0.56% and that of the mean tail current
to 1.21%, the rest being the DAC's diode against the tails.

14. Tail mirror of two lengths
------------------------------

The tails went to L=1 for matching while the DAC's diode stayed at L=0.5.
At equal W/L the longer tails carried so much more current that the search
at tt ended at code 0 with f0 at 819 MHz. The diode now has the tails'
length (W=12 L=1, a quarter of a tail), and note 20 later set its width
to 11.7 um.

15. Follower and DAC at the edge of saturation
----------------------------------------------

The follower's sink XM8 had 7 mV above Vdsat at ss_cold and lost vbp
altogether at ss_hot_low_rc, and the DAC units had 17 to 79 mV at the slow
corners. With a regular-Vt PMOS mirror the multiplier left M2 109 mV at
slow, cold and low R. The mirror is now lvt, the units are W=2 L=8 behind
lvt steering switches, and the follower M7 is lvt. The smallest margin of
the bias and DAC sources is now 192 mV (M8, ss_hot_low_rc) over all codes.
The injector-bias mirror (MD and MB0, regular-Vt PMOS) then left its NMOS
MT only 108 mV at ss_cold, so the mirror is lvt too.

16. Follower loop with little phase margin
------------------------------------------

With C1 at 1.8 pF against about 10 pF of DAC gates on vbp the follower
loop had 33 to 40 degrees of phase margin. C1 is now four 30 um MIM squares
(7.2 pF), which gives 66.6 to 72.1 degrees at the five corners.

17. Start-up of the new reference
---------------------------------

The vbp-gated start-up device took 4.4 to 6.1 us to start the K=16
multiplier. A sensed start-up replaced it: a weak pull-up charges a sense
node that a copy of M1 pulls down once the loop carries current, and the
start-up device follows the sense node. With the sense device at W=4, at
fast, cold, 1.98 V and high R the pull-up's 0.96 uA held the sense node at
0.68 V, the start-up device stayed on and the reference relaxed over about
10 us. The sense device is now a copy of M1, and the reference starts in 1.3
to 2.4 us at the five corners.

18. Buffer delay read on the wrong edge
---------------------------------------

The lock bench took the next clk_out edge of either sense after each rising
crossing of the ring, and at ss_cold, where the buffer's delay (788 ps) is
longer than half an output period, it took the rising edge and printed
169 ps. The five inverting stages from op0 to clk_out give a falling edge,
and the measurement now takes that sense alone.

19. Wiring of the drawn core slowed the ring by 31%
---------------------------------------------------

At tt and 126 uA tails the first extracted core ran at 554 MHz against
802 MHz on the schematic. The outputs carried 24 to 28 fF of wiring each,
8 fF of it between op and on of the same stage, which counts twice, and the
tail nodes 56 fF, partly from the coupling capacitors' bottom plates. The
load capacitors were removed, since the wiring takes their place, and the
coupling capacitors' top plates now sit on the tail nodes.

20. Trim range short at ss_cold with the drawn core
---------------------------------------------------

With the extracted core, a DAC base of 42 units and the DAC's diode at a
quarter of a tail, the lock bench trimmed ss_cold to code 61, and f(63) was
only 1.15% above 800 MHz, while ff_cold trimmed to code 5 with 7.9% of room
below 800 MHz at code 0. The unit current of the beta multiplier goes as the
inverse square of its resistor and falls at cold. In the reference bench it
is 0.37 uA at ss_cold against 0.50 uA at tt and ff_cold, where the low
resistor corner offsets the cold, so ss_cold, whose ring needs the most
tail current (about 140 uA at 800 MHz), gets the least current a unit.

The second attempt narrowed the diode to W=11.3, which left 4.3% at
ss_cold and 4.4% at ff_cold, but `make law CORNER=ss_cold` then gave a step
of 2.007% from code 0 to code 1. There the ring runs at 410 MHz and f0
rises as the tail current to the power 0.8. The third attempt raised the
base to 44 units and set the diode to W=11.7. The law runs gave steps of
1.92% (ss_cold) and 1.61% (ff_cold) from code 0 to code 1, and f(63) of
828 MHz at ss_cold and f(0) of 772 MHz at ff_cold, about 3.5% of room at
both ends. Read settled, that step was 2.13%, which section 27 mends.

In the mismatch run of the sign-off at ss_hot all ten samples locked at
3.2 GHz, at codes 38 to 43, and the sigma of f0 at code 32 was 1.07%. The
record of `make mc-ff-cold` locked ten of ten at ff_cold, one sample at
code 0. Four sigma needs 4.3% of room, and the row trim_room, which holds
6% against the 1.5% bound of f0_sigma, stays unmet after three attempts.
The mean tail current (sigma 1.21% in note 13, mostly the DAC's diode
against the tails) gives about 0.8% of it through the exponent a, and the
ring's own devices the rest. Closing the row needs a unit current
that follows the ring over temperature and the passive corners, or a ring
with less mismatch, so that the span of a 6-bit DAC with steps under 2%
covers the spread.

21. Wider diode loads pulled the band centre
--------------------------------------------

Diode loads of W=14 raised the ring's speed at ss_cold, but the adler bench
put the 300 mV centre 1.20% below the test-mode f0 at tt, against the 1% of
centre_shift. The shift grows as the square of the injection, and its
coefficient over the squared half-width rose from about 0.027 with W=10 to
0.047 with W=14. A run with an ideal injector in place of the MOS injector
showed the same shift, so it belongs to the ring's waveform, not to the
injector. The loads are back at W=10.

22. Tail nodes coupled in the drawn core
----------------------------------------

In the first tail array the columns of the four tails lay side by side,
stages k and k + 2 among them, and the coupling between tail nodes slowed the
extracted ring at ss_cold more than at tt. The tail columns now follow the
order 0 3 2 1 1 2 3 0, so that tails k and k + 2 are never neighbours, with
vss shields between the columns, and the capacitance between any two tail
nodes is at most 0.41 fF. The ring_core bench at 126 uA then runs at
715 MHz at ss_cold, 0.906 of its 789 MHz at tt.

23. Search read the ring before vtail had settled
-------------------------------------------------

The model's f0 table, taken from the DAC sweep and settled ring runs, put
code 0 at tt 0.58% above the whole divider's search reading. After the
start kick the ring's tail nodes move to their running level, and vtail
recovers from the disturbance with a time constant of about 8 ns, so the
search window from 14 to 28 ns read f0 0.1 to 0.6% low, most at low codes.
At ff_cold, code 2 read 795.9 MHz in the search window and 799.2 MHz from
80 to 100 ns, and the search chose code 2 (807.7 MHz settled, a 0.96%
error) over code 1 (796.9 MHz). The trimmed part's own f0 is the settled
one, which the tester's 2.56 us gate reads. Every search run, in the
benches and in the mismatch deck, now lasts 46 ns and reads f0 from 30 ns,
within 0.03% of its settled value, and ff_cold trims to code 1.

24. Counter ended a later measurement with a stale count
--------------------------------------------------------

The first counter returned a one-bit tag for each measurement. With the
ring stopped across two measurements the old tag matched again, and the
second measurement ended with the first one's frozen partial count and no
timeout. A start two to four reference cycles after another one was read
while the counter was still running. Every start now clears the counter
domain through its own reset synchroniser, the returned flag can only be
raised by a gate that opened after that clear, and the gate opens eight
reference cycles after start. The logic bench covers all three cases.

25. Prescaler loop too slow at 1 GHz on the slow Liberty
--------------------------------------------------------

The Johnson loop holds two clock-to-Q delays, two setup times and the
inverting step, and at ss_100C_1v60 with the 5% derate it has about 30 ps
to spare in 2 ns. Reset flops (dfrtp, 0.72 ns clock-to-Q, 0.29 ns setup)
left the inverting path at -62 ps. Plain flops with a synchronous reset in
the inverting gate (nor2b) gave -33 ps, and a flop with an inverted output
(dfxbp) with the reset on the other step gave -99 ps. The divided clock
was then taken from the flop that launches the step without a gate, so
that its load and the gate never slow the same step (-8.9 ps), and the
clk_out root buffer was made strong enough for a sharp clock edge (-3 ps).
The row stays open in signoff/pending.

26. Stage orientation in the drawn core
---------------------------------------

The four stages are one stage cell placed mirrored about the core's centre
lines (orientations h, 0, v and 180), so that the four links meet at the
centre at 22.4 um each. Every stage in one orientation needed links of
about 40 um and slowed the ring by 31% at a fixed tail current (section 19).
The mirrors leave the stages matched at the device level. A vertical mirror
keeps every channel's direction and moves only the gate contacts. A
horizontal mirror reverses the channel direction, but every active device
of the stage is drawn in two-finger units with three alternating contacts
(pair units, diode loads, tail units, injectors), which the mirror maps onto
itself, and the
only one-finger devices, the cross-coupled loads, are already drawn as
mirror images of each other in every stage. Every stage therefore holds the
same devices in the same orientations, and its wiring is the mirror image
of the others', of equal length.

27. Trim step over 2% at ss_cold, read settled
----------------------------------------------

The model's f0 table, from settled block runs, put the step from code 0 to
code 1 at ss_cold at 2.13%, and codes 1 to 3 above 2% too, where the law
runs of section 20 had read 1.92% from unsettled search windows (section
23). At ss_cold and 430 MHz the ring's f0 rises nearly in proportion to the
tail current, so that step is close to the DAC's own step of one unit in
44. The DAC's base was raised to 48 units, which makes the first step one
unit in 48, and the diode was widened to W=12.55 (a ratio of 3.82) to keep
the range centred. The model table then gives a largest step of 1.94% at
ss_cold, and the room beyond 800 MHz falls to 1.7% at ff_cold (code 0) and
2.0% at ss_cold (code 63), because the span of the DAC in current falls
from 107/44 to 111/48.

28. Unit current too steep in temperature at the slow corners
-------------------------------------------------------------

With the beta multiplier degenerated by poly alone the unit current fell
15.5% at -40 C and rose 12.8% at 85 C against 27 C, alike at every corner.
The ring on the extracted core needs 0.89 to 0.91 and 1.06 to 1.08 of its
27 C tail current at ss and 1.62 V, so a part at ss ran 6.6% slow at
-40 C even with an exact mirror. An n-diffusion resistor (res_generic_nd,
about +0.14%/K) now takes 45% of the degeneration, in series with the nine
poly strips, and the unit moves to 0.877 at -40 C and 1.098 at 85 C at tt.

29. Resistor corner dominating the trim span
--------------------------------------------

The poly's corner of about ±14% moved the unit current as R to the power
-1.3, a factor of 1.43 between the low and the high resistor corners, so
f(0) at ff_hot and f(63) at ss_cold met at 815 MHz. The n-diffusion share
has a corner of about ±10%, which cuts the unit's ratio between ff_hot and
ss_cold from 1.82 to 1.64.

30. Weak inversion widened the span
-----------------------------------

Moving the multiplier pair toward weak inversion (L=2) cut the resistor's
share of the spread but lost the NMOS mobility term that follows the ring
between ss and ff. With n-diffusion alone the ratio of the unit current
between ff_hot and ss_cold rose from 1.37 to 1.46 and its supply
sensitivity doubled, so the pair stays in moderate inversion.

31. No one temperature law for every process
--------------------------------------------

The ring needs a unit current at -40 C of 0.845 to 0.860 of its 27 C value
at tt and ff, but 0.875 to 0.915 at fs and ss, where the slow PMOS loads
and the low supply slow it more in the cold. A law that is alike at every
corner, as a resistor mix gives, therefore leaves about ±2% of drift at one
end or the other.

32. Temperature sweep in a DC loop of the reference bench
---------------------------------------------------------

An operating point repeated at -40, 27 and 85 C inside the reference
bench's control block gave unit ratios of 0.836 and 1.142 at tt, where
separate runs and transients gave 0.877 and 1.098. The cause was not
found, so the bench takes the ratios from three transients.

33. Unit current following the supply
-------------------------------------

The unit current rose 3.1% from 1.62 to 1.98 V at tt, about half of it from
channel-length modulation in M5, whose drain follows vdd while M1's does
not, and half in the multiplier, where M2's and M3's drains move and M4's
does not. lvt cascodes now hold M1, M2 and M5 at one drain level of 0.31 to
0.42 V, a PMOS cascode holds M3 near 0.5 V, and the mirror went to W=80
L=20. The unit moves 0.22 to 0.31% over the supply range at the five
corners.

34. Reference that never started with its PMOS cascode on vbp
-------------------------------------------------------------

With M3c's gate on vbp the reference stayed off: at power-up vbp sits near
vdd, so M3c was off and vbn could not rise. M3c now has its own bias vcp from
a PMOS diode fed by a copy of the loop current, and the start-up pulls vcp
down until the loop is biased.

35. NMOS cascodes gated by vbn
------------------------------

With the cascodes' gates on vbn, M2 was left with 41 mV of Vds and the unit
current fell 16%, because an lvt Vgs of about 0.5 V takes nearly all of vbn.
The cascodes take a separate bias vcn from an lvt diode at their own current
density sitting on a poly resistor that carries a copy of the loop current,
so that the cascoded drains stay near 0.35 V at every corner rather than
rising from 0.34 V at ss_cold to 0.55 V at fs_hot.

36. Temperature law moved by the cascodes
-----------------------------------------

Without the supply's channel-length modulation the unit's ratios at -40 and
85 C became alike at every corner (0.873 and 1.099 with the old resistor
split), which moved the fast corners by more than 0.005. The split between
poly and n-diffusion was retuned to about equal shares, which holds the
ratios within 0.0041 of their earlier values.

37. Cascode on the diode side of the PMOS mirror
------------------------------------------------

A cascode on M4, which would have given M3 and M4 equal Vds, had only 26 mV
above Vdsat at fs_hot, because a cascoded diode leaves about one lvt
threshold less Vdsat. It was dropped, and M3's cascode alone holds the
mirror.

38. Tail mirror following the supply
------------------------------------

At tt and a fixed code the ring current rose 6.2% from 1.62 to 1.98 V,
because the tails' drain voltage, the ring's tail node, follows vdd while
the DAC's diode sat at its own Vgs. The mirror's reference device (Mref) now
carries the DAC current at the drain voltage of a replica half-stage
(Mload, Mpair and Mcopy), and an error amplifier drives vtail so that no
current flows in Rsense between Mref's drain and the replica's tail node.
With the cascoded reference (section 33) the tail current at code 21 moves
0.43% at tt and 0.45% at ff_hot from 1.62 to 1.98 V.

39. Replica loop's input pair in triode
---------------------------------------

A pfet_01v8 input pair, whose threshold is near 1 V at the slow corners,
left the amplifier's source with 0.12 V of Vds at tt with its inputs at the
tail level, and the operating point did not converge without nodesets. An
lvt pair in weak inversion keeps the source above 100 mV of margin and
converges without help.

40. Positive feedback through the replica's tail unit
-----------------------------------------------------

With the replica's tail unit on vtail, the path from vtail through Mcopy and
rep_tail back to the amplifier's other input had a gain of about 50, which
cut the return ratio to 17 dB and made the phase margin meaningless. Mcopy
is biased from vbp through its own mirror, which removes the path, and the
loop gain rose to 30 to 35 dB.

41. Replica loop too slow for the search
----------------------------------------

With a crossing of 12 to 20 MHz vtail took 38 to 39 ns to settle after the
search run's start kick, past the search's read window from 30 ns. The
amplifier went to 49 uA with a wider lvt pair and rep_tail got 1.6 pF, so
that the pole on Mref's drain stays above the crossing. The crossing is 38
to 44 MHz and vtail settles in 15.6 to 22.6 ns.

42. Slow start of the replica loop at ss_cold
---------------------------------------------

After a supply ramp the loop took 8.4 us at ss_cold, because with dac_out
and rep_tail near vdd the input pair is off and a small start-up device
charged vtail alone. Mstart went to W=1 L=1, which starts the loop in
1.2 to 2.2 us and leaks under 1 nA once dac_out has fallen.

43. Mismatch of the DAC current through the amplifier's offset
--------------------------------------------------------------

The amplifier's offset appears across Rsense as a current that Mref does not
copy, so the sigma of the DAC current at code 0 rose from about 0.15 to
0.6 uA in ten samples, while the DAC stays monotonic. A larger Rsense or a
larger input pair would cut it, but each lowers the pole on Mref's drain
below the loop's crossing, which the settling before 30 ns needs.

44. f0 following the supply at a fixed tail current
---------------------------------------------------

With the tail current held, f0 still rises with vdd. On the extracted core
at tt f0 at a fixed tail current rose 2.8% from 1.62 to 1.98 V (7.7%/V). On
the schematic ring with ideal tail sources it rose 1.5%, and 1.8% without
the injectors. With ideal tails, no injectors and the pairs' bodies tied to
their sources it did not move (1174.818 to 1174.819 MHz). The body effect of
the pair devices, whose sources sit on the tail node that follows vdd,
therefore causes the part that ideal tails leave, and the tail units' own
output conductance the rest. The tail current would have to fall about 2.4%
over the supply range to cancel it, which the tail supply row (1%) does not
allow.

45. Replica amplifier's sources loading the follower loop
---------------------------------------------------------

The replica amplifier's source (W=200 L=8) and the replica's tail bias
(W=40 L=8) took their gates from vbp at the DAC units' length, which nearly
doubled the gate area on vbp. The follower loop that drives vbp fell to 55
to 61 degrees, and the reference's unit current still moved by 1% at 12 us,
so startup read 11.1 us at every corner. Both sources are now at L=2 with
the same W/L, a sixteenth of the gate area, which gives 2.96 us and 67.9
degrees at tt.

46. Operating points of the DAC bench
-------------------------------------

With the replica loop in place every operating point of the whole DAC and
ring needs gmin stepping, and the DAC bench's 128 operating points took
about four CPU minutes a run, against under one before. Nodesets, a higher
iteration limit and other stepping options did not help. The bench now
solves the balanced tail level at nine codes and each code once, held at
the level interpolated between them.

47. Reference bench's DAC without its load on vtail
---------------------------------------------------

The reference bench hangs a DAC at code 22 on vbp as the follower's load,
with vtail left open. With the replica loop in the DAC, an open vtail has
no dominant pole, the loop rang at some hundreds of MHz, and the ripple
reached the unit current through vbp: at fs_hot the unit current moved by
±0.7% at 10 to 12 us and its start-up read 11.1 us. The bench now loads
vtail with the four ring tails at a running tail level and the core's
decoupling capacitor, and the start-up reads 3.0 us there.

48. Operating point lost to the transient fallback
--------------------------------------------------

With the replica loop in the DAC, the operating point of the whole divider
failed gmin and source stepping in some search decks at ss_cold (code 48 on
the circuit as it was, code 56 with the merged DAC sources of section 49).
ngspice then fell back to its transient operating point, 10 us of the
oscillating ring, and one such search run had not ended after 12 CPU
minutes, so the lock bench at ss_cold ran past its time-out. Fixed operating
points of the bias nodes helped only at the corner they came from, and a
shunt conductance on every node would start the reference without its
start-up circuit. An iteration limit of 1000 for the first Newton attempt
(itl1) was kept: in 45 search and mission decks over the five corners no
operating point fell back, against one or two without it.

49. Sign-off over its time budget
---------------------------------

The whole CI run took 101 minutes on 8 cores, where 30 are aimed at. Most
of the CPU went into transients of the whole divider and the DAC bench's
operating points. Four changes bring a search transient from 46 to about
20 CPU s:

- Each group of DAC unit sources in trim_dac (48 base units and the 2^k
  units of bit k) and the twenty units of the follower's load in bias_ref
  is one kit device with mult in place of repeated instances. The kit draws
  the mismatch of such a device as that of mult units in parallel, so each
  group keeps the spread of its total current. A search run gave 798.5577
  MHz against 798.5588 MHz with the units repeated, in two thirds of the
  CPU, and the DAC bench took 101 CPU s at tt, against 278 on the netlist
  of the previous sign-off run. Its operating
  points skip the plain Newton attempt (noopiter), because every one of
  them needs gmin stepping, which brings it to 93 CPU s at ss_cold.
- reltol is 1e-3 in place of 1e-4: f0 moved by 0.003% and the locked phase
  by 0.05 degrees, for 22% less CPU.
- The search reads f0 from 30 to 40 ns, not to 46 ns. f0 moved by at most
  0.015% at every corner.
- The mode switch run is part of the lock bench, which saves the mode
  switch bench's own search at every corner.

With these the whole CI run took 36.4 minutes, 27.5 of them in the
specification's benches. The largest time step of a transient then went
from 10 to 15 ps in locked runs and from 15 to 20 ps in free-running ones,
which moves the locked phase by 0.65 degrees and f0 by -0.05% at tt for a
quarter less CPU. The lock bench at ff_hot took 388 CPU s against 761 s in
that run, and still locks at 3.30 GHz there, 0.02% inside the fitted upper
edge. The whole CI run then took 29.3 minutes on 8 cores.

50. DAC bench as one DC sweep
-----------------------------

To save the DAC bench's 84 operating points, the code was tried as a swept
source (bits from behavioural sources) in one DC sweep, with a second copy
of the bias, DAC and ring on the same bits giving the balanced tail level.
The sweep with the tails held converged to a false operating point of the
replica loop: vtail at 1.06 V and a tail current of 1.05 to 1.45 mA, ten
times the real one, and in the mismatch samples the first operating
point fell back to the transient one. The bench keeps its separate operating points, which skip
the plain Newton attempt (section 49).

51. Test mode locked to the line-rate clock
-------------------------------------------

With test high and the 300 mV input on, the trimmed ring locked to f_in/4
at tt (`signoff sim signoff/klokvier.toml lock --corner tt` on the circuit
of commit 6bcf20a: 800.000 MHz with the input against 800.06 MHz without
it, over the last 100 ns of 300 ns), so the counter read 512 for any code
near 800 MHz. The test pin only grounded the gate bias, and the 100 fF
coupling capacitors still carried the whole input to the gates. The
injectors at 0 V passed it through their gate-drain and wiring capacitance
into their drains and the tails. An AC analysis of the whole divider at tt
put the tails' 3.2 GHz response in the test mode at 6.5% of the mission
mode's (10.6% at ss_cold). None of the benches held test high with the
input on for long, so the lock bench now does (row test_input_free).

Three attempts were recorded, each with the lock bench at one corner:

1. One 20 um lvt switch across each antiphase gate pair, with 227 fF
   coupling capacitors to hold the mission-mode gate swing. The test-mode
   response fell to 0.61% and the ring at tt still held its phase within
   4.1 degrees over the last 78 cycles.
2. A 200 ohm poly resistor between each coupling capacitor and its gate, a
   12 um switch across each pair of coupling nodes, an 8 um switch across
   each gate pair and 270 fF capacitors. The response fell to 0.15 to
   0.32% over the five corners with the mission-mode response 0.998 to
   1.009 of the old one, and the ring ran free at tt, but mode_lock at
   ss_cold rose from 29.2 to 65.2 ns. After test falls the four gates and
   their capacitors recharge from the replica through a 1 um transmission
   gate, and the replica node fell from 0.85 to 0.22 V.
3. Attempt 2 with the replica doubled (MB0 twice MD, MR of 128 fingers,
   MRD twice as wide, so that the gate bias is unchanged) and a 4 um
   transmission gate. mode_lock at ss_cold is 33.9 ns, the half-width at
   fs_hot 2.82% and the fitted one 3.36%, and ff_hot still locks at
   3.30 GHz with its fitted upper edge at 3.301 GHz. The AC response is
   that of attempt 2. This is the design.

The same runs showed that the lock criterion of the lock bench cannot judge
this case. Without the input the ring at tt ran 800.05 MHz over 200 to
300 ns, 0.0068% from f_in/4, and its phase moved 7.6 degrees in 78 cycles,
which the 10 degree criterion calls locked. f0 also moves by up to 0.02%
between the search's read at 30 to 40 ns and 200 to 300 ns. The row
therefore compares the frequency with the input against the same code
without it over the same window, and calls the ring locked when it lies
nearer f_in/4.

In the sign-off run on commit f5a44bb the DAC bench's operating point at
code 63 of mismatch sample 4 at tt fell back to ngspice's transient
operating point, which the same deck with the old inject_bias did not. Its
tail current, 201.58 uA, continues the 1.77 uA steps of the codes below, so
the sample's figures stand. That run took 42.9 minutes, against 29.3
minutes for the previous sign-off. The two test-mode runs add about 230 CPU
s to the lock bench at each corner when run alone, and the planted faults,
whose benches gained no runs, took 516 s against 346 s, so part of the rise
is the machine's.
