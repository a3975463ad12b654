* column_bias: the column's operating point. Every stage current of pixel 256, at the far end of a
* 256-pixel column, against pixel 1 at its foot, printed as 100 x (I(256) / I(1) - 1) (design
* review R14). The column is fed from its foot only (both = 0), the worst case, whose far-end
* drop is four times the middle's with both ends fed; the rails' drops at pixel 256 are printed
* (--at feed=1 runs the column fed from both ends). The same currents of the single channel,
* with its whole bias bank on its own bench current, give the pixel at the foot against today's
* channel as 100 x (I(pixel 1) / I(channel) - 1). On the extracted core, as the sign-off runs it,
* the preamp's and shaper's devices carry other names: their stages are judged through the
* pixel's bias diodes that set them and through the pixel's whole VDD current (supply_pct);
* --at core=1 on the schematic (--schematic) adds each of their stages.
.param ileak=0 vref0=0.27 vth0=0.6 ibias0=500n feed=0 core=0
.param b0=0 b1=0 b2=0 b3=0 b4=1
.include fixture.inc
.include trimbits.inc
vthsrc vth_src 0 {vth0}
rthsrc vth_src VTH 10k
cthpad VTH 0 1p
* logic supply and its return, apart from VDD and VSS
vdddsrc VDDD 0 {vddd}
vssdsrc VSSD 0 0
* test pulse at rest, every TPEN low
vtpsrc tp_src 0 0
rtpsrc tp_src TP 10k
vtpen TPEN 0 0
* the far pixels' sensors; pixel 1 has the fixture's on IN
cdet253 IN253 0 50f
cdet254 IN254 0 50f
cdet255 IN255 0 50f
cdet256 IN256 0 50f
chit253 HIT253 0 20f
chit254 HIT254 0 20f
chit255 HIT255 0 20f
chit256 HIT256 0 20f
* every pixel's trim bits at the held code
xcol VDD VSS VDDD VSSD IBIAS VREF VTH TP IN TPEN HIT T0 T1 T2 T3 T4
+ IN253 TPEN HIT253 T0 T1 T2 T3 T4 IN254 TPEN HIT254 T0 T1 T2 T3 T4
+ IN255 TPEN HIT255 T0 T1 T2 T3 T4 IN256 TPEN HIT256 T0 T1 T2 T3 T4
+ column both={feed}
.include ../cells/column.spice
* the single channel beside it, on a bench current and a sensor of its own
ibch VDD IBIASCH DC {ibias0}
rbch VDD IBIASCH 200Meg
cbch IBIASCH 0 10p
cdetch INCH 0 50f
chitch HITCH 0 20f
xch VDD VSS IBIASCH INCH VREF VTH T0 T1 T2 T3 T4 HITCH channel
.include ../cells/channel.spice
.include ../cells/pixel.spice
* the bench current, for the bank's share of the pixel's power
.csparam ibench={ibias0}
.csparam core={core}
.csparam feed={feed}
* KLU: the default sparse solver took ~200 s of CPU on this operating point
.options klu
.control
set num_threads=1
* The operating point by Newton, then gmin and source stepping: gmin stepping finds it at ff_hot,
* source stepping at tt.
op
* A point that ngspice's fallback transient left unsettled shows in SHO: the restorer holds every
* settled pixel's SHO within a few mV of VREF, and the pixels' with the channel's.
let shos = vector(6)
let shos[0] = v(xch.xcore.sho)
let shos[1] = v(xcol.xpix1.sho)
let shos[2] = v(xcol.xpix253.sho)
let shos[3] = v(xcol.xpix254.sho)
let shos[4] = v(xcol.xpix255.sho)
let shos[5] = v(xcol.xpix256.sho)
let sho_spread_mv = (vecmax(shos) - vecmin(shos))*1000
let sho_vref_mv = vecmax(abs(shos - v(VREF)))*1000
echo "sho_spread_mv = $&sho_spread_mv"
echo "sho_from_vref_mv = $&sho_vref_mv"
* Beyond 20 mV the point is not the circuit's: no figure is printed, so every row on them fails.
if sho_vref_mv > 20
  echo "column_bias: the operating point is not settled (SHO $&sho_vref_mv mV from VREF); no figures"
else
* stage currents: one unit of each stage, and each bias diode of the pixel (the disc's output
* stage is left out: at idle it carries only leakage)
set stages = ( disc_tail disc_load dac_ref ipa master vcn_diode vbp_diode vcp_diode vbnd_diode vbpd_diode ipa_diode )
set devices = ( xdisc.xmpt1.nsg13_lv_pmos xdisc.xmnda.nsg13_lv_nmos xdac.xmnr0.nsg13_lv_nmos xbias.xmpo.nsg13_lv_pmos xbias.xmnm1c.nsg13_lv_nmos xbias.xmng2.nsg13_lv_nmos xbias.xmpb1.nsg13_lv_pmos xbias.xmpv2.nsg13_lv_pmos xbias.xmdn1.nsg13_lv_nmos xbias.xmdp3.nsg13_lv_pmos xbias.xmpa1.nsg13_lv_pmos )
if core > 0.5
  set stages = ( pre_in pre_sink mf sh_sink blr_tail blr_out blr_copy $stages )
  set devices = ( xpre.xmin1.nsg13_lv_pmos xpre.xmsn1.nsg13_lv_nmos xpre.xmf1.nsg13_lv_nmos xsh.xa.xm4a.nsg13_lv_nmos xsh.xb.xmts.nsg13_lv_pmos xsh.xb.xmr.nsg13_lv_pmos xsh.xb.xmrc.nsg13_lv_pmos $devices )
end
let worst = 0
let worstch = 0
let k = 1
foreach s $stages
  set d = $devices[$&k]
  let ich = abs(@n.xch.xcore.{$d}[ids])
  let ifoot = abs(@n.xcol.xpix1.{$d}[ids])
  let ifar = abs(@n.xcol.xpix256.{$d}[ids])
  let pct = 100*(ifar/ifoot - 1)
  let pctch = 100*(ifoot/ich - 1)
  let footna = ifoot*1e9
  let chna = ich*1e9
  echo "$s: channel $&chna nA, foot $&footna nA"
  echo "{$s}_pct = $&pct"
  echo "{$s}_channel_pct = $&pctch"
  if abs(pct) > worst
    let worst = abs(pct)
  end
  if abs(pctch) > worstch
    let worstch = abs(pctch)
  end
  let k = k + 1
end
* pixel 256's whole VDD current from its rail segment (exact with the foot feed only) against
* pixel 1's from its strap
if feed < 0.5
  let supply_pct = 100*(abs(@r.xcol.rd_256[i])/abs(@r.xcol.rm_pix1[i]) - 1)
  echo "supply_pct = $&supply_pct"
  if abs(supply_pct) > worst
    let worst = abs(supply_pct)
  end
end
echo "worst_channel_pct = $&worstch"
echo "worst_pct = $&worst"
let dvdd = (v(VDD) - v(xcol.vd256))*1000
let dvss = (v(xcol.vs256) - v(VSS))*1000
echo "vdd_drop_far_mv = $&dvdd"
echo "vss_drop_far_mv = $&dvss"
* pixel 256's own currents from its rail segments (exact with the foot feed only)
let ipixd = abs(@r.xcol.rd_256[i])*1e6
let ipixs = abs(@r.xcol.rs_256[i])*1e6
echo "pixel_vdd_ua = $&ipixd"
echo "pixel_vss_ua = $&ipixs"
* pixel 1's analog power with its share of the bank (the bank and the bench current over the
* column's 256 pixels; its line outputs at the foot are its own)
let ipix = abs(@r.xcol.rm_pix1[i])
let iout = abs(@r.xcol.rm_out1[i])
let ibank = abs(@r.xcol.rm_bank[i]) + ibench
let ppix = v(VDD)*(ipix + iout + ibank/256)*1e6
let pbank = v(VDD)*ibank*1e6
let ipixua = ipix*1e6
let ioutua = iout*1e6
echo "pixel_own_ua = $&ipixua"
echo "pixel_outputs_ua = $&ioutua"
echo "bank_power_uw = $&pbank"
echo "pixel_power_uw = $&ppix"
end
.endc
.end
