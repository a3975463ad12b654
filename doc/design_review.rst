Design review
=============

The plan was reviewed three times by reading: before the first circuit, after the first cut, and
before the second generation (the threshold for photons, the column, the pixel tile), each time by
reviewers who had no part in it and worked concrete cases through it. Their findings are R1 to R18;
a second reading of the first plan found cases 1 to 3, and a start-up run with a slow supply ramp
found case 4. Each row gives the failing case, its severity, the fix (or the reason for none) and
the test or run that covers it, with what that run shows now. Figures are on the extracted core
unless marked schematic, and come from the sign-off run named in README's table of results unless
another run is named. An item still open also stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it shows
   * - R1
     - Majority votes can't average noise correlated over ~5.3 tau: 12 votes per bit, 100 ns apart,
       are ~2 looks and leave 30 to 60 e after trim
     - high
     - calibration at zero leakage; a coarse SAR with one look per bit, then two counted passes,
       16 votes with a +-4 table and 32 with +-2 (Calibration of the discriminator threshold)
     - ``trimmed_spread`` at 3 corners x 20 seeds; the channel bench prints ``votes`` and
       ``vote_gap_clk``; sigma after trim 16.9 / 16.4 / 21.6 e (ff_hot misses, pending); 51 votes, counted ones one
       clock apart; with the gain flat against leakage a threshold set at 0 nA holds at 1 nA within
       10 e, and the study's trimmed sigma with the 1 nA noise is 29.4 to 34.4 e
   * - R2
     - X, not SHO, limits the swing: 6100 e at ss_cold clips X near VDD - 0.2 V
     - medium
     - X in the swing plan, VREF 0.27 V
     - undershoot bench prints ``x_headroom_v`` and ``x_headroom_1n_v`` at every corner and at
       the crossings; the ``function`` row; X keeps at least 0.18 V at ss_cold at 0 and 1 nA on
       the extraction (Corner crossings for the crossings); one hit for 6100 e at every corner
   * - R3
     - Gain and peaking time computed for three equal poles put ff_hot near the 150 ns floor
     - medium
     - tau1 ~ tau2 with the CSA's pole counted
     - ``gain`` and ``peaking_time`` rows (pulse bench) and ``core_gain``,
       ``core_peaking_time`` (core bench), on the extracted core; 0.367 / 0.425 / 0.298 V/fC and
       291 / 336 / 241 ns (tt / ss_cold / ff_hot); the channel's rows in Girnel, Results
   * - R4
     - Start-up can't settle in 500 us without help (restorer slew, kHz loop, VGF behind pA)
     - high
     - buffered VGF, IPA boost and a fast restorer while FAST is high, ended by a timer
     - ``startup`` row at every corner (272 / 266 / 202 us) and at the six crossings
       (Corner crossings)
   * - R5
     - Mf:Mpz mismatch of ~10 % for small devices moves the gain at 1 nA and the undershoot
     - medium
     - Mf 10 um2 in two units, Mpz 2N = 112 such units in common centroid, dummies at the ends
     - row ``undershoot_1n_mismatch`` (bench ``ratio``, 20 seeds at tt, every seed under 5 %) with
       ``ratio_err_pct`` printed per seed; every seed under 5 % (worst 2.18 %), ratio error from
       -7.2 to +9.9 %
   * - R6
     - The disc's hysteresis and its mismatch are never trimmed
     - medium
     - no hysteresis (cross/diode ratio 0.5 in both cross-coupled stages); trip points
       approached from above
     - disc bench, ``hyst_mv`` 0 at 3 corners; ``thr_e`` from VTH falling (coarse ramp, then
       bisection)
   * - R7
     - The bench leakage is noiseless in .noise, so ENC at 1 nA reads ~25 % low
     - medium
     - the leakage carries 2qI (a resistor's thermal noise copied into IN)
     - noise bench: ``shot_ratio`` 1.04 at every corner (within 10 %)
   * - R8
     - The channel Monte Carlo could eat CI
     - medium
     - each seed from its operating point; clock and noise only in the run's window; trip by a
       coarse ramp and a bisection
     - ``cpu_s`` per seed and the whole CI time in README: 188 s per seed on average, 2199 s for the
       whole run with the model, rtl and flow benches and three planted faults (above the 30
       minutes aimed at; pending ``ci-time``)
   * - R9
     - Counted votes are correlated, so the window, not the count, sets the accuracy; the
       bench's white current made the noise look more correlated than it is
     - high
     - the injected noise is split from the .noise density at SHO into a parallel part (seeded
       current into IN) and a series part (seeded voltage through 2 fF into IN); votes one a
       clock over the longest window
     - channel bench prints the autocorrelation at 1, 2, 4 clocks from .noise and from the
       transient (tt, mean of 20 seeds: 0.67 / 0.31 / -0.05 and 0.74 / 0.23 / -0.11); ``make
       calstudy``, 10,000 seeds, with the measured series share and the second-generation disc's
       model: 12.3 / 11.8 / 14.3 e at 0 nA
   * - R10
     - Rf's n-well (~126 fF drawn) loads X and no extraction sees it
     - high
     - the core bench adds the drawn well as the kit's n-well junction on X; pending row
       ``core-well-capacitance`` (reason starts with ``tool:``)
     - core bench ``gain_well_vfc`` and ``tpeak_well_ns`` at 3 corners, extracted (figures in Girnel, Results)
   * - R11
     - 0.1 fF from IN to OUT is 2 % of gain, and Cpz/Cf no longer equals Mpz/Mf
     - medium
     - Cf at the edge of the Cpz array, FB leaving it directly, shielded from OUT
     - ``make strays``: Cf 9.40 fF drawn with 0.39 fF of IN and FB wiring to OUT, Cpz 526.3 fF
       with 14.05 fF of OUT to SHI wiring, so Cpz/Cf is 56 drawn and 55.2 extracted against
       Mpz/Mf = 56; ``gain`` and ``undershoot_1n`` on the extracted core
   * - R12
     - The counted step and the counters run out of range (a seed needing 31.8 wraps to 0;
       4-bit counters hold 23 votes as 7)
     - medium
     - code + step clamped to 0..31; counters sized from the vote count; a simulation-only
       assertion against wide shadow counts
     - ``make calstudy``: 200 seeds per case at both ends of the range, 31.8 ends at 31, no wrap,
       no counter disagreement; the assertion fires on a copy with a counter one bit short
   * - R13
     - CI passes 30 minutes once every channel run is extracted
     - medium
     - trip points by a short bisection, ``pretrim_e`` from the coarse ramp alone; noise as a
       PWL voltage and a held current (an RC-filtered source tripled the transient's CPU)
     - ``cpu_s`` per seed and the whole CI time in README: 188 s per seed, 2199 s for the whole
       run (pending ``ci-time``); VOTE read from a VCD file, a shorter hit test and bisection
   * - R14
     - Bias sent up a 256-pixel column as gate voltages leaves the far pixels 23 to 32 % short of
       current: ~1.4 mA in a 20 um rail drops ~13 mV over 25.6 mm
     - high
     - the column's bank sends currents into diodes in each pixel or group; rails sized or fed
       from both ends for <= ~3.5 mV
     - ``column_stage_currents`` (own row, within 10 %): pixel 256 at the far end of a
       256-pixel column fed from its foot only against pixel 1 at the foot, the worst of its
       bias diodes', disc's and DAC's currents and its whole VDD current: 0.26 % at tt and
       ff_hot on the extracted core (column_bias bench), with 8.0 / 11.9 mV of drop on VDD /
       VSS; on the schematic with each preamp and shaper stage (``--at core=1``) 1.43 % (tt)
       and 1.16 % (ff_hot), the restorer's copy the worst. At ss_cold the operating point is
       not found and the row fails (pending). Pixel 1 against the single channel: 0.04 % (tt),
       0.70 % (ff_hot) after second cascodes on the master copy and its IBN outputs
   * - R15
     - Flattening the gain against leakage with more Cpz clips X: ~63 units for +-3 %, G(0 nA)
       26 to 36 % higher, X at 1.05 to 1.11 V for 6100 e at ss_cold against 0.94 V
     - high
     - the cause cured instead: the CSA left ~13 % of the charge on IN at the peak at 0 nA, which
       Mf returns inside the shaping only at 1 nA; Cf of two units halves it, and 38 balance units
       of Mf's device give OUT's own capacitance a conductance in Mf's ratio; N = 56, C2 33 fF
       (Second generation: gain against leakage, in the failures note)
     - ``gain_leakage_change`` (own row, +-3 %) at 3 corners: -0.51 / -0.02 / -1.15 %;
       ``gain_change_mismatch`` over 20 seeds at tt: -2.18 to +2.03 %; G(0 nA) 0.367 / 0.425 /
       0.298 V/fC; X's headroom for 6100 e at ss_cold 0.18 V (undershoot bench)
   * - R16
     - A 100 um tile is tight once the logic is counted: ~43 flops and the tables' arithmetic
       give 3,800 to 5,800 um2 of logic, 9,200 to 10,200 um2 before column lines and bump
     - medium
     - an area budget per block; the hit counter also counts the votes; followpin rails only
     - the stock flow on the pixel logic (flow/pixel.sh, followpin rails, TopMetal1 straps, no
       ring) prints 3,411 um2 of standard cells and a die of 6,615 um2 against the budget of
       2,500 um2 (pending ``pixel-logic-area``); the placed tile is not built (pending
       ``pixel-tile``)
   * - R17
     - A 40 ns disc made fast with current breaks the power row: 1.0 to 1.6 uA more at r = 0.8
       on 0.1 pF, 9.1 to 10.2 uW at tt
     - high
     - cross/diode ratio 0.5 on long first-stage loads, the gain in a second cross-coupled stage
       and a current comparator, no systematic offset, neutralising capacitors for the pair's
       state-dependent load on SHO; the trim DAC's LSB rescaled (13 diode units)
     - ``disc_time_constant`` (own row, <= 60 ns): 28.3 / 15.8 / 41.6 ns from the disc bench,
       which also prints the disc's current (734 / 681 / 802 nA); ``pulse_excess`` (own row,
       within 30 e): +1.5 / -24.8 / +27.8 e; ``analog_power_budget`` 8.30 uW at tt against
       8.5 uW with the stacked bias master (power bench, circuits of commit 4cc22bd)
   * - R18
     - A test pulse's fast return edge lifts OUT ~75 mV above IN, cuts Mf and Mpz off, and only
       IPA clears it in 50 to 100 us, with the baseline 32 to 64 e low
     - medium
     - the photon's polarity on the fast edge, the return on a ramp of >= 0.7 ms, counting
       gated off meanwhile
     - ``testpulse_out_below_in`` (own row, OUT - IN at most 0 mV) on the ``testpulse`` bench,
       0 nA, extracted core: a 4 kHz train of 1640 e pulses with 0.19 ms return ramps keeps OUT
       at least 133.8 / 111.3 / 150.8 mV below IN at tt / ss_cold / ff_hot, and SHO before each
       rising edge within 0.07 / 0.11 / 0.03 mV of its level before the train; 30.97 / 33.56 /
       27.70 e per mV of TP. In the ``column`` bench (four pixels and their logic, tt) SHUTTER
       is shut through each return ramp: no hit in any pixel during the ramps, and the enabled
       pixel's counts read through the chain equal the pulses sent
   * - case 1
     - After a supply ramp IN charges from picoamps; a test of SHO alone passes with a dead
       preamplifier
     - high
     - IPA boost to ~1.2 nA for the first ~30 us; the startup bench holds OUT (2 mV) as well as
       SHO (0.5 mV)
     - ``startup`` row: 264 / 258 / 165 us, OUT settled at 134 / 198 / 80 us
   * - case 2
     - A restorer released by the calibrator would trim a moving baseline
     - medium
     - FAST ends by the bias bank's timer; the channel bench starts from the operating point
     - startup bench ``fast_release_us``: 115 / 114 / 75 us, inside the settling it reports
   * - case 3
     - The restorer's phase margin had no leakage condition
     - medium
     - the restorer carries all of Rf's DC current
     - loops bench at 0 and 1 nA, the worse printed: 63.3 / 61.1 / 67.6 deg, extracted; 55.4 and
       58.7 deg at the crossings ff and ss, 1.26 V, -20 C (pending)
   * - case 4
     - A 1 ms supply ramp ends the IPA boost early, and start-up runs far past the startup row
     - medium
     - none in the circuit, and the datasheet's start-up time names its 1 us ramp
     - a 1 ms ramp, outside the sign-off benches
