Second review of the plan
=========================

Four cases found by reading the plan and the specification, then checked here with the shortest
simulation that shows each (where a part exists). Each held for the plan as written. The project's
review table of the first round is docs/review.md.

1. Power-down current through the replica's diodes
--------------------------------------------------

The plan pulls VZ to AVDD in power-down, and VZ is the top of two stacked NMOS diodes (MR2 on the
replica of M6). Checked on a copy of the core without a series switch: benches/pdown.sp drew 120 uA
at tt and 166 uA at ff_hot with PD high. The power row judges only the running state, so no locked
row would have seen it.

Fix: a PMOS switch MSW, opened by PD, between VZ and MR2's drain (MR2's gate stays on VZ), in
spice/refbuf_replica.sp. Own row ``pd_current`` (AVDD current in power-down, at most 1 uA, every
corner): 0.6 nA at tt, 6.1 nA at ff_hot. Planted fault ``replica_switch_always_on`` (MSW's gate on
AVSS) must fail that row.

2. Start-up, wake and conversion benches that pass a buffer that never starts
----------------------------------------------------------------------------

A reference stuck at zero current leaves VOUT near 0 V and the supply current constant, both already
at their "final values", so a ready time measured against final values alone reads about 0 and
passes. Fix: benches/startup.sp, benches/wake.sp and benches/conversion.sp print no figure (and say
why) unless VOUT - VIN is under 10 mV and IREF, read from the reference's output device, lies within
5 to 20 uA; psrr, offset, power and pdown check that the reference runs before they print. Own row ``iref``
(startup.iref_ua within 5 to 20 uA, both ramps, every corner): 7.75 to 13.2 uA. Operating-point
benches cannot hide the fault either, since they check IREF too.

3. The real-number model has no input for the charge kick
---------------------------------------------------------

Not built yet. The rule is in signoff/pending (``core_model``): the model gets a real input for the
charge (or load current) drawn from VOUT, with its sign and unit defined, and its row
``model.settle_err_pct`` is computed from the same 1 pF kick as the kick bench.

4. The model wakes at once, so the logic bench passes a ready that comes too early
---------------------------------------------------------------------------------

Not built yet. The rule is in signoff/pending (``core_model`` and ``controller``): the model carries
the wake time measured at the worst corner (wake.ready_us, now 2.12 us at ss_hot on the schematic);
the controller states its maximum clock frequency, its count is at least 1.5 times that wake time at
that frequency, and its bench fails if ready rises earlier.
