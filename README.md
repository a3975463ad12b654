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

Every figure below comes from one run of `signoff run signoff/girnel.toml` (what `make check`
and CI run) on commit 81e7130 (its CI run, on a clean clone), on the schematic with junction areas and estimated wire loads
(no layout is drawn yet), at the three locked corners: tt (1.20 V, 27 C), ss_cold (ss, 1.14 V,
-20 C, wcs passives), ff_hot (ff, 1.26 V, 70 C, bcs passives). Each corner's figure is given. Noise is a .noise estimate.

| row (locked limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.353 | 0.392 | 0.294 | pulse |
| peaking time (150 to 450 ns) | 236 | 281 | 196 | pulse |
| undershoot after 6100 e, 0 nA (< 5 %) | 0.91 | 0.92 | 0.90 | undershoot |
| undershoot after 6100 e, 1 nA (< 5 %) | 0.90 | 1.03 | 1.98 | undershoot |
| integrator output X: headroom to VDD - 0.2 V, 6100 e at 0 / 1 nA (design review R2) | 0.33 / 0.23 V | 0.18 / 0.06 V | 0.48 / 0.40 V | undershoot |
| baseline shift, 0 to 1 nA (< 20 mV) | 0.14 | 0.13 | 0.19 | baseline |
| CSA phase margin, worst of 0 and 1 nA (>= 60 deg) | 87.9 | 88.2 | 85.6 | loops |
| integrator phase margin (>= 60 deg) | 109.0 | 108.9 | 108.3 | loops |
| restorer phase margin (>= 60 deg) | 64.6 | 63.0 | 67.9 | loops |
| start-up: SHO within 0.5 mV and OUT within 2 mV of the operating point (<= 500 us) | 131 | 258 | 101 | startup |
| start-up flag FAST released at | 79 us | 79 us | 50 us | startup |
| analog power at idle (< 9 uW, tt) | 7.65 uW | | | power |
| calibration cycles, every seed (<= 80) | 78 | 78 | 78 | channel |
| trimmed threshold spread, sigma of 20 seeds (<= 20 e) | 28.6 e | 26.6 e | 30.3 e | channel: **not met** (signoff/pending) |
| threshold spread before trim, sigma of 20 seeds (printed) | 111 e | 107 e | 131 e | channel |
| hits for one 1640 e photon (exactly 1; also in every one of the 60 seeds) | 1 | 1 | 1 | channel |
| hits in 5 us of baseline (0) | 0 | 0 | 0 | channel |
| hits for one 6100 e photon (exactly 1) | 1 | 1 | 1 | channel |
| ENC at 0 nA, a .noise estimate | 35.7 e | 30.4 e | 43.0 e | noise |
| ENC at 1 nA, a .noise estimate (stretch: < 100 e) | 69.8 e | 73.7 e | 68.7 e | noise |
| the leakage's own shot noise against 2q x 1 nA through the channel (design review R7) | 1.04 | 1.04 | 1.04 | noise |

Rows not met yet and parts not built yet are listed in signoff/pending, which the sign-off run
prints; among them the trimmed threshold spread (above), the drawn core, the real-number model,
the calibrator's own bench, reset test and flow, and the planted faults that wait for those.

CPU time: one channel-bench seed (gain runs, .noise, the 22 us calibration transient with
d_cosim, two trip points) takes 153 s of CPU (mean over 63 runs, 203 s at most); the whole CI run took 1365 s (23 minutes) on 8 cores.

## Commands

    make sim CORNER=ss TEMP=-20   # the main job: the whole channel on transistors, calibrator in
                                  # d_cosim; prints gain, peaking time, baseline, trim code, hits
    make check                    # the tests: the project's own tests, then the whole sign-off
                                  # run (what CI runs; `make test` alone runs the quick part)

Also `make noise` (ENC from .noise, an estimate), `make mc SEEDS=20 CORNER=tt` (thresholds over
mismatch seeds, before and after trim). `make layout drc lvs pex scan` are not built yet and say so.

The project needs `signoff`, the sign-off tool installed on this machine (with ngspice 45 with
d_cosim, Verilator and the IHP SG13G2 kit under $PDK_ROOT). `make check` ends with its verdict:
only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means every item that failed is on the
list of open items, signoff/pending, which the run prints.

## Layout of the project

- `cells/`: one block a file, hand-written SPICE with the reason for each size beside the device
  (`bias`, `preamp`, `shaper`, `disc`, `trimdac`), and `channel.spice`, the level above.
- `rtl/`: `calibrator.sv` (synthesisable) and `calibrator_cosim.sv`, its d_cosim wrapper, built by
  `make cosim` with ngspice's vlnggen.
- `benches/`: plain ngspice decks (pulse, undershoot, baseline, loops, startup, power, noise), the
  bench fixture, and `channel.py`, the calibration bench; `benches/blocks/`: each block's own deck.
- `girnel/`: the measurements the channel bench makes (hits, trip points, cycles), with tests in
  `tests/`.
- `signoff/`: the configuration (`girnel.toml`), the locked limits (`girnel.limits.toml`, an
  unchanged copy) and `pending`, the open items.
- `docs/`: `review.md` (the review table: the design review's findings R1 to R8 and their tests),
  `failures.md` (design failures met, with cause and fix, and the attempts on rows still missed);
  `doc/design_review.rst`: the second review's cases and how they stand.
- `tests/`: the project's own tests; `tests/cases/` holds inputs written here, `tests/faults/` the
  planted faults (each a patch whose first lines say it is a deliberate test bug).
