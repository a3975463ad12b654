# Design failures met, with cause and fix

Each entry: what failed, why, and what was changed. Figures name the run that showed them.

## Benches and measurements

- **ngspice control vectors lost between analyses.** The undershoot, noise and startup decks
  first computed a figure with `let` in one analysis and printed it after the next; ngspice
  keeps `let` vectors in the plot of the analysis that made them, so the later `echo` failed.
  Fix: a figure that must outlive its analysis is kept in a control variable (`set`).
- **.noise with `.save` of one node.** The noise deck saved only SHO; ngspice then stored no
  noise data at all ("no data saved for Noise analysis"). Fix: no `.save` in the noise deck.
- **A loop whose probe node is missing printed the previous loop's margin.** In the first
  version of benches/loopgain.inc the running worst was a control variable left over from the
  loop before, so a failed measurement printed a stale number. Fix: the variables are unset at
  the start of each loop and each case; tests/test_loopgain.py keeps the case.
- **Two drivers on the trim bits.** The first calibration run ended at code 31 with the bits at
  0.6 V: the bench fixture still held the trim bits at code 16 through 1 kohm while the
  calibrator drove them through its own 1 kohm, so each bit sat half-way. Fix: the static trim
  bits moved to benches/trimbits.inc, which the calibration deck leaves out.
- **Operating point of the whole channel.** `.op` and `.dc` of the whole channel failed (gmin
  and source stepping, then the transient fallback) while the blocks alone converged. Cause: the
  supply and the bench current were PWL sources with no DC value, which source stepping does
  not scale. Fix: every PWL source in the benches carries an explicit DC value.
- **A board capacitor on VDD stopped the start-up run.** With 100 pF after the regulator's 2 ohm,
  ngspice stopped at 20.6 us ("timestep too small", node vdd). Fix: the 2 ohm source alone.
- **Loop phase out of range.** The integrator's loop printed a margin of 480 deg: its unwrapped
  phase starts near +180 deg where |T| < 1 (the restorer shapes that loop at low frequency).
  Fix: the phase at crossover is taken in (-360, 0] deg before 180 deg is added.

- **Two layouts built at once broke one of them.** In the first whole run with three planted
  faults, the layout build of one fault's copy stopped with "No such file or directory:
  /tmp/rfcmim_code_pre.py": the kit's PCell library writes each preprocessed module to the
  temporary folder by a fixed name and deletes it after loading, and another copy's build was
  doing the same. Fix: `make layout` runs KLayout with a temporary folder of its own.

- **A charge source left on during the static ramp.** The first pulse_threshold deck found the
  static trip 8.8 mV above the baseline at tt: the 800 e pulse of the charge scan, on the same
  source, fell inside the VTH ramp and tripped the disc. Fix: the scan's source is scaled by a
  parameter that the ramp run sets to zero (static trip 1.2 mV above the baseline).
- **A parameter used as a control vector.** The model bench's pulse deck computed the peaking time
  from `tq`, a netlist parameter that ngspice's control language does not see, and every run
  printed an empty figure. Fix: the start time is written into the deck as a number.
- **An end check stricter than the count.** The calibrator bench first held every seed whose
  rounded ideal lay beyond the trim range to the end code; seed 3710 needs -0.61, ended at code 1
  (1.6 LSB from its ideal) and failed. A count at the end of the range resolves no better than
  elsewhere. Fix: the end check holds seeds a whole LSB or more past the range; the rest meet the
  4 LSB bound (Calibration of the discriminator threshold, Logic bench).
- **An analog copy of a strobe slowed the calibration transient.** The calibrator's VOTE strobe
  went through a dac_bridge into 20 fF only so that the bench could count the votes; its two
  edges a clock added breakpoints and Newton iterations, 12 % of the transient's CPU (tt, first
  9 us of calibration, 104.5 s against 91.7 s). Fix: VOTE stays a digital node, written by
  ngspice's eprvcd and read by girnel/vcd.py, with tests.
- **A calibration that started from an unpowered channel.** In a clean-clone run of commit 83acdd9,
  ss_cold seed 9 ended at code 0 with no hit for 1640 e: Newton, gmin and source stepping failed,
  ngspice reported its transient fallback as finished, and still began the transient from zero
  (VDD 0 V in the initial solution), so the calibrator trimmed a baseline that was still rising.
  No error was printed. Fix: girnel/spice.py fails any run whose initial transient solution shows
  VDD near 0 (with tests), and the channel bench's rerun with KLU then finds the operating point
  (seed 9: code 24, 826.9 e, one hit).
- **A mismatch sample of ss_cold with no operating point.** With the first-generation channel,
  the baseline deck's .dc sweep of sample 2 stopped before 1 nA and its noise deck printed 3.4 e.
  With the second-generation front end both samples converge (shift 0.14 mV, ENC at 0 nA 30.3
  and 30.6 e; `signoff sim signoff/girnel.toml baseline noise --corner ss_cold --samples 2`); the
  cause was not isolated before the circuit changed.

## Blocks (first cut)

- **Current does not scale with width in this kit.** A w=5u l=2u NMOS sink carried 7.7 times a
  w=1u unit at the same gate voltage (0.72 uA for 0.5 uA asked); a w=25u one 92 times; PMOS wider
  than ~10 um per device gave less current than narrower ones. Fix: every current ratio is made of
  separate unit instances.
- **Narrow short ratio devices in the IPA chain.** Their ratios moved +-35 % over corners (IPA 7.6
  to 33 pA). Fix: long devices at least 0.3 um wide (IPA 14.6 to 19.5 pA).
- **Off switches leak as much as the signals.** lv NMOS switches leak ~0.2 nA at VGS = 0 (as much
  as the restorer OTA's 0.15 nA outputs, giving a 12 mV offset); a PMOS boost switch leaked 15 pA
  at ff_hot (as much as IPA). Fix: the restorer's fast mode only switches extra tail current;
  the IPA boost moved to NMOS pass devices (which then conducted too little, see the next entry).
- **The NMOS pass of the IPA boost conducted too little.** Its gate drive was only VDD - V(IN),
  ~0.4 V. Fix: a minimum PMOS pass with its gate at 0 V while boosting, and a PMOS pull-down that
  leaves its source below IN after the boost, so that the off pass does not leak into IN.
- **No lv NMOS diode below ~0.5 nA.** At ff, 70 C a 0.3u/20u NMOS passes 0.47 nA at VGS = 0, so
  nA diodes sat in triode and a W/L divider gave 2.5 instead of 14. Fix: the restorer OTA at a 1 nA
  tail with 1:1 outputs and 0.3u/80u NMOS stacks.
- **A MOS capacitor can't integrate picoamps.** PMOS gate leakage is ~8.7 pA/um2 at 0.7 V. Fix: the
  restorer's 2 pF integrating capacitor is cap_cmim; the devices on that node have small gates.
- **Restorer margin 57 deg.** The OTA's NMOS stack gates put a pole at ~6 kHz. Fix: the restorer's
  output device lengthened (2u to 4u), cutting gm*Rf.
- **5.3 % undershoot from Rf's own capacitance.** Rf's ~110 fF distributed capacitance to ground
  delays the discharge of Cfs. Fix: Rf's body terminal tied to X (0.07 % in the block bench), Cfs
  reduced to 30 fF to keep the gain.
- **Trim DAC outputs unused.** The first discriminator did not use its TRIMP/TRIMN ports (they
  floated to VDD). Fix: the ports are the pair's load nodes themselves.
- **1 us for a 1 mV decision, then 10 uA at the trip point.** Large inverter gates loaded the
  comparator's output and stage 2 was weak; then the output inverter drew crowbar current with its
  input resting mid-rail on a noise-free vote. Fix: minimum inverter devices, 300 nA tail, cross
  ratio 0.8; the output inverter current-starved to ~100 nA.
- **The discriminator's load at l=2u slowed the decision.** The load gates' capacitance on the
  load nodes, against gm_d*(1 - ratio), sets the first stage's time constant. A 1 mV decision took
  443 ns at tt. Fix: the load at l=1u, half the gate area (347 ns).
- **A 50 nA stack made the discriminator's first inverter too slow** (1.4 us at ff_hot). Fix: one
  VBP unit and one VBN unit, ~100 nA.
- **DAC unit current 2 to 3 times the W/L ratio.** The diode had l=2u against the units' l=8u, and
  narrow-width effects added more. Fix: the diode at the units' length, the ratio set in simulation.
- **Calibrator stuck in d_cosim.** d_cosim maps the first node of an instance's bracket to the MSB
  of the vector. Fix: the wrapper's vectors are ordered as the instance lists them.
- **vlnggen names its library after a .v source.** With .sv sources it wrote a file called `.so`.
  Fix: rtl/cosim.mk renames it.
- **VCN deadlock.** VCN's feed depended on VBP, whose master needs VCN, so the bank could rest at
  zero current. Fix: VCN has its own uncascoded PMOS feed.
- **ngspice's default gmin.** 1e-12 S puts ~1 pA on every picoamp node. Fix: gmin = 1e-15 in the
  sign-off options and the block decks.

## Second cut

- **The CSA's output load was overestimated.** A first reading gave 0.67 pF on OUT from the
  magnitude of an AC injection, which includes the loop's resistive part (~3 uS); the imaginary
  part gives 0.38 pF, mostly Cpz. Fix: the rise time was attacked through the shaper and the
  cascode count (25 PMOS cascode units to 7), not through N.
- **NMOS cascodes at five times the unit's density slowed the CSA.** The sink's drain fell below
  its saturation voltage. Fix: the NMOS cascodes stay at the unit's density.
- **A smaller N lost gain.** Rf's distributed capacitance (~34 fF) floors the effective feedback
  capacitance, so N/Cfs_eff fell (N = 35 gave 0.213 V/fC at tt). Fix: N = 50 kept; the
  integrator's input doubled (two units, 1 uA) and Cfs cut to 5 fF (effective ~39 fF).
- **The trim LSB rose with temperature** (0.80, 1.04, 1.30 mV at ss_cold, tt, ff_hot), because
  the DAC unit was a fixed share of the bias current while the pair's gm goes as 1/UT. Fix: the
  DAC reference is two long (l=6u) NMOS in series on VBN, whose lower threshold makes their
  current fall with temperature: 1.08, 1.04, 1.05 mV. Of the lengths 4, 6 and 8 um, the LSB still
  rose with temperature at 4 um and fell at 8 um.
- **The timer's DC state was held by 0.36 nA.** During gmin stepping FAST flipped, and the
  channel's operating point failed at ss_cold (and needed source stepping at tt). Fix: a latch
  PMOS pulls each timer capacitor to VDD once the timer has run out, so ~0.1 uA holds the DC state.
- **The IPA boost was 0.33 nA at ff_hot, then 0.14 nA.** A w=2u copy of a w=8u master copied 1/27,
  not 1/4; then an off NMOS pull-down leaked ~1 nA. Fix: identical w=2u l=1u units, and a PMOS
  pull-down.
- **Timers fired early at ff_hot** (boost ending at 4.9 us): the supply ramp coupled ~0.27 V onto
  the timer capacitor through the detector's gate. Fix: a small detector PMOS, larger capacitors
  and a separate small master for the timers.
- **ngspice stopped at the timers' edges of the ss_cold start-up** ("timestep too small",
  node ibias, at 75 us): the bench current's pin had only 1 pF. Fix: 10 pF of pad, trace and
  source capacitance on IBIAS in the fixture.
- **A .dc sweep through the discriminator's flip failed to converge** on some mismatch seeds
  (the continuation point after the flip found no solution, and gmin and source stepping failed
  there). Fix: the trip point is read on a slow VTH ramp (0.25 mV/us) after a coarse .dc sweep;
  the transient integrates through the flip.
- **The discriminator's edges reached the front end through the bias lines.** With the bias
  lines behind 10 Mohm filters, every switching edge of the discriminator and the trim DAC
  (their current limiters and switches share VBN and VBP) moved the lines, and the integrator
  output carried ~8 mV rms during calibration with no noise injected (SHO 5.2 mV rms, against
  0.33 mV with 100 pF bench capacitors on the four lines). The trim spread over 8 seeds at tt was
  67 e. Fix: the discriminator and the DAC take their unit levels from lines of their own (VBND,
  VBPD), from cascoded diodes fed by one unit each: SHO 0.48 mV rms with no noise, spread 23.6 e.

- **The picoamp source's noise was read as tunnelling shot noise.** The largest contributor
  to the first ENC (~70 to 80 e at 0 nA) was the IPA device's 'igig' term, which is the model's
  induced gate noise of its 60 um2 gate, not its tiny gate current. At 400 kHz it was five times
  the shot noise of the device's own 16 pA. Fix: the IPA device and its replicas at w=0.3u
  l=25u (7.5 um2), and RC filters (10 Mohm, 1 pF) on the four bias lines: ENC at 0 nA 35.7 e
  at tt (noise bench).
- **A smaller IPA device lost current.** A w=0.15u l=8u device, tried for a smaller gate, left IPA
  at 9 pA at ss_cold. Fix: w=0.3u l=25u.
- **2 Mohm bias-line filters stopped the start-up run** at tt ("timestep too small", node
  ibias, 34 us, at the end of the IPA boost). Fix: the tested 10 Mohm filters kept; the cause
  is still open. The 2 Mohm filters also left the channel's integrated output noise 5 % higher,
  from the resistors' own noise below the filter corner.

## Third cut: counted calibration, injected noise, drawn core

- **A held voltage source stepped through the bench capacitor stopped ngspice** ("timestep too
  small" 50 ns after the noise began). Fix: the series part is a PWL voltage with 5 ns ramps.
- **An RC-filtered source for the series noise tripled the calibration transient's CPU** (a
  1 kohm, 1 pF node with 1 ns edges, 10 ns holds). Fix: the PWL voltage straight on the 2 fF
  bench capacitor and 20 ns holds, about as cheap as no noise at all.
- **The vote count read 4 on a calibration of 59 votes.** The counted votes come one a clock, so
  their strobes merge into one high level and rising edges count one vote. Fix: the vote strobe
  is read just before each clock edge (`strobed_edges`).
- **The bisection's last read failed** ("find(AT) : out of interval"): the read time equalled the
  transient's end. Fix: HIT is read 20 ns before the end.
- **Icarus rejected the table of counts as an unpacked array parameter.** Fix: a packed vector.
- **The first counter assertion missed a counter one bit short.** A truncated counter ends the
  count early instead of wrapping, so a range check always held. Fix: wide shadow counters, and
  a check on when the count ends.
- **The inverse-distribution table overshot its outer steps** (ff_hot 20.7 e in the study).
  Fix: bounds fitted to the study's mean offset per count (19.7 e with parallel-only noise).
- **Shorter settling before a look raised the spread by ~3 e** in the study: the slow disc was
  still answering for the previous code. Fix: 6 clocks before a coarse look, 9 before the count.
- **Verilator and Icarus disagree on `$sscanf("%f%s")`** (-1 against 1 on a plain number). Fix:
  the study's argument check accepts both.
- **Cascode units at 100 nA loaded OUT.** 25 PMOS cascode units put ~60 fF of drain on OUT's
  ~0.38 pF. Fix: one 0.5 uA unit per input unit.
- **A larger Cfs lost gain at ff_hot.** With Cfs of 15 and 30 fF the gain fell to 0.26 and
  0.22 V/fC, because Rf's distributed capacitance already floors Cfs_eff. Fix: Cfs 5 fF.
- **The shaper's ports were shorted to the substrate in the first layout.** Gate bars sat next to
  the source and drain, so their via pads landed on a track. Fix: gate bars on the far side.
- **NBL.a and NBL.b errors.** An ntap1's buried layer overlapped the n-well's generated one. Fix:
  ntaps at least 1.3 um inside a wide well, or away from other buried layer.
- **LU.a on the 40 um PMOS**: its middle lay over 20 um from a tie. Fix: an ntap above it.
- **21 fF from SHI to X in the first shaper layout**, from 240 um M3 tracks at 0.7 um pitch. Fix:
  1 um pitch and tracks only as long as their terminals (SHF to X 1.2 fF, BLR to X 0.08 fF).
- **The core bench gave zero gain** with the well's diode: its capacitance was per m2 with the
  area in um2. Fix: F/um2 and F/um, as the kit's model has them.
- **The extracted core lost a quarter of its gain** (ff_hot 0.223 V/fC against 0.293 on the
  schematic). FB ran between two SHI lines in the Mf/Mpz array (5.3 fF, which fed SHI's step
  back into the CSA input: 15 % of gain), and SHO ran to a far riser beside FASTB (35 fF on
  55 fF of C2: tau2 up ~60 %). Fix: SHI's drains leave inward and FB rises alone between VSS
  shields (FB-SHI 0.33 fF); R2 and C2 beside the restorer's input and C2 shrunk by SHO's drawn
  wiring (SHO 9.4 fF): 0.272 V/fC extracted at ff_hot.
- **The extracted shaper found a wrong operating point at ss_cold** (SHO at 0.77 V): nets that
  only capacitors touch sit beside Rf's bars, and gmin and source stepping failed. Fix:
  `rshunt=1e15` in the sign-off's options, 1 fA per volt.
- **Reordering the shaper's source-drain channel shorted X to d1**: the P row's and N row's drops
  share x positions. Fix: only the gate channel is reordered.
- **The study predicted ~12 e where the transistors gave ~30 e.** Its disc passed all of SHO's
  noise, while the real disc averages the fast series part: its S-curve under the injected noise
  is 0.6 as wide (sigma ~1.2 mV), so a count saturates ~2 LSB off, and a single coarse look still
  catches a brief 2-sigma excursion 4 LSB from the trip. 7 of 15 counts saturated on transistors
  and the table stepped blindly. Fix: a disc model fitted to the S-curve and that error, and two
  counted passes (16 votes with a +-4 table, then 32 with +-2).
- **A figure assigned in a task before its declaration printed -1 under Verilator** in the study.
  Fix: the figure comes from the calibrator's own parameters.
- **The restorer lost its phase margin on the extraction** (49.5 deg at tt against 64.6 on the
  schematic): every OTA node ran a track to a riser at the far end of the 245 um shaper, beside
  FAST (50 to 77 fF a node, against gm ~15 nS and a 5 kHz crossover). A compact restorer block
  with local channels reached 61.6 / 65.9 deg (tt / ff_hot) but left the core bench without an
  operating point at ss_cold. Fix: the risers of the nets that only transistors touch stand right
  of the transistor rows (55.6 / 60.6 deg with 2 pF), and Cint 3 pF (crossover 5.9 to 4.2 kHz):
  64.8 / 62.8 / 69.2 deg (tt / ss_cold / ff_hot) extracted.
- **With Cint at 3 pF the start-up took 1309 us at ss_cold**: G slewed at ~20 nA in the fast phase
  and was still 0.1 V off when FAST fell; the slow OTA's 1 nA then took a millisecond. Fix: the
  fast tail one full PMOS unit and the FAST timer 14 um square (~290 fF, FAST falls at ~115 us):
  264 / 258 / 165 us extracted.
- **The extracted channel found wrong operating points at ss_cold**: gmin and source stepping
  failed, and ngspice's fallback, a 10 us transient operating point, stopped inside the start-up
  (FAST high, SHO at 0.75 V), in the loops deck and in 3 of 20 channel seeds. A .nodeset of the
  bias cell's timers at their state after start-up, and KLU, each converged on some netlists and
  not on others, and KLU does not run .noise. Fix: every deck sets `optran 1 1 1 100n 500u 10u`,
  so that the fallback is a 500 us transient from the supplies ramped in 10 us, long enough for
  the channel's own start-up (on a mismatch sample at ss_cold the fallback alone gave the gain and
  baseline that gmin stepping gives, 0.372 V/fC and 0.2701 V).
- **One ss_cold seed's bisection found no operating point in CI** (seed 13): gmin stepping ended
  in NaN and the 500 us fallback stopped with "timestep too small". Fix: the channel bench runs a
  deck that ngspice failed on once more with the startup deck's KLU and trtol=1 (that deck then
  solved every step, 60 s); a .noise deck is not rerun.
- **The timers' .nodeset seeded the start-up transient** (uic): at ff_hot BSTB was high from the
  start, the boost never ran, and OUT sat at VDD until 590 us. Fix: no .nodeset; the 500 us
  fallback above.
- **The ss_cold start-up stopped at 13.5 us** ("timestep too small", node ibias) once the
  schematic carried the wiring inside the drawn cells; the stop moves with the step control.
  Fix: the startup deck solves with KLU (256.5 / 131.4 / 101.1 us at ss_cold / tt / ff_hot). With
  the extracted core the stop came back at tt (46 us) with KLU; trtol=1, which keeps the steps
  shorter, runs through at the three corners.
- **A channel seed at ss_cold found a wrong operating point in its code-16 ramp** (HIT high from
  the start), which voided the whole seed. Fix: that ramp only gives pretrim_e, which is printed;
  its loss is now reported and the locked figures of the seed stand.

## Block budgets still exceeded (no locked row)

- The discriminator draws up to 0.74 uA in the few hundred ns around a decision (0.6 uA
  budget; 0.35 to 0.55 uA settled), and a 1 mV rising decision takes 645 ns at ff_hot (400 ns
  asked); the calibrator waits 9 clocks before the last two bits' votes to cover it
  (benches/blocks/disc_tb.sp, the disc's second cut).
- X's headroom for 6100 e at 1 nA was 0.06 V at ss_cold (undershoot bench): Mf's faster reset
  at 1 nA raised that peak. With the gain flat against leakage it is 0.212 V (Second
  generation: gain against leakage).

## Calibrator bench

- **Icarus reads a known bit as unknown.** In Icarus 13, `$isunknown` on one bit of an array
  element, selected by loop variables, returned true for a known bit, and the first reset test
  counted 5 unknown outputs on the clean RTL. Fix: the test compares each bit with 0 and with 1.

## Calibrator in the stock flow

- **Core edge off the rows.** The first floorplan put the core's lower edge at 20.16 um; the
  floorplanner moved it to 22.68 um (IFP-0028), as rows count from the die's edge in steps of
  3.78 um. Fix: the core starts at 22.68 um, 6 rows up, and ends 27 rows higher.
- **Slow detailed routing at 73 % of the core.** With the flow's speed script, synthesis left
  56 buffers (two sg13g2_buf_16) for 7,540 um2 of cells in the 100 x 102 um core; detailed
  routing took 143 s of a 210 s run. At 10 MHz speed buys nothing. Fix: ABC_AREA = 1
  (5,270 um2, 54 %); routing 47 s, the whole script about 100 s, still no violation.

## The real-number model


- **One restorer for pulses and leakage.** The first model had one high-pass restorer, its time
  constant fitted to the 6100 e undershoot. A 0 to 1 nA leakage step on the transistors moves the
  baseline by 116 to 236 mV and recovers at 1.5 to 1.8 mV/us, the restorer OTA's slew, while the
  undershoot after a pulse needs a 11 to 93 us high-pass that no slew-limited loop of that rate
  can give. A restorer with a tanh slew limit fitted to both drove the fit's limit to zero.
  Fix: two paths, a linear high-pass on the pulse path for the undershoot and a slew-limited
  restorer on the mirrored leakage.
- **Noise at 1 nA read from the 0 nA run.** The model bench's noise deck runs .noise twice;
  `setplot noise1` picked the first run's spectrum both times, so the 1 nA noise came out equal to
  the 0 nA one. Fix: each run's spectrum is selected by its own plot name (noise1, noise3).
- **Output noise density taken as a power.** ngspice writes onoise_spectrum in V/sqrt(Hz); the
  first fit read it as V^2/Hz and gave 14,000 e. Fix: the density is squared before the fit.
- **Leakage step too short at ss_cold.** The baseline was not back within 7 % of its excursion
  by 150 us at ss_cold, and the fit stopped. Fix: the step runs to 250 us.
- **Expansion, not compression.** The gain per electron rises with the charge (52.7 to 55.0 uV/e
  from 1000 to 6100 e at tt, more at 1 nA). The model's quadratic term is fitted at each leakage
  and is negative.
- **Scan binaries removed by make.** `make scan` deleted the Verilator binaries as intermediate
  files after each run. Fix: they are marked secondary.
- **S-curve centre 87 to 113 e above the set threshold.** The scans sent their pulses every 5 us.
  The model's pulse path passes no DC, as the restorer does, so the train lowered the baseline by
  its mean charge, Q x (area / peak) / period, about 90 e for 900 e pulses of 506 ns area/peak.
  With the period at 20 us, the single-pixel scan's mean after trim moved from 916 to 856 e (tt, 10
  seeds), and with 100 us to 837 e (6 seeds). Fix: the test pulse on silicon runs every 0.2 ms
  or slower (its return ramp), so the scans skip that gap: 1 us ahead of each S-curve pulse the
  model's pulse path is set to rest (`rest()` in model/channel.sv); 840 e on the same 6 seeds.
- **Channel model too slow for a 256-pixel column.** The discriminator's delay was a 4096-bit
  vector shifted every 2 ns step, which took most of the model's time. Fix: a ring of past
  decisions with an index, and the step as a task shared by every instance; the single-pixel scan
  prints the same lines and runs in half the time. Stepping every model from one bench clock
  instead of each model's own delay ran 1.7 times faster again but left some pixels of a 4-pixel
  column four codes from their own-delay codes, for a reason not found, so it was dropped.

## The trimmed spread, attempt by attempt

The row trimmed_spread (sigma <= 20 e over 20 seeds at each corner) was missed by the first cuts.
Each attempt is a whole-channel calibration run of the channel bench, 20 mismatch seeds a
corner, with noise injected at IN from the corner's 0 nA .noise.

| attempt | change | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| 1 | first whole channel: bias lines shared with the discriminator, votes 1/1/1/3/9 | 67.4 e (8 seeds) | not run | not run | `signoff sim ... channel --corner tt --samples 8` |
| 2 | the discriminator and DAC on bias lines of their own | 28.6 e | 23.3 e (19 seeds) | 30.3 e | `signoff run signoff/girnel.toml`, second cut |
| 3 | votes 1/1/3/3/7 (bit 2 decided by three looks); trip points on ramps | 29.6 e | 23.4 e | 35.4 e | `signoff run signoff/girnel.toml` on commit 54911d0 |
| 4 | votes 1/1/1/3/9 again, trip points on ramps | 28.6 e | 26.6 e | 30.3 e | `signoff run signoff/girnel.toml` on commit 81e7130 |
| 5 | noise split into series and parallel parts; three coarse looks, one count of 56 votes with a +-4 table; trip by bisection | 29.7 e (9 seeds; 7 of 15 counts saturated) | not run | not run | `signoff sim signoff/girnel.toml channel --corner tt --samples 20`, stopped after 15 seeds |
| 6 | disc model fitted to the S-curve; two counted passes, 16 votes (+-4) then 32 (+-2) | 14.4 e | 15.1 e (17 seeds) | 17.1 e | `signoff run signoff/girnel.toml` on commit 0cfc5a1, extracted core; at ss_cold 3 seeds found no valid operating point (listed as girnel-extracted) |
| 6, schematic | the same calibrator, channel on the schematic | 14.4 e | 23.1 e (19 seeds) | 26.8 e | `make check` on a clean clone of commit dbc7d00 |
| 6, extracted channel | the same calibrator; restorer with Cint 3 pF and its risers beside the transistors | 15.8 e | 17.7 e | 20.7 e | `.ci/run` on a clean clone of commit 6e8b5b1 |
| 7 | second generation: the faster disc with a coarser LSB (1.29 to 1.59 mV), the gain flat with leakage, the integrator's cascode at the master's density | 16.9 e | 16.4 e | 21.6 e | `.ci/run` on a clean clone of commit cefd404 |
| 8 | the bias bank's NMOS master as 16 strings of three l=2u units (96 um2) | 15.3 e | 14.9 e | 19.3 e | `.ci/run` on a clean clone of commit e488a94 |

Attempts 1 to 4 were limited by the calibrator's use of its cycles: one look a bit errs whenever a
seed lies within ~2 LSB of an upper decision level. Attempt 5 showed that a count saturates
beyond ~2 LSB because the disc averages the fast series noise. Attempt 6 meets the bar on the
extracted core, but on the schematic a few seeds at ss_cold and ff_hot end 45 to 60 e above the
others. With every channel bench on the extraction and the restorer's new Cint it misses at
ff_hot only (20.7 e; its seeds lie from 781 to 862 e, no outlier), and the row stays open there.
Attempt 7 splits each seed's threshold into the gain term, 820 e x (G_corner / G_seed - 1), and the
code's residual: 10.0 / 9.7 / 11.8 e and 12.2 / 11.1 / 13.7 e at tt / ss_cold / ff_hot. The
residual is close to the study's 12.3 / 11.8 / 14.3 e, so the calibrator does what the study
predicts, and the miss at ff_hot is the gain mismatch (1.43 % there on the extracted channel).
The next lever is the bias bank's NMOS master (Gain mismatch, in Calibration of the discriminator
threshold). Attempt 8 makes it a stacked master of 96 um2: the gain term falls to 4.1 / 5.8 /
4.3 e and the locked row is met at every corner, but the residual at ff_hot is now 20.2 e on the
sign-off's draw (16.4 e on a second, `--seed 2`), above the study's 14.3 e, so the 15 e margin is
missed at tt and ff_hot; the cause of the larger residual at ff_hot is not isolated.

## Second generation: discriminator

- **Systematic offset of the first disc.** The first disc tripped 1.07 / 0.72 / 2.92 mV below VTH
  at tt / ss_cold / ff_hot (disc_tb, ideal bias), which moved the mean trim code to 17.2 / 16.1 /
  19.6. Its second stage compared a diode-connected branch at ~0.95 V with an output that trips at
  the inverter's threshold, so the two halves ran at different drain voltages. Fix: the new third
  stage feeds a copy of its own NMOS diode at the same current density (XMNK), so both halves trip
  at equal drain levels. The systematic offset is now under 0.1 mV at every corner.
- **A fast first stage alone did not shorten the decision.** With the first stage at ~9 ns, a
  shaped pulse still had to pass the static trip by ~2 mV (quick disc deck, CR-RC2 of 125 ns): the
  output inverter, starved to 200 nA into HIT's 20 fF, rose more slowly than the pulse stayed
  above the trip. Fix: the output inverter is starved by four units a side (~400 nA, drawn only
  during an edge).
- **Small second-stage loads raised the offset.** Loads of 0.1 to 0.2 um2 on the first and second
  stages gave a disc offset sigma of 5.8 mV over 20 seeds (tt), against 3.55 mV for the first
  disc. Fix: first-stage loads at l = 3 um (low gm/I, more area), second-stage PMOS at l = 0.4 um;
  3.56 mV over the same seeds, at the cost of a first-stage pole of ~20 to 30 ns.
- **The disc's input load took height off the pulse at the trip.** With the pair's bulk on TAIL,
  a steered pair (VTH far off, as where pulse_threshold measures the gain) bootstraps its gate
  capacitance, but a balanced pair does not: SHO saw 3.7 fF against 20.4 fF, and a pulse that
  peaked 46.7 mV when the gain was measured peaked 44.5 mV at the trip (tt, extracted core), some
  40 e of the 64 e excess. Fix: bulk on VDD, so the gate-to-bulk part loads SHO alike in both
  states, and a 4 um2 pair (w = 4 um): the loss is now 0.75 mV and the excess 42 e at tt.
- **The disc bench lost its bias at code 31.** A fresh operating point after the trim bits were
  altered did not converge at ss_cold; the transient operating point left the bias bank off and
  no trip was found. Fix: the code 0 and 31 trips come from one transient that starts at code 16's
  operating point and ramps SHO at 2 mV/us through each trip, code 16 included.
- **pulse_threshold still missed with the VDD bulk.** The excess was 42 / 36.5 / 52 e at tt /
  ss_cold / ff_hot: the balanced pair still loaded SHO ~6 fF more than the steered one (14.5
  against 8.7 fF, tt, from an .ac at SHO), and the chain's latency near the trip (~150 ns for a
  1 mV step, OUT slewing to XMNK's threshold) took the rest. Fix: a ~5 fF MIM capacitor from SHO
  to TRIMN (XCN, twin XCP from VTH to TRIMP). TRIMN moves with SHO once the pair leaves the
  steered state, so the capacitor's charge offsets the pair's extra gate charge there, and the
  shaped pulse keeps at the trip the height it has where the gain is measured.
- **The neutralisation overshoots at ss_cold.** TRIMN's gain from SHO is not flat: it peaks at ~4
  some 40 mV before balance (tt), where XCN then takes load off SHO; ss_cold moves most (not
  isolated). Excess with XCN at 1.6 / 1.7 / 1.8 um a side: tt -1 / - / -14 e, ss_cold -28 / - /
  -47 e, ff_hot 31 / 28 / 25 to 27 e, with the first-generation front end. The bench's bisection
  started 10 e below the static trip and printed -6 / -5 e for tt / ss_cold; it now starts 80 e
  below. Fix: with the second-generation front end (N = 56, two Cf units, the wider integrator
  cascode) a 1.5 um side gives +1.5 / -24.8 / +27.8 e, inside 30 e either way at every corner;
  1.6 um gave -5.5 / -35.8 / +24.8 e. The margin is thin at ss_cold and ff_hot. A neutraliser
  that tracks the pair's own tail following (Cgs (1 - dTAIL/dSHO)) instead of TRIMN's gain would
  flatten the corners, and the latency (~150 ns near the trip) is untouched.

## Second generation: gain mismatch

- **Integrator sink below saturation.** The shaper amplifier's NMOS cascode was two units at
  five times the bias master's density, so the ten sink units sat at ~50 mV of VDS (tt). The
  amplifier's gain then depended on VCN and on M3's threshold, and the channel's gain moved
  0.11 to 0.17 % a mV: M3 alone gave 0.44 % of sigma(G)/G and VCN's generator 1.0 %
  (`make mismatch-groups`, tt, schematic, 20 seeds). Fix: one cascode unit on each sink unit,
  as in the bias master, which puts the sink at ~93 mV. sigma(G)/G fell from 1.22 to 0.89 % at
  tt and from 1.69 to 1.02 % at ss_cold, and G rose ~5 %.
- **Shaper layout short after the wider cascode.** Drawing the ten cascode units in place of two
  moved every later group of the NMOS row, and a drop of dc landed on one of FASTB (LVS: dc and
  FASTB merged, and two M4 and V3 errors). Fix: two units stay in place and the other eight go
  to the end of the NMOS row; `signoff run signoff/core.toml` then passed.

- **Bias master's mismatch shared by every copy.** With the integrator's cascode cured, the NMOS
  master's five 1u/2u units still gave ~1 % of sigma(G)/G at tt and the bias bank 1.28 % at
  ff_hot (mismatch groups on the second-generation channel, schematic, 20 seeds): G rises 0.29 %
  per 1 % of bias current. A master of w=2u l=4u units, tried first, cut G by 16 %, since a long
  lv NMOS has a lower threshold than the l=2u copies. Fix: 16 strings of three 1u/2u units in
  series (96 um2), which keep the copies' threshold; the master alone gave 0.36 % at tt and
  0.37 % at ff_hot, and the channel bench 0.51 / 0.71 / 0.52 % (tt / ss_cold / ff_hot).

## Second generation: gain against leakage

- **The gain rose with the sensor's leakage.** From 0 to 1 nA the gain rose 14.5 % on the
  schematic at tt (0.366 to 0.419 V/fC) and 17 to 19 % on the extracted core, and the peaking
  time grew 30 ns. Fewer Mpz units (~73 of 100) would have flattened tt, which read as a 27 %
  difference between the two branches. Cause: the branches are in ratio, the charge before them
  is not. Probes in series with Cf, Mf, Cpz and Mpz (1640 e, schematic, tt) gave Cpz/Cf charge
  50.5 at 1 us and Mpz/Mf charge 50.4 at 3 us, but at 0 nA only 82 % of Q had passed Cf and 5 %
  Mf by the peak (226 ns): IN still held 0.28 mV on its ~120 fF, 13 % of Q, because the CSA's
  gain at that time was 154 (310 at DC). At 1 nA Mf returns that charge within ~200 ns (all of
  Q through Mf by 1 us), so the current branch delivers N x Q inside the shaping and the charge
  branch only N x 0.87 Q at 0 nA. OUT is loaded by (N+1) copies of Cf and Mf, which cancel in
  the transfer, and by what is in no copy: its own capacitance (junctions of 42 CSA drains and
  104 Mf/Mpz sources, ~36 fF on the schematic, ~80 fF extracted) and the CSA's output
  conductance (NMOS side, with the VCN line following OUT by 1.5 %). Runs that showed it: Cdet
  10 / 50 / 100 fF gave 12.6 / 14.5 / 16.4 %, 50 fF more on OUT 19.1 %, an ideal tenfold CSA gm
  4.5 %, 100 fF more on SHI no change. Against it works the inversion charge of the long Mf and
  Mpz units at their sources (0.011 fF a unit at 0 nA, 0.56 fF at 1 nA), which slows the 1 nA
  rise and lengthens its peaking time. Fix: Cf is two units (10 fF) and Cpz N of them, which
  halves the share left on IN; 38 balance units of Mf's device (gate VGF, source OUT, drain VDD)
  give OUT's own capacitance a conductance in Mf's ratio. Extracted: -0.13 / +0.46 / -1.08 %
  (tt / ss_cold / ff_hot), -2.0 to +2.3 % over 20 mismatch seeds at tt.
- **Balance units alone spread over the corners.** With Cf at 5 fF, 50 balance units gave
  +3.7 / +1.7 / -0.4 % on the schematic and a 35 to 40 ns longer peaking time at 1 nA: they match
  OUT's capacitance at one corner, while the share left on IN moves with the CSA's gain. Fix: Cf
  doubled first, so the balance units carry only what is left.
- **Three Cf units cost the gain at ff_hot.** Cf of 15 fF and 150 Cpz units gave 2.0 / 2.1 /
  1.6 % on the schematic but 0.272 V/fC at ff_hot: SHI's larger Cpz keeps more of the charge
  at the integrator's input. Shorter Mf and Mpz units (1u/5u) cut the inversion charge but made
  the change 16.6 %. Fix: two units.
- **Gain at ff_hot under 0.28 V/fC.** The extracted core gave 0.272 V/fC before this work and
  0.264 with two Cf units. Fix: N = 56 (112 Mpz units, 112 Cpz units) and C2 33 fF, a shorter
  tau2: 0.288 V/fC at ff_hot, 0.399 at ss_cold, X's headroom there 0.217 V for 6100 e.
- **Two Cf top plates too close.** The second Cf unit's TopMetal1 strip lay 0.73 um from the
  first (TM1.b, 1.64 um). Fix: one strip over both units.
- **The MIM ring's VSS drop shorted OUT.** With the array two columns narrower, the ring's M4 drop
  to the VSS track fell on the left Mpz column's OUT drop (LVS: VSS and OUT shorted). Fix: the
  drop sits at a fixed place left of the array, reached on Metal5.
- **`signoff sim` takes every core by default.** A pulse run at ff_hot with samples started eight
  ngspice processes. Fix: every run names its cores (`-j 1` or `-j 2`) and `--samples 0` where no
  mismatch is wanted.

## The column: bias bank split, test pulse

- **A helper subcircuit after the listed cell was dropped.** The pixel's output devices, written
  as a second subcircuit after `column_bias` in its file, were missing from the sign-off's
  netlist ("unknown subckt"): a listed cell takes only the subcircuits it instantiates. Fix: the
  output devices are a listed leaf cell of their own, `column_output`.
- **The pixels' master current 3.2 % high.** Each pixel's IBN line copies the bench current
  through a copy of the master, whose cascodes' drains sit on a PMOS diode at ~0.65 V, not at
  the master's own ~0.45 V; the l=0.5u cascodes pass that as +3.2 % in every NMOS stage of the
  pixel (pre_in_channel_pct +3.25 at tt, column_bias bench). Fix: a second cascode on the copy,
  its gate a cascode unit on a diode-connected master string, so that the first cascodes' drains
  sit at the master's drain level: master_channel_pct +3.24 to +0.40 at tt and +5.39 to +2.07 at
  ff_hot (bank, pixel 1 and the channel only, schematic). The rest at ff_hot was two parts. The
  copy's own strings ran 1.6 % above the master's: the second cascode's gate reference carried
  ~60 nA into one string (the master's carry ~31 nA), which put the first cascodes' drains 50 mV
  above the master's. Fix: two strings under the reference, and its cascode unit at w=0.8u, wider
  than equal density, because its diode's low VDS raises its VGS above the copy's cascodes'
  (DIBL). The IBN outputs' first cascodes sat at the pixel master's ~0.14 V, ~0.85 V below the
  copy's diode: +0.3 %. Fix: a second PMOS cascode on each output, its gate VKP a cascode unit
  diode-connected below a diode unit of the copy's PMOS diode. Pixel 1's master against the
  channel's: +0.002 % at tt, +0.71 % at ff_hot (reduced deck, as above).
- **The column's operating point took 200 s of CPU.** Six channels' operating point through
  dynamic gmin stepping with the default sparse solver. Fix: KLU (`.options klu`), 71 s at tt.
- **The column's operating point at ss_cold does not converge.** Newton, gmin and source stepping
  all fail on six channels at 1.14 V, -20 C, and the 500 us transient fallback had run 15 min of
  CPU unfinished when it was stopped. Open: a .nodeset from the single channel's operating point
  or a shorter start-up transient for this bench. Found since: the single channel alone converges
  by plain Newton in ~4 s (tt, ss_cold); the bank with pixel 1 needs gmin stepping at tt and
  ff_hot (~5 s) and fails at ss_cold, the bank with pixel_bias alone converges at ss_cold, so the
  trouble lies in the pixel's channel blocks on the column's shared lines. Two pixels took 49 s at
  tt, five fail. A 1 ms power-up transient (alterparam ramp0=0, tran 2u 1m 0 5u uic) settles the
  bank with pixel 1 at ss_cold in 22 s (SHO 0.2705 V by 330 us), but on the whole column it
  stopped at 1.8 us with 'timestep too small' on IBIAS (tt), and with trtol=1 it crawled (6 us in
  90 s). ngspice's own fallback with 2 us steps ended with SHO at 0.69 V: not settled.
  Since the second cascodes (column_bias bench, schematic): plain op finds the point by source
  stepping at tt (77 s of CPU) and by gmin stepping at ff_hot (38 s); the bench prints SHO's
  spread and its distance from VREF, which flag a point the fallback left unsettled. At ss_cold
  all fail, and so do a VDD-only sweep from 0.3 V and a temperature sweep from 30 C (their first
  points fail), and itl1=2000 with spice3 gmin steps (singular matrix at an internal node of the
  channel's rhigh R2); the fallback ends unsettled (SHO 0.68 V from VREF, 253 s). A power-up
  transient of the whole bench with uic runs but costs 0.5 to 0.9 s of CPU a time point (40 us
  in 257 s at ss_cold, in 1236 s at tt), against ~330 us of settling. Still open.

## The pixel logic

- **Followpin rails alone failed the flow's power check.** With no ring and no straps the stock
  flow's power connectivity check stopped on the pixel logic. Fix: TopMetal1 straps over the
  followpin rails (flow/pdn.tcl).
- **Hold repair ate 604 um2.** The flow's hold margin of 0.2 ns added 37 hold buffers. Fix: a
  margin of 0.05 ns, 2 buffers (33 um2), hold slack still positive at both corners.
- **The column bench's reference was one clock off.** The expected count took HIT one clock
  earlier than the pixel's synchroniser does, and reported failures on correct logic. Fix: the
  reference follows the counting rule of Pixel logic (SHUTTER sampled two edges after HIT).
- **Over the area budget.** The pixel logic routed at 4,093 um2 of standard cells against
  2,500 um2: 31 flops took 1,519 um2 and the counter's incrementer, shift, clear and saturation
  ~790 um2. Fix, in part: the counter's low half times the calibrator's waits, two phase bits
  hold counting, pass and done, the step is a table, the gates keep their first drive and the
  ports take no buffers; 3,411 um2 with 26 flops. Open (pending `pixel-logic-area`): the code's
  step, sum and clamp still take ~690 um2.
- **A ripple carry written out was larger.** The counter's two incrementers as explicit XOR and
  AND chains, to keep Yosys from its Kogge-Stone carry, synthesised to 3,412 um2 against
  3,367 um2 with `+`, and the same for the code's sum gave no gain. Cause: ABC rebuilds the
  chain either way. Fix: `+` kept.
- **The wide pass's fixed low code bits made the sum larger.** Feeding the sum the coarse
  result's known low bits (set bit, then zeros) in the wide pass synthesised to 3,347 um2
  against 3,318 um2. Cause: the extra multiplexer on the sum's input outweighs the constants.
  Fix: the sum takes the code as it is.


## The column on transistors

- **Meters in the supply stopped the column's operating point.** Three 0 V sources in the bank's,
  pixel 1's outputs' and pixel 1's own VDD, for the pixel's power, left the column_bias bench at
  tt ending its transient fallback with 'timestep too small'. Fix: 10 mohm straps in their place,
  whose currents the benches read (rm_bank, rm_out1, rm_pix1).
- **A .nodeset from the single channel did not help.** Every pixel's preamp, shaper, disc and DAC
  nodes set from the single channel's operating point (292 lines) still sent the four-pixel
  deck into gmin stepping at tt. Not kept: the deck reaches its point by source stepping in
  under 2 minutes of CPU.
- **Calibrating each pixel alone took 40 minutes of CPU.** Four windows alone and one at once,
  ~48 us of transient with four pixels switching their trim codes, then the test pulses and the
  readout: 2,438 s of CPU for one seed at tt. Fix: CI runs the four at once only; the pixels
  alone against at once is the make target `column-calibration`, with its results recorded.
- **The column bench without mismatch ran past 28 minutes of CPU.** With every far pixel alike,
  the run at the nominal corner had not finished after 28 minutes, where the same bench on a
  mismatch seed took 462 to 534 s. Cause not found. Fix: the column's rows run on two mismatch
  seeds, which also give each pixel an offset and a code of its own.
- **A square-wave clock cost ~60 time points a cycle.** The PWL clock's four corners with 2 ns
  edges restarted the transient's step at every corner (6,000 points per 9.5 us window). Fix: a
  triangle clock with its corners 50 ns apart, squared by the logic's input bridge: the window
  alone took 70 s of CPU in place of ~5 minutes, and the pixel landed on the same code. A sine
  clock (no corners) let the step grow past whole cycles and lost clock edges.

## Conditions of the datasheet's figures

- **Start-up after a slow supply ramp.** With the supplies, the bench current and VREF ramped
  together over 1 ms, the channel had not settled within the startup row's times (a transient
  outside the sign-off benches, on the same netlists, at tt and ss_cold). Cause: the bias bank's
  boost and FAST timers charge from the first volts of the ramp, so the boost ends before the
  supply is up and IN charges from IPA alone. The startup bench ramps in 1 us, where the boost
  acts. Fix: none in the circuit, since no start-up time is required. The datasheet's start-up
  figure names its 1 us ramp, and RST_N is released only once the channel has settled.
- **Undershoot and ENC with the discriminator idle.** The undershoot and noise benches hold VTH
  at 0.9 and 0.6 V, far above the pulse. With VTH at the counting threshold the undershoot came
  out deeper and the ENC higher, most at ss_cold (a run outside the sign-off benches). Cause: the
  discriminator's switching deepens SHO's tail, and its input adds to SHO's noise. Fix: the
  datasheet's and README's rows name the idle discriminator.

## Two layout rules that the sign-off's DRC did not flag

- **Top-plate islands 0.21 um off their capacitors' plates.** The shaper's C2, Cfs and Cint each
  take their top plate to an M5 island over 1.4 um beside the MIM's M5 bottom plate, 0.21 um
  from it; Metal5 must keep 0.24 um beside a line wider than 0.39 um over a run of more than
  1.0 um (M5.e). The sign-off's DRC passed it: its check is shielded by the wide plate's own
  edge. Fix: the islands stand 0.3 um off.
- **N+ Activ more than 20 um from a substrate tie.** The restorer's long NMOS units (l = 40 um)
  had ties only at their ends, so their left 7.7 um lay beyond 20 um of any tie (LU.b). The
  sign-off's DRC passed it: it asks only that some part of each Activ be in reach. Fix: two ties
  over each long group, at its quarters, joined by Metal1 to the tie at its end.
- **The new ties 0.27 um from the NMOS gates.** Placed 0.3 um above the long groups, the ties'
  pSD came 0.27 um from the gates (pSD.j, 0.30 um; 4 markers from the sign-off's DRC). Fix: the
  ties stand 0.4 um above the groups.
- **A KLayout start for every test case.** The rules' tests first ran layout/rules.py under the
  KLayout binary, which takes 3 s to start: 21 cases took 128 s. Fix: the check runs on KLayout's
  Python module, and the 21 cases take 5 s.
- Both rules are now checked as they are written on both cells, by layout/rules.py in
  `make check`.
