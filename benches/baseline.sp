* baseline: largest |change| of the shaper's DC baseline (SHO) as the sensor leakage goes from
* 0 to 1 nA, by a .dc sweep of the leakage source.
.param ileak=0 vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
dc ileak 0 1n 50p
let shift = v(xch.xcore.sho) - v(xch.xcore.sho)[0]
let absshift = abs(shift)
meas dc smax MAX absshift
let shiftmv = smax*1000
echo "shift_mv = $&shiftmv"
meas dc out0 FIND v(xch.xcore.out) AT=0
meas dc out1 FIND v(xch.xcore.out) AT=1n
let outdrop = (out0 - out1)*1000
echo "out_drop_1n_mv = $&outdrop"
.endc
.end
