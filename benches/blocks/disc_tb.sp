* disc_tb: discriminator (disc) with its trim DAC (trimdac), one corner a run
*
* Corner: edit the four lines below (MOS and capacitor sections, supply, temperature).
*   tt:      mos_tt  cap_typ  vddv=1.20  .temp 27
*   ss_cold: mos_ss  cap_wcs  vddv=1.14  .temp -20
*   ff_hot:  mos_ff  cap_bcs  vddv=1.26  .temp 70
* The disc's only passives are its two neutralising capacitors, which carry no DC.
* Mismatch run (tt only): change the MOS line to mos_tt_mismatch and set nseeds=20 on the
* .csparam line below it; the deck then runs seeds 1..nseeds (setseed N; mc_source) and
* prints each seed's offset at code 16 and its trim steps, instead of the corner sweeps.
* Run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b benches/blocks/disc_tb.sp   (paths below are relative to the repository root)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vddv=1.20
.temp 27
.csparam nseeds=0

.csparam vddh={vddv/2}
.include cells/disc.spice
.include cells/trimdac.spice
.options method=gear reltol=1e-4

* supplies: one source a block, so each block's current is read alone
VDDD vddd 0 {vddv}
VDDT vddt 0 {vddv}
VDDB vddb 0 {vddv}
* bias stand-ins: the bias bank's VBN/VBP are the gates of 100 nA units; here a 100 nA
* ideal current into a diode-connected unit makes the same voltage at every corner
IBN vddb vbn 100n
XMBN vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IBP vbp 0 100n
XMBP vbp vbp vddb vddb sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VCN vcn 0 0.45
VCP vcp 0 {vddv-0.6}

* inputs: VTH and SHO; SHO is a PWL source whose values the control section alters
VTH vth 0 0.31
VSHO sho 0 dc 0.30 pwl(0 0.30 1 0.30)
* trim code, full-swing levels
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vddv}

XD vddd 0 sho vth trimp trimn hit vbn vcn vbp vcp disc
XT vddt 0 vbn t0 t1 t2 t3 t4 trimp trimn trimdac
* bench load on HIT: ~20 fF (adc_bridge input and wire)
CL hit 0 20f

.control
set num_threads=1
* Scalars are kept in shell variables (set NAME = "$&vec"), since each analysis opens a
* new plot; vectors made before the first analysis live in the constants plot.
let vdd = vddh*2
let trips = vector(32)
let offs = vector(nseeds + 1)
let dnlw = vector(nseeds + 1)
let lsbs = vector(nseeds + 1)
let code = 0
let s = 1
let nfail = 0
set vh = "$&vddh"

if nseeds = 0
  echo "=== corner run: vdd = $&vdd V ==="
  * ---------- operating point (code 16, SHO 20 mV below VTH 0.31) ----------
  alter vsho dc = 0.29
  op
  print v(vbn) v(vbp) v(xd.tail) v(trimp) v(trimn) v(xd.qa) v(xd.qb) v(xd.out) v(xd.n1) v(hit) v(xt.pd)
  let idisc_op = -i(vddd)
  let idac_op = -i(vddt)
  print idisc_op idac_op

  * ---------- trip point vs VTH and hysteresis: .dc of SHO up, then down ----------
  * the sweep continues from the previous point, so a latching stage shows here as a gap
  * between the rising and the falling crossing
  foreach vt 0.25 0.31 0.40 0.50 0.60
    alter vth dc = $vt
    let lo = $vt - 0.03
    let hi = $vt + 0.03
    set lov = "$&lo"
    set hiv = "$&hi"
    dc vsho $lov $hiv 0.00005
    let tup = -9
    meas dc tup when v(hit)=$vh rise=1
    set tupv = "$&tup"
    dc vsho $hiv $lov -0.00005
    let tdn = -9
    meas dc tdn when v(hit)=$vh fall=1
    set tdnv = "$&tdn"
    if $tupv = -9 | $tdnv = -9
      echo "FAIL: no trip found at vth = $vt"
    else
      let off_mv = ($tupv - $vt)*1000
      let hyst_mv = ($tupv - $tdnv)*1000
      echo "vth = $vt offset_mv = $&off_mv hyst_dc_mv = $&hyst_mv"
    end
  end

  * ---------- decision time, hysteresis in time, current (VTH = 0.31) ----------
  alter vth dc = 0.31
  dc vsho 0.28 0.34 0.00005
  let tr0 = -9
  meas dc tr0 when v(hit)=$vh rise=1
  set tr0v = "$&tr0"
  if $tr0v = -9
    echo "FAIL: no trip at vth = 0.31"
  end
  * SHO: trip-10 mV; at 2 us -> trip+1 mV (HIT rises); at 5 us -> trip+10 mV;
  * at 7 us -> trip-1 mV (HIT falls); at 9 us -> trip+1 mV again (from 1 mV below);
  * at 11 us -> trip-1 mV (from 1 mV above); then a slow triangle +-4 mV around the trip
  * point (0.16 mV/us) from 13 us to 113 us. Idle current: 1 to 2 us (HIT low), 4 to 5 us
  * (HIT high).
  let a = $tr0v - 0.010
  let b = $tr0v + 0.001
  let c = $tr0v + 0.010
  let d = $tr0v - 0.001
  let e = $tr0v - 0.004
  let f = $tr0v + 0.004
  set av = "$&a"
  set bv = "$&b"
  set cv = "$&c"
  set dv = "$&d"
  set ev = "$&e"
  set fv = "$&f"
  alter @vsho[pwl] = [ 0 $av 2u $av 2.001u $bv 5u $bv 5.001u $cv 7u $cv 7.001u $dv 9u $dv 9.001u $bv 11u $bv 11.001u $dv 13u $dv 13.5u $ev 63u $fv 113u $ev ]
  tran 2n 113u
  let td_r = -9
  let td_f = -9
  let td_r1 = -9
  let td_f1 = -9
  let t_up = -9
  let t_dn = -9
  meas tran td_r trig at=2u targ v(hit) val=$vh rise=1
  meas tran td_f trig at=7u targ v(hit) val=$vh fall=1
  meas tran td_r1 trig at=9u targ v(hit) val=$vh rise=2
  meas tran td_f1 trig at=11u targ v(hit) val=$vh fall=2
  meas tran t_up when v(hit)=$vh rise=3
  meas tran t_dn when v(hit)=$vh fall=3
  let idd = -i(vddd)
  let idt = -i(vddt)
  meas tran i_lo avg idd from=1u to=2u
  meas tran i_hi avg idd from=4u to=5u
  meas tran i_max max idd from=13.5u to=113u
  meas tran i_avgtri avg idd from=13.5u to=113u
  meas tran idac avg idt from=1u to=2u
  if td_r = -9 | td_f = -9 | td_r1 = -9 | td_f1 = -9 | t_up = -9 | t_dn = -9
    echo "FAIL: a transient crossing was not found"
  else
    let tdr_ns = td_r*1e9
    let tdf_ns = td_f*1e9
    let tdr1_ns = td_r1*1e9
    let tdf1_ns = td_f1*1e9
    * the triangle runs at 0.16 mV/us: the crossing times map to SHO through it
    let vup = $ev + (t_up - 13.5u)*($fv - $ev)/49.5u
    let vdn = $fv - (t_dn - 63u)*($fv - $ev)/50u
    let hyst_tr_mv = (vup - vdn)*1000
    echo "decision_rise_ns = $&tdr_ns (trip-10 mV -> trip+1 mV)"
    echo "decision_fall_ns = $&tdf_ns (trip+10 mV -> trip-1 mV)"
    echo "decision_rise_small_ns = $&tdr1_ns (trip-1 mV -> trip+1 mV)"
    echo "decision_fall_small_ns = $&tdf1_ns (trip+1 mV -> trip-1 mV)"
    echo "hyst_tran_mv = $&hyst_tr_mv (slow triangle; includes the delay, ~0.05 mV at 0.16 mV/us)"
  end
  let ilo_na = i_lo*1e9
  let ihi_na = i_hi*1e9
  let imax_na = i_max*1e9
  let itri_na = i_avgtri*1e9
  let idac_na = idac*1e9
  echo "idisc_idle_lo_na = $&ilo_na (HIT low)"
  echo "idisc_idle_hi_na = $&ihi_na (HIT high)"
  echo "idisc_max_na = $&imax_na (SHO slowly through the trip point)"
  echo "idisc_avg_near_trip_na = $&itri_na (average over the +-4 mV triangle)"
  echo "idac_na = $&idac_na"

  * ---------- trim: trip point vs code at VTH = 0.31 ----------
  let code = 0
  while code < 32
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b4 = floor(code/16)
    let v0 = b0*vdd
    let v1 = b1*vdd
    let v2 = b2*vdd
    let v3 = b3*vdd
    let v4 = b4*vdd
    alter vt0 dc = $&v0
    alter vt1 dc = $&v1
    alter vt2 dc = $&v2
    alter vt3 dc = $&v3
    alter vt4 dc = $&v4
    let lo = 0.31 + (code - 16)*0.0014 - 0.008 - abs(code - 16)*0.0007
    let hi = 0.31 + (code - 16)*0.0014 + 0.008 + abs(code - 16)*0.0007
    set lov = "$&lo"
    set hiv = "$&hi"
    dc vsho $lov $hiv 0.00005
    let tc = -9
    meas dc tc when v(hit)=$vh rise=1
    if tc = -9
      echo "FAIL: no trip at code $&code"
      let nfail = nfail + 1
    end
    let trips[code] = tc
    let code = code + 1
  end
  let lsb = (trips[31] - trips[0])/31
  let lsb_mv = lsb*1000
  let rng_lo_mv = (trips[0] - trips[16])*1000
  let rng_hi_mv = (trips[31] - trips[16])*1000
  let steps = (trips[1,31] - trips[0,30])/lsb
  let dnl = steps - 1
  let dnl_max = vecmax(abs(dnl))
  let trip_mv = (trips - 0.31)*1000
  print trip_mv dnl[0,30]
  echo "lsb_mv = $&lsb_mv"
  echo "range_mv = $&rng_lo_mv to $&rng_hi_mv (codes 0 and 31, from code 16)"
  echo "dnl_max_lsb = $&dnl_max"
  echo "trim_failures = $&nfail"
else
  * ---------- mismatch seeds: offset at code 16 and the trim steps ----------
  echo "=== mismatch run: seeds 1 to $&nseeds ==="
  let s = 1
  while s <= nseeds
    setseed $&s
    mc_source
    alter vth dc = 0.31
    let code = 0
    while code < 32
      let b0 = code - 2*floor(code/2)
      let b1 = floor(code/2) - 2*floor(code/4)
      let b2 = floor(code/4) - 2*floor(code/8)
      let b3 = floor(code/8) - 2*floor(code/16)
      let b4 = floor(code/16)
      let v0 = b0*vdd
      let v1 = b1*vdd
      let v2 = b2*vdd
      let v3 = b3*vdd
      let v4 = b4*vdd
      alter vt0 dc = $&v0
      alter vt1 dc = $&v1
      alter vt2 dc = $&v2
      alter vt3 dc = $&v3
      alter vt4 dc = $&v4
      let lo = 0.31 + (code - 16)*0.0014 - 0.02 - abs(code - 16)*0.0007
      let hi = 0.31 + (code - 16)*0.0014 + 0.02 + abs(code - 16)*0.0007
      set lov = "$&lo"
      set hiv = "$&hi"
      dc vsho $lov $hiv 0.00005
      let tc = -9
      meas dc tc when v(hit)=$vh rise=1
      if tc = -9
        echo "FAIL: seed $&s no trip at code $&code"
      end
      let trips[code] = tc
      let code = code + 1
    end
    let lsb = (trips[31] - trips[0])/31
    let steps = (trips[1,31] - trips[0,30])/lsb
    let dmax = vecmax(abs(steps - 1))
    let off_mv = (trips[16] - 0.31)*1000
    let lsb_mv = lsb*1000
    let offs[s-1] = off_mv
    let dnlw[s-1] = dmax
    let lsbs[s-1] = lsb_mv
    echo "seed = $&s offset_mv = $&off_mv lsb_mv = $&lsb_mv dnl_max_lsb = $&dmax"
    let s = s + 1
  end
  let offs = offs[0,nseeds-1]
  let dnlw = dnlw[0,nseeds-1]
  let lsbs = lsbs[0,nseeds-1]
  let om = mean(offs)
  let osd = sqrt(mean((offs - om)^2)*nseeds/(nseeds - 1))
  let dw = vecmax(dnlw)
  let lm = mean(lsbs)
  echo "offset_mean_mv = $&om"
  echo "offset_sigma_mv = $&osd"
  echo "lsb_mean_mv = $&lm"
  echo "dnl_worst_lsb = $&dw (worst step over all seeds and codes)"
end
.endc
.end
