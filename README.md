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
and CI run) on commit RUN_COMMIT, on the schematic with junction areas and estimated wire loads
(no layout is drawn yet), at the three locked corners: tt (1.20 V, 27 C), ss_cold (ss, 1.14 V,
-20 C, wcs passives), ff_hot (ff, 1.26 V, 70 C, bcs passives). Where a row holds at every
corner, the worst corner's figure is given, and the range. Noise is a .noise estimate.

RESULTS_ROWS

Rows not met yet and parts not built yet are listed in signoff/pending, which the sign-off run
prints; among them the trimmed threshold spread (above), the drawn core, the real-number model,
the calibrator's own bench, reset test and flow, and the planted faults that wait for those.

CPU time: one channel-bench seed (gain runs, .noise, the 22 us calibration transient with
d_cosim, two trip points) takes SEED_CPU s of CPU; the whole CI run took CI_TIME on 8 cores.

## Commands

    make check          # the tests, then the whole sign-off run (what CI runs)
    make sim CORNER=ss TEMP=-20   # the whole channel on transistors, calibrator in d_cosim:
                                  # gain, peaking time, baseline, trim code, hits
    make test           # the project's own tests (measurement code), quick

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
- `docs/`: `review.md` (the design review's findings and their tests), `failures.md` (design
  failures met, with cause and fix).
