* A column of 256 pixels at 100 um pitch (25.6 mm) with its bias bank at the foot: pixel 1 beside
* the bank and pixels 253 to 256 at the far end on transistors, the 251 between them as lumped
* loads on the rails, and each transistor pixel's seven line currents on lines of their own.
* RAILS
* VDD on TopMetal2, 30 um wide (11 mohm/sq typical: 9.4 ohm over the column); VSS on TopMetal1,
* 35 um wide (18 mohm/sq: 13.2 ohm), VSS also returning the lines' ~0.65 uA per pixel. Fed from
* both ends (both = 1), the drop at the middle is I R / 8: ~2 mV on VDD and ~3.4 mV on VSS for
* ~1.8 mA. both = 0 feeds the foot only, I R / 2 at the far end, the worst case. Rails and lines
* are plain R and C because they model metal routes, not drawn devices.
* LINES
* Each pixel's line currents run on Metal3, 0.3 um wide (88 mohm/sq: 29 ohm and ~10 fF a pitch).
* VGF, FAST, BG, BSTB, N1B, VREF, VTH and TP are shared: they carry no DC current, so they are
* wired straight, with the route's and the other pixels' gate loads as one capacitor at the foot.
* VDDD and VSSD carry no current until the pixel logic joins, so they are wired straight too.
* ipixel is a pixel's own VDD-to-VSS current, which the lumped pixels draw through rails.
.subckt column VDD VSS VDDD VSSD IBIAS VREF VTH TP
+ IN1 TPEN1 HIT1 T1_0 T1_1 T1_2 T1_3 T1_4 IN253 TPEN253 HIT253 T253_0 T253_1 T253_2 T253_3 T253_4
+ IN254 TPEN254 HIT254 T254_0 T254_1 T254_2 T254_3 T254_4 IN255 TPEN255 HIT255 T255_0 T255_1
+ T255_2 T255_3 T255_4 IN256 TPEN256 HIT256 T256_0 T256_1 T256_2 T256_3 T256_4
+ inner=0 both=1 ipixel=6.5u cvgf=1.5p
.param rdd={0.011*100/30} rss={0.018*100/35} rline={0.088*100/0.3} cline=10f
.param isource=0.65u isink=0.26u

* BANK AND THE TRANSISTOR PIXELS' OUTPUTS, at the foot
* 10 mohm straps into the bank's, pixel 1's outputs' and pixel 1's own VDD, whose currents give
* the pixel's power with its share of the bank
rm_bank VDD vdd_bank 10m
rm_out1 VDD vdd_out1 10m
xbank vdd_bank VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp VGF FAST BG BSTB N1B column_bias
xout1 vdd_out1 VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp
+ ibn1f icn1f ibp1f icp1f ibnd1f ibpd1f iparef1f column_output
xout253 VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp
+ ibn253f icn253f ibp253f icp253f ibnd253f ibpd253f iparef253f column_output
xout254 VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp
+ ibn254f icn254f ibp254f icp254f ibnd254f ibpd254f iparef254f column_output
xout255 VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp
+ ibn255f icn255f ibp255f icp255f ibnd255f ibpd255f iparef255f column_output
xout256 VDD VSS IBIAS vcni ps vbpi vcpi vbpcopy vkp
+ ibn256f icn256f ibp256f icp256f ibnd256f ibpd256f iparef256f column_output

* SHARED LINES: the route (~2.6 pF) and 251 pixels' gates (VGF ~1.5 pF per pixel, others ~2 to 5 fF)
cl_vgf VGF VSS {2.6p + 251*cvgf}
cl_fast FAST VSS {2.6p + 251*2f}
cl_bg BG VSS {2.6p + 251*5f}
cl_bstb BSTB VSS {2.6p + 251*1f}
cl_n1b N1B VSS {2.6p + 251*1f}
cl_vref VREF VSS {2.6p + 251*3f}
cl_vth VTH VSS {2.6p + 251*3f}
cl_tp TP VSS {2.6p + 251*1f}

* EACH PIXEL'S LINES: one pi section of the route from the foot to the pixel
rl_ibn1 ibn1f ibn1 {1*rline}
cl_ibn1a ibn1f VSS {1*cline/2}
cl_ibn1b ibn1 VSS {1*cline/2}
rl_icn1 icn1f icn1 {1*rline}
cl_icn1a icn1f VSS {1*cline/2}
cl_icn1b icn1 VSS {1*cline/2}
rl_ibp1 ibp1f ibp1 {1*rline}
cl_ibp1a ibp1f VSS {1*cline/2}
cl_ibp1b ibp1 VSS {1*cline/2}
rl_icp1 icp1f icp1 {1*rline}
cl_icp1a icp1f VSS {1*cline/2}
cl_icp1b icp1 VSS {1*cline/2}
rl_ibnd1 ibnd1f ibnd1 {1*rline}
cl_ibnd1a ibnd1f VSS {1*cline/2}
cl_ibnd1b ibnd1 VSS {1*cline/2}
rl_ibpd1 ibpd1f ibpd1 {1*rline}
cl_ibpd1a ibpd1f VSS {1*cline/2}
cl_ibpd1b ibpd1 VSS {1*cline/2}
rl_iparef1 iparef1f iparef1 {1*rline}
cl_iparef1a iparef1f VSS {1*cline/2}
cl_iparef1b iparef1 VSS {1*cline/2}
rl_ibn253 ibn253f ibn253 {253*rline}
cl_ibn253a ibn253f VSS {253*cline/2}
cl_ibn253b ibn253 VSS {253*cline/2}
rl_icn253 icn253f icn253 {253*rline}
cl_icn253a icn253f VSS {253*cline/2}
cl_icn253b icn253 VSS {253*cline/2}
rl_ibp253 ibp253f ibp253 {253*rline}
cl_ibp253a ibp253f VSS {253*cline/2}
cl_ibp253b ibp253 VSS {253*cline/2}
rl_icp253 icp253f icp253 {253*rline}
cl_icp253a icp253f VSS {253*cline/2}
cl_icp253b icp253 VSS {253*cline/2}
rl_ibnd253 ibnd253f ibnd253 {253*rline}
cl_ibnd253a ibnd253f VSS {253*cline/2}
cl_ibnd253b ibnd253 VSS {253*cline/2}
rl_ibpd253 ibpd253f ibpd253 {253*rline}
cl_ibpd253a ibpd253f VSS {253*cline/2}
cl_ibpd253b ibpd253 VSS {253*cline/2}
rl_iparef253 iparef253f iparef253 {253*rline}
cl_iparef253a iparef253f VSS {253*cline/2}
cl_iparef253b iparef253 VSS {253*cline/2}
rl_ibn254 ibn254f ibn254 {254*rline}
cl_ibn254a ibn254f VSS {254*cline/2}
cl_ibn254b ibn254 VSS {254*cline/2}
rl_icn254 icn254f icn254 {254*rline}
cl_icn254a icn254f VSS {254*cline/2}
cl_icn254b icn254 VSS {254*cline/2}
rl_ibp254 ibp254f ibp254 {254*rline}
cl_ibp254a ibp254f VSS {254*cline/2}
cl_ibp254b ibp254 VSS {254*cline/2}
rl_icp254 icp254f icp254 {254*rline}
cl_icp254a icp254f VSS {254*cline/2}
cl_icp254b icp254 VSS {254*cline/2}
rl_ibnd254 ibnd254f ibnd254 {254*rline}
cl_ibnd254a ibnd254f VSS {254*cline/2}
cl_ibnd254b ibnd254 VSS {254*cline/2}
rl_ibpd254 ibpd254f ibpd254 {254*rline}
cl_ibpd254a ibpd254f VSS {254*cline/2}
cl_ibpd254b ibpd254 VSS {254*cline/2}
rl_iparef254 iparef254f iparef254 {254*rline}
cl_iparef254a iparef254f VSS {254*cline/2}
cl_iparef254b iparef254 VSS {254*cline/2}
rl_ibn255 ibn255f ibn255 {255*rline}
cl_ibn255a ibn255f VSS {255*cline/2}
cl_ibn255b ibn255 VSS {255*cline/2}
rl_icn255 icn255f icn255 {255*rline}
cl_icn255a icn255f VSS {255*cline/2}
cl_icn255b icn255 VSS {255*cline/2}
rl_ibp255 ibp255f ibp255 {255*rline}
cl_ibp255a ibp255f VSS {255*cline/2}
cl_ibp255b ibp255 VSS {255*cline/2}
rl_icp255 icp255f icp255 {255*rline}
cl_icp255a icp255f VSS {255*cline/2}
cl_icp255b icp255 VSS {255*cline/2}
rl_ibnd255 ibnd255f ibnd255 {255*rline}
cl_ibnd255a ibnd255f VSS {255*cline/2}
cl_ibnd255b ibnd255 VSS {255*cline/2}
rl_ibpd255 ibpd255f ibpd255 {255*rline}
cl_ibpd255a ibpd255f VSS {255*cline/2}
cl_ibpd255b ibpd255 VSS {255*cline/2}
rl_iparef255 iparef255f iparef255 {255*rline}
cl_iparef255a iparef255f VSS {255*cline/2}
cl_iparef255b iparef255 VSS {255*cline/2}
rl_ibn256 ibn256f ibn256 {256*rline}
cl_ibn256a ibn256f VSS {256*cline/2}
cl_ibn256b ibn256 VSS {256*cline/2}
rl_icn256 icn256f icn256 {256*rline}
cl_icn256a icn256f VSS {256*cline/2}
cl_icn256b icn256 VSS {256*cline/2}
rl_ibp256 ibp256f ibp256 {256*rline}
cl_ibp256a ibp256f VSS {256*cline/2}
cl_ibp256b ibp256 VSS {256*cline/2}
rl_icp256 icp256f icp256 {256*rline}
cl_icp256a icp256f VSS {256*cline/2}
cl_icp256b icp256 VSS {256*cline/2}
rl_ibnd256 ibnd256f ibnd256 {256*rline}
cl_ibnd256a ibnd256f VSS {256*cline/2}
cl_ibnd256b ibnd256 VSS {256*cline/2}
rl_ibpd256 ibpd256f ibpd256 {256*rline}
cl_ibpd256a ibpd256f VSS {256*cline/2}
cl_ibpd256b ibpd256 VSS {256*cline/2}
rl_iparef256 iparef256f iparef256 {256*rline}
cl_iparef256a iparef256f VSS {256*cline/2}
cl_iparef256b iparef256 VSS {256*cline/2}

* RAILS: one pitch from the foot to pixel 1, each lumped group loaded at its middle
rd_1 VDD vd1 {rdd}
rd_g1a vd1 vdg1 {12.5*rdd}
rd_g1b vdg1 vde1 {12.5*rdd}
rd_g2a vde1 vdg2 {12.5*rdd}
rd_g2b vdg2 vde2 {12.5*rdd}
rd_g3a vde2 vdg3 {12.5*rdd}
rd_g3b vdg3 vde3 {12.5*rdd}
rd_g4a vde3 vdg4 {12.5*rdd}
rd_g4b vdg4 vde4 {12.5*rdd}
rd_g5a vde4 vdg5 {12.5*rdd}
rd_g5b vdg5 vde5 {12.5*rdd}
rd_g6a vde5 vdg6 {12.5*rdd}
rd_g6b vdg6 vde6 {12.5*rdd}
rd_g7a vde6 vdg7 {12.5*rdd}
rd_g7b vdg7 vde7 {12.5*rdd}
rd_g8a vde7 vdg8 {12.5*rdd}
rd_g8b vdg8 vde8 {12.5*rdd}
rd_g9a vde8 vdg9 {12.5*rdd}
rd_g9b vdg9 vde9 {12.5*rdd}
rd_g10a vde9 vdg10 {13*rdd}
rd_g10b vdg10 vde10 {13*rdd}
rd_253 vde10 vd253 {rdd}
rd_254 vd253 vd254 {rdd}
rd_255 vd254 vd255 {rdd}
rd_256 vd255 vd256 {rdd}
rd_top vd256 VDD {both > 0.5 ? 0.5*rdd : 1e12}
rs_1 VSS vs1 {rss}
rs_g1a vs1 vsg1 {12.5*rss}
rs_g1b vsg1 vse1 {12.5*rss}
rs_g2a vse1 vsg2 {12.5*rss}
rs_g2b vsg2 vse2 {12.5*rss}
rs_g3a vse2 vsg3 {12.5*rss}
rs_g3b vsg3 vse3 {12.5*rss}
rs_g4a vse3 vsg4 {12.5*rss}
rs_g4b vsg4 vse4 {12.5*rss}
rs_g5a vse4 vsg5 {12.5*rss}
rs_g5b vsg5 vse5 {12.5*rss}
rs_g6a vse5 vsg6 {12.5*rss}
rs_g6b vsg6 vse6 {12.5*rss}
rs_g7a vse6 vsg7 {12.5*rss}
rs_g7b vsg7 vse7 {12.5*rss}
rs_g8a vse7 vsg8 {12.5*rss}
rs_g8b vsg8 vse8 {12.5*rss}
rs_g9a vse8 vsg9 {12.5*rss}
rs_g9b vsg9 vse9 {12.5*rss}
rs_g10a vse9 vsg10 {13*rss}
rs_g10b vsg10 vse10 {13*rss}
rs_253 vse10 vs253 {rss}
rs_254 vs253 vs254 {rss}
rs_255 vs254 vs255 {rss}
rs_256 vs255 vs256 {rss}
rs_top vs256 VSS {both > 0.5 ? 0.5*rss : 1e12}

* LUMPED PIXELS: their own current between the rails, and their line currents between the foot
* and the rail taps (source lines to VSS, sink lines from VDD)
rp_g1 vdg1 vsg1 {vdd/(25*ipixel)}        $ pixels 2 to 26
rq_g1 VDD vsg1 {vdd/(25*isource)}
rr_g1 vdg1 VSS {vdd/(25*isink)}
rp_g2 vdg2 vsg2 {vdd/(25*ipixel)}        $ pixels 27 to 51
rq_g2 VDD vsg2 {vdd/(25*isource)}
rr_g2 vdg2 VSS {vdd/(25*isink)}
rp_g3 vdg3 vsg3 {vdd/(25*ipixel)}        $ pixels 52 to 76
rq_g3 VDD vsg3 {vdd/(25*isource)}
rr_g3 vdg3 VSS {vdd/(25*isink)}
rp_g4 vdg4 vsg4 {vdd/(25*ipixel)}        $ pixels 77 to 101
rq_g4 VDD vsg4 {vdd/(25*isource)}
rr_g4 vdg4 VSS {vdd/(25*isink)}
rp_g5 vdg5 vsg5 {vdd/(25*ipixel)}        $ pixels 102 to 126
rq_g5 VDD vsg5 {vdd/(25*isource)}
rr_g5 vdg5 VSS {vdd/(25*isink)}
rp_g6 vdg6 vsg6 {vdd/(25*ipixel)}        $ pixels 127 to 151
rq_g6 VDD vsg6 {vdd/(25*isource)}
rr_g6 vdg6 VSS {vdd/(25*isink)}
rp_g7 vdg7 vsg7 {vdd/(25*ipixel)}        $ pixels 152 to 176
rq_g7 VDD vsg7 {vdd/(25*isource)}
rr_g7 vdg7 VSS {vdd/(25*isink)}
rp_g8 vdg8 vsg8 {vdd/(25*ipixel)}        $ pixels 177 to 201
rq_g8 VDD vsg8 {vdd/(25*isource)}
rr_g8 vdg8 VSS {vdd/(25*isink)}
rp_g9 vdg9 vsg9 {vdd/(25*ipixel)}        $ pixels 202 to 226
rq_g9 VDD vsg9 {vdd/(25*isource)}
rr_g9 vdg9 VSS {vdd/(25*isink)}
rp_g10 vdg10 vsg10 {vdd/(26*ipixel)}        $ pixels 227 to 252
rq_g10 VDD vsg10 {vdd/(26*isource)}
rr_g10 vdg10 VSS {vdd/(26*isink)}

* TRANSISTOR PIXELS
rm_pix1 vd1 vdd_pix1 10m
xpix1 vdd_pix1 vs1 VDDD VSSD IN1 VREF VTH TP TPEN1 T1_0 T1_1 T1_2 T1_3 T1_4 HIT1
+ ibn1 icn1 ibp1 icp1 ibnd1 ibpd1 iparef1 VGF FAST BG BSTB N1B pixel inner={inner}
xpix253 vd253 vs253 VDDD VSSD IN253 VREF VTH TP TPEN253 T253_0 T253_1 T253_2 T253_3 T253_4 HIT253
+ ibn253 icn253 ibp253 icp253 ibnd253 ibpd253 iparef253 VGF FAST BG BSTB N1B pixel inner={inner}
xpix254 vd254 vs254 VDDD VSSD IN254 VREF VTH TP TPEN254 T254_0 T254_1 T254_2 T254_3 T254_4 HIT254
+ ibn254 icn254 ibp254 icp254 ibnd254 ibpd254 iparef254 VGF FAST BG BSTB N1B pixel inner={inner}
xpix255 vd255 vs255 VDDD VSSD IN255 VREF VTH TP TPEN255 T255_0 T255_1 T255_2 T255_3 T255_4 HIT255
+ ibn255 icn255 ibp255 icp255 ibnd255 ibpd255 iparef255 VGF FAST BG BSTB N1B pixel inner={inner}
xpix256 vd256 vs256 VDDD VSSD IN256 VREF VTH TP TPEN256 T256_0 T256_1 T256_2 T256_3 T256_4 HIT256
+ ibn256 icn256 ibp256 icp256 ibnd256 ibpd256 iparef256 VGF FAST BG BSTB N1B pixel inner={inner}
.ends column
