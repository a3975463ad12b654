* Girnel preamplifier block deck: bias bank + CSA with pole-zero block, 50 fF detector.
* Corner: edit the five lines below the title (tt: mos_tt res_typ cap_typ 1.2 V 27 C;
* ss_cold: mos_ss res_wcs cap_wcs 1.14 V -20 C; ff_hot: mos_ff res_bcs cap_bcs 1.26 V 70 C).
* Run from benches/blocks (with the kit's .spiceinit there): ngspice -b preamp_tb.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27

.include ../../cells/bias.spice
.include ../../cells/preamp.spice
.options method=gear reltol=1e-4 gmin=1e-15

* supply (alterable to a ramp for the start-up run)
vdd vddb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vmdd vddb vdd 0
vss vss 0 0

* bench current: 500 nA with a real source impedance (100 Mohm, 1 pF)
ibias 0 ib 500n
rib ib 0 100meg
cib ib 0 1p
vmib ib ibx 0
Xb vdd vss ibx vbn vcn vbp vcp ipa vgf vsf fast vbnd vbpd bias

* IPA wired to IN through an ammeter
vmipa ipa in 0
Xp vdd vss in in out shi vbn vcn vbp vcp vgf preamp

* detector: 50 fF, leakage (holes: current into IN), charge as a 10 ns current pulse
cdet in vss 50f
ileak vss in dc 0
isig vss in dc 0 pulse(0 0 1u 1n 1n 9n 1)

* shaper virtual ground stand-in: an ideal source at the level of a shaper input unit
* (sg13_lv_pmos w=2u l=0.5u at 0.5 uA, as the shaper's input), set from that replica in .control
ishr shr vss 0.5u
XMshr shr shr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vshi shi vss 0.8

* loop-breaking injections (1 F: an AC short, a DC open); switched on only for the .ac runs
vacin acin vss dc 0 ac 1
cinjin acin in 1e-21
vacout acout vss dc 0 ac 1
cinjout acout out 1e-21

.nodeset v(xb.ct)={vdd} v(in)={vdd-0.4} v(out)={vdd-0.6} v(vgf)={vdd-0.45} v(xb.r)={vdd-0.3} v(vsf)={vdd-0.5}

.control
set num_threads=1
* ---------- operating point, zero leakage ----------
op
let vs = v(shr)
alter vshi dc = $&vs
op
if abs(v(shi)-v(shr)) > 1e-6
  echo ERROR: SHI stand-in not set
end
echo "OP0 vdd=$&v(vdd) in=$&v(in) out=$&v(out) shi=$&v(shi) vgf=$&v(vgf) vsf=$&v(vsf) r=$&v(xb.r) fast=$&v(fast)"
echo "OP0 vbn=$&v(vbn) vcn=$&v(vcn) vbp=$&v(vbp) vcp=$&v(vcp) ibias_pin=$&v(ibx) pc=$&v(xp.pc) nc=$&v(xp.nc)"
let ipa0 = i(vmipa)
let ishi0 = i(vshi)
let idd0 = -i(vmdd)
let isink = 35*@n.xp.xmsn1.nsg13_lv_nmos[ids]
let gmin1 = 7*@n.xp.xmin1.nsg13_lv_pmos[gm]
let imf = @n.xp.xmf1.nsg13_lv_nmos[ids] + @n.xp.xmf2.nsg13_lv_nmos[ids]
echo "OP0 ipa=$&ipa0 ishi_out=$&ishi0 idd_total=$&idd0 csa_current=$&isink gm_in=$&gmin1 i_mf=$&imf"
set in0 = "$&v(in)"
set out0 = "$&v(out)"
set vgf0 = "$&v(vgf)"
set vv = "$&v(vdd)"
* ---------- operating point, 1 nA leakage ----------
* the 1 nA state by continuation (a plain op from scratch fails at ss_cold), then a plain op
dc ileak 0 1n 0.1n
echo "DC_SWEEP ileak=1n in=$&v(in)[10] out=$&v(out)[10] vgf=$&v(vgf)[10]"
alter ileak dc = 1n
op
if v(out) > $out0
  echo "ERROR: 1 nA operating point did not converge (OUT above its zero-leakage level); 1 nA results below are invalid"
end
let ishi1 = i(vshi)
let imf1 = @n.xp.xmf1.nsg13_lv_nmos[ids] + @n.xp.xmf2.nsg13_lv_nmos[ids]
echo "OP1 in=$&v(in) out=$&v(out) vgf=$&v(vgf) ishi_out=$&ishi1 i_mf=$&imf1"
alter ileak dc = 0

* ---------- open-loop gain and phase margin (loop broken at IN and OUT by 1 F injections) ----------
foreach lk 0 1n
  alter ileak dc = $lk
  alter cinjin c = 1
  ac dec 20 10 1g
  alter cinjin c = 1e-21
  alter cinjout c = 1
  ac dec 20 10 1g
  alter cinjout c = 1e-21
  * forward gain A = out/in (previous plot), feedback beta = in/out (this plot), loop L = -A*beta
  let cout = mag(i(vacout))/(2*pi*frequency)
  meas ac cout1m find cout at=1e6
  let beta = v(in)/v(out)
  echo "LOOP ileak=$lk C_OUT_total_at_1MHz=$&cout1m"
  set bplot = $curplot
  setplot previous
  let av = v(out)/v(in)
  let lp = -av * {$bplot}.beta
  let lpdb = db(lp)
  let lpph = 180/pi*cph(lp)
  let avdb = db(av)
  meas ac a0db find avdb at=100
  meas ac fu when lpdb=0
  meas ac phu find lpph when lpdb=0
  let pm = 180 + phu
  let a0 = 10^(a0db/20)
  echo "LOOP ileak=$lk open_loop_gain_100Hz=$&a0 unity_f=$&fu phase_margin_deg=$&pm"
end
alter ileak dc = 0

* ---------- charge pulses at 0 and 1 nA leakage: OUT step, recovery, charge leaving SHI ----------
foreach lk 0 1n
  foreach q 0.2628e-15 0.9773e-15
    alter ileak dc = $lk
    let iq = $q/10e-9
    alter @isig[pulse] = [ 0 $&iq 1u 0.1n 0.1n 9.9n 1 ]
    tran 1n 61u 0 10n
    let ish = -(i(vshi) - i(vshi)[0])
    let vo = v(out) - v(out)[0]
    meas tran step min vo from=1u to=3u
    meas tran tpk when vo=step
    let s10 = 0.1*step
    let s90 = 0.9*step
    let s01 = 0.01*step
    meas tran t10 when vo=s10 fall=1
    meas tran t90 when vo=s90 fall=1
    meas tran trec10 when vo=s10 rise=last
    meas tran trec1 when vo=s01 rise=last
    meas tran qs1 integ ish from=0.99u to=1.5u
    meas tran qs60 integ ish from=0.99u to=61u
    let nq = 50*$q
    let r1 = qs1/nq
    let r60 = qs60/nq
    let trise = t90 - t10
    let trec10u = trec10 - 1u
    let trec1u = trec1 - 1u
    echo "PULSE ileak=$lk q=$q out_step=$&step rise_10_90=$&trise recover_to_10pct=$&trec10u recover_to_1pct=$&trec1u q_shi_500ns/NQ=$&r1 q_shi_60us/NQ=$&r60"
  end
end
alter @isig[pulse] = [ 0 0 1u 1n 1n 9n 1 ]
alter ileak dc = 0

* ---------- start-up: VDD ramp 0 -> VDD in 1 us, bench current present ----------
alter @vdd[pwl] = [ 0 0 1u $vv ]
tran 50n 400u 0 0.5u uic
let din = abs(v(in) - $in0)
let dout = abs(v(out) - $out0)
let dvgf = abs(v(vgf) - $vgf0)
let hv = $vv/2
meas tran tfast when v(fast)=hv fall=last
meas tran tin when din=1m fall=last
meas tran tout when dout=1m fall=last
meas tran tvgf when dvgf=1m fall=last
echo "STARTUP fast_falls=$&tfast in_within_1mV=$&tin out_within_1mV=$&tout vgf_within_1mV=$&tvgf"
.endc
.end
