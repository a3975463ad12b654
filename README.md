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
                                          +-------v----v-------+
                 TRIM[4:0] --> [trimdac]->| disc: PMOS pair,   |--> HIT
                    ^                     | loads at half the  |
                    |                     | latch ratio, second|
                    |                     | stage, comparator  |
                    |                     +--------------------+
              [calibrator, SV] <-- HIT (2-flop synchroniser); CLK 10 MHz, RST_N, DONE
```

The column: one bias bank at the foot sends each pixel its line currents, which the pixel's own
diodes turn into its bias; each pixel has a test-pulse capacitor on IN and the pixel logic
(calibrator and 12-bit counter), read out as one chain. Its benches run four pixels at the far end
of a 256-pixel column on transistors with their logic in d_cosim, and the whole column on the
model.

```
 IBIAS -> [column_bias] -> [column_output] x K --- line currents (IBN ICN IBP ICP IBND IBPD IPAREF)
                                                    |
   +-----------------------------------------------v--------------------------------------+
   | pixel k: [pixel_bias] diodes -> preamp, shaper, disc, trimdac; [testpulse] Ctest on IN |
   |          <- TP (global), TPEN          HIT -> [pixel logic, SV]: calibrator + counter |
   +------------------------------------------------------------------------ DIN -> DOUT --+
                                         SHUTTER, READ, CLK, RST_N (global)    chained k -> k+1
```

The technique the channel rests on is translinear pole-zero cancellation: Mpz, 2N copies of Mf's
unit device sharing its gate and source, and Cpz = N*Cf carry N times the CSA's feedback current
into the shaper, so the shaper sees a clean charge N*Q whatever Mf's nonlinear reset does, and
the leakage's N-fold DC copy is absorbed by the baseline restorer.

## Results

The figures below come from one run of `.ci/run` (`make check`: the project's tests, then
`signoff run` on signoff/core.toml and on signoff/girnel.toml) on a clean clone of commit
ecc3fd4, with an empty HOME, at the three locked corners: tt (1.20 V, 27 C), ss_cold (ss, 1.14 V,
-20 C, wcs passives), ff_hot (ff, 1.26 V, 70 C, bcs passives). Every channel bench simulates the
preamp and shaper from their extraction (Magic, capacitance only) and the bias bank,
discriminator and trim DAC from their schematics with junction areas and estimated wire loads;
the column's benches do the same with the column's cells. Noise is a .noise estimate. The
datasheet (Girnel pixel channel) gives every other figure, with its minimum, typical and
maximum, and the model beside the transistors.

### The drawn core (signoff/core.toml): SIGNOFF PASS

DRC zero and an LVS match on both cells; preamp 6,039 um2, shaper 24,690 um2.

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| core gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.363 | 0.421 | 0.294 |
| core peaking time (150 to 450 ns) | 291 | 341 | 241 |
| the same gain with Rf's n-well on X (design review R10, own row) | 0.358 | 0.419 | 0.289 |
| the same peaking time with the n-well | 331 | 386 | 276 |

### The channel (signoff/girnel.toml): SIGNOFF OPEN

The source column says what was simulated: the extracted core (E), the calibrator's RTL in logic
simulation (RTL), the routed pixel logic (flow), or the real-number model against E (M vs E).
Rows marked "own" hold the second generation's budgets; the rest are locked.

| row (limit) | tt | ss_cold | ff_hot | source | bench |
|---|---|---|---|---|---|
| gain, 1640 e at 0 nA (0.25 to 0.5 V/fC) | 0.363 | 0.421 | 0.294 | E | pulse |
| peaking time (150 to 450 ns) | 291 | 341 | 241 | E | pulse |
| gain change, 0 to 1 nA (own, +-3 %) | -0.51 % | -0.06 % | -1.22 % | E | pulse |
| gain change over 20 mismatch seeds (own, +-3 %) | -2.04 to +2.05 % | | | E | pulse |
| undershoot after 6100 e, 0 nA, discriminator idle (< 5 %) | 0.82 | 0.62 | 0.59 | E | undershoot |
| undershoot after 6100 e, 1 nA, discriminator idle (< 5 %) | 1.26 | 0.95 | 0.99 | E | undershoot |
| baseline shift, 0 to 1 nA (< 20 mV) | 0.15 | 0.15 | 0.21 | E | baseline |
| CSA phase margin, worst of 0 and 1 nA (>= 60 deg) | 111.1 | 110.7 | 107.2 | E | loops |
| integrator phase margin (>= 60 deg) | 103.8 | 107.3 | 98.5 | E | loops |
| restorer phase margin (>= 60 deg) | 63.5 | 61.4 | 67.9 | E | loops |
| start-up after a 1 us supply ramp: SHO within 0.5 mV and OUT within 2 mV of the operating point (<= 500 us) | 279 | 272 | 205 | E | startup |
| analog power at idle (< 9 uW, tt) | 8.30 uW | | | E | power |
| the same against the budget (own, <= 8.5 uW) | 8.30 uW | | | E | power |
| disc first-stage time constant (own, <= 60 ns) | 29.1 | 16.2 | 42.7 | E | disc |
| short pulse's first hit less the static trip (own, within 30 e) | +1.5 e | -25.0 e | +27.6 e | E | pulse_threshold |
| calibration cycles, every seed (<= 80) | 80 | 80 | 80 | E | channel |
| trimmed threshold spread, sigma of 20 seeds (<= 20 e) | 15.3 e | 14.9 e | 19.1 e | E | channel |
| the same with margin (own, <= 15 e) | 15.3 e: **not met** | 14.9 e | 19.1 e: **not met** | E | channel |
| gain mismatch, sigma/mean of 20 seeds (own, <= 0.8 %) | 0.51 % | 0.71 % | 0.52 % | E | channel |
| threshold spread before trim, sigma of 20 seeds (printed) | 74 e | 74 e | 80 e | E | channel |
| hits for one 1640 e photon, every seed (exactly 1) | 1 | 1 | 1 | E | channel |
| hits in 5 us of baseline, every seed (0) | 0 | 0 | 0 | E | channel |
| hits for one 6100 e photon, every seed (exactly 1) | 1 | 1 | 1 | E | channel |
| ENC at 1 nA, a .noise estimate, discriminator idle (stretch: < 100 e) | 78.6 e | 82.5 e | 76.4 e | E | noise |
| undershoot at 1 nA, worst of 20 mismatch seeds, discriminator idle (< 5 %, own row, design review R5) | 1.91 | | | E | ratio |
| model peak error at 1000, 3000, 5000 e, 0 and 1 nA, worst (< 5 %) | 0.43 % | 0.37 % | 0.37 % | M vs E | model |
| calibrator bench failures, 10,000 seeds, a third reset mid-search, and the 16-pixel column bench read out through the chain (0) | 0 | | | RTL | rtl |
| unknown outputs after reset, Icarus (0) | 0 | | | RTL | rtl |
| detailed-route violations (0) | 0 | | | flow | flow |
| worst slack at 10 MHz, 5 % derate, slow / fast Liberty (>= 0 ns) | 0.273 / 0.056 ns | | | flow | flow |
| column: pixel 256 at the far end against pixel 1 at the foot, worst current (own, within 10 %) | 0.26 % | no operating point: **not met** | 0.26 % | E | column_bias |
| column: the pixel's analog power with its share of the bank (own, < 9 uW, tt) | 8.11 uW | | | E | column_bias |
| column: OUT - IN at its highest through a 4 kHz test-pulse train (own, <= 0 mV) | -133.8 | -111.3 | -150.8 | E | testpulse |
| column: hits in three neighbours for a 6100 e photon in pixel 254, 2 seeds (own, 0) | 0 | | | E + RTL | column |
| column: hits in pixel 254 for its photon, 2 seeds (own, exactly 1) | 1 | | | E + RTL | column |
| column: counts read through the chain against those sent, 2 seeds (own, 0 errors) | 0 | | | E + RTL | column |

The planted faults are caught: on the core, a layout slip that straps a third unit of the
Mf/Mpz array to FB (LVS); on the channel, Cpz of 2N units of Cf (gain row), Rf's n-well tied to
VSS (undershoot row; the model's gain and shape move with it), a calibrator whose counted passes
step against the count, and a hit counter that wraps at 4095 instead of saturating (logic bench).
The four channel faults took 456 s.

What failed stands in signoff/pending with its reason and best figure: the trimmed spread held to
15 e (19.1 e at ff_hot; in the channel bench's breakdown of that corner in the run of commit
4cc22bd, the code's residual is 20 e and the gain term 4 e), and the column's
far-end currents at ss_cold, where the column_bias bench finds no operating point (0.26 % at tt
and ff_hot). The list also holds the trim range (the mean code sits 2 to 3.5 codes above 16), the
CI time, the restorer's margin at two crossings, short hits near the threshold that the pixel's
level synchroniser misses (found in the model's column), the calibration at once against alone
with injected noise, the n-well capacitance that no extraction carries (a `tool:` row, with the
core's own rows standing in), the pixel's line filters' area, the logic's area (3,411 against
2,500 um2) and the pixel tile.

CPU time: one channel seed (two gain runs, .noise, the 21 us calibration transient with d_cosim,
two coarse ramps and a 5-step bisection) took 375 s of CPU on average in this run, against 295 s
in the run of commit 85c1f09, 217 s in that of commit e488a94 and 156 to 172 s in runs of the
same circuits made on a quieter machine. The column bench took 644 and 560 s a seed, and started
only after the channel's runs, in the order the configuration lists the benches. The channel's
spec checks, with the column's, the model, rtl and flow benches beside them, took 4267 s, the
four planted faults 456 s, and the whole CI run 4857 s (81 minutes) on 8 cores, against 2738 s
(46 minutes) in the run of commit 0095de8 and the 30 minutes aimed at; a machine half as fast
needs about twice that, over the 120 minutes allowed.

## Known issues

The sign-off's DRC (the kit's KLayout deck) reads two rule forms of the kit's layout rules more
leniently than they are written, and passes a layout that breaks them. Beside a metal line wider
than 0.39 um (0.30 um on Metal1) over a run of more than 1.0 um the space must be 0.24 um (0.22
um), and its check of that space is shielded by the wide line's own edge (M1.e to M5.e). Every
part of an N+ Activ outside an n-well must lie within 20 um of a substrate tie, and it asks only
that some part of it does (LU.b). Its DRC row alone therefore says nothing of these two rules.
`make rules` (layout/rules.py, which `make check` runs before the sign-off) checks both as
written on the preamp and the shaper, and fails CI on any marker. On the layout as it stands it
finds none, so core:drc:shaper/M5.e and core:drc:shaper/LU.b are not open.

## Commands

    make sim CORNER=ss TEMP=-20   # the main job: the whole channel on transistors, calibrator in
                                  # d_cosim; ends with a table of gain, peaking time, baseline,
                                  # trim code, cycles and hits, and the netlists it simulated
    make check                    # the tests: the project's own tests, then the whole sign-off
                                  # run (what CI runs; `make test` alone runs the quick part)

Every target that simulates the channel builds what it needs first (the drawn core's GDS, and the
calibrator's d_cosim library). Also `make noise` (ENC from .noise, an estimate), `make mc SEEDS=20
CORNER=tt` (each seed's threshold before and after trim, its gain term and the code's residual,
the mean code and the range left on each side), `make layout drc lvs pex` (the drawn core: GDS
from the kit's PCells under build/layout, then the sign-off's DRC, LVS and extraction),
`make rules` (the two rule forms of Known issues, as written, on both cells),
`make strays` (the extracted Cf and Cpz beside their wiring strays and the ratio they set),
`make mismatch-groups` (the gain's mismatch with one group of devices varying at a time),
`make calstudy` (the calibrator RTL against a noisy discriminator model, 10,000 seeds per case),
`make rtl-bench` (the calibrator's self-checking bench on the channel model, the column bench of 16
pixels read out through the chain, the reset test in Icarus and the study's figures), `make flow` (the pixel logic through the kit's stock OpenROAD flow
at 10 MHz, timed at the slow and fast corners, with its area), `make model-params` (the real-number model fitted
at the three corners, kept in model/params), `make -j 2 scan` (S-curves and count rate through the
model, one pixel at a time and a 256-pixel column read out through the chain, written to Scans of
the channel model), `make datasheet-plots` (ENC against leakage, the
supply step and the short-pulse threshold on transistors, and the datasheet's plots) and
`make crossings` (the short benches at the crossings of the ranges) and `make column-calibration`
(the four transistor pixels of the column bench calibrating each alone and then all at once, on
two mismatch seeds). The last five run outside CI, and their results are recorded in doc/.

CPU measured with all 8 cores busy in the run of commit 85c1f09 (seconds of CPU per run): the
channel bench 295 per seed, the column bench 530 to 550 per seed; pulse about 35 per run, pulse_threshold about
150, disc 90; column_bias 40 to 100 per corner (250 at ss_cold, where it finds no point), testpulse
about 65 per corner. Outside CI, `make sim` takes about 3.5 minutes, `make mc SEEDS=20` about 10 minutes on 8
cores, `make model-params` 6 minutes, `make calstudy` 75 s, `make crossings` about 20 minutes
`make -j 2 scan` 26 minutes (2,520 s of CPU, ~600 s for each corner's 256-pixel column) and
`make column-calibration` 15 minutes (850 to 880 s of CPU a seed) on two cores.

The project needs `signoff`, the sign-off tool installed on this machine (with ngspice 45 with
d_cosim, Verilator and the IHP SG13G2 kit under $PDK_ROOT). `make check` ends with its verdict:
only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means every item that failed is on the
list of open items, signoff/pending, which the run prints. The tests and `make rules` need
pytest, NumPy and KLayout's Python module (.ci/run installs them); `make datasheet-plots` and
`make scan` also need Matplotlib.

## Layout of the project

- `cells/`: one block per file, hand-written SPICE with the reason for each size beside the device
  (`bias`, `preamp`, `shaper`, `disc`, `trimdac`), and `channel.spice`, the level above; the
  column's cells (`column_bias`, `column_output`, `pixel_bias`, `testpulse`) and its levels
  (`pixel.spice`, `column.spice`: pixel 1 at the foot and pixels 253 to 256 at the far end of a
  256-pixel column, the rest as rail and line loads).
- `layout/`: `core.py`, the KLayout script that draws `preamp` and `shaper` from the kit's
  PCells, `rules.py`, the check of two rule forms as the kit writes them (Known issues), and
  `png.py`, which renders doc/img/preamp.png and doc/img/shaper.png.
- `rtl/`: `pixel.sv` (the pixel's logic: the calibrator and the hit counter read out as a chain)
  and `calibrator.sv` (synthesisable), `calibrator_cosim.sv`, the d_cosim wrapper of one pixel's
  logic, and `column_cosim.sv`, four pixels' logic as one chain, built by `make cosim` with
  ngspice's vlnggen; `rtl/tb/` the calibrator's bench and the column's bench on the model and
  the reset test; `rtl/study/` the calibrator's statistical study.
- `model/`: `channel.sv`, the real-number model of the channel, its parameters at each corner
  (`params/`, written by `make model-params`), and the testbenches and scripts of the scans and
  the datasheet's plots.
- `flow/`: `pixel.sh`, the pixel logic through the stock OpenROAD flow, with its
  configuration, SDC and power grid.
- `benches/`: plain ngspice decks (pulse, undershoot, baseline, loops, startup, power, noise,
  ratio, core, disc, pulse_threshold, the datasheet's enc_leakage and supply_step, and the
  column's column_bias and testpulse), the bench fixture, `channel.py`, the calibration bench,
  `column.py`, four pixels of the column with their logic, `model.py`, the model's fit and its
  agreement, and `mismatch_groups.py`;
  `benches/blocks/`: each block's own deck.
- `girnel/`: the measurements the benches make (hits, trip points, cycles, the noise split and
  autocorrelations, the model's fits, the scans' thresholds and dead time), with tests in
  `tests/`; `girnel/sim_table.py` prints make sim's table, `girnel/mc_table.py` make mc's list.
- `mk/`: the make fragments of the cosim library, the calibrator's study and logic benches and
  the crossings.
- `signoff/`: the configurations (`girnel.toml`, `core.toml`), the locked limits (unchanged
  copies) and `pending`, the open items. `crossings/`: the crossings' configuration.
- `doc/`: `datasheet.md`, `design_review.rst` (the review table, R1 to R18 and cases 1 to 3),
  `calibration.md`, `crossings.md`, `scan.md` (written by `make scan`), `failures.md` (design
  failures met, with cause and fix, and the attempts on the trimmed spread), and the plots.
- `tests/`: the project's own tests; `tests/cases/` holds inputs written here, `tests/faults/` the
  planted faults (each a patch whose first lines say it is a deliberate test bug).
