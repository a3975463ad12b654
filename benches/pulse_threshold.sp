* pulse_threshold: where a short pulse trips the discriminator, against its static trip. The trim
* code is mid-scale (16) and there is no mismatch. VTH sits 820 e above the baseline through the
* gain of a 1640 e pulse; pulses of 800 to 1100 e follow 5 us apart, and the smallest that gives
* a hit is printed. Then VTH falls at 1 mV/us with no pulse, and the level at which HIT rises is
* the static trip. Both are given in input electrons above the baseline.
.param ileak=0 qin={1640*1.602177e-19} tq=0.5u vref0=0.27 vth0=0.9 ibias0=500n
.param b0=0 b1=0 b2=0 b3=0 b4=1 ramp=0
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 DC {vth0} PWL(0 {vth0} 1u {vth0} 21u {vth0-ramp})
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
iq 0 IN PULSE(0 {qin/10n} {tq} 1n 1n 9n 1)
.param qe=1.602177e-19 qs=1
iqs 0 IN PWL(0 0 2u 0 2.001u {qs*800*qe/10n} 2.010u {qs*800*qe/10n} 2.011u 0
+ 7u 0 7.001u {qs*850*qe/10n} 7.010u {qs*850*qe/10n} 7.011u 0
+ 12u 0 12.001u {qs*900*qe/10n} 12.010u {qs*900*qe/10n} 12.011u 0
+ 17u 0 17.001u {qs*950*qe/10n} 17.010u {qs*950*qe/10n} 17.011u 0
+ 22u 0 22.001u {qs*1000*qe/10n} 22.010u {qs*1000*qe/10n} 22.011u 0
+ 27u 0 27.001u {qs*1050*qe/10n} 27.010u {qs*1050*qe/10n} 27.011u 0
+ 32u 0 32.001u {qs*1100*qe/10n} 32.010u {qs*1100*qe/10n} 32.011u 0)
xch VDD VSS IBIAS IN VREF VTH T0 T1 T2 T3 T4 HIT channel
.include ../cells/channel.spice
.save v(xch.xcore.sho) v(HIT)
.control
set num_threads=1
optran 1 1 1 100n 500u 10u
* gain and baseline, charge pulse alone
alterparam vth0=0.9
alterparam qs=0
reset
tran 1n 3u 0 5n
meas tran base FIND v(xch.xcore.sho) AT=0.49u
meas tran peak MAX v(xch.xcore.sho) from=0.5u to=3u
let g = (peak - base)/1640
let vset = base + 820*g
set gset = "$&g"
set baseset = "$&base"
set vtset = "$&vset"
* pulses at VTH set for 820 e
alterparam qin=0
alterparam qs=1
alterparam vth0=$vtset
reset
tran 2n 37u 0 10n
let n = 0
let first = 0
foreach q 800 850 900 950 1000 1050 1100
  let t0 = 2u + n*5u
  let t1 = t0 + 3u
  meas tran hmax MAX v(HIT) from=$&t0 to=$&t1
  if hmax > 0.6 & first = 0
    let first = $q
  end
  let n = n + 1
end
set firstq = "$&first"
* static trip: VTH from 10 mV above the baseline down at 1 mV/us, no pulse
alterparam vth0={$baseset + 0.01}
alterparam ramp=0.02
alterparam qs=0
reset
tran 5n 21u 0 20n
meas tran trise WHEN v(HIT)=0.6 RISE=1 from=1u
let vtrip = $baseset + 0.01 - 1e3*(trise - 1u)
let static = 820 + ($baseset - vtrip)/$gset
let excess = $firstq - static
echo "pulse_trip_e = $firstq"
echo "static_trip_e = $&static"
echo "excess_e = $&excess"
.endc
.end
