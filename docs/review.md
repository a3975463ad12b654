# Review table

Each finding of the design review of the plan (R1 to R8), with the test or run that shows it and
what that shows now. The second review's cases (1 to 3) are in Second review of the plan: cases and how they stand. Figures
come from the sign-off run named in README's table of results, on the schematic. "Open" means
not shown yet; such an item also stands in signoff/pending.

| id | finding | test or run | what it shows now |
|---|---|---|---|
| R1 | Majority votes can't average noise correlated over ~5.3 tau | channel bench, 3 corners x 20 seeds, calibration at zero leakage with the 0 nA .noise rms injected at IN (trrandom, seeded); `trimmed_spread`; the bench prints `votes` and `vote_gap_clk` | R1_RESULT |
| R2 | X, not SHO, limits the swing | undershoot bench prints `x_peak_v`, `x_headroom_v` (0 nA) and `x_headroom_1n_v` at every corner; `function` row (one hit for 6100 e) at every corner | R2_RESULT |
| R3 | Gain and peaking time with the CSA's own pole | pulse bench: `gain` and `peaking_time` rows at 3 corners (schematic; the extracted core is not drawn yet) | R3_RESULT |
| R4 | Start-up can't settle in 500 us without help | startup bench (1 us supply ramp, 2 ms run) at every corner; VGF buffered; IPA boosted while FAST is high; the restorer fast until FAST falls | R4_RESULT |
| R5 | Mf:Mpz ratio mismatch | Mf is 10 um2 in two units (w=0.5u l=10u), Mpz 2N = 100 separate units of that device (cells/preamp.spice); the 20-seed run of the undershoot bench at 1 nA with the ratio printed per seed is not made yet | open (signoff/pending: r5-ratio-mc) |
| R6 | The discriminator's hysteresis is never trimmed | no hysteresis: cross-coupled/diode load ratio 0.8 (cells/disc.spice), 0 mV of DC hysteresis in benches/blocks/disc_tb.sp at 3 corners; the channel bench takes each trip point with VTH falling towards the baseline (a coarse .dc sweep, then a 0.25 mV/us ramp) | R6_RESULT |
| R7 | The bench leakage is noiseless in .noise | benches/fixture.inc gives the leakage its shot noise 2qI (a resistor held at 0 V whose thermal noise 4kT/R = 2qI is copied into IN); the noise bench prints `enc_shot_e` (.noise with and without that source) against `enc_shot_expected_e` (2q x 1 nA x the integral of the transimpedance squared, from .ac) | R7_RESULT |
| R8 | The channel Monte Carlo could eat CI | each seed starts from its operating point; the clock runs 100 cycles and the noise from 0.3 us to the end of a 22 us run; trip points by a coarse .dc sweep and a short ramp; the bench prints `cpu_s` per seed; CI's whole time is printed by .ci/run | R8_RESULT |
