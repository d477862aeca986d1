* Output amplifier: transimpedance stage with slope and intercept ladders
.subckt outamp sum vout slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0 ibgoa iptoa iboa en vcc gnd
xcore sum sum vout slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0 ibgoa iptoa iboa en vcc gnd
+ outamp_core
.ends outamp

* The op amp's inverting input has its own pin (inn) so that the loop-gain testbench can open the loop there.
* VOUT = V_REF + R_F * (I_det - I_fixed - (ICP + 1/2) * I_step) + R_F * 3 * (I_PTAT - I_BG), a higher ICP lowers VOUT.
* There is no enable device: with EN low the bias block stops ibgoa, iptoa and iboa, and every mirror here follows.
.subckt outamp_core sum inn vout slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0 ibgoa iptoa iboa en
+ vcc gnd
cwire_sum sum gnd 5f
cwire_vout vout gnd 5f

* bandgap current to the PMOS master
* A cascode keeps the copy's drain off VCC (uncascoded it moved V_REF and the offset current by 1.5 % over 2.7
* to 3.6 V). Its gate is the stacked input diode, since a gate on the op amp's tail made the master wait for V_REF
* and V_REF for the master: the whole circuit then took 1.5 us to start it.
xmbgd ibgoa ibgoa ibm gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbg ibm ibm gnd gnd sg13_hv_nmos w=2u l=8u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbgm cg ibm gnd gnd sg13_hv_nmos w=2u l=8u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbgc g2 ibgoa cg gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS cascode master, 2.5 uA a unit
xmpm1 g1 g1 vcc vcc sg13_hv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpm2 g2 g2 g1 vcc sg13_hv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference for the summing node, 30 uA through rppd
* A third of the old resistor at three times the current gives V_REF 9 to 15 ns of time constant, so a kick
* from the input pair is gone long before a reading. The length is 0.2 % longer to hold the old intercept.
xmr1 xr g1 vcc vcc sg13_hv_pmos w=4u l=2u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 vref g2 xr vcc sg13_hv_pmos w=4u l=1u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrref vref gnd gnd rppd w=1u l=390u m=3
xcref vref gnd cap_cmim w=12u l=12u                 ; 0.22 pF

* fixed intercept offset and the bandgap half of the temperature term into the summing node
* One unit is 2.5 uA, 14 mV at SLP = 32.
xmoff1 xo g1 vcc vcc sg13_hv_pmos w=4u l=2u m=70 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 145 uA offset, puts 1.000 V at -30 dBm with codes at 32, and 30 uA bandgap
xmoff2 sum g2 xo vcc sg13_hv_pmos w=4u l=1u m=70 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* temperature term, 3 * I_PTAT out of the summing node
xmpt iptoa iptoa gnd gnd sg13_hv_nmos w=2u l=8u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; also the dump gate line, about 1.1 V
xmpts sum iptoa gnd gnd sg13_hv_nmos w=2u l=8u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 30 uA PTAT out

* intercept ladder
* A low bit connects its sink to the summing node through a PMOS whose body is the summing node (one n-well for
* all six). The big bits are steered: while the bit is high an NMOS on the 1.1 V PTAT line feeds the sink from
* VCC, so its drain moves only between 0.3 and 0.95 V and the sink never drops into triode. An MSB sink that
* does kicks the shared gate line by 36 mV. The three small bits keep no dump, since their kick is a few percent
* of the MSB's.
* Units are small (0.75 um2) to keep the gate line near 10 ns, at about 10 % of current mismatch a unit.
xmc iboa iboa gnd gnd sg13_hv_nmos w=0.511u l=1.5u m=30 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; 0.345 uA a unit, 2.2 % wider to hold the old step
xmc0 dc0 iboa gnd gnd sg13_hv_nmos w=0.5u l=1.5u m=3 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1 dc1 iboa gnd gnd sg13_hv_nmos w=0.5u l=1.5u m=6 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2 dc2 iboa gnd gnd sg13_hv_nmos w=0.5u l=1.5u m=12 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc3 dc3 iboa gnd gnd sg13_hv_nmos w=0.5u l=1.5u m=24 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc4 dc4 iboa gnd gnd sg13_hv_nmos w=0.5u l=1.5u m=48 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc5 dc5 iboa gnd gnd sg13_hv_nmos w=0.5u l=1.5u m=96 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc0 dc0 icp0 sum sum sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc1 dc1 icp1 sum sum sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc2 dc2 icp2 sum sum sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsc3 dc3 icp3 sum sum sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsc4 dc4 icp4 sum sum sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsc5 dc5 icp5 sum sum sg13_hv_pmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.7u pd=32.7u    ; 33 uA with 1 V of gate drive at slow and cold
xdc3 vcc iptoa dc3 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdc4 vcc iptoa dc4 gnd sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdc5 vcc iptoa dc5 gnd sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.7u pd=32.7u

* feedback resistor and slope ladder
* A segment of 2^k steps is lengthened by one switch on-resistance (10 ohm), so it adds exactly 2^k steps when
* its switch opens and no always-on dummies are needed.
xcf vout sum cap_cmim w=22.9u l=22.9u              ; 0.8 pF, pole near 36 MHz at SLP = 32
xrbase vout n6 gnd rppd w=4u l=62.85u               ; 96 steps less six on-resistances
xr5a n6 r5a gnd rppd w=4u l=2.4u                    ; unit of 4 steps, 172 ohm
xr5b r5a r5b gnd rppd w=4u l=2.4u
xr5c r5b r5c gnd rppd w=4u l=2.4u
xr5d r5c r5d gnd rppd w=4u l=2.4u
xr5e r5d r5e gnd rppd w=4u l=2.4u
xr5f r5e r5f gnd rppd w=4u l=2.4u
xr5g r5f r5g gnd rppd w=4u l=2.4u
xr5h r5g r5r gnd rppd w=4u l=2.4u
xr5r r5r n5 gnd rppd w=20u l=0.77u                  ; on-resistance
xr4a n5 r4a gnd rppd w=4u l=2.4u
xr4b r4a r4b gnd rppd w=4u l=2.4u
xr4c r4b r4c gnd rppd w=4u l=2.4u
xr4d r4c r4r gnd rppd w=4u l=2.4u
xr4r r4r n4 gnd rppd w=20u l=0.77u
xr3a n4 r3a gnd rppd w=4u l=2.4u
xr3b r3a r3r gnd rppd w=4u l=2.4u
xr3r r3r n3 gnd rppd w=20u l=0.77u
xr2 n3 r2r gnd rppd w=4u l=2.4u
xr2r r2r n2 gnd rppd w=20u l=0.77u
xr1 n2 r1r gnd rppd w=4u l=2.4u m=2
xr1r r1r n1 gnd rppd w=20u l=0.77u
xr0 n1 r0r gnd rppd w=4u l=2.4u m=4
xr0r r0r sum gnd rppd w=20u l=0.77u
xss5 n5 sb5 n6 gnd sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244u pd=204u   ; 10 ohm, low-voltage end of R_F
xss4 n4 sb4 n5 gnd sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244u pd=204u
xss3 n3 sb3 n4 gnd sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244u pd=204u
xss2 n2 sb2 n3 gnd sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244u pd=204u
xss1 n1 sb1 n2 gnd sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244u pd=204u
xss0 sum sb0 n1 gnd sg13_hv_nmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244u pd=204u

* switch drivers
* One NMOS with a 1 Mohm pull-up to EN. The gates take the 1.2 V slope pins directly: at 1.08 V, slow and -40 C
* a driver still sinks about 15 uA against the 3 uA of its pull-up.
xis0 sb0 slp0 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xis1 sb1 slp1 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xis2 sb2 slp2 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xis3 sb3 slp3 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xis4 sb4 slp4 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xis5 sb5 slp5 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs0 en sb0 gnd rhigh w=0.5u l=340u
xrs1 en sb1 gnd rhigh w=0.5u l=340u
xrs2 en sb2 gnd rhigh w=0.5u l=340u
xrs3 en sb3 gnd rhigh w=0.5u l=340u
xrs4 en sb4 gnd rhigh w=0.5u l=340u
xrs5 en sb5 gnd rhigh w=0.5u l=340u

* input stage, tail on the master line
xmtail tail g1 vcc vcc sg13_hv_pmos w=4u l=1u m=14 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; about 80 uA
xm1 d1 vref tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=15p ad=14p ps=100u pd=90u    ; near weak inversion for gm, 0.7 mV sigma
xm2 d2 inn tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=15p ad=14p ps=100u pd=90u
xm3 d1 d2 gnd gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 d2 d2 gnd gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage
* The PMOS is class A: about 320 uA at slow is what 1.9 V into 10 kohm and R_F needs. Its gate is biased through
* 200 kohm from its own diode, and driven from d1 through 0.4 pF, so it pushes on fast rising steps. Biased from
* the master line instead, that drive moved V_REF and the offset current, and the filter's charge kept V_REF
* creeping for over a microsecond after start.
xm6 vout d1 gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4 as=7.5p ad=6.8p ps=50u pd=45u
xm7 vout pg vcc vcc sg13_hv_pmos w=4u l=0.5u m=28 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 410 uA at 27 C
xmpd pb2 pb2 vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; 1/28 of the output PMOS
xmpdn pb2 ibm gnd gnd sg13_hv_nmos w=2u l=8u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 15 uA
xrpg pb2 pg gnd rhigh w=0.5u l=68u                   ; 200 kohm
* With EN low nothing biases pb2, and the output PMOS leaked 12 to 22 uA from its floating gate.
xmpgoff pg en vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpg d1 pg cap_cmim w=16u l=16u                      ; 0.4 pF

* compensation
xcc d1 cz cap_cmim w=25.6u l=25.6u                   ; 1 pF
xrz cz vout gnd rppd w=2u l=60u                      ; 7.8 kohm, zero near the loop's crossover
.ends outamp_core
