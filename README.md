# Girnel

Girnel is a self-calibrating photon-counting pixel channel for hybrid X-ray imaging detectors, on
IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, -20 to 70 C). Charge from a hole-collecting sensor
goes in; one full-swing hit per photon comes out. At power-up a SystemVerilog calibrator trims the
discriminator so that every pixel counts 5.9 keV photons (1640 e) at one global threshold.

```
            IBIAS 500 nA
              |
          [bias]  VBN VCN VBP VCP, IPA (pA), VGF (buffered), VSF, FAST (start-up flag)
              |
 sensor   +---v-----------------+    +-----------------------------------+
 50 fF ---| preamp (CSA)  Cf    |OUT | shaper: integrator Rf||Cfs -X-> R2C2 ----> SHO
 ILEAK -->| PMOS-input cascoded |--->| PMOS-input cascoded CS     ^          |
    IN -->| Mf: IN->OUT         |    | baseline restorer: senses SHO, sources|
          | pole-zero: Mpz=N*Mf,|SHI | Rf's and N*(ILEAK+IPA) into SHI <-VREF |
          | Cpz=N*Cf  OUT->SHI  |--->|                                        |
          +---------------------+    +----------------------------------------+
                                              SHO |  VTH (global)
                                          +-------v----v------+
                 TRIM[4:0] --> [trimdac]->| disc: PMOS pair,  |--> HIT
                    ^                     | cross-coupled load|
                    |                     +-------------------+
              [calibrator, SV] <-- HIT (2-flop synchroniser); CLK 10 MHz, RST_N, DONE
```

The technique the channel rests on is translinear pole-zero cancellation: Mpz, 2N copies of Mf's
unit device sharing its gate and source, and Cpz = N*Cf carry N times the CSA's feedback current
into the shaper, so the shaper sees a clean charge N*Q whatever Mf's nonlinear reset does, and
the leakage's N-fold DC copy is absorbed by the baseline restorer.

## Results

The channel's figures below come from one run of `make check` (what CI runs: `signoff run` on
signoff/core.toml, then on signoff/girnel.toml) on a clean clone of commit dbc7d00, at the three
locked corners: tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -20 C, wcs passives), ff_hot (ff, 1.26 V,
70 C, bcs passives). The channel rows stand on the schematic with junction areas and estimated
wire loads; the drawn core's rows stand on its extraction (Magic, capacitance only). Noise is a
.noise estimate.

### The drawn core (signoff/core.toml, extracted preamp and shaper)

DRC zero and an LVS match on both cells; preamp 3,512 um2, shaper 23,591 um2.

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| core gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.330 | 0.371 | 0.272 |
| core peaking time (150 to 450 ns) | 266 | 311 | 221 |
| the same gain with Rf's n-well on X (design review R10, own row) | 0.332 | 0.375 | 0.273 |
| the same peaking time with the n-well | 291 | 336 | 246 |

### The channel (signoff/girnel.toml, schematic)

| row (locked limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.353 | 0.394 | 0.292 | pulse |
| peaking time (150 to 450 ns) | 241 | 281 | 196 | pulse |
| undershoot after 6100 e, 0 nA (< 5 %) | 0.91 | 0.92 | 0.91 | undershoot |
| undershoot after 6100 e, 1 nA (< 5 %) | 0.90 | 1.03 | 2.34 | undershoot |
| integrator output X: headroom to VDD - 0.2 V, 6100 e at 0 / 1 nA (design review R2) | 0.33 / 0.23 V | 0.19 / 0.06 V | 0.48 / 0.40 V | undershoot |
| baseline shift, 0 to 1 nA (< 20 mV) | 0.14 | 0.13 | 0.19 | baseline |
| CSA phase margin, worst of 0 and 1 nA (>= 60 deg) | 86.7 | 87.0 | 84.4 | loops |
| integrator phase margin (>= 60 deg) | 108.7 | 108.7 | 107.8 | loops |
| restorer phase margin (>= 60 deg) | 64.6 | 63.0 | 67.9 | loops |
| start-up: SHO within 0.5 mV and OUT within 2 mV of the operating point (<= 500 us) | 131 | 257 (see below) | 101 | startup |
| analog power at idle (< 9 uW, tt) | 7.65 uW | | | power |
| calibration cycles, every seed (<= 80) | 80 | 80 | 80 | channel |
| trimmed threshold spread, sigma of 20 seeds (<= 20 e) | 14.4 e | 23.1 e (19 seeds): **not met** | 26.8 e: **not met** | channel |
| threshold spread before trim, sigma of 20 seeds (printed) | 92 e | 77 e | 116 e | channel |
| hits for one 1640 e photon, every seed (exactly 1) | 1 | 1 | 1 | channel |
| hits in 5 us of baseline, every seed (0) | 0 | 0 | 0 | channel |
| hits for one 6100 e photon, every seed (exactly 1) | 1 | 1 | 1 | channel |
| baseline autocorrelation at 1 / 2 / 4 clocks, .noise (mean of seeds) | 0.58 / 0.19 / -0.05 | 0.67 / 0.33 / 0.02 | 0.45 / 0.06 / -0.05 | channel |
| the same from the calibration transient | 0.58 / 0.17 / -0.17 | 0.66 / 0.29 / -0.12 | 0.45 / 0.04 / -0.18 | channel |
| ENC at 0 nA, a .noise estimate | 35.7 e | 30.4 e | 43.0 e | noise |
| ENC at 1 nA, a .noise estimate (stretch: < 100 e) | 69.8 e | 73.4 e | 68.8 e | noise |
| the leakage's own shot noise against 2q x 1 nA through the channel (design review R7) | 1.04 | 1.04 | 1.04 | noise |
| undershoot at 1 nA, worst of 20 mismatch seeds (< 5 %, own row, design review R5) | 0.98 | | | ratio |
| Mpz : N x Mf current ratio error, sigma of those seeds (printed) | 4.0 % | | | ratio |

Two items of that run failed and were mended after it. The ss_cold start-up stopped at 13.5 us
("timestep too small" at node ibias); the startup deck now solves with KLU, which gives 256.5 /
131.4 / 101.1 us (ss_cold / tt / ff_hot, `signoff sim signoff/girnel.toml startup`). One ss_cold
channel seed found a wrong operating point in its code-16 ramp and lost every figure; that ramp
now only loses its own printed pretrim_e. The whole run with both mends was not repeated here.

Items not met or not built are listed in signoff/pending, which the run prints. Among them:
the channel's benches on the extracted core (on the extraction the restorer's phase margin is
49.5 deg at tt and 55.4 deg at ff_hot, and ss_cold finds no valid operating point in the loops
deck and in 3 of 20 channel seeds; run of commit 0cfc5a1), the misses at the crossings (Corner
crossings), the n-well capacitance that no extraction carries (a `tool:` row, with the core's
own rows above standing in), and the third step's model, calibrator bench, reset test and flow.

The calibrator's statistics over 10,000 seeds a case, from `make calstudy` on the RTL, are in
Calibration of the discriminator threshold: 12.4 / 12.0 / 14.6 e at 0 nA and 29.2 / 32.2 /
26.6 e at 1 nA (tt / ss_cold / ff_hot).

CPU time: one channel seed (two gain runs, .noise, the 22 us calibration transient with d_cosim,
two coarse ramps and an 8-step bisection) took 347 s of CPU on average in that run (452 s
at most), with all 8 cores busy; on the extracted core it took 389 s (run of commit 0cfc5a1).
The whole CI run took 53 minutes (3156 s) on 8 cores.

## Commands

    make sim CORNER=ss TEMP=-20   # the main job: the whole channel on transistors, calibrator in
                                  # d_cosim; prints gain, peaking time, baseline, trim code, hits
    make check                    # the tests: the project's own tests, then the whole sign-off
                                  # run (what CI runs; `make test` alone runs the quick part)

Also `make noise` (ENC from .noise, an estimate), `make mc SEEDS=20 CORNER=tt` (thresholds over
mismatch seeds, before and after trim), `make layout drc lvs pex` (the drawn core: GDS from the
kit's PCells under build/layout, then the sign-off's DRC, LVS and extraction), `make calstudy`
(the calibrator RTL against a noisy discriminator model, 10,000 seeds a case) and `make crossings`
(the short benches at the crossings of the ranges, outside CI). `make scan` is not built yet and
says so.

The project needs `signoff`, the sign-off tool installed on this machine (with ngspice 45 with
d_cosim, Verilator and the IHP SG13G2 kit under $PDK_ROOT). `make check` ends with its verdict:
only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means every item that failed is on the
list of open items, signoff/pending, which the run prints.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE with the reason for each size beside the device
  (`bias`, `preamp`, `shaper`, `disc`, `trimdac`), and `channel.spice`, the level above.
- `layout/`: `core.py`, the KLayout script that draws `preamp` and `shaper` from the kit's
  PCells, and `png.py`, which renders doc/img/preamp.png and doc/img/shaper.png.
- `rtl/`: `calibrator.sv` (synthesisable) and `calibrator_cosim.sv`, its d_cosim wrapper, built by
  `make cosim` with ngspice's vlnggen; `rtl/study/` the calibrator's statistical study.
- `benches/`: plain ngspice decks (pulse, undershoot, baseline, loops, startup, power, noise,
  ratio, core), the bench fixture, and `channel.py`, the calibration bench; `benches/blocks/`:
  each block's own deck.
- `girnel/`: the measurements the channel bench makes (hits, trip points, cycles, the noise split
  and autocorrelations), with tests in `tests/`.
- `signoff/`: the configurations (`girnel.toml`, `core.toml`), the locked limits (unchanged
  copies) and `pending`, the open items. `crossings/`: the crossings' configuration.
- `doc/`: `design_review.rst` (the review table, R1 to R13 and cases 1 to 3), `calibration.md`,
  `crossings.md`, `failures.md` (design failures met, with cause and fix, and the attempts on the
  trimmed spread), and the layout views.
- `tests/`: the project's own tests; `tests/cases/` holds inputs written here, `tests/faults/` the
  planted faults (each a patch whose first lines say it is a deliberate test bug).
