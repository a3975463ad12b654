# Review table

Each finding of the design review of the plan (its table, R1 to R8), and each case of the second
review of the plan (cases 1 to 3), with the test or run that shows it and what that shows now.
"Open" means not shown yet; such an item also stands in signoff/pending.

| id | finding | test or run | what it shows now |
|---|---|---|---|
| R1 | Majority votes can't average noise correlated over ~5.3 tau | channel bench, 3 corners x 20 seeds: `trimmed_spread`; the bench prints `votes` and `vote_gap_clk` | see below |
| R2 | X, not SHO, limits the swing | undershoot bench prints `x_peak_v`, `x_headroom_v`, `x_headroom_1n_v` at every corner; `function` row (6100 e) | see below |
| R3 | Gain and peaking time with the CSA pole | pulse bench: `gain`, `peaking_time` at 3 corners | see below |
| R4 | Start-up can't settle in 500 us without help | startup bench (2 ms run, 1 us supply ramp) at every corner | see below |
| R5 | Mf:Mpz ratio mismatch | Mf >= 10 um2 in two units, Mpz 2N units (cells/preamp.spice); the 20-seed undershoot run at 1 nA is not made yet | open |
| R6 | Disc hysteresis never trimmed | disc without hysteresis (cross/diode < 1, benches/blocks/disc_tb.sp prints it); thr_e taken by a .dc sweep of VTH falling towards the baseline | see below |
| R7 | Bench leakage noiseless in .noise | fixture.inc: the leakage carries 2qI; noise bench prints `enc_shot_e` against `enc_shot_expected_e` and their ratio | see below |
| R8 | Channel Monte Carlo could eat CI | each seed starts from its operating point; clock and noise inside a ~22 us run; trip points by .dc; CPU time printed per seed (`cpu_s`) | see below |
| C1 | Start-up assist leaves IN to charge from picoamps | startup bench runs 2 ms and holds OUT (2 mV) as well as SHO (0.5 mV) to its operating point; the bias bank boosts IPA while FAST is high | see below |
| C2 | A calibrator-released restorer would trim a moving baseline | no release by the calibrator: FAST ends inside the bias bank; the startup bench includes the release and the settling after it | see below |
| C3 | Restorer phase margin with no leakage condition | loops bench runs every loop at 0 and 1 nA; each locked figure is the worse; the restorer carries all of Rf's current, so its gm moves little with leakage | see below |
