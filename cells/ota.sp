* ==============================================================================
* ota.sp  Source-degenerated unit OTA with CMFB
* ==============================================================================
* One unit slice carries about 0.45 uA per side at code 1000 and gives about
* 2.7 uS.
* Size n scales every width (and divides the degeneration resistor), so Gm
* ratios are set by n.

.subckt ota inp inn outp outn vcm pb nb vcn vdd vss n=1

* ------------------------------------------------------------------------------
* Tails and input pair
* ------------------------------------------------------------------------------
xtailp  sp  pb   vdd  vdd  sg13_lv_pmos w={3u*n}  l=2u   ng={max(1,floor(n))}  ; wide for saturation margin at code 1111
xtailn  sn  pb   vdd  vdd  sg13_lv_pmos w={3u*n}  l=2u   ng={max(1,floor(n))}
xinp    dn   inp sp   sp   sg13_lv_pmos w={1.5u*n} l=1u   ng={max(1,floor(n))}  ; gm/ID about 16, short L for low Cgs
xinn    dp   inn sn   sn   sg13_lv_pmos w={1.5u*n} l=1u   ng={max(1,floor(n))}

* Each input device is the lower half of a composite transistor. The upper
* device shares its gate and runs at one twelfth of its current density, so
* the lower one runs 40 to 60 mV into triode and the pair acts as one long
* device. With the bulk on the source Gm*Rout is gm*ro of the input, and the
* stack raises it from 41.5 to 53 to 56 dB at code 1000, with no extra bias
* line. It raises the source node by about 10 mV, which the tail's headroom
* at the top code must carry.
xcpn    outn inp dn   sp   sg13_lv_pmos w={9u*n} l=0.5u ng={max(1,floor(n))}
xcpp    outp inn dp   sn   sg13_lv_pmos w={9u*n} l=0.5u ng={max(1,floor(n))}
xdeg    sp  sn   vss       rppd         w=1u      l={365u/n}                   ; gm*R/2 about 0.33 at code 1000

* The degeneration is light, because the servo asks 36 % more Gm at code 1111
* than at 1000. With gm*R/2 = 1 that took twice the mid-code current, and the
* tails left saturation at the top code. Now it takes 1.8 times a current
* that is 30 % lower, and every tail, sink and cascode keeps 16 mV or more of
* saturation margin at 1111 on the five corners (size-10 OTA on the bias,
* outputs at vcm).
*
* Cgs of the stack against the degeneration lags by about 0.5 deg at 1 MHz,
* which the filter reads as Q enhancement rising with frequency. This
* capacitor puts a zero on it (70 fF per unit leaves -0.1 to -0.3 deg, ota
* bench).
xlead   sp  sn   cap_cmim     w={sqrt(n*70f/1.5e-3)} l={sqrt(n*70f/1.5e-3)}

* ------------------------------------------------------------------------------
* Cascoded sinks
* ------------------------------------------------------------------------------
xcasp   outp vcn xp   vss  sg13_lv_nmos w={6u*n}  l=2u   ng={max(1,floor(n))}  ; 2 um, the sink side set Gm*Rout at the top codes
xcasn   outn vcn xn   vss  sg13_lv_nmos w={6u*n}  l=2u   ng={max(1,floor(n))}
xsinkp  xp  nb   vss  vss  sg13_lv_nmos w={1.2u*n} l=4u  ng={max(1,floor(n))}  ; 80 % of the tail
xsinkn  xn  nb   vss  vss  sg13_lv_nmos w={1.2u*n} l=4u  ng={max(1,floor(n))}
xtrimp  xp  cm   vss  vss  sg13_lv_nmos w={0.3u*n} l=4u  ng={max(1,ceil(0.3*n/7.5))} ; CMFB share, 20 %
xtrimn  xn  cm   vss  vss  sg13_lv_nmos w={0.3u*n} l=4u  ng={max(1,ceil(0.3*n/7.5))}

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* Two gate-sensing pairs leave the outputs unloaded. Their vcm halves feed the
* diode, so a rising output pulls more sink current. Fingers are at most 7.5
* um wide, within the kit's model range and as the layout draws them.
xcmtp   tp  pb   vdd  vdd  sg13_lv_pmos w={0.6u*n} l=2u   ng={max(1,ceil(0.6*n/7.5))} ; 20 % of the tail each
xcmtn   tn  pb   vdd  vdd  sg13_lv_pmos w={0.6u*n} l=2u   ng={max(1,ceil(0.6*n/7.5))}
xcmpo   vss  outp tp  tp   sg13_lv_pmos w={0.3u*n} l=2u   ng={max(1,ceil(0.3*n/7.5))} ; same density as the input pair
xcmpr   cm   vcm  tp  tp   sg13_lv_pmos w={0.3u*n} l=2u   ng={max(1,ceil(0.3*n/7.5))}
xcmno   vss  outn tn  tn   sg13_lv_pmos w={0.3u*n} l=2u   ng={max(1,ceil(0.3*n/7.5))}
xcmnr   cm   vcm  tn  tn   sg13_lv_pmos w={0.3u*n} l=2u   ng={max(1,ceil(0.3*n/7.5))}
xcmd    cm   cm   vss vss  sg13_lv_nmos w={0.3u*n} l=4u   ng={max(1,ceil(0.3*n/7.5))} ; mirrors 1:1 into each trim sink

.ends ota
