* power: mean supply power of every analog block with the bench current, from a transient at
* idle (no charge, no leakage, code 16), taken after the operating point.
.param ileak=0 vref0=0.27 vth0=0.6 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.save i(vsup) v(VDD)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
tran 10n 20u
meas tran isup AVG i(vsup) from=10u to=20u
let puw = -isup*v(VDD)[0]*1e6
echo "analog_uw = $&puw"
.endc
.end
