* undershoot: deepest undershoot after a 22 keV photon (6100 e), as a share of its peak, at
* zero leakage and at 1 nA; also the integrator output X's peak and its headroom to VDD - 0.2 V
* (design review R2: X, not SHO, limits the swing).
.param ileak=0 qin={6100*1.602177e-19} tq=2u vref0=0.27 vth0=0.9 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.save v(xch.xcore.sho) v(xch.xcore.xsh.x) v(VDD)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
* The restorer's loop is a few kHz: its undershoot is over within ~100 us.
tran 2n 120u 0 20n
meas tran base FIND v(xch.xcore.sho) AT=1.99u
meas tran peak MAX v(xch.xcore.sho) from=2u to=4u
meas tran tpk MAX_AT v(xch.xcore.sho) from=2u to=4u
meas tran low MIN v(xch.xcore.sho) from=2.4u to=120u
meas tran xbase FIND v(xch.xcore.xsh.x) AT=1.99u
meas tran xpk MAX v(xch.xcore.xsh.x) from=2u to=4u
meas tran vddm MIN v(VDD) from=2u to=4u
* No dip below the baseline counts as zero undershoot.
let us0 = 100*(base - low)/(peak - base)
if us0 < 0
  let us0 = 0
end
let xhr = vddm - 0.2 - xpk
set us0v = "$&us0"
set xpk0 = "$&xpk"
set xhr0 = "$&xhr"
alterparam ileak=1n
reset
tran 2n 120u 0 20n
meas tran base FIND v(xch.xcore.sho) AT=1.99u
meas tran peak MAX v(xch.xcore.sho) from=2u to=4u
meas tran low MIN v(xch.xcore.sho) from=2.4u to=120u
meas tran xpk MAX v(xch.xcore.xsh.x) from=2u to=4u
meas tran vddm MIN v(VDD) from=2u to=4u
let us1 = 100*(base - low)/(peak - base)
if us1 < 0
  let us1 = 0
end
let xhr1 = vddm - 0.2 - xpk
echo "us_0n_pct = $us0v"
echo "us_1n_pct = $&us1"
echo "x_peak_v = $xpk0"
echo "x_headroom_v = $xhr0"
echo "x_headroom_1n_v = $&xhr1"
.endc
.end
