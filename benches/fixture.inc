* Girnel bench fixture: what sits around the channel on a test board and the sensor.
* Every source reaches the channel through a real source impedance with real edges.
* Parameters a deck sets before including this file:
*   ileak  sensor leakage into IN (A)      qin   charge of the test pulse (C)
*   tq     start of the charge pulse (s)    vref0 reference level (V)
*   vth0   threshold level (V)
*   ibias0 bench current (A)         ramp0 1 = steady supply, 0 = supply ramp from zero
*   dvdd   supply step (V) at tvdd (s), 10 ns edge; none by default
* vdd comes from the corner.
* Operating point: every deck's control section sets `optran 1 1 1 100n 500u 10u`. Where Newton,
* gmin and source stepping all fail, ngspice's fallback is a transient from the supplies ramped in
* 10 us; 500 us lets the channel's own start-up (FAST falls by ~115 us, settled by ~265 us, startup
* bench) finish there, where the default 10 us stopped inside it with FAST high.

* Supply: an ideal regulator at the corner's vdd. (A 2 ohm source with a 100 pF board capacitor
* made ngspice stop with 'timestep too small' at node vdd on fast internal edges; the supply is
* no signal of the channel, so it is held ideal.) With ramp0 = 0 (startup bench) the supply and
* the bench current rise from zero in 1 us; by default (1) they are flat. The DC values serve
* the operating point (source stepping in ngspice does not scale a PWL).
.param ramp0=1 dvdd=0 tvdd=1
vsup   VDD 0 DC {vdd} PWL(0 {vdd*ramp0} 1u {vdd} {tvdd} {vdd} {tvdd+10n} {vdd+dvdd})
vgnd   VSS 0 0

* Bench current: a current source with 200 Mohm output resistance and 10 pF of pad, trace and
* source capacitance (with 1 pF ngspice stopped at the timer edges of the ss_cold start-up).
ibsrc  VDD IBIAS DC {ibias0} PWL(0 {ibias0*ramp0} 1u {ibias0})
rbsrc  VDD IBIAS 200Meg
cbpad  IBIAS 0 10p

* Reference and threshold: DAC outputs with 10 kohm source resistance, 1 pF of trace.
vrsrc  vref_src 0 {vref0}
rrsrc  vref_src VREF 10k
crpad  VREF 0 1p


* Sensor: 50 fF, leakage into IN (holes), and the leakage's shot noise 2qI (design review R7):
* a resistor held at 0 V carries thermal noise 4kT/R, and a unity current mirror copies that
* noise current into IN; R = 2kT/(q*ileak) at the resistor's own 27 C gives 4kT/R = 2q*ileak.
* At DC the resistor carries nothing, so only ileak flows.
cdet   IN 0 50f
ileak  0 IN {ileak}
.param rshotk=1
rshot  nshot 0 {rshotk*2*1.380649e-23*300.15/(1.602177e-19*max(ileak,1e-18))} temp=27
vshot  nshot 0 0
fshot  0 IN vshot 1

* HIT drives a pad buffer's input, about 20 fF.
chit   HIT 0 20f
