* startup: from a 1 us supply ramp (the bench current rising with it, every node at 0 V),
* the time until the shaper baseline (SHO) stays within 0.5 mV of its operating point, and the
* CSA output OUT within 2 mV of its own, whichever is later. The run lasts 2 ms so that a
* preamplifier input left to charge from picoamps is seen (a dead preamplifier shows as OUT
* far from its operating point while SHO is held by the restorer). The release of the
* restorer's fast mode (FAST falling, inside the bias bank) and the settling after it are
* inside the run.
.param ileak=0 vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.save v(xch.xcore.sho) v(xch.xcore.out) v(xch.xcore.fast)
* Solver: with the default solver and truncation tolerance the start-up stopped with "timestep too
* small" at node ibias (at 8 to 860 us, moving with the netlist and the corner); KLU with trtol=1,
* which keeps the steps shorter, runs through at the three corners.
.options klu trtol=1
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
op
let sv = v(xch.xcore.sho)
let ov = v(xch.xcore.out)
set sho_op = "$&sv"
set out_op = "$&ov"
alterparam ramp0=0
reset
tran 20n 2m 0 200n uic
let esho = abs(v(xch.xcore.sho) - $sho_op)
let eout = abs(v(xch.xcore.out) - $out_op)
meas tran tsho WHEN esho=0.5m CROSS=LAST
meas tran tout WHEN eout=2m CROSS=LAST
meas tran tfast WHEN v(xch.xcore.fast)=0.6 FALL=LAST
meas tran sho_end FIND esho AT=2m
meas tran out_end FIND eout AT=2m
* Still outside the band at the end of the run: not settled within 2 ms.
if sho_end > 0.5m
  let tsho = 2m
end
if out_end > 2m
  let tout = 2m
end
let settle = tsho*1e6
if tout > tsho
  let settle = tout*1e6
end
let shous = tsho*1e6
let outus = tout*1e6
let fastus = tfast*1e6
echo "settle_us = $&settle"
echo "sho_settle_us = $&shous"
echo "out_settle_us = $&outus"
echo "fast_release_us = $&fastus"
let shoend = sho_end*1000
let outend = out_end*1000
echo "sho_err_end_mv = $&shoend"
echo "out_err_end_mv = $&outend"
.endc
.end
