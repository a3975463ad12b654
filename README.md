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

The figures below come from one run of `.ci/run` (`make check`: `signoff run` on
signoff/core.toml, then on signoff/girnel.toml) on a clean clone of commit 6e8b5b1, with an empty
HOME, at the three locked corners: tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -20 C, wcs passives),
ff_hot (ff, 1.26 V, 70 C, bcs passives). Every channel bench simulates the preamp and shaper from
their extraction (Magic, capacitance only) and the bias bank, discriminator and trim DAC from
their schematics with junction areas and estimated wire loads. Noise is a .noise estimate.

### The drawn core (signoff/core.toml, extracted preamp and shaper): SIGNOFF PASS

DRC zero and an LVS match on both cells; preamp 3,512 um2, shaper 23,385 um2.

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| core gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.330 | 0.371 | 0.272 |
| core peaking time (150 to 450 ns) | 266 | 311 | 221 |
| the same gain with Rf's n-well on X (design review R10, own row) | 0.332 | 0.375 | 0.273 |
| the same peaking time with the n-well | 291 | 336 | 246 |

### The channel (signoff/girnel.toml, extracted core)

| row (locked limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.330 | 0.371 | 0.272 | pulse |
| peaking time (150 to 450 ns) | 266 | 311 | 221 | pulse |
| undershoot after 6100 e, 0 nA (< 5 %) | 0.59 | 0.63 | 0.68 | undershoot |
| undershoot after 6100 e, 1 nA (< 5 %) | 1.24 | 0.67 | 3.04 | undershoot |
| integrator output X: headroom to VDD - 0.2 V, 6100 e at 0 / 1 nA (design review R2) | 0.36 / 0.25 V | 0.22 / 0.09 V | 0.50 / 0.42 V | undershoot |
| baseline shift, 0 to 1 nA (< 20 mV) | 0.14 | 0.13 | 0.18 | baseline |
| CSA phase margin, worst of 0 and 1 nA (>= 60 deg) | 86.4 | 86.8 | 83.9 | loops |
| integrator phase margin (>= 60 deg) | 100.6 | 101.0 | 98.5 | loops |
| restorer phase margin (>= 60 deg) | 64.8 | 62.8 | 69.2 | loops |
| start-up: SHO within 0.5 mV and OUT within 2 mV of the operating point (<= 500 us) | 264 | 258 | 165 | startup |
| analog power at idle (< 9 uW, tt) | 7.65 uW | | | power |
| calibration cycles, every seed (<= 80) | 80 | 80 | 80 | channel |
| trimmed threshold spread, sigma of 20 seeds (<= 20 e) | 15.8 e | 17.7 e | 20.7 e: **not met** | channel |
| threshold spread before trim, sigma of 20 seeds (printed) | 80 e | 74 e | 97 e | channel |
| hits for one 1640 e photon, every seed (exactly 1) | 1 | 1 | 1 | channel |
| hits in 5 us of baseline, every seed (0) | 0 | 0 | 0 | channel |
| hits for one 6100 e photon, every seed (exactly 1) | 1 | 1 | 1 | channel |
| baseline autocorrelation at 1 / 2 / 4 clocks, .noise (mean of seeds) | 0.64 / 0.26 / -0.03 | 0.72 / 0.40 / 0.06 | 0.52 / 0.12 / -0.06 | channel |
| the same from the calibration transient | 0.64 / 0.24 / -0.14 | 0.71 / 0.35 / -0.06 | 0.53 / 0.09 / -0.17 | channel |
| ENC at 0 nA, a .noise estimate | 35.1 e | 30.0 e | 42.1 e | noise |
| ENC at 1 nA, a .noise estimate (stretch: < 100 e) | 71.0 e | 74.6 e | 69.6 e | noise |
| the leakage's own shot noise against 2q x 1 nA through the channel (design review R7) | 1.04 | 1.04 | 1.04 | noise |
| undershoot at 1 nA, worst of 20 mismatch seeds (< 5 %, own row, design review R5) | 1.37 | | | ratio |
| Mpz : N x Mf current ratio error, sigma of those seeds (printed) | 3.5 % | | | ratio |

The run ends SIGNOFF PASS on core.toml and SIGNOFF OPEN on girnel.toml: every item that failed
stands in signoff/pending. A clean-clone run of the commit before, 7cb3212, had ended SIGNOFF FAIL
on one item: ss_cold seed 13 lost every figure when its bisection deck found no operating point
(gmin stepping ended in NaN, then the transient fallback stopped with "timestep too small"). The
channel bench now runs such a deck once more with the startup deck's solver settings (KLU,
trtol=1); in this run that rerun gave seed 13 its figures (784.7 e).

Items not met or not built are listed in signoff/pending, which the run prints: the trimmed
spread at ff_hot, the restorer's phase margin at one crossing (56.9 deg at ff 1.26 V -20 C;
Corner crossings), a baseline and a noise run of one ss_cold mismatch sample outside CI, the
n-well capacitance that no extraction carries (a `tool:` row, with the core's own rows above
standing in), and the third step's model, calibrator bench, reset test and flow.

The calibrator's statistics over 10,000 seeds a case, from `make calstudy` on the RTL, are in
Calibration of the discriminator threshold: 12.4 / 12.0 / 14.6 e at 0 nA and 29.2 / 32.2 /
26.6 e at 1 nA (tt / ss_cold / ff_hot).

CPU time: one channel seed (two gain runs, .noise, the 22 us calibration transient with d_cosim,
two coarse ramps and an 8-step bisection) took 237 s of CPU on average in that run (248 / 256 /
206 s at tt / ss_cold / ff_hot, 373 s at most), with all 8 cores busy. The channel's spec checks
took 2059 s; the whole CI run took 2146 s (36 minutes) on 8 cores.

## Commands

    make sim CORNER=ss TEMP=-20   # the main job: the whole channel on transistors, calibrator in
                                  # d_cosim; prints gain, peaking time, baseline, trim code, hits
    make check                    # the tests: the project's own tests, then the whole sign-off
                                  # run (what CI runs; `make test` alone runs the quick part)

Also `make noise` (ENC from .noise, an estimate), `make mc SEEDS=20 CORNER=tt` (thresholds over
mismatch seeds, before and after trim), `make layout drc lvs pex` (the drawn core: GDS from the
kit's PCells under build/layout, then the sign-off's DRC, LVS and extraction), `make calstudy`
(the calibrator RTL against a noisy discriminator model, 10,000 seeds a case), `make rtl-bench`
(the calibrator's self-checking bench on the channel model, its reset test in Icarus and the
study's figures), `make flow` (the calibrator through the kit's stock OpenROAD flow at 10 MHz,
timed at the slow and fast corners), `make model-params` (the real-number model fitted at the
three corners, kept in model/params), `make scan` (S-curves and count rate through the model,
written to Scans of the channel model), `make datasheet-plots` (pulse shapes, ENC against
leakage and the supply step) and `make crossings` (the short benches at the crossings of the
ranges). The last four run outside CI, and their results are recorded in doc/.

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
  `make cosim` with ngspice's vlnggen; `rtl/tb/` the calibrator's bench on the model and its
  reset test; `rtl/study/` the calibrator's statistical study.
- `model/`: `channel.sv`, the real-number model of the channel, its parameters at each corner
  (`params/`, written by `make model-params`), and the testbenches and scripts of the scans and
  the datasheet's plots.
- `flow/`: `calibrator.sh`, the calibrator through the stock OpenROAD flow, with its
  configuration and SDC.
- `benches/`: plain ngspice decks (pulse, undershoot, baseline, loops, startup, power, noise,
  ratio, core, and the datasheet's enc_leakage and supply_step), the bench fixture, `channel.py`,
  the calibration bench, and `model.py`, the model's fit and its agreement; `benches/blocks/`:
  each block's own deck.
- `girnel/`: the measurements the benches make (hits, trip points, cycles, the noise split and
  autocorrelations, the model's fits, the scans' thresholds and dead time), with tests in
  `tests/`.
- `signoff/`: the configurations (`girnel.toml`, `core.toml`), the locked limits (unchanged
  copies) and `pending`, the open items. `crossings/`: the crossings' configuration.
- `doc/`: `datasheet.md`, `design_review.rst` (the review table, R1 to R13 and cases 1 to 3),
  `calibration.md`, `crossings.md`, `scan.md` (written by `make scan`), `failures.md` (design
  failures met, with cause and fix, and the attempts on the trimmed spread), and the plots.
- `tests/`: the project's own tests; `tests/cases/` holds inputs written here, `tests/faults/` the
  planted faults (each a patch whose first lines say it is a deliberate test bug).
