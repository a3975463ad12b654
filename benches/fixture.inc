* SUPPLY
* The operating point falls back to a 500 us power-up transient (each deck's optran line) where
* Newton, gmin and source stepping fail: the default 10 us stopped inside the channel's own
* start-up with FAST high.
* An ideal regulator at the corner's vdd. (A 2 ohm source with a 100 pF board capacitor
* made ngspice stop with 'timestep too small' at node vdd on fast internal edges; the supply is
* no signal of the channel, so it is held ideal.) With ramp0 = 0 (startup bench) the supply and
* the bench current rise from zero in 1 us; by default (1) they are flat. The DC values serve
* the operating point (source stepping in ngspice does not scale a PWL).
.param ramp0=1 dvdd=0 tvdd=1
vsup   VDD 0 DC {vdd} PWL(0 {vdd*ramp0} 1u {vdd} {tvdd} {vdd} {tvdd+10n} {vdd+dvdd})
vgnd   VSS 0 0

* BENCH CURRENT
* A current source with 200 Mohm output resistance and 10 pF of pad, trace and
* source capacitance (with 1 pF ngspice stopped at the timer edges of the ss_cold start-up).
ibsrc  VDD IBIAS DC {ibias0} PWL(0 {ibias0*ramp0} 1u {ibias0})
rbsrc  VDD IBIAS 200Meg
cbpad  IBIAS 0 10p

* REFERENCE
* A DAC output with 10 kohm source resistance, 1 pF of trace.
vrsrc  vref_src 0 {vref0}
rrsrc  vref_src VREF 10k
crpad  VREF 0 1p


* SENSOR
* 50 fF, leakage into IN (holes), and the leakage's shot noise 2qI (design review R7):
* a resistor held at 0 V carries thermal noise 4kT/R, and a unity current mirror copies that
* noise current into IN; R = 2kT/(q*ileak) at the resistor's own 27 C gives 4kT/R = 2q*ileak.
* At DC the resistor carries nothing, so only ileak flows.
cdet   IN 0 50f
ileak  0 IN {ileak}
.param rshotk=1
rshot  nshot 0 {rshotk*2*1.380649e-23*300.15/(1.602177e-19*max(ileak,1e-18))} temp=27
vshot  nshot 0 0
fshot  0 IN vshot 1

* HIT LOAD
* a pad buffer's input
chit   HIT 0 20f
