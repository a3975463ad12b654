# Review table

Each finding of the design review of the plan (R1 to R8), with the test or run that shows it and
what that shows now. The second review's cases (1 to 3) are in Second review of the plan: cases and how they stand. Figures
come from the sign-off run named in README's table of results, on the schematic. "Open" means
not shown yet; such an item also stands in signoff/pending.

| id | finding | test or run | what it shows now |
|---|---|---|---|
| R1 | Majority votes can't average noise correlated over ~5.3 tau | channel bench, 3 corners x 20 seeds, calibration at zero leakage with the 0 nA .noise rms injected at IN (trrandom, seeded); `trimmed_spread`; the bench prints `votes` and `vote_gap_clk` | open: the votes (1/1/1/3/9, 15 votes, 4 clocks apart, 78 cycles) run as planned, but the spread after trim misses the 20 e row (28.6 / 26.6 / 30.3 e at tt / ss_cold / ff_hot, against 20 e); the baseline noise is ~36 e rms at 0 nA, not the 20 to 25 e the budget assumed; three attempts recorded (Design failures met, Rows still missed); the 1 nA accuracy from the model is not made yet (no model) |
| R2 | X, not SHO, limits the swing | undershoot bench prints `x_peak_v`, `x_headroom_v` (0 nA) and `x_headroom_1n_v` at every corner; `function` row (one hit for 6100 e) at every corner | shown: X's headroom to VDD - 0.2 V for 6100 e is 0.33 / 0.18 / 0.48 V at 0 nA and 0.23 / 0.06 / 0.40 V at 1 nA (tt / ss_cold / ff_hot); one hit for 6100 e at every corner. The 1 nA headroom at ss_cold is thin (Mf's faster reset at 1 nA raises the 6100 e peak); no locked row covers it |
| R3 | Gain and peaking time with the CSA's own pole | pulse bench: `gain` and `peaking_time` rows at 3 corners (schematic; the extracted core is not drawn yet) | shown on the schematic: gain 0.353 / 0.392 / 0.294 V/fC and peaking time 236 / 281 / 196 ns (tt / ss_cold / ff_hot); on the extracted core open (not drawn) |
| R4 | Start-up can't settle in 500 us without help | startup bench (1 us supply ramp, 2 ms run) at every corner; VGF buffered; IPA boosted while FAST is high; the restorer fast until FAST falls | shown: 131 / 258 / 101 us (tt / ss_cold / ff_hot) against 500 us, the release of FAST at 79 / 79 / 50 us included; the crossings not run yet |
| R5 | Mf:Mpz ratio mismatch | Mf is 10 um2 in two units (w=0.5u l=10u), Mpz 2N = 100 separate units of that device (cells/preamp.spice); the 20-seed run of the undershoot bench at 1 nA with the ratio printed per seed is not made yet | open (signoff/pending: r5-ratio-mc) |
| R6 | The discriminator's hysteresis is never trimmed | no hysteresis: cross-coupled/diode load ratio 0.8 (cells/disc.spice), 0 mV of DC hysteresis in benches/blocks/disc_tb.sp at 3 corners; the channel bench takes each trip point with VTH falling towards the baseline (a 10 mV/us ramp, then a 0.25 mV/us one through its trip) | shown: thr_e is the trip read with VTH falling; the disc block deck gives 0 mV of DC hysteresis at every corner |
| R7 | The bench leakage is noiseless in .noise | benches/fixture.inc gives the leakage its shot noise 2qI (a resistor held at 0 V whose thermal noise 4kT/R = 2qI is copied into IN); the noise bench prints `enc_shot_e` (.noise with and without that source) against `enc_shot_expected_e` (2q x 1 nA x the integral of the transimpedance squared, from .ac) | shown: the leakage's shot noise reads 1.04 times the expected 2qI contribution at every corner (within 10 %) |
| R8 | The channel Monte Carlo could eat CI | each seed starts from its operating point; the clock runs 100 cycles and the noise from 0.3 us to the end of a 22 us run; trip points on two short VTH ramps, no noise, no clock; the bench prints `cpu_s` per seed; CI's whole time is printed by .ci/run | shown: 153 s of CPU a seed on average (203 s at most); the whole CI run 1365 s on 8 cores (63 channel runs among them) |
