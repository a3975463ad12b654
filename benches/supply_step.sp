* supply_step: the shaper's response to a 10 ns step on VDD, in input electrons, and the largest
* step that stays below the 820 e threshold. The input device's source is VDD, so IN follows a
* step and Cdet's charge dV x 50 fF passes through the preamplifier like a photon's.
.param ileak=0 qin={1640*1.602177e-19} tq=2u vref0=0.27 vth0=0.9 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.save v(xch.xcore.sho)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
* gain of a 1640 e pulse
tran 1n 4u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=1.99u
meas tran peak MAX v(xch.xcore.sho) from=2u to=4u
let gpe = (peak - base)/1640
set gpe0 = "$&gpe"
* a 2 mV step up, then down, with no charge
alterparam qin=0
alterparam dvdd=2m
alterparam tvdd=2u
reset
tran 1n 6u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=1.99u
meas tran high MAX v(xch.xcore.sho) from=2u to=6u
let up = (high - base)/$gpe0/2
set upe = "$&up"
alterparam dvdd=-2m
reset
tran 1n 6u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=1.99u
meas tran high MAX v(xch.xcore.sho) from=2u to=6u
let down = (high - base)/$gpe0/2
set downe = "$&down"
let worst = max($upe, $downe)
let largest = 820/worst
echo "step_up_e_per_mv = $upe"
echo "step_down_e_per_mv = $downe"
echo "largest_step_mv = $&largest"
.endc
.end
