* pulse_threshold: where a short pulse trips the discriminator, against its static trip. The trim
* code is mid-scale (16) and there is no mismatch. VTH sits 820 e above the baseline through the
* gain of a 1640 e pulse. VTH first falls at 1 mV/us with no pulse, and the level at which HIT
* rises is the static trip. Then single 10 ns pulses, each from the operating point, bisect the
* smallest charge that gives a hit, to 5 e. Both are given in input electrons above the baseline.
.param ileak=0 qin={1640*1.602177e-19} tq=0.5u vref0=0.27 vth0=0.9 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1 ramp=0
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 DC {vth0} PWL(0 {vth0} 1u {vth0} 21u {vth0-ramp})
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
.param qe=1.602177e-19 qp=0
iqs 0 IN PWL(0 0 2u 0 2.001u {qp*qe/10n} 2.010u {qp*qe/10n} 2.011u 0)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.save v(xch.xcore.sho) v(HIT)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u

* GAIN AND BASELINE
alterparam vth0=0.9
reset
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
let g = (peak - base)/1640
let vset = base + 820*g
set gset = "$&g"
set baseset = "$&base"
set vtset = "$&vset"

* STATIC TRIP
* VTH from 10 mV above the baseline down at 1 mV/us, no pulse
alterparam qin=0
alterparam vth0={$baseset + 0.01}
alterparam ramp=0.02
reset
tran 5n 21u 0 20n
let trise = -1
meas tran trise WHEN v(HIT)=0.6 RISE=1 from=1u
set trisev = "$&trise"
if $trisev < 0
  echo "FAIL: no static trip"
  quit 1
end
let vtrip = $baseset + 0.01 - 1e3*($trisev - 1u)
let static = 820 + ($baseset - vtrip)/$gset
set staticv = "$&static"

* PULSE TRIP
* bisection between 80 e below and 160 e above the static trip; the upper end must hit. The lower
* end reaches below the static trip, because a pulse can trip there when SHO is loaded less at
* the trip than where the gain is measured.
alterparam ramp=0
alterparam vth0=$vtset
let lo = floor($staticv) - 80
let hi = floor($staticv) + 160
set lov = "$&lo"
set hiv = "$&hi"
set qv = "$&hi"
set tries = 0
while $tries < 12
  alterparam qp=$qv
  reset
  tran 2n 4u 0 10n
  meas tran hmax MAX v(HIT) from=2u to=4u
  if hmax > 0.6
    set hiv = "$qv"
  else
    if $tries = 0
      echo "FAIL: no hit 160 e above the static trip"
      quit 1
    end
    set lov = "$qv"
  end
  if $hiv - $lov <= 5
    break
  end
  let q = floor(($lov + $hiv)/2)
  set qv = "$&q"
  let next = $tries + 1
  set tries = "$&next"
end
let hi = $hiv
let excess = hi - $staticv
echo "pulse_trip_e = $&hi"
echo "static_trip_e = $staticv"
echo "excess_e = $&excess"
.endc
.end
