# Calibration of the discriminator threshold

The calibrator trims each pixel's discriminator at power-up, at zero leakage, with VTH at VREF.
It finds the trim code at which the disc's effective threshold meets the baseline. The baseline
noise at SHO is ~2 mV rms (30 to 43 e, about 2 trim LSB), but the disc does not see all of it: its
first stage averages the fast series-type part away, and near its trip it sees ~1.2 mV, about
1.1 LSB. A count at one code then resolves only ~2 LSB each way before it saturates, so the code
must reach the count within that. We search three coarse bits with one look each, count once
with a wide table to land within ~1 LSB, and count again with a fine table.

## Discriminator model

Fitted to the whole channel on transistors (schematic, tt, noise matching the .noise spectrum
at SHO: 2.0 mV rms, 72 % of its power series-type, autocorrelation 0.58 / 0.20 / -0.05 at 1 / 2
/ 4 clocks). Two facts set it:

- Its S-curve is narrow. With VTH held at trip + offset for 5 us and HIT sampled each clock after
  1 us, P(HIT) falls from 1 to 0 over -3 to +3 mV with a sigma of ~1.2 mV, 0.6 of the noise at
  SHO. The first stage's load (~170 ns) and its current-starved output average the series noise.
- Large, brief excursions still pass as short HIT pulses. A look 4 LSB above the trip caught a
  +4 mV excursion of SHO's noise, two clocks of HIT.

The model (`rtl/study/calstudy_tb.sv`):

    f(t) = f + (x - f) (1 - exp(-dt / tau))     first stage, tau = disc_tau_ns = 250 ns
    y    = x if |x - f| > knee, else f           overdriven pair follows the input, knee = 4 mV
    HIT  = y(t - latency) > 0                    latency 200 ns, no hysteresis

x is the overdrive plus the noise. The single pole stands for the first stage and the slow output
together, so it is longer than the load's 170 ns. The knee lets a 2-sigma excursion through.
Both are plusargs (`+disc_tau_ns`, `+disc_knee_mv`, `+latency_ns`). `+lsb_mv` converts mV at SHO to
electrons. `make calstudy-scurve` prints the model's S-curve the way the transistors were
measured (400 holds a point, tt):

| offset (mV) | -3 | -2 | -1 | -0.5 | 0 | +0.5 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|---|---|
| P(HIT), transistors, 40 samples | 1.0 | 0.9 | 0.825 | 0.675 | 0.425 | 0.55 | 0.125 | 0 | 0 |
| P(HIT), model | 0.987 | 0.950 | 0.789 | 0.659 | 0.483 | 0.331 | 0.215 | 0.056 | 0.013 |
| toggles of 40, transistors | 0 | 4 | 3 | 8 | 9 | 9 | 4 | 0 | 0 |
| toggles of 40, model | 0.7 | 1.8 | 4.6 | 6.1 | 6.5 | 5.9 | 4.6 | 1.9 | 0.6 |

A probit fit gives 1.24 mV, 0.61 of the noise at SHO. The same fit of the transistors' 40 samples
gives ~1.35 mV. Their samples are correlated, so each point carries ~0.1 of noise. With the
previous counted scheme (three looks, 56 votes, a +-4 table) the model saturates 32 % of the counts
and leaves 18.1 e at tt, or 22.6 e with the 1.2 mV LSB that the channel shows at its trip. The
transistors saturated 7 of 15 counts and gave 29.7 e over 9 seeds. A pure 250 ns pole with no
knee fits them more closely (44 % saturated, 24.6 e at 1.2 mV). But it cannot pass the seed that
erred at 4 LSB, so the knee stays.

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
Phi((k + 1/2) / 1.1), with sigma_eff ~1.1 LSB. The RTL holds the bounds per mille (`TABLE1`,
`TABLE2`). A step is taken when hits x 1000 >= votes x bound.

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
- LSB. Each corner's DAC LSB (1.037 / 1.078 / 1.047 mV) over its gain gives 18.3 / 17.2 / 22.2 e.
  `tt_0na_lsb1p2` takes 1.2 mV (21.2 e), as the channel shows at the trip.

Every seed has its own random stream, so a seed can be rerun alone (`+first=N +seeds=N+1`). The
whole study takes ~75 s on one core.

## Results

Made with `make calstudy` (10,000 seeds per case, seed base 1). Sigma is over all seeds, including
those whose offset lies beyond the trim range. "In range" leaves those out. The worst seed is
given as e (seed index).

| case | noise (e) | sigma (e) | in range (e) | worst (e) | worst in range (e) | clamps | previous scheme sigma (e) | previous worst (e) | previous counts saturated | former SAR sigma (e) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 nA | 35.7 | 12.4 | 12.1 | 114.5 (582) | 55.3 | 114 | 18.1 | 114.5 (582) | 32 % | 30.0 |
| ss_cold, 0 nA | 30.4 | 12.0 | 11.5 | 117.4 (582) | 48.5 | 139 | 18.2 | 117.4 (582) | 36 % | 27.1 |
| ff_hot, 0 nA | 43.0 | 14.6 | 14.3 | 125.5 (582) | 63.9 | 90 | 21.7 | 125.5 (582) | 32 % | 36.0 |
| tt, 1 nA | 69.8 | 29.2 | 29.1 | 146.9 (9782) | 146.9 | 64 | 36.9 | 183.5 (9782) | 10 % | 51.0 |
| ss_cold, 1 nA | 73.7 | 32.2 | 32.1 | 138.1 (9782) | 138.1 | 69 | 40.4 | 172.5 (9782) | 8 % | 52.1 |
| ff_hot, 1 nA | 68.7 | 26.6 | 26.5 | 125.5 (582) | 110.6 | 63 | 32.8 | 155.0 (9399) | 14 % | 52.7 |
| tt, 0 nA, LSB 1.2 mV | 35.7 | 13.9 | 13.8 | 68.1 (582) | 56.4 | 25 | 22.6 | 90.1 (497) | 34 % | 30.6 |
| tt, 0 nA, parallel only | 35.7 | 17.6 | 17.4 | 114.5 (582) | 73.9 | 117 | 20.4 | 114.5 (582) | 36 % | 34.6 |
| ss_cold, 0 nA, parallel only | 30.4 | 15.8 | 15.5 | 117.4 (582) | 64.6 | 149 | 19.1 | 117.4 (582) | 38 % | 30.5 |
| ff_hot, 0 nA, parallel only | 43.0 | 21.1 | 20.9 | 125.5 (582) | 92.0 | 96 | 24.8 | 125.5 (582) | 35 % | 41.9 |

The worst seed at 0 nA (582) needs a code beyond 31, so its residual belongs to the trim range.
The calibrator's own worst is the in-range column. In every case DONE rose on clock 80 for every
seed and the code held until reset. No counter disagreed with its shadow count, the seed needing
31.8 ended at 31 and no end-of-range seed wrapped (worst 1.6 LSB from the nearest end). The mean
residual is within 0.2 e of zero.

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

The bound of 4 LSB comes from the study. The worst residual in range at 0 nA is 3.0 LSB with the
measured noise (55.3 e over 18.3 e, tt) and 4.1 LSB with parallel-only noise (92.0 e over 22.2 e,
ff_hot). Rounding the ideal adds at most half an LSB, so a calibrator that works as the study
found ends no more than 4 codes from the ideal.

Made with `signoff sim signoff/girnel.toml rtl --corner tt` (10,000 seeds, 92 s from a clean
tree):

| figure | value |
|---|---|
| failures (late / hold / code / end / reset) | 0 (0 / 0 / 0 / 0 / 0) |
| seeds, reset mid-search, ideal beyond the range | 10,000, 3333, 36 |
| cycles, worst of all calibrations | 80 |
| worst code - ideal (LSB) | 3 |
| reset_x | 0 |
| sigma at tt / ss_cold / ff_hot, 0 nA (e) | 12.4 / 12.0 / 14.6 |
| sigma at tt / ss_cold / ff_hot, 1 nA (e) | 29.2 / 32.2 / 26.6 |

The codes lie 0 / 1 / 2 / 3 LSB from the ideal in 5597 / 4146 / 252 / 5 seeds. A first version
of the end check held every seed whose rounded ideal lay beyond the range, and seed 3710 failed
it: it needs -0.61, so its ideal was code 0, but it ended at code 1. The 32 votes at code 0 caught
25 hits, so the fine pass stepped +1; over those 3.2 us the noise at SHO averaged about +0.4 mV,
against -0.63 mV expected. A count at the end of the range resolves no better than one elsewhere,
so the end check now holds seeds a whole LSB or more past the end, and seeds nearer it meet the
4 LSB bound like the rest (seed 3710 is 1.6 LSB from its ideal).

A planted fault (the counted passes step the code against the count, tests/faults/step_sign.patch)
gave 1985 failures at 3000 seeds: 1973 codes beyond the bound and 12 ends.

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

The cure helps little at ff_hot, where the sink already had more VDS. The target of 0.8 % is not met yet. What remains is the NMOS master (~0.9 % of the bias bank's
0.93 %) and Cf (0.32 %). The master cannot grow at its unit density without more IBIAS, and a
stacked master shifts every copy's current, so it is left for the next cut. Cf as a
series-parallel array of four units (still 5 fF) would halve its share.

## Open points

- Decision noise at the worst corner is 14.6 e (ff_hot, 0 nA), above the 12 e line of the
  budget; tt and ss_cold are at 12.4 and 12.0 e. The 20 e bar holds in the study only as far as
  the fitted disc holds, and the transistors have yet to confirm it.
- The model's disc toggles less than the transistors at the trip (6.5 against 9 of 40), so its
  output is somewhat slower than the real one. With a pure 250 ns pole (`+disc_knee_mv=100`,
  3000 seeds) this scheme gives 12.6 / 12.3 / 14.6 e, and 13.9 e at the 1.2 mV LSB. The previous
  scheme gives 19.3 / 18.9 / 23.1 e with 43 to 47 % of its counts saturated, so the choice of
  scheme holds under either model.
- The tables are the disc's inverse distribution, not fitted to the offsets that the passes
  actually leave (`+fit_table=1` for the fine pass, `+fit_table=2` for the wide one).
- Parallel-only noise, as a white current at IN gives, costs 3 to 6 e. The bench's injected
  spectrum decides which row applies; today it is the series-type one.
- The count needs the noise as its dither. With no noise every count is 0 or full, so the
  wide pass steps 4 LSB and the fine pass 2 LSB.
