# Calibration of the discriminator threshold

The calibrator trims each pixel's discriminator at power-up, at zero leakage, with VTH at VREF.
It finds the trim code at which the disc's effective threshold meets the baseline. The baseline
noise at SHO is ~2.1 mV rms (30 to 43 e, 1.3 to 1.6 trim LSB). The second-generation disc has a
first stage of 16 to 43 ns, so it sees nearly all of that noise, and a count at one code resolves
only ~2 LSB each way before it saturates. We search three coarse bits with one look each, count
once with a wide table to land within ~1 LSB, and count again with a fine table.

## Discriminator model

The disc is a PMOS pair with a cross-coupled load at half the latch ratio, a second cross-coupled
stage, a current comparator and a starved output inverter. Its first-stage pole is 29 / 16 / 43
ns at tt / ss_cold / ff_hot, its decision takes ~150 ns for a 1 mV step past the trip and ~65 ns
for 10 mV, and it has no hysteresis (disc bench). Neutralising capacitors keep a shaped pulse's
trip within 30 e of the static trip (pulse_threshold bench), so the model needs no slow pole to
stand for a short pulse's excess, as the first disc's did.

The model (`rtl/study/calstudy_tb.sv`, and the disc of `model/channel.sv`):

    f(t) = f + (x - f) (1 - exp(-dt / tau))     first stage, tau = disc_tau_ns = 30 ns
    y    = x if |x - f| > knee, else f           overdriven pair follows the input, knee = 4 mV
    HIT  = y(t - latency) > 0                    latency 150 ns, no hysteresis

x is the overdrive plus the noise. All three are plusargs (`+disc_tau_ns`, `+disc_knee_mv`,
`+latency_ns`); `+lsb_mv` converts mV at SHO to electrons. With a 30 ns pole the model's S-curve
(`make calstudy-scurve`, tt noise, 400 holds a point) has a probit sigma of 1.82 mV, 0.97 of the
noise at SHO, against 0.61 for the first disc's 250 ns pole. The S-curve of the transistors on
noisy baseline was not measured for the second-generation disc.

## Scheme

Clocks are counted from the release of RST_N to the rise of DONE, as the channel bench counts
them. Each vote reads the disc through the two-flop synchroniser, so it sees the disc two clocks
back.

| clock | action |
|---|---|
| 1, 2 | reset synchroniser |
| 4 | one look at bit 4 (code 16 has been held through reset) |
| 10, 16 | one look each at bits 3 and 2, 6 clocks after each code change |
| 16 | code set to the middle of the four codes left (bits 1, 0 = 10) |
| 25 to 40 | wide pass: 16 votes, one per clock, 9 clocks after the code change |
| 40 | code moved by the wide table, clamped to 0..31 |
| 49 to 80 | fine pass: 32 votes, one per clock |
| 80 | code moved by the fine table, clamped to 0..31; DONE rises and holds |

VOTE is a one-clock strobe on each vote (51 in all). The RTL's parameters give the coarse bits and
their looks (odd majority, `COARSE_VOTES`, `COARSE_GAP` apart), the wide pass's votes
(`PASS1_VOTES`, 0 for one pass), the vote spacing and the settling times. The fine pass takes
the clocks left to 80. The vote and hit counters are sized for the larger pass. A simulation-only
assertion compares them with wide shadow counts, which restart with each pass, and checks that
each pass ends after exactly its planned votes.

Why this scheme, from the fitted model at 3000 seeds (tt / ss_cold / ff_hot, 0 nA, sigma in e):

| scheme | sigma |
|---|---|
| previous: three looks, 56 votes, +-4 table | 18.3 / 18.0 / 21.9 |
| majority of 3 (2 clocks apart) on bits 4..2, one pass of 44 votes, +-4 | 16.9 / 17.2 / 20.2 |
| all five bits, one look each, 44 votes, +-2 | 16.2 / 14.5 / 19.1 |
| all five bits, majority of 3, 24 votes, +-2 | 13.5 / 13.2 / 15.9 |
| majority of 3 on bits 4..2, passes of 20 and 16 votes | 15.1 / 14.5 / 18.0 |
| three looks, passes of 28 and 20 votes | 13.6 / 13.2 / 15.8 |
| three looks, passes of 22 and 26 votes | 13.1 / 12.6 / 15.0 |
| **three looks, passes of 16 and 32 votes** | **12.7 / 12.4 / 14.8** |

Voting the coarse bits costs more of the count's window than it saves. A wrong coarse look leaves
the code up to ~6 LSB off, and a wide pass of 16 votes is enough to bring that back within the
fine pass's reach.

## Tables of counts

Each bound is the share of votes that the disc's own distribution gives at a half-LSB offset,
Phi((k + 1/2) / sigma_eff), with sigma_eff ~1.1 LSB. The RTL holds the bounds per mille (`TABLE1`,
`TABLE2`). A step is taken when hits x 1000 >= votes x bound.

With the second-generation disc the S-curve is wider in mV (1.82 mV) but the LSB is coarser too
(1.29 to 1.59 mV), so sigma_eff lies near 1.3 LSB. We refitted the tables by running the study
with each candidate in its TABLE1 and TABLE2 (3000 seeds per case; disc 30 ns, latency 150 ns,
knee 4 mV; noise 35.7 / 30.4 / 43 e, untrimmed sigma 85 / 80 / 100 e, LSB 26.3 / 27.0 / 29.3 e
at tt / ss_cold / ff_hot, 0 nA):

| tables from sigma_eff (LSB) | sigma after trim, tt / ss_cold / ff_hot (e) |
|---|---|
| 0.7 | 16.1 / 15.2 / 18.7 |
| 0.9 | 13.8 / 13.6 / 15.6 |
| 1.0 | 13.0 / 13.5 / 14.6 |
| **1.1 (kept)** | **12.8 / 13.8 / 14.3** |
| 1.2 | 13.0 / 14.2 / 14.3 |
| 1.31 | 13.9 / 15.5 / 14.9 |
| 1.5 | 14.8 / 16.7 / 15.6 |

Between 1.0 and 1.2 LSB the tables differ by less than the study's own scatter (~0.2 e at 3000
seeds), and the counts round to nearly the same steps, so the bounds stay as they were.

Wide pass, 16 votes (bounds 1, 12, 87, 325, 675, 913, 988, 999 per mille). With 16 votes the
+-3 steps are never reached:

| votes above | 0 | 1 | 2 to 5 | 6 to 10 | 11 to 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|
| step (LSB) | -4 | -2 | -1 | 0 | +1 | +2 | +4 |

Fine pass, 32 votes (bounds 87, 325, 675, 913 per mille):

| votes above | 0 to 2 | 3 to 10 | 11 to 21 | 22 to 29 | 30 to 32 |
|---|---|---|---|---|---|
| step (LSB) | -2 | -1 | 0 | +1 | +2 |

## Statistical study

`rtl/study/calstudy_tb.sv` runs three calibrators side by side in Verilator: this RTL, the
previous counted scheme (`rtl/study/calibrator_count.sv`) and the former SAR (votes 1/1/1/3/9,
`rtl/study/calibrator_sar.sv`). They share one noise and each has its own disc model.

- Noise. The parallel-type part is white noise through three equal poles (118 ns, fitted to
  0.89 / 0.67 / 0.28). The series-type part is its time derivative. Its share of the power is each
  case's `series`. At 0.72 the model's autocorrelation is 0.60 / 0.16 / -0.09, against 0.58 /
  0.20 / -0.05 measured. The rms is each corner's .noise figure at SHO.
- Disc. As above.
- Offsets. 10,000 seeds from each corner's untrimmed spread, and 200 more at the ends of the trim
  range, 31.8 and -0.8 exactly and then evenly over 29 to 31.8 and -0.8 to 2.
- LSB. Each corner's DAC LSB (1.389 / 1.586 / 1.291 mV, disc bench) over its gain (0.371 /
  0.431 / 0.301 V/fC, pulse bench) gives 23.4 / 23.0 / 26.8 e.
- Untrimmed spread. 98 / 95 / 111 e, the channel bench's over 20 seeds (clean-clone CI run of
  commit cefd404).

Every seed has its own random stream, so a seed can be rerun alone (`+first=N +seeds=N+1`). The
whole study takes ~75 s on one core.

## Results

Made with `make calstudy` (10,000 seeds per case, seed base 1), on the cases above. Sigma is over
all seeds; with the second-generation LSB no seed's offset lies beyond the trim range, so every
seed is in range. The worst seed is given as e (seed index).

| case | noise (e) | sigma (e) | worst (e) | clamps | previous scheme sigma (e) | previous worst (e) | previous counts saturated | former SAR sigma (e) |
|---|---|---|---|---|---|---|---|---|
| tt, 0 nA | 35.6 | 12.3 | 51.1 (8987) | 0 | 13.6 | 70.4 (2322) | 11 % | 24.1 |
| ss_cold, 0 nA | 30.5 | 11.8 | 44.2 (5610) | 0 | 15.6 | 68.8 (2322) | 14 % | 20.9 |
| ff_hot, 0 nA | 42.5 | 14.3 | 59.4 (8987) | 0 | 15.1 | 80.3 (2322) | 10 % | 28.7 |
| tt, 1 nA | 77.9 | 31.9 | 133.8 (9979) | 0 | 39.3 | 180.5 (1817) | 7 % | 53.4 |
| ss_cold, 1 nA | 81.6 | 34.4 | 160.5 (3824) | 0 | 42.3 | 194.4 (8629) | 7 % | 55.9 |
| ff_hot, 1 nA | 75.9 | 29.4 | 146.1 (8629) | 0 | 35.1 | 172.9 (8629) | 7 % | 52.7 |
| tt, 0 nA, parallel only | 35.6 | 18.3 | 73.4 (2745) | 0 | 18.9 | 79.8 (7371) | 16 % | 25.7 |
| ss_cold, 0 nA, parallel only | 30.5 | 17.1 | 72.8 (2745) | 0 | 20.4 | 82.1 (195) | 19 % | 22.4 |
| ff_hot, 0 nA, parallel only | 42.5 | 21.3 | 84.7 (2745) | 0 | 21.4 | 89.7 (7371) | 15 % | 30.4 |

In every case DONE rose on clock 80 for every seed and the code held until reset. No counter
disagreed with its shadow count, the seed needing 31.8 ended at 31 and no end-of-range seed
wrapped (worst 3.7 LSB from the nearest end, at 1 nA). The mean residual is within 0.5 e of zero.
The threshold is calibrated at 0 nA; the 1 nA rows are the spread that a pixel calibrated with
the 1 nA noise would keep.

## Logic bench

`make rtl-bench` (the sign-off's `rtl` bench) prints the calibrator's logic figures. It runs three
things, two at a time.

- The self-checking bench (`rtl/tb/calibrator_tb.sv`, Verilator) puts the calibrator on the
  channel model with the tt corner's fit (`model/params/tt.svh`), at 10 MHz, VTH at the model's
  baseline, no leakage and the model's noise on. Each seed draws the disc's offset from the
  untrimmed spread, 111 e times the model's gain, and seeds its own noise. The ideal code puts the
  effective threshold nearest the baseline, clamped to 0..31. After 20 clocks of reset, it checks
  that DONE rises by clock 80 (rising edges after the release, as the channel bench counts them),
  that DONE and the code then hold for 200 clocks of noise, that the code lies within 4 LSB of
  the ideal, and that a seed whose ideal lies a whole LSB or more beyond the range ends at 0 or
  31. In one seed of
  three, RST_N falls 5 to 95 ns after a pseudo-random clock of the search (1 to 79). It stays low
  for 2 to 8 clocks. The code must read 16 and DONE 0 within 0.1 ns and at every edge while it is
  low, and the calibration that follows must pass the same checks. A failure prints its seed on
  stderr, and `+first=N +seeds=1` reruns that seed alone.
- The reset test (`rtl/tb/reset_tb.sv`, Icarus) starts three calibrators from unknown state. It
  holds RST_N low for 6 clocks with DEC known, then runs 120 clocks with DEC from an LFSR, always
  high and always low. It checks every output bit at each clock edge after RST_N first falls.
  `reset_x` counts the bits that were ever unknown. With the reset of the code taken out of a copy
  of the RTL, it counts 15.
- The study above, at 10,000 seeds, for the six 0 and 1 nA cases. Its trimmed sigma is printed as
  `sigma_<case>_e`.

The bound of 4 LSB comes from the study. With the first disc the worst residual in range at
0 nA was 3.0 LSB with the measured noise and 4.1 LSB with parallel-only noise; with the second
disc it is 2.2 and 3.2 LSB (59.4 e over 26.8 e at ff_hot; 72.8 e over 23.0 e at ss_cold). Rounding
the ideal adds at most half an LSB, so a calibrator that works as the study found ends no more
than 4 codes from the ideal. The bench keeps the first disc's untrimmed spread of 111 e, wider
than the second disc's, so the ends of the range are well exercised.

Made with `make rtl-bench` on the second-generation model (model/params refitted by
`make model-params`, trim LSB 1.39 mV, disc pole 30 ns, delay 150 ns; 10,000 seeds, 108 s of CPU
for the bench):

| figure | value |
|---|---|
| failures (late / hold / code / end / reset) | 0 (0 / 0 / 0 / 0 / 0) |
| seeds, reset mid-search, ideal beyond the range | 10,000, 3333, 4 |
| cycles, worst of all calibrations | 80 |
| worst code - ideal (LSB) | 2 |
| reset_x | 0 |
| sigma at tt / ss_cold / ff_hot, 0 nA (e) | 12.3 / 11.8 / 14.3 |
| sigma at tt / ss_cold / ff_hot, 1 nA (e) | 31.9 / 34.4 / 29.4 |

With the first disc's model (trim LSB 1.04 mV, 250 ns pole) the same bench placed the codes 0 /
1 / 2 / 3 LSB from the ideal in 5597 / 4146 / 252 / 5 seeds. A first version
of the end check held every seed whose rounded ideal lay beyond the range, and seed 3710 failed
it: it needs -0.61, so its ideal was code 0, but it ended at code 1. The 32 votes at code 0 caught
25 hits, so the fine pass stepped +1; over those 3.2 us the noise at SHO averaged about +0.4 mV,
against -0.63 mV expected. A count at the end of the range resolves no better than one elsewhere,
so the end check now holds seeds a whole LSB or more past the end, and seeds nearer it meet the
4 LSB bound like the rest (seed 3710 is 1.6 LSB from its ideal).

A planted fault (the counted passes step the code against the count, tests/faults/step_sign.patch)
gave 1985 failures at 3000 seeds with the first disc's model: 1973 codes beyond the bound and 12
ends. The sign-off's fault run on the second-generation model is in README's results.

## Gain mismatch

Half of the trimmed spread is gain mismatch, 820 e x sigma(G)/G. We located it with mismatch
runs in which one group of devices varies and every other kit device has `mm_ok=0`
(`make mismatch-groups`, benches/mismatch_groups.py): the pulse bench on the schematic, 20 seeds
(1 to 20), G the SHO peak for 1640 e at 0 nA. The all-varying case gives 1.22 / 1.69 / 1.23 %
at tt / ss_cold / ff_hot, close to CI's 1.31 / 1.68 / 1.31 % on the extracted core.

| group varying (tt) | devices | sigma(G)/G before (%) | after (%) |
|---|---|---|---|
| Cf | 1 | 0.326 | 0.321 |
| Cpz | 50 | 0.045 | |
| Mf | 2 | 0.055 | |
| Mpz and dummies | 106 | 0.008 | |
| CSA input and cascodes | 49 | 0.070 | |
| CSA sink | 35 | 0.148 | |
| integrator amplifier | 16 (after: 24) | 0.469 | 0.178 |
| Cfs | 1 | 0.023 | |
| Rf | 5 | 0.145 | |
| R2 and C2 | 3 | 0.079 | |
| restorer | 22 | 0.060 | |
| bias bank | 134 | 1.166 | 0.934 |
| disc and DAC | 92 | 0.006 | |
| no device | 0 | 0.000 | 0.000 |
| every device | 516 (after: 524) | 1.216 | 0.890 |

The bias bank and the integrator amplifier were split further (`--split`, same run settings,
before the cure):

| group varying (tt) | sigma(G)/G (%) |
|---|---|
| bias: NMOS master | 1.008 |
| bias: VCN generator | 1.026 |
| bias: VCP generator | 0.064 |
| bias: every other part | <= 0.03 |
| integrator: M3 NMOS cascode | 0.436 |
| integrator: M4 sink | 0.080 |
| integrator: M1 input, M2 PMOS cascode | <= 0.015 |

Two mechanisms carry it. The integrator's NMOS cascode ran two units at five times the bias
master's density, so its sink sat at ~50 mV of VDS, below saturation. The amplifier's gain then
followed every mV of VCN and of M3's threshold, and at beta ~1/50 (Cfs against Cpz) its
finite gain cost ~5 % of G. VCN's generator diode (0.5u/0.5u, 7.8 mV of sigma(VT)) and M3
moved G by 0.11 to 0.17 % a mV. The second is the NMOS master: G rises 0.29 % for 1 % more bias
current (pulse bench, tt, IBIAS 490 to 510 nA), mostly through the CSA's rise time, and the
master's five 1u/2u units give ~3 % of current sigma.

The cure so far is the first: M3 is ten 1u/0.5u units, one on each sink unit, so the sink runs
at ~93 mV (tt). G rises to 0.386 / 0.437 / 0.316 V/fC (tt / ss_cold / ff_hot, schematic) and
the peaking time falls 5 ns at tt. The drawn core passes its sign-off
(`signoff run signoff/core.toml`, SIGNOFF PASS) with the shaper at 24,769 um2.

| every device varying | tt | ss_cold | ff_hot |
|---|---|---|---|
| before (%) | 1.216 | 1.691 | 1.233 |
| after (%) | 0.890 | 1.024 | 1.193 |

The cure helps little at ff_hot, where the sink already had more VDS. What remained was the NMOS
master and Cf.

On the extracted second-generation channel (N = 56, two Cf units, the faster disc) the channel
bench's 20 seeds gave sigma(G)/G = 1.21 / 1.19 / 1.43 % at tt / ss_cold / ff_hot (clean-clone CI
run of commit cefd404). The group runs at ff_hot on that channel (`python3
benches/mismatch_groups.py --corner ff_hot`, schematic, 20 seeds, circuits of commit 3c45879)
put 91 % of the variance in the bias bank:

| group varying (ff_hot) | sigma(G)/G (%) |
|---|---|
| bias bank | 1.282 |
| integrator amplifier | 0.318 |
| CSA sink | 0.220 |
| Cf | 0.175 |
| Rf | 0.164 |
| restorer | 0.159 |
| every other group | <= 0.048 |
| every device | 1.343 |

The NMOS master is now 16 strings of three 1u/2u units in series, 96 um2 of gate against the
five single units' 10 um2. Stacked l=2u units keep the copies' short-channel threshold: units of
w=2u l=4u, tried first, cut G by 16 % (pulse bench, tt, schematic), while the stack moves every
copy ~4 % down (G -1.3 %, peaking time +5 ns at tt) and saves 0.28 uW. With it the bias bank's
groups at ff_hot give (`--split "bias bank"`, same settings):

| bias group varying (ff_hot) | sigma(G)/G (%) |
|---|---|
| NMOS master | 0.365 |
| VCN generator | 0.174 |
| VCP generator, VSF replica | 0.056, 0.058 |
| every other part | <= 0.012 |

A copy of the project with the master alone varying at tt gave 1.008 % with five units, 0.640 %
with ten strings of two and 0.358 % with fifteen strings of three (20 seeds each).

The channel bench on the extracted core with the stacked master (`signoff sim signoff/girnel.toml
channel --samples 20`, circuits of commit 4cc22bd, the sign-off's default draw):

| corner | sigma(G)/G | gain term | residual | thr_e (sigma) | untrimmed | mean code, sigma |
|---|---|---|---|---|---|---|
| tt | 0.51 % | 4.1 e | 14.9 e | 15.3 e | 73.7 e | 18.6, 3.5 |
| ss_cold | 0.71 % | 5.8 e | 14.7 e | 14.9 e | 73.6 e | 18.1, 3.3 |
| ff_hot | 0.52 % | 4.3 e | 20.2 e | 19.3 e | 80.2 e | 19.5, 3.2 |

A second draw at ff_hot (`--seed 2`) gave 16.2 e with a gain term of 4.8 e, a residual of
16.4 e and codes from 8 to 31. The gain term is now a third of what it was; the residual at
ff_hot is the larger part, above the study's 14.3 e, and the margin row (15 e) is missed at tt
and ff_hot. The mean code lies 2 to 3.5 codes above 16: SHO's baseline over the seeds sits 1.3
to 3.1 mV above VREF (0.1 to 1.0 mV in the CI run of cefd404), so the range above the mean is
short of 4 sigma (signoff/pending, trim-range).

## The column: pixels calibrating at once

Four pixels at the far end of a 256-pixel column, on transistors with their logic in one d_cosim
instance (`benches/column.py`, the preamp and shaper extracted), calibrate each alone, the other
three held in reset, and then all four at once; the code of each is read at the end of its
windows. `make column-calibration` runs it at tt on two mismatch seeds (circuits of commit
826e8a6, 849 and 879 s of CPU a seed):

| seed | pixel 253 alone / at once | 254 | 255 | 256 |
|---|---|---|---|---|
| 1 | 16 / 16 | 24 / 24 | 16 / 16 | 16 / 16 |
| 2 | 20 / 20 | 16 / 16 | 12 / 12 | 12 / 12 |

Every pixel lands on the same code at once as alone. The bench injects no noise, so every count
is 0 or full and the passes step in whole coarse steps: the codes sit on a grid of four, and the
comparison shows that no coupling between the pixels moves a coarse decision, not that none moves
a fraction of an LSB. With noise, each pixel's noise would have to repeat in its two windows for
the codes to be compared seed by seed; that run is not built (pending `column-calibration-noise`).
The same bench, after the common calibration, sends a 6100 e photon into pixel 254 and two 1640 e
test pulses through TP into pixel 255 and reads the counts out through the chain: 0, 2, 1, 0
(pixels 256 to 253, the order they leave the chain) on both seeds, no hit in the neighbours and
none during the test pulses' return ramps, with SHUTTER shut.

## Open points

- Decision noise at the worst corner is 14.3 e (ff_hot, 0 nA), above the 12 e line of the
  budget. The faster disc sees nearly all of the baseline noise, and the LSB that the trim range
  needs (15 LSB >= 4 sigma of the untrimmed spread) is coarser than the first disc's, so the two
  nearly cancel: 12.3 / 11.8 / 14.3 e against 12.4 / 12.0 / 14.6 e before.
- The tables are the disc's inverse distribution, not fitted to the offsets that the passes
  actually leave (`+fit_table=1` for the fine pass, `+fit_table=2` for the wide one).
- Parallel-only noise, as a white current at IN gives, costs 5 to 7 e. The bench's injected
  spectrum decides which row applies; today it is the series-type one.
- The count needs the noise as its dither. With no noise every count is 0 or full, so the
  wide pass steps 4 LSB and the fine pass 2 LSB.
