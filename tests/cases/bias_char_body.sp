* ==========================================================================
* bias_char_body.sp  bias code sweep, shared by the corner decks
* ==========================================================================

.include ../../cells/bias.sp
.options method=gear reltol=1e-4

.param tstart=40u tcode=15u

* --------------------------------------------------------------------------
* Supply, enable and code
* --------------------------------------------------------------------------
VDD    vdd  0    pwl(0 0 1u {vdd})
VDT    vdt  0    {vdd}
VEN    enx  0    pwl(0 0 2u 0 2.01u {vdd})
REN    enx  en   1k
VT0    t0x  0    pulse(0 {vdd} {tstart+tcode}   10n 10n {tcode-10n}   {2*tcode})
VT1    t1x  0    pulse(0 {vdd} {tstart+2*tcode} 10n 10n {2*tcode-10n} {4*tcode})
VT2    t2x  0    pulse(0 {vdd} {tstart+4*tcode} 10n 10n {4*tcode-10n} {8*tcode})
VT3    t3x  0    pulse(0 {vdd} {tstart+8*tcode} 10n 10n {8*tcode-10n} {16*tcode})
RT0    t0x  t0   1k
RT1    t1x  t1   1k
RT2    t2x  t2   1k
RT3    t3x  t3   1k

XB     en t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias

* --------------------------------------------------------------------------
* Line loads
* --------------------------------------------------------------------------
CPB    pb   0    25p
CNB    nb   0    15p
CVCN   vcn  0    10p
CVCM   vcm  0    5p

* --------------------------------------------------------------------------
* Test loads
* --------------------------------------------------------------------------
XTP    dtp  pb   vdt  vdt  sg13_lv_pmos w=2u l=2u
VTP    dtp  0    {vdd-0.2}
XTN    dtn  nb   0    0    sg13_lv_nmos w=1.2u l=4u
VTN    dtn  0    0.4
XTN2   dtn2 nb   0    0    sg13_lv_nmos w=1.2u l=4u
VTN2   dtn2 0    0.175

* OTA half: tail, input at vcm, cascode, sink and a CMFB share of 0.25 x nb
XHT    hs   pb   vdt  vdt  sg13_lv_pmos w=2u l=2u
XHI    ho   hg   hs   hs   sg13_lv_pmos w=3u l=2u
BHG    hg   0    v=v(vcm)
BHO    ho   0    v=v(vcm)
XHC    ho   vcn  hy   0    sg13_lv_nmos w=2u l=0.5u
XHS    hy   nb   0    0    sg13_lv_nmos w=1.2u l=4u
FHC    hy   0    VTN  0.25

* gm of the input device from a +-1 mV step on a pair
XGT1   gs   pb   vdt  vdt  sg13_lv_pmos w=2u l=2u
XGT2   gs   pb   vdt  vdt  sg13_lv_pmos w=2u l=2u
XG1    gd1  gg1  gs   gs   sg13_lv_pmos w=3u l=2u
XG2    gd2  gg2  gs   gs   sg13_lv_pmos w=3u l=2u
VGD1   gd1  0    0.2
VGD2   gd2  0    0.2
VDIF   dif  0    pulse(0 2m {tstart+10u} 10n 10n {tcode-10u-20n} {tcode})
BG1    gg1  0    v=v(vcm)+v(dif)/2
BG2    gg2  0    v=v(vcm)-v(dif)/2

* rppd of the OTA's kind
IRT    0    rt   1u
XRT    rt   0    0    rppd w=0.5u l=50u

.control
set num_threads=1
save v(vdd) v(pb) v(nb) v(vcn) v(vcm) v(hy) v(rt) i(vdd) i(vtp) i(vtn) i(vtn2) v(xb.pv) i(vgd1) i(vgd2) i(bho)
tran 20n 280u 0 100n
let c = 0
echo "code   ipb_ua  inb_ua  ratio  inb175_ua  ratio175  vsg_rep    pb      nb      vcn     vcm     vds_snk  gm_us   gmR     ibias_ua"
while c lt 16
  let ta = 40u + c*15u + 9.5u
  let tb = 40u + c*15u + 14.5u
  meas tran ipb  find i(vtp)  at=$&ta
  meas tran inb  find i(vtn)  at=$&ta
  meas tran inb2 find i(vtn2) at=$&ta
  meas tran vpv  find v(xb.pv) at=$&ta
  meas tran vpb  find v(pb)   at=$&ta
  meas tran vnb  find v(nb)   at=$&ta
  meas tran vvcn find v(vcn)  at=$&ta
  meas tran vvcm find v(vcm)  at=$&ta
  meas tran vhy  find v(hy)   at=$&ta
  meas tran idd  find i(vdd)  at=$&ta
  meas tran vr   find v(rt)   at=$&ta
  meas tran i1a  find i(vgd1) at=$&ta
  meas tran i2a  find i(vgd2) at=$&ta
  meas tran i1b  find i(vgd1) at=$&tb
  meas tran i2b  find i(vgd2) at=$&tb
  let gm = -((i1b - i1a) - (i2b - i2a))/2m
  let gmr = gm*vr/1u
  let ip = ipb*1e6
  let in = -inb*1e6
  let rat = -ipb/inb
  let in2 = -inb2*1e6
  let rat2 = -ipb/inb2
  meas tran vdv  find v(vdd) at=$&ta
  let vsg = vdv - vpv
  let gmu = gm*1e6
  let ib = -idd*1e6
  echo "$&c  $&ip  $&in  $&rat  $&in2  $&rat2  $&vsg  $&vpb  $&vnb  $&vvcn  $&vvcm  $&vhy  $&gmu  $&gmr  $&ib"
  let c = c + 1
end
.endc
