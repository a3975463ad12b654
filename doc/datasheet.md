# Girnel pixel channel

Girnel is a photon-counting pixel channel for hybrid X-ray detectors on IHP SG13G2, with the
sg13_lv devices only. A hole-collecting sensor of about 50 fF delivers its charge to IN, and the
channel gives one full-swing HIT pulse for each photon above a global threshold. At power-up a
synthesisable calibrator trims the discriminator of each channel in 80 clocks of 10 MHz, so
that every pixel of a matrix counts 5.9 keV photons (1640 e) at one threshold, set at 820 e.
The channel draws 7.7 uW at 1.2 V.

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
| HIT | output | one full-swing pulse a photon, about 20 fF load |
| CLK | input | calibrator clock, 10 MHz |
| RST_N | input | calibrator reset, asynchronous assertion; release once the channel has settled |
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
  `.ci/run` on a clean clone of commit eea8250, unless the row names another.
- **E, sweep**: the same netlists through the enc_leakage, supply_step and pulse_threshold
  benches (`make datasheet-plots`), run at the three corners on the circuits of commit eea8250
  (unchanged in their devices since commit 6e8b5b1).
- **M**: the real-number model with each corner's fit (model/params of commit cb2ed01), `make scan`.
- **E2**: the extracted core after the gain was made flat against leakage (commit 59cc23c), through
  `signoff sim signoff/girnel.toml BENCH --corner tt,ss_cold,ff_hot --samples 0 -j 1`. Rows
  still marked E, M or sweep come from the earlier circuit and are not rerun yet.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain at SHO | 1640 e, 0 nA | 0.288 | 0.350 | 0.399 | V/fC | E2 |
| gain at SHO | 1640 e, 1 nA | 0.285 | 0.350 | 0.401 | V/fC | E2 |
| gain change | 1640 e, 0 to 1 nA | -1.08 | -0.13 | +0.46 | % | E2; -2.0 to +2.3 % over 20 mismatch seeds at tt |
| peaking time | 1640 e, 0 nA, from the start of the 10 ns pulse | 231 | 281 | 326 | ns | E2 |
| peaking time | 1640 e, 1 nA | 251 | 301 | 351 | ns | E2 |
| undershoot after 6100 e | 0 nA | 0.61 | 0.62 | 0.65 | % | E2 |
| undershoot after 6100 e | 1 nA | 0.62 | 0.66 | 0.77 | % | E2 |
| baseline shift | leakage 0 to 1 nA | 0.14 | 0.15 | 0.20 | mV | E2 |
| baseline excursion | leakage step 0 to 1 nA in 1 us | 116 | 172 | 236 | mV | E, model bench |
| baseline recovery after it | 75 % to 35 % of the excursion | 1.53 | 1.64 | 1.76 | mV/us | E, model bench |
| ENC, a .noise estimate | 0 nA | 30.6 | 35.8 | 42.9 | e rms | E2 |
| ENC, a .noise estimate | 1 nA, with its shot noise | 76.2 | 78.5 | 82.7 | e rms | E2 |
| phase margin, preamplifier loop | 50 fF detector, worst of 0 and 1 nA | 108.2 | 110.8 | 110.8 | deg | E2 |
| phase margin, integrator loop | | 103.0 | 109.0 | 114.3 | deg | E2 |
| phase margin, restorer loop | worst of 0 and 1 nA | 62.3 | 64.5 | 69.0 | deg | E2 |
| analog power | idle, bench current included | 7.00 | 7.65 | 8.66 | uW | E2 |
| start-up | 1 us supply ramp to SHO within 0.5 mV | 165 | 264 | 264 | us | E2 |
| calibration | release of RST_N to DONE, every seed | 80 | 80 | 80 | cycles | E, 20 seeds per corner |
| threshold spread before trim | sigma of 20 mismatch seeds, code 16 | 74 | 80 | 97 | e | E |
| threshold spread after trim | sigma of 20 mismatch seeds | 15.8 | 15.8 | 20.7 | e | E (ff_hot misses the 20 e limit) |
| threshold spread after trim | sigma of 10,000 seeds, 0 nA noise | 12.0 | 12.4 | 14.6 | e | calibrator RTL study (make calstudy) |
| threshold at 1 nA | calibrated and set at 0 nA for 820 e; through the 1 nA gain | 690 | 691 | 697 | e | E, model bench |
| threshold spread after trim | sigma of 10,000 seeds, 1 nA noise | 26.6 | 29.2 | 32.2 | e | calibrator RTL study |
| hits | one 1640 e or one 6100 e photon; 5 us of baseline | 1; 0 | 1; 0 | 1; 0 | hits | E, every seed |
| largest supply step with no false hit | 10 ns edge, downward (worst) | 2.33 | 2.34 | 2.36 | mV | E, sweep |
| supply step response | downward / upward, per mV | 347 / 14.5 | 351 / 16.5 | 352 / 20.1 | e | E, sweep |
| dead time, paralyzable fit | 5.9 keV, threshold 820 e | 474 | 645 | 770 | ns | M |
| HIT width | 5.9 keV / 22 keV | 366 / 631 | 449 / 776 | 543 / 961 | ns | M |
| S-curve 50 % point after trim | VTH at 820 e, mean of 100 seeds | 984 | 989 | 1007 | e | M |
<<<<<<< HEAD
| short-pulse threshold above the static trip | code 16, no noise, charge steps of 50 e; first hit less static trip | 89 | 153 | 188 | e | E, sweep (pulse_threshold) |
| core area | preamp 6,039 um2 and shaper 23,307 um2 | | 29,346 | | um2 | drawn core (make layout) |
=======
| short-pulse threshold above the static trip | code 16, no noise, bisected to 5 e; first hit less static trip | -47 | -14 | 27 | e | E (pulse_threshold) |
| core area | preamp 3,512 um2 and shaper 23,385 um2 | | 26,897 | | um2 | drawn core (make layout) |
>>>>>>> disc3

Notes on the table:

- The start-up time is longest at tt (264 us); ss_cold settles in 258 us and ff_hot in 165 us.
- The restorer's margin falls to 56.9 deg at one crossing of the ranges, ff at 1.26 V and -20 C
  (Corner crossings); every other crossing gives 60.5 to 70.4 deg.
- The gain moves by -1.1 to +0.5 % from 0 to 1 nA of leakage, so a threshold set at 0 nA holds
  at 1 nA within 10 e at 820 e. The peaking time still grows by 15 to 25 ns at 1 nA. The
  threshold-at-1-nA row below is from the earlier circuit, whose gain rose 17 to 19 %.
- A downward step on VDD carries IN with it, and Cdet dV passes through the preamplifier like a
  photon's charge (50 fF x 1 mV = 312 e). 2.3 mV is therefore the budget for supply noise and
  steps faster than the peaking time, at the 820 e threshold.
- A pulse as short as the shaper's trips within -47 to +27 e of the static trip. On the
  transistors (pulse_threshold bench, no noise, code 16, VTH set for 820 e, 5 e steps) the first
  hit came -14 / -47 / +27 e from the static trip at tt / ss_cold / ff_hot. The disc's input
  capacitors XCN and XCP offset the pair's extra load on SHO near balance, and overshoot at
  ss_cold. The model's discriminator (a 250 ns pole with a 4 mV knee) was fitted to
  the first disc, whose pulses needed 90 to 190 e above the static trip; its S-curves after trim
  centre at 984 to 1007 e.

![ENC against leakage](img/enc_leakage.png)

| leakage (nA) | 0 | 0.1 | 0.2 | 0.5 | 1 |
|---|---|---|---|---|---|
| ENC tt (e) | 35.1 | 40.2 | 44.8 | 56.3 | 71.0 |
| ENC ss_cold (e) | 30.0 | 37.1 | 43.2 | 57.4 | 74.6 |
| ENC ff_hot (e) | 42.1 | 45.6 | 48.9 | 57.7 | 69.6 |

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
| 5.9 keV, tt | 0.954 | 0.881 | 0.446 | 0.192 | 0.053 |
| 22 keV, tt | 0.935 | 0.801 | 0.596 | 0.230 | 0.057 |

The full table at the three corners is in Scans of the channel model.

## The real-number model

`model/channel.sv` serves top-level simulation and the scans. Its parameters come from the
transistors at each corner (`make model-params`, which runs the sign-off's model bench and keeps
its fit in model/params): the preamplifier's rise and two equal shaping poles fitted to the
1640 e pulse, the gain and its compression from 1640 and 6100 e, the pulse path's undershoot from
the 6100 e tail, the leakage's gain change, baseline shift and excursion with the restorer's
slew and loop from a 0 to 1 nA step, and white series and parallel noise from .noise at 0 and
1 nA. The discriminator's pole, knee and delay and the trim LSB (1.04 mV) are the calibration
study's. Against the transistors at charges it was not fitted on (1000, 3000 and 5000 e, at 0 and
1 nA), the worst peak error is 0.86 / 0.94 / 1.47 % at tt / ss_cold / ff_hot (model bench,
`make model-params` at commit cb2ed01; the sign-off's row allows 5 %). The model keeps the
zero-leakage pulse shape at 1 nA, where the transistors peak 15 to 30 ns later, and it has no
clipping: it holds up to 6100 e, the largest charge it was fitted on.

## Layout

The drawn core is the preamplifier and the shaper, from the kit's PCells by layout/core.py, with
zero DRC errors and an LVS match (signoff/core.toml).

![Preamplifier](img/preamp.png)
![Shaper](img/shaper.png)
