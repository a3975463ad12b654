# Girnel pixel channel

Girnel is a photon-counting pixel channel for hybrid X-ray detectors on IHP SG13G2, with the
sg13_lv devices only. A hole-collecting sensor of about 50 fF delivers its charge to IN, and the
channel gives one full-swing HIT pulse for each photon above a global threshold. At power-up a
synthesisable calibrator trims the discriminator of each channel in 80 clocks of 10 MHz, so
that every pixel of a matrix counts 5.9 keV photons (1640 e) at one threshold, set at 820 e.
The channel draws 8.6 uW at 1.2 V.

![Pulse shapes](img/pulse.png)

## Block diagram

```
 sensor                                                              VTH (global)
 50 fF, ILEAK --IN--> [preamp: CSA, Mf, Mpz/Cpz] --SHI--> [shaper: Rf||Cfs, R2C2, restorer] --SHO--> [disc] --> HIT
                                                                                   VREF ^          ^ TRIMP/TRIMN
 IBIAS --> [bias bank: stage currents, IPA, VGF, start-up timer]                             [trimdac] <-- TRIM[4:0]
                                                                                                  ^
 CLK 10 MHz, RST_N --> [calibrator] <-- HIT ---------------------------------------------- DONE -+
```

The preamplifier is a cascoded PMOS-input charge-sensitive amplifier. Its feedback transistor Mf
gives IN its DC path and sinks the leakage. The pole-zero block places Mpz, 2N copies of Mf's
unit device, across Cpz = N Cf, so the shaper receives the charge N Q with no slow tail, and the
leakage's N-fold copy goes to the baseline restorer (translinear pole-zero cancellation). Cf is
two MIM units and N = 56. Balance units of Mf's device on OUT, with their drains on VDD, give
OUT's own capacitance a conductance in Mf's ratio, so the gain does not move with leakage. The
shaper is a cascoded integrator with an rhigh Rf and a MIM Cfs, a passive R2C2 pole, and a slow
OTA restorer that holds SHO at VREF. The discriminator is a PMOS pair with a cross-coupled load
at half the latch ratio (no hysteresis), input capacitors that offset the pair's extra load on
SHO near balance, a second cross-coupled stage, a current comparator and a
starved output inverter, trimmed by a 5-bit binary current DAC.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| IBIAS | input | bench current, 500 nA into the bias bank |
| IN | input | sensor node (holes), 50 fF nominal, leakage 0 to 1 nA |
| VREF | input | reference and baseline level, 0.27 V, through up to 10 kohm |
| VTH | input | global threshold, VREF + 820 e x G during counting, VREF during calibration |
| T0 to T4 | input | trim code, from the calibrator (code 16 is mid-scale, no trim) |
| HIT | output | one full-swing pulse per photon, about 20 fF load |
| CLK | input | calibrator clock, 10 MHz |
| RST_N | input | calibrator reset, asserted asynchronously. Release it only after the channel has settled, which after a slow supply ramp is much later than the start-up time |
| DONE | output | high from clock 80 after the release of RST_N; the code then holds |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.20 | 1.26 | V |
| temperature | -20 | 27 | 70 | C |
| bench current IBIAS | | 500 | | nA |
| sensor capacitance | | 50 | | fF |
| sensor leakage | 0 | | 1 | nA |
| VREF | | 0.27 | | V |
| calibrator clock | | 10 | | MHz |

## Electrical characteristics

Minimum, typical and maximum are the three locked corners: ss_cold (ss, 1.14 V, -20 C, wcs
passives), tt (1.20 V, 27 C) and ff_hot (ff, 1.26 V, 70 C, bcs passives). The typical column is
tt; minimum and maximum are the smallest and largest of the three. Sources:

- **E**: the extracted core (preamp and shaper from Magic, capacitance only) with the bias
  bank, discriminator and trim DAC as schematics with junction areas and wire estimates. Run:
  `.ci/run` on a clean clone of commit e488a94 (with the stacked bias master), unless the row
  names another; rows marked cefd404 come from the clean-clone run of that commit and were not
  rerun on the stacked master, whose copies run ~4 % lower.
- **E, sweep**: the same netlists through the enc_leakage and supply_step benches
  (`make datasheet-plots`), run at the three corners on the circuits of that commit.
- **M**: the real-number model with each corner's fit (`make model-params` on the circuits of that
  commit), `make scan`.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain at SHO | 1640 e, 0 nA | 0.294 | 0.363 | 0.421 | V/fC | E |
| gain change | 1640 e, 0 to 1 nA | -1.22 | -0.50 | -0.05 | % | E; -2.04 to +2.06 % over 20 mismatch seeds at tt |
| peaking time | 1640 e, 0 nA, from the start of the 10 ns pulse | 241 | 296 | 341 | ns | E |
| undershoot after 6100 e | 0 nA, VTH far above the pulse (discriminator idle) | 0.59 | 0.81 | 0.81 | % | E |
| undershoot after 6100 e | 1 nA, discriminator idle | 0.95 | 1.25 | 1.25 | % | E |
| baseline shift | leakage 0 to 1 nA | 0.15 | 0.15 | 0.21 | mV | E |
| X headroom to VDD - 0.2 V | 6100 e, 0 and 1 nA | 0.19 | 0.34 | 0.48 | V | E |
| ENC, a .noise estimate | 0 nA, VTH far above SHO (discriminator idle) | 30.4 | 35.5 | 42.4 | e rms | E, cefd404 |
| ENC, a .noise estimate | 1 nA, with its shot noise, discriminator idle | 76.4 | 78.6 | 82.5 | e rms | E |
| phase margin, preamplifier loop | 50 fF detector, worst of 0 and 1 nA | 107.2 | 111.1 | 111.1 | deg | E |
| phase margin, integrator loop | | 98.6 | 103.9 | 107.3 | deg | E |
| phase margin, restorer loop | worst of 0 and 1 nA | 61.4 | 63.6 | 68.0 | deg | E |
| analog power | idle, bench current included | | 8.30 | | uW | E (tt only) |
| start-up | 1 us supply ramp to SHO within 0.5 mV | 204 | 279 | 279 | us | E |
| discriminator first-stage time constant | small-signal pole | 16.2 | 29.1 | 42.7 | ns | E (disc bench) |
| discriminator current, trim DAC current | idle | 654, 118 | 709, 135 | 777, 174 | nA | E (disc bench, circuits of commit 4cc22bd) |
| trim LSB | at SHO | 1.29 | 1.39 | 1.59 | mV | E (disc bench) |
| short-pulse trip less the static trip | code 16, no noise, VTH set for 820 e, bisected to 5 e | -25.0 | +1.5 | +27.6 | e | E (pulse_threshold) |
| calibration | release of RST_N to DONE, every seed | 80 | 80 | 80 | cycles | E, 20 seeds per corner |
| threshold spread before trim | sigma of 20 mismatch seeds, code 16 | 74 | 74 | 80 | e | E |
| threshold spread after trim | sigma of 20 mismatch seeds | 14.9 | 15.3 | 19.3 | e | E (16.2 e at ff_hot on a second draw) |
| of which gain mismatch | sigma of 820 e x (G_corner / G_seed - 1) | 4.1 | 4.1 | 5.8 | e | E |
| of which the code's residual | sigma of the rest | 14.7 | 14.9 | 20.2 | e | E |
| threshold spread after trim | sigma of 10,000 seeds, 0 nA noise | 11.8 | 12.3 | 14.3 | e | calibrator RTL study (make calstudy) |
| threshold spread after trim | sigma of 10,000 seeds, 1 nA noise | 29.4 | 31.9 | 34.4 | e | calibrator RTL study |
| hits | one 1640 e or one 6100 e photon; 5 us of baseline | 1; 0 | 1; 0 | 1; 0 | hits | E, every seed |
| largest supply step with no false hit | 10 ns edge, downward (worst) | 2.29 | 2.30 | 2.32 | mV | E, sweep, cefd404 |
| supply step response | downward / upward, per mV | 353 / 17.6 | 356 / 21.1 | 357 / 23.0 | e | E, sweep, cefd404 |
| dead time, paralyzable fit | 5.9 keV, threshold 820 e | 504 | 697 | 795 | ns | M, c8ae28c |
| HIT width | 5.9 keV / 22 keV | 391 / 676 | 467 / 815 | 569 / 982 | ns | M, c8ae28c |
| S-curve 50 % point after trim | VTH at 820 e, each pulse from a pulse path at rest, mean of 100 seeds | 831 | 834 | 836 | e | M, c8ae28c |
| core area | preamp 6,039 um2 and shaper 24,690 um2 | | 30,729 | | um2 | drawn core (make layout) |

Notes on the table:

- The gain moves by -1.2 to 0 % from 0 to 1 nA of leakage, so a threshold set at 0 nA holds at
  1 nA within 10 e at 820 e. The peaking time still grows by 15 to 25 ns at 1 nA.
- The start-up time is longest at tt (279 us), and ss_cold settles in 272 us and ff_hot in
  204 us. These times hold for a supply that ramps in 1 us. The bias bank's start-up timers (the
  IPA boost and the restorer's FAST mode) count from the start of the ramp, so a slow ramp ends
  the boost before the supply is up, IN then charges from the picoamp IPA alone, and start-up
  takes much longer. A 1 ms ramp of the supplies, the bench current and VREF together was seen
  not to settle within these times (a transient outside the sign-off benches, on the same
  netlists).
- With VTH at the counting threshold, the discriminator's switching deepens the undershoot and
  its input adds to SHO's noise. Both were seen above the idle figures, most at ss_cold, in a run
  outside the sign-off benches. The 5 % undershoot limit and the 100 e ENC goal at 1 nA hold
  either way.
- A downward step on VDD carries IN with it, and Cdet dV passes through the preamplifier like a
  photon's charge (50 fF x 1 mV = 312 e), so the largest step with no false hit is the budget
  for supply noise and steps faster than the peaking time, at the 820 e threshold.
- A pulse as short as the shaper's trips within 30 e of the static trip. The disc's input
  capacitors XCN and XCP offset the pair's extra load on SHO near balance; the margin is thin at
  ss_cold and ff_hot.
- The model's S-curves after trim centre 11 to 16 e above the 820 e set (one pixel, 100 seeds)
  and 15 to 32 e above it (256 pixels), each test pulse from a pulse path at rest as the chip's
  0.2 ms return ramp leaves it; a 5 us train would lower the baseline by ~90 e (Scans of the
  channel model). Near the threshold HIT can be shorter than a clock, and the level
  synchroniser misses some of those hits (pending hit-capture).
- The trim range covers 3.5 to 3.9 sigma of the code's spread above the mean code (18.1 to 19.5,
  channel bench on the circuits of commit 4cc22bd) and more than 4 below it, short of the 4 sigma
  planned (an open item): SHO's baseline sits 1.3 to 3.1 mV above VREF over the seeds.

![ENC against leakage](img/enc_leakage.png)

ENC against leakage with the discriminator idle (a .noise estimate, E, sweep):

| leakage (nA) | 0 | 0.1 | 0.2 | 0.5 | 1 |
|---|---|---|---|---|---|
| ENC tt (e) | 35.5 | 41.7 | 47.1 | 60.7 | 78.2 |
| ENC ss_cold (e) | 30.4 | 38.7 | 45.6 | 61.9 | 82.1 |
| ENC ff_hot (e) | 42.4 | 46.8 | 50.8 | 61.5 | 76.0 |

## Calibration

The calibrator runs at zero leakage with VTH at VREF. It finds three coarse trim bits with one
look each, then counts the discriminator's decisions at one code in two passes (16 votes, then
the rest of the 80 clocks) and moves the code by a table of counts. DONE rises on clock 80 and the
code holds until the next reset. The channel bench runs this on transistors with the calibrator in
d_cosim and the noise of .noise injected (series and parallel parts); the figures are in the
table above, and the scheme is described in Calibration of the discriminator threshold.

The calibrator's logic is synthesised and routed by the kit's stock OpenROAD flow
(`make flow`): 10 MHz, no detailed-route violation, worst slack 0.568 ns at the slow corner and
0.176 ns at the fast one, each with a 5 % derate (hold at both). The flow's own LVS step is not
run (it fails as installed).

![Threshold histograms](img/threshold_hist.png)
![S-curves](img/scurve.png)

## Count rate

![Count rate](img/count_rate.png)

Counted share at the trimmed code and the 820 e threshold (model, Poisson arrivals of one energy,
`make scan`):

| photon rate (1/s) | 1e5 | 3e5 | 1e6 | 3e6 | 1e7 |
|---|---|---|---|---|---|
| 5.9 keV, tt | 0.953 | 0.872 | 0.410 | 0.180 | 0.052 |
| 22 keV, tt | 0.931 | 0.796 | 0.578 | 0.219 | 0.054 |

The full table at the three corners is in Scans of the channel model.

## The real-number model

`model/channel.sv` serves top-level simulation and the scans. Its parameters come from the
transistors at each corner (`make model-params`, which runs the sign-off's model bench and keeps
its fit in model/params): the preamplifier's rise and two equal shaping poles fitted to the
1640 e pulse, the gain and its compression from 1640 and 6100 e, the pulse path's undershoot from
the 6100 e tail, the leakage's gain change, baseline shift and excursion with the restorer's
slew and loop from a 0 to 1 nA step, and white series and parallel noise from .noise at 0 and
1 nA. The discriminator's pole (30 ns), knee (4 mV) and delay (150 ns) and the trim LSB (1.39 mV)
stand for the second-generation disc. Against the transistors at charges it was not fitted on
(1000, 3000 and 5000 e, at 0 and 1 nA), the worst peak error is 0.43 / 0.37 / 0.39 % at tt /
ss_cold / ff_hot (the sign-off's model bench in the run above; its row allows 5 %). The model has
no clipping: it holds up to 6100 e, the largest charge it was fitted on.

## Layout

The drawn core is the preamplifier and the shaper, from the kit's PCells by layout/core.py, with
zero DRC errors and an LVS match (signoff/core.toml). Two rule forms that the sign-off's DRC
reads more leniently than the kit writes them, the space beside a wide metal line and the reach
of a substrate tie, are checked as written by `make rules`, which finds no marker on either
cell. The preamplifier holds 112 Mpz, 2 Mf, 38 balance and 8 dummy units of Mf's device and 114
MIM units of Cf and Cpz.

![Preamplifier](img/preamp.png)
![Shaper](img/shaper.png)

## The column

A column shares one bias bank (`column_bias`) at its foot. Each pixel takes seven line currents
from its own output devices beside the bank (`column_output`) into diodes of its own
(`pixel_bias`), so that every gate voltage is made against the pixel's own rails. `pixel` wires
the pixel's bias, the channel's blocks and the test pulse (`testpulse`); `column` places pixel 1
at the foot and pixels 253 to 256 at the far end of a 256-pixel column, with the 251 between as
lumped loads on the rails and lines. The column is fed from its foot only, the worst case
(column_bias bench, circuits of commit 826e8a6, one run each; E: preamp and shaper extracted, S:
every block from its schematic with each preamp and shaper stage, `--at core=1`):

| quantity | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| pixel 256 against pixel 1: bias diodes, disc, DAC and the whole VDD current, worst (row column_stage_currents, within 10 %) | 0.26 % | no operating point found | 0.26 % | E |
| the same with every preamp and shaper stage | 1.43 % | | 1.16 % | S |
| rail drop at pixel 256: VDD / VSS | 8.0 / 11.9 mV | | 8.0 / 11.9 mV | E |
| pixel 1's stages against the single channel, worst | 0.04 % | | 0.70 % | S |
| the pixel's own VDD current, and its line outputs at the foot | 6.08 + 0.66 uA | | 6.63 + 0.67 uA | E |
| the bank's power, once a column | 3.12 uW | | 3.62 uW | E |
| the pixel's analog power with its share of the bank (row column_pixel_power, < 9 uW at tt) | 8.11 uW | | 9.21 uW | E |

Test pulse (testpulse bench, the preamp and shaper extracted, circuits of commit 826e8a6): Ctest
is one cap_cmim unit; a 4 kHz train of 1640 e pulses (52.5 mV of TP) with 0.19 ms return ramps, at
0 nA. The charge per mV follows the MIM corner, so S-curves by test pulses are read through the
corner's own figure:

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge per mV of TP | 30.97 e | 33.56 e | 27.70 e |
| OUT - IN at its highest through the train (row testpulse_out_below_in, at most 0) | -133.8 mV | -111.3 mV | -150.8 mV |
| SHO's baseline before each rising edge, against its level before the train | within 0.07 mV | within 0.11 mV | within 0.03 mV |
| charge a TP step puts into IN with TPEN low | +0.14 e | -0.03 e | +0.15 e |

Pixel logic (Pixel logic, rtl/pixel.sv; RTL and the stock flow): a 12-bit hit counter that
saturates at 4095 and also counts the calibrator's votes. Pins beside the channel's: SHUTTER
(counting window), READ (shift), DIN and DOUT (the readout chain, 13 bits per pixel, count MSB
first, then the mask bit), all timed from the falling edge of the 10 MHz CLK at the column's
foot; TP (global test-pulse step) and TPEN (the pixel's enable) on the analog side. A 256-pixel
column reads out in 3,328 clocks, 332.8 us at 10 MHz. The logic routes at 3,411 um2 of
standard cells (die 6,615 um2) against the tile's 2,500 um2 (`bash flow/pixel.sh`, Pixel logic,
Area), with 0.273 / 0.056 ns of slack at the slow / fast corner.

## The column through the model

A column of 256 pixels runs on the real-number model (`make -j 2 scan`, commit c8ae28c), each
pixel with its own channel model, its own offset from the corner's untrimmed spread and the pixel
logic's RTL, chained DIN to DOUT. Every figure below is read out through the chain, 13 bits per
pixel, and comes from the model, not from transistors. The run takes 26 minutes on two cores
(2,520 s of CPU for the three corners).

![Column thresholds](img/column_threshold.png)

After the column has calibrated, 30 test pulses at each charge from 750 to 1100 e, each from a
pulse path at rest (the chip's test pulse comes every 0.2 ms or slower), give each pixel's 50 %
point with VTH at VREF + 820 e x G:

| corner | 50 % point, mean of 256 pixels | sigma | worst pixel | codes |
|---|---|---|---|---|
| tt | 842 e | 6.8 e | 852 e | 6 to 29 |
| ss_cold | 835 e | 5.6 e | 843 e | 5 to 30 |
| ff_hot | 852 e | 8.0 e | 870 e | 8 to 28 |

The mean sits 15 to 32 e above the 820 e set; near the threshold HIT is shorter than one clock
and the pixel's level synchroniser misses some of those hits (pending hit-capture).

![Column count rate](img/column_count_rate.png)

Poisson photons of 5.9 keV over 3 ms, 32 pixels at each rate, counts read out through the chain:

| photons sent per pixel (1/s) | 1e4 | 1e5 | 3e5 | 5e5 | 1e6 | 1e7 |
|---|---|---|---|---|---|---|
| share counted, tt | 0.994 | 0.944 | 0.852 | 0.782 | 0.459 | 0.060 |
| share counted, ss_cold | 0.991 | 0.936 | 0.829 | 0.754 | 0.337 | 0.050 |
| share counted, ff_hot | 0.994 | 0.954 | 0.873 | 0.810 | 0.659 | 0.071 |

No pixel reaches the counter's 4095 in 3 ms, so every loss here is pile-up. The highest count
rate read, 7.1e5/s (ff_hot, 1e7/s sent), would fill the counter in 5.8 ms.
