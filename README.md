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
signoff/core.toml, then on signoff/girnel.toml) on a clean clone of commit eea8250, with an empty
HOME, at the three locked corners: tt (1.20 V, 27 C), ss_cold (ss, 1.14 V, -20 C, wcs passives),
ff_hot (ff, 1.26 V, 70 C, bcs passives). Every channel bench simulates the preamp and shaper from
their extraction (Magic, capacitance only) and the bias bank, discriminator and trim DAC from
their schematics with junction areas and estimated wire loads. Noise is a .noise estimate. The
datasheet (Girnel pixel channel) gives the same figures with their minimum, typical and maximum.

### The drawn core (signoff/core.toml, extracted preamp and shaper): SIGNOFF PASS

DRC zero and an LVS match on both cells; preamp 6,039 um2, shaper 23,307 um2. Run:
`signoff run signoff/core.toml -j 1` on the circuits of commit 59cc23c (the first run of eea8250
gave 0.330 / 0.371 / 0.272 V/fC before the gain was made flat against leakage).

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| core gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.350 | 0.399 | 0.288 |
| core peaking time (150 to 450 ns) | 281 | 326 | 231 |
| the same gain with Rf's n-well on X (design review R10, own row) | 0.344 | 0.396 | 0.281 |
| the same peaking time with the n-well | 321 | 371 | 266 |

### The channel (signoff/girnel.toml)

The source column says what was simulated: the extracted core (E), the calibrator's RTL in logic
simulation (RTL), the routed calibrator (flow), or the real-number model against E (M vs E).

| row (locked limit) | tt | ss_cold | ff_hot | source | bench |
|---|---|---|---|---|---|
| gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.330 | 0.371 | 0.272 | E | pulse |
| peaking time (150 to 450 ns) | 266 | 311 | 221 | E | pulse |
| undershoot after 6100 e, 0 nA (< 5 %) | 0.59 | 0.63 | 0.68 | E | undershoot |
| undershoot after 6100 e, 1 nA (< 5 %) | 1.24 | 0.67 | 3.04 | E | undershoot |
| integrator output X: headroom to VDD - 0.2 V, 6100 e at 0 / 1 nA (design review R2) | 0.36 / 0.25 V | 0.22 / 0.09 V | 0.50 / 0.42 V | E | undershoot |
| baseline shift, 0 to 1 nA (< 20 mV) | 0.14 | 0.13 | 0.18 | E | baseline |
| CSA phase margin, worst of 0 and 1 nA (>= 60 deg) | 86.4 | 86.8 | 83.9 | E | loops |
| integrator phase margin (>= 60 deg) | 100.6 | 101.0 | 98.5 | E | loops |
| restorer phase margin (>= 60 deg) | 64.8 | 62.8 | 69.2 | E | loops |
| start-up: SHO within 0.5 mV and OUT within 2 mV of the operating point (<= 500 us) | 264 | 258 | 165 | E | startup |
| analog power at idle (< 9 uW, tt) | 7.65 uW | | | E | power |
| calibration cycles, every seed (<= 80) | 80 | 80 | 80 | E | channel |
| trimmed threshold spread, sigma of 20 seeds (<= 20 e) | 15.8 e | 17.7 e | 20.7 e: **not met** | E | channel |
| threshold spread before trim, sigma of 20 seeds (printed) | 80 e | 74 e | 97 e | E | channel |
| hits for one 1640 e photon, every seed (exactly 1) | 1 | 1 | 1 | E | channel |
| hits in 5 us of baseline, every seed (0) | 0 | 0 | 0 | E | channel |
| hits for one 6100 e photon, every seed (exactly 1) | 1 | 1 | 1 | E | channel |
| ENC at 0 nA, a .noise estimate | 35.1 e | 30.0 e | 42.1 e | E | noise |
| ENC at 1 nA, a .noise estimate (stretch: < 100 e) | 71.0 e | 74.6 e | 69.6 e | E | noise |
| undershoot at 1 nA, worst of 20 mismatch seeds (< 5 %, own row, design review R5) | 1.37 | | | E | ratio |
| Mpz : N x Mf current ratio error, sigma of those seeds (printed) | 3.5 % | | | E | ratio |
| model peak error at 1000, 3000, 5000 e, 0 and 1 nA, worst (< 5 %) | 0.86 % | 0.94 % | 1.47 % | M vs E | model |
| calibrator bench failures, 10,000 seeds, a third reset mid-search (0) | 0 | | | RTL | rtl |
| unknown outputs after reset, Icarus (0) | 0 | | | RTL | rtl |
| detailed-route violations (0) | 0 | | | flow | flow |
| worst slack at 10 MHz, 5 % derate, slow / fast Liberty (>= 0 ns) | 0.568 / 0.176 ns | | | flow | flow |

### Gain against leakage (second generation)

The pole-zero block was changed so that the gain no longer rises with the sensor's leakage: Cf is
two MIM units (10 fF) and Cpz is N of them with N = 56, 38 balance units of Mf's device sit on
OUT with their drains on VDD, and C2 is 33 fF (doc/failures.md, Second generation: gain against
leakage, gives the mechanism). The figures below are for the circuits of commit 59cc23c, from
`signoff sim signoff/girnel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 1` on the
extracted preamp and shaper; the rest of this section's tables still hold the run of eea8250.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| gain, 1640 e, 0 nA (V/fC) | 0.350 | 0.399 | 0.288 | pulse |
| gain, 1640 e, 1 nA (V/fC) | 0.350 | 0.401 | 0.285 | pulse |
| gain change, 0 to 1 nA (+-3 %) | -0.13 % | +0.46 % | -1.08 % | pulse |
| gain change over 20 mismatch seeds | -2.0 to +2.3 % (sigma 1.16 %) | | | pulse, `--samples 20` |
| peaking time, 0 / 1 nA (ns) | 281 / 301 | 326 / 351 | 231 / 251 | pulse |
| undershoot after 6100 e, 0 / 1 nA (%) | 0.62 / 0.66 | 0.65 / 0.77 | 0.61 / 0.62 | undershoot |
| X's headroom to VDD - 0.2 V, 6100 e, 0 / 1 nA (V) | 0.351 / 0.349 | 0.217 / 0.212 | 0.487 / 0.489 | undershoot |
| baseline shift, 0 to 1 nA (mV) | 0.15 | 0.14 | 0.20 | baseline |
| phase margin, CSA / integrator / restorer (deg) | 110.8 / 109.0 / 64.5 | 110.0 / 114.3 / 62.3 | 108.2 / 103.0 / 69.0 | loops |
| start-up (us) | 264 | 258 | 165 | startup |
| analog power (uW) | 7.65 | 7.00 | 8.66 | power |
| ENC at 0 / 1 nA, a .noise estimate (e) | 35.8 / 78.5 | 30.6 / 82.7 | 42.9 / 76.2 | noise |
| undershoot at 1 nA, worst of 20 mismatch seeds (< 5 %) | 0.89 % | | | ratio, `--samples 20 -j 2` |
| Mpz : N x Mf current ratio error, sigma of those seeds | 4.7 % | | | ratio |

`make strays` prints the extracted capacitances that set the ratio: Cf 9.40 fF drawn with 0.39 fF
of IN and FB wiring to OUT beside it, Cpz 526.3 fF drawn with 14.05 fF of OUT to SHI wiring, so
Cpz/Cf is 56 drawn and 55.2 extracted against Mpz/Mf = 56. The preamp grew from 3,512 to
6,039 um2. ENC at 1 nA rose from ~71 to ~79 e, and the model's parameters (model/params) and the
channel bench's figures (spread, threshold at 1 nA) are not rerun on these circuits yet.
The planted fault of the gain row now draws Cpz as 2N Cf (224 units); on a copy of the project
with it applied, the pulse bench gives 0.511 / 0.606 / 0.405 V/fC (tt / ss_cold / ff_hot), so the
gain row catches it at two corners (pulse runs, not the sign-off's own fault run). The full
`signoff run signoff/girnel.toml` was not run on these circuits.

The model beside the extracted core. In the E columns, gain and peaking time at 1 nA come from
the model bench's transistor runs (`make model-params` at commit cb2ed01, the same fit the
sign-off makes), and the rest from the run above. The M columns come from the fitted model in
Icarus (model, not transistors):

| figure | tt E | tt M | ss_cold E | ss_cold M | ff_hot E | ff_hot M |
|---|---|---|---|---|---|---|
| gain, 1640 e, 0 nA (V/fC) | 0.330 | 0.329 | 0.371 | 0.370 | 0.272 | 0.272 |
| gain, 1640 e, 1 nA (V/fC) | 0.392 | 0.390 | 0.441 | 0.440 | 0.320 | 0.316 |
| peaking time, 0 nA (ns) | 266 | 268 | 311 | 310 | 221 | 222 |
| peaking time, 1 nA (ns) | 291 | 268 | 326 | 310 | 251 | 220 |
| undershoot after 6100 e, 0 / 1 nA (%) | 0.59 / 1.24 | 0.56 / 1.37 | 0.63 / 0.67 | 0.60 / 0.75 | 0.68 / 3.04 | 0.64 / 3.10 |
| ENC at 0 / 1 nA (e) | 35.1 / 71.0 | 34.3 / 70.7 | 30.0 / 74.6 | 29.4 / 74.5 | 42.1 / 69.6 | 41.0 / 69.1 |

The model keeps the zero-leakage pulse shape at 1 nA, and its noise leaves out what .noise finds
below 30 kHz (the restorer's own band), so its ENC reads ~2 % low.

Both configurations' planted faults are caught: on the core, a layout slip that straps a third
unit of the Mf/Mpz array to FB (LVS); on the channel, Cpz of 2N units of Cf (gain row), Rf's n-well tied to VSS (undershoot
row; the model's gain and shape move with it) and a calibrator whose counted passes step against
the count (calibrator bench, 6616 failures).

The run ends SIGNOFF PASS on core.toml and SIGNOFF OPEN on girnel.toml: every item that failed
stands in signoff/pending, and the only row that failed is the trimmed spread at ff_hot (20.7 e
against 20 e, after six recorded attempts). The list also holds the restorer's phase margin at one
crossing (56.9 deg at ff 1.26 V -20 C; Corner crossings), a baseline and a noise run of one
ss_cold mismatch sample outside CI, and the n-well capacitance that no extraction carries (a
`tool:` row, with the core's own rows above standing in).

The calibrator's statistics over 10,000 seeds per case, from the study on the RTL (printed by the
rtl bench), are in Calibration of the discriminator threshold: 12.4 / 12.0 / 14.6 e at 0 nA and
29.2 / 32.2 / 26.6 e at 1 nA (tt / ss_cold / ff_hot).

CPU time: one channel seed (two gain runs, .noise, the 22 us calibration transient with d_cosim,
two coarse ramps and an 8-step bisection) took 191 s of CPU on average in that run (195 / 207 /
175 s at tt / ss_cold / ff_hot, 284 s at most), with all 8 cores busy. The channel's spec checks,
with the model, rtl and flow benches beside them, took 1873 s, the three planted faults 142 s,
and the whole CI run 2066 s (34 minutes) on 8 cores.

## Commands

    make sim CORNER=ss TEMP=-20   # the main job: the whole channel on transistors, calibrator in
                                  # d_cosim; prints gain, peaking time, baseline, trim code, hits
    make check                    # the tests: the project's own tests, then the whole sign-off
                                  # run (what CI runs; `make test` alone runs the quick part)

Also `make noise` (ENC from .noise, an estimate), `make mc SEEDS=20 CORNER=tt` (thresholds over
mismatch seeds, before and after trim), `make layout drc lvs pex` (the drawn core: GDS from the
kit's PCells under build/layout, then the sign-off's DRC, LVS and extraction), `make calstudy`
(the calibrator RTL against a noisy discriminator model, 10,000 seeds per case), `make rtl-bench`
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
