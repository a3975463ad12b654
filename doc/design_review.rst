Second review of the plan: cases and how they stand
====================================================

Three cases found by reading the plan and the specification, each run here with the shortest
simulation that shows it. The project's review table for the first review's findings (R1 to R8)
is the Review table; the figures below name the bench and corner that made them, all on the
schematic.

1. Start-up leaves the preamplifier input to charge from picoamps
-----------------------------------------------------------------

After a supply ramp IN starts low and OUT rails at VDD; Mf lifts IN only to about VGF, some
0.12 V short of its operating point, and the picoamp feedback bias alone would need hundreds of
microseconds to finish. The shaper's baseline is held by the restorer all that time, so a test
of SHO alone passes with a dead preamplifier.

Fix and test: the bias bank boosts the current into IN to ~1.2 nA for its first ~30 us (phase 1
of FAST), then keeps the restorer fast until FAST falls; the startup bench runs 2 ms from a 1 us
supply ramp and holds OUT to its operating point (2 mV) as well as SHO (0.5 mV); its figure is the
later of the two. Startup bench, sign-off run named in README: 131 us at tt, 258 us at ss_cold,
101 us at ff_hot (OUT settled at 131, 197 and 77 us), against 500 us. Fixed.

2. A restorer released by the calibrator would trim a moving baseline
---------------------------------------------------------------------

If the calibrator ended the restorer's fast mode by a count, the release would come after RST_N,
and the search would trim a baseline still settling from one mode's offset to the other's.

Fix and test: no release by the calibrator. FAST is ended by a timer inside the bias bank; the
startup bench includes the release and the settling after it (its fast_release_us figure), and
the calibration bench starts from the operating point, where FAST is low. FAST falls at 79 us
(tt), 79 us (ss_cold) and 50 us (ff_hot), and each settling time above is taken after it. Fixed.

3. The restorer's phase margin had no leakage condition
-------------------------------------------------------

With a fixed current for Rf's share, the restorer's output device would carry 1 to 51 nA, and
its gm (and the loop's crossover) would move fifty-fold with leakage.

Fix and test: the restorer carries all of Rf's DC current (no fixed source), so its current
moves by ~30 % with leakage; the loops bench opens every loop at zero leakage and at 1 nA at every
corner, and each locked figure is the worse of the two. Restorer margin at 0 / 1 nA: 67.4 / 64.6 deg
(tt), 68.1 / 63.0 deg (ss_cold), 68.9 / 67.9 deg (ff_hot); CSA and integrator margins 85 deg and
more at both. Fixed.
