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
* The core only supplies the reference currents (Iv, Is, the floor, the
* steering tail and the fixed vcm currents), which the servo ratios cancel.
* Bulks sit on the sources to avoid body effect.
XM1    pg   pg   vdd  vdd  sg13_lv_pmos w=6u  l=2u ng=2   ; about 0.94 uA at tt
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
* PMOS cascode line
* --------------------------------------------------------------------------
* A long diode about 0.15 V past M1's Vsg, so every mirror output below holds
* its Vsd whatever the supply.
XPCD   vpc  vpc  vdd  vdd  sg13_lv_pmos w=0.5u l=10u
XPCN   x11  b0   vss  vss  sg13_lv_nmos w=0.5u l=4u       ; half the core current
XPCC   vpc  vcc  x11  vss  sg13_lv_nmos w=1u l=0.5u

* --------------------------------------------------------------------------
* Reference string
* --------------------------------------------------------------------------
* Iv falls across a string of rppd from ra. Tap c sits R8 * 1.045^(8-c) below
* ra, so each code steps Gm by 4.5 %. The short rhigh piece sets the TC of the
* string near zero against rppd's +170 ppm/K, and the tie to vcm at half of R8
* keeps the replica's input common mode within 15 mV of vcm.
XIVP   ivp  pg   vdd  vdd  sg13_lv_pmos w=3u l=2u          ; Iv, one M1 finger
XIVPC  ra   vpc  ivp  vdd  sg13_lv_pmos w=3u l=0.5u
XRRH   ra   rh   vss       rhigh w=0.5u l=1.50u
XRRA   rh   vcm  vss       rppd  w=0.5u l=130.43u
XRRB   vcm  r15  vss       rppd  w=0.5u l=64.94u
XRS14  r15  r14  vss       rppd  w=0.5u l=9.14u
XRS13  r14  r13  vss       rppd  w=0.5u l=9.55u
XRS12  r13  r12  vss       rppd  w=0.5u l=9.98u
XRS11  r12  r11  vss       rppd  w=0.5u l=10.43u
XRS10  r11  r10  vss       rppd  w=0.5u l=10.90u
XRS9   r10  r9   vss       rppd  w=0.5u l=11.39u
XRS8   r9   r8   vss       rppd  w=0.5u l=11.91u
XRS7   r8   r7   vss       rppd  w=0.5u l=12.44u
XRS6   r7   r6   vss       rppd  w=0.5u l=13.00u
XRS5   r6   r5   vss       rppd  w=0.5u l=13.59u
XRS4   r5   r4   vss       rppd  w=0.5u l=14.21u
XRS3   r4   r3   vss       rppd  w=0.5u l=14.84u
XRS2   r3   r2   vss       rppd  w=0.5u l=15.51u
XRS1   r2   r1   vss       rppd  w=0.5u l=16.21u
XRS0   r1   r0   vss       rppd  w=0.5u l=16.93u
XIVN   x12  b0   vss  vss  sg13_lv_nmos w=0.5u l=4u
XIVC   r0   vcc  x12  vss  sg13_lv_nmos w=1u l=0.5u

* --------------------------------------------------------------------------
* Tap select
* --------------------------------------------------------------------------
* Binary tree of transmission gates. It carries no DC current, so switch
* resistance adds no error.
xsel0_0a r0     m0_0   tn0 vdd vss tgate n=0.25
xsel0_0b r1     m0_0   tp0 vdd vss tgate n=0.25
xsel0_1a r2     m0_1   tn0 vdd vss tgate n=0.25
xsel0_1b r3     m0_1   tp0 vdd vss tgate n=0.25
xsel0_2a r4     m0_2   tn0 vdd vss tgate n=0.25
xsel0_2b r5     m0_2   tp0 vdd vss tgate n=0.25
xsel0_3a r6     m0_3   tn0 vdd vss tgate n=0.25
xsel0_3b r7     m0_3   tp0 vdd vss tgate n=0.25
xsel0_4a r8     m0_4   tn0 vdd vss tgate n=0.25
xsel0_4b r9     m0_4   tp0 vdd vss tgate n=0.25
xsel0_5a r10    m0_5   tn0 vdd vss tgate n=0.25
xsel0_5b r11    m0_5   tp0 vdd vss tgate n=0.25
xsel0_6a r12    m0_6   tn0 vdd vss tgate n=0.25
xsel0_6b r13    m0_6   tp0 vdd vss tgate n=0.25
xsel0_7a r14    m0_7   tn0 vdd vss tgate n=0.25
xsel0_7b r15    m0_7   tp0 vdd vss tgate n=0.25
xsel1_0a m0_0   m1_0   tn1 vdd vss tgate n=0.25
xsel1_0b m0_1   m1_0   tp1 vdd vss tgate n=0.25
xsel1_1a m0_2   m1_1   tn1 vdd vss tgate n=0.25
xsel1_1b m0_3   m1_1   tp1 vdd vss tgate n=0.25
xsel1_2a m0_4   m1_2   tn1 vdd vss tgate n=0.25
xsel1_2b m0_5   m1_2   tp1 vdd vss tgate n=0.25
xsel1_3a m0_6   m1_3   tn1 vdd vss tgate n=0.25
xsel1_3b m0_7   m1_3   tp1 vdd vss tgate n=0.25
xsel2_0a m1_0   m2_0   tn2 vdd vss tgate n=0.25
xsel2_0b m1_1   m2_0   tp2 vdd vss tgate n=0.25
xsel2_1a m1_2   m2_1   tn2 vdd vss tgate n=0.25
xsel2_1b m1_3   m2_1   tp2 vdd vss tgate n=0.25
xsel3_0a m2_0   rb     tn3 vdd vss tgate n=0.25
xsel3_0b m2_1   rb     tp3 vdd vss tgate n=0.25

* --------------------------------------------------------------------------
* Gm servo
* --------------------------------------------------------------------------
* A size-16 replica OTA sees the tap voltage (50 to 96 mV) and its output
* current is held against Is = 6 Iv, so every OTA on pb, nb and vcn gets
* Gm = 3 / (8 R), R the tap's resistance, whatever the process, supply and
* temperature. The replica's offset adds to the tap voltage, so the replica
* is large. The tap voltage is kept within the linear range of the lightly
* degenerated OTA, since its compression at the low codes shortens the trim
* range.
xrep   ra   rb   sa   sb   vcm pb nb vcn vdd vss ota n=16

* Is, sunk at sa and sourced at sb
XISP   isp  pg   vdd  vdd  sg13_lv_pmos w=18u l=2u ng=6   ; Is = 6 Iv
XISPC  sb   vpc  isp  vdd  sg13_lv_pmos w=18u l=0.5u ng=6
XISN   x13  b0   vss  vss  sg13_lv_nmos w=3u l=4u ng=6
XISNC  sa   vcc  x13  vss  sg13_lv_nmos w=6u l=0.5u ng=6

* Start-up clamp, off within about 0.3 V of vcm. While the replica's outputs
* sit high, the steering pair has no headroom at 1.08 V, and the clamp pulls
* sa down to vcm.
XKS    sa   sb   vcm  vss  sg13_lv_nmos w=8u l=0.5u

* The rppd in series with the hold capacitor puts a zero near 400 kHz, just
* above the crossing. A lower zero gives more margin but leaves a slow tail
* that costs start-up time at slow and cold.
xhold1 ha   hb   cap_cmim w=51.6u l=51.6u                     ; 8 pF in two, the loop's dominant pole
xhold2 ha   hb   cap_cmim w=51.6u l=51.6u
XRZA   sa   ha   vss       rppd w=0.5u l=48.1u              ; 50 kOhm with XRZB
XRZB   hb   sb   vss       rppd w=0.5u l=48.1u

* The replica's output common mode sees only device capacitance, and with a
* light load on pb and vcm its CMFB rang at 2 MHz (slow devices, fast
* passives, -40 C, 1.08 V). 0.5 pF from each side to vss slows that loop.
xcma   sa   vss  cap_cmim w=18.3u l=18.3u                     ; 0.5 pF
xcmb   sb   vss  cap_cmim w=18.3u l=18.3u

* steering pair, its tail caps the pb current at about 3 times mid code
XSTT   st0  pg   vdd  vdd  sg13_lv_pmos w=48u l=2u ng=16  ; 7.5 uA
XSTA   sc   sa   st0  st0  sg13_lv_pmos w=12u l=1u ng=8
XSTB   vss  sb   st0  st0  sg13_lv_pmos w=12u l=1u ng=8
XSCN   x15  sc   vss  vss  sg13_lv_nmos w=8u l=4u ng=4
XSCC   sc   vcc  x15  vss  sg13_lv_nmos w=8u l=0.5u ng=4
XPBN   x6b  sc   vss  vss  sg13_lv_nmos w=32u l=4u ng=16   ; 1:4 into the pb replica
XPBC   pb   vcc  x6b  vss  sg13_lv_nmos w=32u l=0.5u ng=16

* A fixed floor of about a quarter of the mid-code pb current keeps the nb
* and vcm lines alive while the loop starts. Without it the replica's outputs
* float high and starve the steering pair, which is a stable dead state.
XPFN   x16  b0   vss  vss  sg13_lv_nmos w=2.4u l=4u
XPFC   pb   vcc  x16  vss  sg13_lv_nmos w=4.8u l=0.5u


* --------------------------------------------------------------------------
* pb line
* --------------------------------------------------------------------------
* Tail replica under an input-device replica with its gate at vcm, so its
* Vds equals the OTA tail's (about 0.2 V). The tail gates of every OTA hang
* on pb, so this diode is the servo's second pole. At 4 units it
* sat at 100 to 200 kHz, next to the crossing, and the margin fell to 27 deg
* at fast and hot. At 16 units the pole is four times higher.
XPT    w0   pb   vdd  vdd  sg13_lv_pmos w=48u l=2u ng=16  ; 16 tail units
XPI    pb   vcm  w0   w0   sg13_lv_pmos w=48u l=2u ng=16  ; 16 input units

* --------------------------------------------------------------------------
* nb line
* --------------------------------------------------------------------------
XNT    w1   pb   vdd  vdd  sg13_lv_pmos w=12u l=2u ng=4   ; 2.4 uA x k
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
XVT    w2   pb   vdd  vdd  sg13_lv_pmos w=12u l=2u ng=4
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
* Half of the drop is rhigh, whose negative TC takes about a third of the
* drop's rise with temperature away, so vcm sits lower at -40 C. At code
* 1111 the OTA tails then keep 60 mV of saturation margin at ss_cold against
* 14 mV with rppd alone, and the cascodes 36 mV at ss_hot (size-10 OTA on
* the bias).
XMR    vcm  pv   vdd  vdd  sg13_lv_pmos w=18u l=2u ng=6   ; 6 input units for 2.4 uA x k + 1.2 uA
XMRR   pv   xm   vss       rppd w=0.5u l=200u           ; 0.2 V at 1.0 uA with XMRH
XMRH   xm   vcm  vss       rhigh w=0.5u l=38.2u
XMRF   pv   pg   vdd  vdd  sg13_lv_pmos w=6u  l=2u ng=2   ; fixed 1.2 uA
XMRC   vcm  vcn  y2   vss  sg13_lv_nmos w=8u  l=0.5u ng=4
XMRS   y2   nb   vss  vss  sg13_lv_nmos w=6u  l=4u ng=5   ; 2.4 uA x k
XMRGN  x8   b0   vss  vss  sg13_lv_nmos w=2u  l=4u ng=2   ; fixed 2.4 uA
XMRGC  vcm  vcc  x8   vss  sg13_lv_nmos w=4u  l=0.5u ng=2

* --------------------------------------------------------------------------
* Disable
* --------------------------------------------------------------------------
XOFF1  pg   enp  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XOFF3  pb   enp  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XOFF4  b0   enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XOFF7  nb   enn  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XOFF8  vcn  enn  vss  vss  sg13_lv_nmos w=1u   l=0.13u
XOFF9  vcc  enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XOFF10 sc   enn  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XOFF11 vpc  enp  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

.ends bias
