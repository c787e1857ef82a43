* ==========================================================================
* bias.sp  constant-gm bias, start-up, trim DAC and vcm
* ==========================================================================

.subckt bias en t0 t1 t2 t3 pb nb vcn vcm vdd vss

* --------------------------------------------------------------------------
* Control inverters
* --------------------------------------------------------------------------
XIEN1N enn  en   vss vss sg13_lv_nmos w=0.3u l=0.13u   ; minimum logic
XIEN1P enn  en   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIEN2N enp  enn  vss vss sg13_lv_nmos w=0.3u l=0.13u
XIEN2P enp  enn  vdd vdd sg13_lv_pmos w=0.6u l=0.13u

XIT0AN tn0  t0   vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT0AP tn0  t0   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT0BN tp0  tn0  vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT0BP tp0  tn0  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT1AN tn1  t1   vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT1AP tn1  t1   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT1BN tp1  tn1  vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT1BP tp1  tn1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT2AN tn2  t2   vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT2AP tn2  t2   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT2BN tp2  tn2  vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT2BP tp2  tn2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT3AN tn3  t3   vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT3AP tn3  t3   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIT3BN tp3  tn3  vss vss sg13_lv_nmos w=0.3u l=0.13u
XIT3BP tp3  tn3  vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* --------------------------------------------------------------------------
* Constant-gm core
* --------------------------------------------------------------------------
* M1 runs at 0.2 uA/um, the density of the OTA input device at mid code, so
* gm1*R sets the OTA's gm*R. Bulks sit on the sources to avoid body effect.
XM1    pg   pg   vdd  vdd  sg13_lv_pmos w=6u  l=2u ng=2   ; 2 input units, 1.2 uA
XM2    b0   pg   s2   s2   sg13_lv_pmos w=48u l=2u ng=16  ; K = 8, ln K keeps mirror error small
XRC    vdd  s2   vss       rppd w=0.5u l=202u          ; sets gm1 = about 2/R
XMN0   x0   b0   vss  vss  sg13_lv_nmos w=1u l=4u         ; long for matching, Vgs high enough to hold the cascode in saturation
XMC0   b0   vcc  x0   vss  sg13_lv_nmos w=2u l=0.5u       ; MN0 and MN1 both at vcc - Vgs
XMN1   x1   b0   vss  vss  sg13_lv_nmos w=1u l=4u
XMC1   pg   vcc  x1   vss  sg13_lv_nmos w=2u l=0.5u

* cascode gate line, a weak long diode about 0.15 V above the cascode Vgs
XCBF   vcc  pg   vdd  vdd  sg13_lv_pmos w=3u l=2u         ; 0.6 uA
XCBN   vcc  vcc  vss  vss  sg13_lv_nmos w=0.5u l=8u

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* The weak pull-up loses to the core mirror leg well below the nominal
* current, so the kick device releases pg before the core settles.
XSU    st   enn  vdd  vdd  sg13_lv_pmos w=0.15u l=6u      ; 0.1 to 0.5 uA
XSD    st   b0   vss  vss  sg13_lv_nmos w=2u l=4u ng=2    ; twice the core current when running
XSK    pg   st   vss  vss  sg13_lv_nmos w=0.5u l=1u       ; kick
XSOFF  st   enn  vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* --------------------------------------------------------------------------
* Trim chain
* --------------------------------------------------------------------------
* Each bit multiplies the current of one mirror stage, so k is close to
* geometric with ratios 1.0975, 1.2045, 1.4508 and 2.05.

* bit 0, PMOS from the core
XS0B   b1   pg   vdd  vdd  sg13_lv_pmos w=6u l=2u ng=10   ; 1:1, 0.6 um fingers as the extra leg
XS0E   e0   pg   vdd  vdd  sg13_lv_pmos w=0.56u  l=2u     ; +9.75 %, one finger
XS0SN  b1   tp0  e0   vss  sg13_lv_nmos w=0.5u l=0.13u
XS0SP  b1   tn0  e0   vdd  sg13_lv_pmos w=0.5u l=0.13u

* stage 1 diode
XD1N   x2   b1   vss  vss  sg13_lv_nmos w=2u l=8u ng=5     ; 0.4 um fingers as the extra leg
XD1C   b1   vcc  x2   vss  sg13_lv_nmos w=2u l=0.5u

* bit 1, NMOS
XS1BN  x3   b1   vss  vss  sg13_lv_nmos w=2u l=8u ng=5     ; 1:1
XS1BC  p2   vcc  x3   vss  sg13_lv_nmos w=2u l=0.5u
XS1EN  x4   b1   vss  vss  sg13_lv_nmos w=0.409u l=8u     ; +20.45 %, one finger
XS1EC  e1   vcc  x4   vss  sg13_lv_nmos w=0.41u l=0.5u
XS1SN  p2   tp1  e1   vss  sg13_lv_nmos w=0.5u l=0.13u
XS1SP  p2   tn1  e1   vdd  sg13_lv_pmos w=0.5u l=0.13u

* stage 2 diode
XP2    p2   p2   vdd  vdd  sg13_lv_pmos w=6u l=2u ng=20   ; 0.3 um fingers as the extra leg

* bit 2, PMOS
XS2B   b3   p2   vdd  vdd  sg13_lv_pmos w=6u l=2u ng=20   ; 1:1
XS2E   e2   p2   vdd  vdd  sg13_lv_pmos w=2.705u l=2u ng=9 ; +45.08 %
XS2SN  b3   tp2  e2   vss  sg13_lv_nmos w=0.5u l=0.13u
XS2SP  b3   tn2  e2   vdd  sg13_lv_pmos w=0.5u l=0.13u

* stage 3 diode
XD3N   x5   b3   vss  vss  sg13_lv_nmos w=2u l=4u         ; twice stage 1, it carries up to 2.3 uA
XD3C   b3   vcc  x5   vss  sg13_lv_nmos w=4u l=0.5u

* bit 3, NMOS into the pb replica
XS3BN  x6   b3   vss  vss  sg13_lv_nmos w=1.95u l=4u     ; 0.9756
XS3BC  pb   vcc  x6   vss  sg13_lv_nmos w=3.9u l=0.5u
XS3EN  x7   b3   vss  vss  sg13_lv_nmos w=2.07u l=4u     ; 1.0244, with the switch loss
XS3EC  e3   vcc  x7   vss  sg13_lv_nmos w=4.14u l=0.5u
XS3SN  pb   tp3  e3   vss  sg13_lv_nmos w=1u l=0.13u
XS3SP  pb   tn3  e3   vdd  sg13_lv_pmos w=1u l=0.13u

* --------------------------------------------------------------------------
* pb line
* --------------------------------------------------------------------------
* Tail replica under an input-device replica with its gate at vcm, so its
* Vds equals the OTA tail's (about 0.2 V). 4 units, 2.4 uA x k.
XPT    w0   pb   vdd  vdd  sg13_lv_pmos w=8u  l=2u ng=4   ; 4 tail units
XPI    pb   vcm  w0   w0   sg13_lv_pmos w=12u l=2u ng=4   ; 4 input units

* --------------------------------------------------------------------------
* nb line
* --------------------------------------------------------------------------
XNT    w1   pb   vdd  vdd  sg13_lv_pmos w=8u  l=2u ng=4   ; 2.4 uA x k
XNI    nb   vcm  w1   w1   sg13_lv_pmos w=12u l=2u ng=4
XNC    nb   vcn  y1   vss  sg13_lv_nmos w=24u l=0.5u ng=12 ; wide, makes up the DIBL of the OTA cascodes at vcm
XNS    y1   nb   vss  vss  sg13_lv_nmos w=6u  l=4u ng=5   ; 5 sink units of 0.48 uA x k

* --------------------------------------------------------------------------
* vcn line
* --------------------------------------------------------------------------
* The sink below the replica cascode returns its k-scaled current, so the
* rppds only see fixed currents and z stays near 0.175 V at all codes. The
* core current alone makes z rise about 0.5 mV/K; the divider from the
* short-channel diode vd cancels most of it.
XVT    w2   pb   vdd  vdd  sg13_lv_pmos w=8u  l=2u ng=4
XVI    vcn  vcm  w2   w2   sg13_lv_pmos w=12u l=2u ng=4
XVC    vcn  vcn  z    vss  sg13_lv_nmos w=8u  l=0.5u ng=4 ; replica cascode
XVS    z    nb   vss  vss  sg13_lv_nmos w=6u  l=4u ng=5   ; returns 2.4 uA x k
XVF    z    pg   vdd  vdd  sg13_lv_pmos w=6u  l=2u ng=2   ; fixed 1.2 uA
XVR    z    vss  vss       rppd w=0.5u l=192u           ; PTAT share of z
XVA    vd   z    vss       rppd w=0.5u l=375u           ; CTAT share of z
XVDF   vd   pg   vdd  vdd  sg13_lv_pmos w=12u l=2u ng=4   ; 2.4 uA
XVDN   vd   vd   vss  vss  sg13_lv_nmos w=4u  l=0.5u      ; short channel, same tempco as the cascodes

* --------------------------------------------------------------------------
* vcm
* --------------------------------------------------------------------------
* Input-device replica with an rppd between gate and drain. The injected
* fixed current crosses the rppd only, so the 0.2 V step does not scale with k.
* The fixed sink is twice the injection so vcm is pulled down before nb is up,
* because the vcm-gated cascodes of the pb and nb lines choke while vcm is high.
XMR    vcm  pv   vdd  vdd  sg13_lv_pmos w=18u l=2u ng=6   ; 6 input units for 2.4 uA x k + 1.2 uA
XMRR   pv   vcm  vss       rppd w=0.5u l=400u           ; 0.2 V at 1.0 uA
XMRF   pv   pg   vdd  vdd  sg13_lv_pmos w=6u  l=2u ng=2   ; fixed 1.2 uA
XMRC   vcm  vcn  y2   vss  sg13_lv_nmos w=8u  l=0.5u ng=4
XMRS   y2   nb   vss  vss  sg13_lv_nmos w=6u  l=4u ng=5   ; 2.4 uA x k
XMRGN  x8   b0   vss  vss  sg13_lv_nmos w=2u  l=4u ng=2   ; fixed 2.4 uA
XMRGC  vcm  vcc  x8   vss  sg13_lv_nmos w=4u  l=0.5u ng=2

* --------------------------------------------------------------------------
* Disable
* --------------------------------------------------------------------------
XOFF1  pg   enp  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XOFF2  p2   enp  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XOFF3  pb   enp  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XOFF4  b0   enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XOFF5  b1   enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XOFF6  b3   enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XOFF7  nb   enn  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XOFF8  vcn  enn  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XOFF9  vcc  enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

.ends bias
