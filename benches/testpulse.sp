* testpulse: a train of test pulses into one pixel at 0 nA, its bias from the column's bank beside
* it. TP (0 V at rest) steps up by vtp in 5 ns and returns on a ramp of tramp, at 4 kHz, three
* times; a 1640 e charge pulse after the train gives the gain that the test pulses are read against.
* Prints, before each rising edge k, out_in_mv_k = OUT - IN and sho_base_mv_k = SHO - its level
* before the first pulse (design review R18); q_per_mv_e, the charge injected per mV of TP, from
* the SHO peak of the first test pulse; and, with TPEN low, q_off_e, the charge a TP step still
* puts into IN, from SHO's largest excursion after the step.
.param ileak=0 vref0=0.27 vth0=0.6 ibias0=500n tpen=1
.param b0=0 b1=0 b2=0 b3=0 b4=1
* 1640 e at ~31 e per mV; the return ramp at the slope that 6100 e takes in 0.7 ms
.param vtp=52.5m tramp=0.19m period=0.25m t1=30u
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
vdddsrc VDDD 0 {vddd}
vssdsrc VSSD 0 0
* TP: a DAC at the periphery with 10 kohm of source resistance and the column's ~3 pF of line
vtpsrc tp_src 0 PWL(0 0 {t1} 0 {t1+5n} {vtp} {t1+10u} {vtp} {t1+10u+tramp} 0
+ {t1+period} 0 {t1+period+5n} {vtp} {t1+period+10u} {vtp} {t1+period+10u+tramp} 0
+ {t1+2*period} 0 {t1+2*period+5n} {vtp} {t1+2*period+10u} {vtp} {t1+2*period+10u+tramp} 0)
rtpsrc tp_src TP 10k
ctpline TP 0 3p
vtpen TPEN 0 {tpen*vddd}
* reference charge: 10 ns current pulse with 1 ns edges into IN (holes), 1640 e at 790 us
iq 0 IN PULSE(0 {1640*1.602177e-19/10n} 790u 1n 1n 9n 1)
xbank VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp VGF FAST BG BSTB N1B column_bias
xout VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp IBN ICN IBP ICP IBND IBPD IPAREF column_output
xpix VDD VSS VDDD VSSD IN VREF VTH TP TPEN T0 T1 T2 T3 T4 HIT
+ IBN ICN IBP ICP IBND IBPD IPAREF VGF FAST BG BSTB N1B pixel
.include ../cells/pixel.spice
.save v(xpix.sho) v(xpix.out) v(IN) v(TP)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 10n 795u 0 1u
meas tran base FIND v(xpix.sho) AT=29.9u
meas tran baseq FIND v(xpix.sho) AT=789.9u
meas tran peakq MAX v(xpix.sho) from=790u to=793u
meas tran peaktp MAX v(xpix.sho) from=30u to=33u
meas tran tpamp FIND v(TP) AT=39u
let gain = (peakq - baseq)/1640
set gainv = "$&gain"
let qtp = (peaktp - base)/gain
let qmv = qtp/(tpamp*1000)
echo "q_tp_e = $&qtp"
echo "q_per_mv_e = $&qmv"
let k = 1
foreach tk 29.9u 279.9u 529.9u 779.9u
  meas tran so FIND v(xpix.sho) AT=$tk
  meas tran oi FIND v(xpix.out) AT=$tk
  meas tran ii FIND v(IN) AT=$tk
  let oimv = (oi - ii)*1000
  let sbmv = (so - base)*1000
  echo "out_in_mv_$&k = $&oimv"
  echo "sho_base_mv_$&k = $&sbmv"
  let k = k + 1
end
let outin = v(xpix.out) - v(IN)
meas tran outinmax MAX outin from=30u to=789u
let oimax = outinmax*1000
echo "out_in_max_mv = $&oimax"

* TPEN low: one TP step, and the return ramp's start
alterparam tpen=0
reset
tran 10n 60u 0 0.2u
meas tran base0 FIND v(xpix.sho) AT=29.9u
meas tran hi0 MAX v(xpix.sho) from=30u to=60u
meas tran lo0 MIN v(xpix.sho) from=30u to=60u
let dev = hi0 - base0
if base0 - lo0 > dev
  let dev = lo0 - base0
end
let qoff = dev/$gainv
echo "q_off_e = $&qoff"
.endc
.end
