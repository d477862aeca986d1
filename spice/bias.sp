* Bias currents and stage bias line
.subckt bias en vstg ipdiv ibgdet ibgoa iptoa iboa ibea ibcmp vcc gnd

* PTAT core
* The PMOS mirror gives Q1 twice Q2's current, and the collectors balance when R1 carries V_T ln(60), about
* 106 mV. xnf follows vbn and drives both bases. Only the PTAT current passes this mirror, and its error enters
* divided by ln(60), so 1 % of mirror error moves the PTAT current by 0.24 %.
* Every npn13G2 instance draws its own emitter area whatever its Nx, so each side is many instances: 2.6 mV
* of Vbe over 8 and 24 instances is 1 % of the PTAT current.
xq1a c1 vb gnd gnd npn13G2 Nx=1
xq1b c1 vb gnd gnd npn13G2 Nx=1
xq1c c1 vb gnd gnd npn13G2 Nx=1
xq1d c1 vb gnd gnd npn13G2 Nx=1
xq1e c1 vb gnd gnd npn13G2 Nx=1
xq1f c1 vb gnd gnd npn13G2 Nx=1
xq1g c1 vb gnd gnd npn13G2 Nx=1
xq1h c1 vb gnd gnd npn13G2 Nx=1
xq2a c2 vb e2 gnd npn13G2 Nx=10
xq2b c2 vb e2 gnd npn13G2 Nx=10
xq2c c2 vb e2 gnd npn13G2 Nx=10
xq2d c2 vb e2 gnd npn13G2 Nx=10
xq2e c2 vb e2 gnd npn13G2 Nx=10
xq2f c2 vb e2 gnd npn13G2 Nx=10
xq2g c2 vb e2 gnd npn13G2 Nx=10
xq2h c2 vb e2 gnd npn13G2 Nx=10
xq2i c2 vb e2 gnd npn13G2 Nx=10
xq2j c2 vb e2 gnd npn13G2 Nx=10
xq2k c2 vb e2 gnd npn13G2 Nx=10
xq2l c2 vb e2 gnd npn13G2 Nx=10
xq2m c2 vb e2 gnd npn13G2 Nx=10
xq2n c2 vb e2 gnd npn13G2 Nx=10
xq2o c2 vb e2 gnd npn13G2 Nx=10
xq2p c2 vb e2 gnd npn13G2 Nx=10
xq2q c2 vb e2 gnd npn13G2 Nx=10
xq2r c2 vb e2 gnd npn13G2 Nx=10
xq2s c2 vb e2 gnd npn13G2 Nx=10
xq2t c2 vb e2 gnd npn13G2 Nx=10
xq2u c2 vb e2 gnd npn13G2 Nx=10
xq2v c2 vb e2 gnd npn13G2 Nx=10
xq2w c2 vb e2 gnd npn13G2 Nx=10
xq2x c2 vb e2 gnd npn13G2 Nx=10
xr1 e2 gnd gnd rppd w=2u l=82.6u                    ; 10.7 kohm, 10 uA PTAT at 27 C
xnc1 vbn vbn c1 gnd sg13_hv_nmos w=80u l=2u as=38.4p ad=38.4p ps=161u pd=161u   ; with xnc2, holds both collectors 0.1 V above vb
xnc2 vptc vbn c2 gnd sg13_hv_nmos w=40u l=2u as=19.2p ad=19.2p ps=81u pd=81u
xpa sa vpt vcc vcc sg13_hv_pmos w=16u l=2u as=7.68p ad=7.68p ps=33u pd=33u   ; 20 uA into Q1
xpac vbn vptc sa sa sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=81u pd=81u
xpb sb vpt vcc vcc sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=17u pd=17u   ; short gates keep the PTAT line quick to start
xpbc vpt vptc sb sb sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=41u pd=41u
xrpt vpt vptc gnd rppd w=1u l=115u                  ; every PTAT cascode gate 0.3 V below vpt

* bandgap core
* The core PMOS carries vb/R2 from xnf and a PTAT share from xns. R2 and the share are chosen so that the
* current falls as rppd rises (170 ppm/K), because every bandgap current ends in an rppd resistor (R_F, the
* V_REF resistor, the stage bias drop) and the slope and V_REF follow the product. A flat current left the
* slope 1 % low at -40 C and 1 % high at 85 C.
xnf dnf vbn vb gnd sg13_hv_nmos w=10u l=2u as=4.8p ad=4.8p ps=21u pd=21u
xnfe vbpc en dnf gnd sg13_hv_nmos w=4u l=0.45u as=1.92p ad=1.92p ps=9u pd=9u   ; off with EN low, when leakage floats vbn up to 0.7 V at 85 C
xr2 vb gnd gnd rppd w=1u l=188u                     ; 49 kohm, 14 uA falling with temperature
xns vbpc vnp gnd gnd sg13_hv_nmos w=2.87u l=4u as=1.38p ad=1.38p ps=6.74u pd=6.74u   ; 7 uA PTAT, sets the temperature balance
xp1 s1 vbp vcc vcc sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=81u pd=81u
xp1c vbp vbpc s1 s1 sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=81u pd=81u
xrp vbp vbpc gnd rppd w=1u l=54u                    ; every bandgap cascode gate 0.28 V below vbp

* start-up and enable
* Until the PTAT line runs, run is low and xkick feeds vbn from EN. With EN low the kick has no source and
* xdis and xdisp hold both gate lines at VCC.
xkick vbn run en vcc sg13_hv_pmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u               ; about 20 uA
xdis vbp en vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xdisp vpt en vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xrunp run vpt vcc vcc sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=21u pd=21u
xrunn run vcc gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.3p ad=0.3p ps=2u pd=2u        ; about 2 uA

* PTAT outputs
xpo3 so3 vpt vcc vcc sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=17u pd=17u   ; 0.9 % sigma against xpb
xpo3c iptoa vptc so3 so3 sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=41u pd=41u
xpd sd vpt vcc vcc sg13_hv_pmos w=8u l=2u as=3.84p ad=3.84p ps=17u pd=17u
xpdc vnp vptc sd sd sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=41u pd=41u
xnp vnp vnp gnd gnd sg13_hv_nmos w=4u l=4u as=1.92p ad=1.92p ps=9u pd=9u

* divider sink, 100 uA PTAT
xnd dd vnp gnd gnd sg13_hv_nmos w=4u l=4u m=10 as=1.92p ad=1.92p ps=9u pd=9u   ; 1 % sigma against xnp, small gates for a quick start
xndc ipdiv vbn dd gnd sg13_hv_nmos w=8u l=1u m=10 as=3.84p ad=3.84p ps=17u pd=17u

* bandgap outputs
xpo1 so1 vbp vcc vcc sg13_hv_pmos w=18.75u l=1u as=9p ad=9p ps=38.5u pd=38.5u
xpo1c ibgdet vbpc so1 so1 sg13_hv_pmos w=18.75u l=0.5u as=9p ad=9p ps=38.5u pd=38.5u
xpo2 so2 vbp vcc vcc sg13_hv_pmos w=18.75u l=1u as=9p ad=9p ps=38.5u pd=38.5u
xpo2c ibgoa vbpc so2 so2 sg13_hv_pmos w=18.75u l=0.5u as=9p ad=9p ps=38.5u pd=38.5u
xpo4 so4 vbp vcc vcc sg13_hv_pmos w=18.75u l=1u as=9p ad=9p ps=38.5u pd=38.5u
xpo4c iboa vbpc so4 so4 sg13_hv_pmos w=18.75u l=0.5u as=9p ad=9p ps=38.5u pd=38.5u
* No cascode here, since neither the error amplifier nor the comparator needs an exact bias.
xpo5 ibea vbp vcc vcc sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=41u pd=41u
xpo6 ibcmp vbp vcc vcc sg13_hv_pmos w=20u l=1u as=9.6p ad=9.6p ps=41u pd=41u

* stage bias reference, VCC - V_BG/3
xpn vnb vbp vcc vcc sg13_hv_pmos w=18.75u l=1u as=9p ad=9p ps=38.5u pd=38.5u
xnn vnb vnb gnd gnd sg13_hv_nmos w=4u l=4u as=1.9p ad=1.9p ps=9u pd=9u
xr4 vcc vref gnd rppd w=1u l=129u                   ; 33.6 kohm
xmr vx vx vref vcc sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=21u pd=21u
xn5 vx vnb gnd gnd sg13_hv_nmos w=4u l=4u as=1.9p ad=1.9p ps=9u pd=9u

* stage bias follower
* rs sources 50 uA into vstg, and the PMOS follower takes what the chain's bases leave (about 7 uA).
xrs vcc vstg gnd rppd w=1u l=25.8u                  ; 6.7 kohm
xmf gnd vx vstg vcc sg13_hv_pmos w=40u l=2u as=19.2p ad=19.2p ps=81u pd=81u    ; four times xmr at about four times its current
cwire_stg vstg gnd 20f

* stage bias hold
* xhu holds vstg at VCC through a supply ramp and until the chain's fold sources run. Until then the detector
* tails pull the fold nodes down, the detectors saturate and their bases draw up to about 0.3 mA from the stage
* inputs, which dragged vstg 0.6 V below VCC (1.56 V across a chain pair at ss, 3.6 V, -40 C). xhe adds to the
* hold while EN is low.
xhu vstg fold vcc vcc sg13_hv_pmos w=40u l=0.45u as=19.2p ad=19.2p ps=81u pd=81u   ; 0.3 mA of detector base current at 40 mV
xhe vstg en vcc vcc sg13_hv_pmos w=20u l=0.45u as=9.6p ad=9.6p ps=41u pd=41u   ; 0.15 mA into the chain's 12 pF in a 0.3 us ramp

* fold gate replica
* A small copy of the chain's fold gate (diode at its current density, gate area as load) tells when the fold
* sources are on, and tracks the supply ramp, threshold and gate oxide with them. The load is about six times
* the fold gate's area per unit current, so fold rises 130 to 180 ns after the real gate has settled (ss, 3.6 V,
* -40 C) and the hold costs about 300 ns of start-up.
xfr fr fr vcc vcc sg13_hv_pmos w=6.25u l=1u as=3p ad=3p ps=13.5u pd=13.5u
xfc vcc fr vcc vcc sg13_hv_pmos w=150u l=4u ng=6 as=57p ad=57p ps=160u pd=160u
xfs fr vnb gnd gnd sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u            ; 2.5 uA, a quarter of xnn
xfp fold fr vcc vcc sg13_hv_pmos w=50u l=1u as=24p ad=24p ps=101u pd=101u      ; 20 uA at the end, trips at about a third
xfn fold vnb gnd gnd sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u
xfk fold gnd gnd rhigh w=0.5u l=340u                ; 0.9 Mohm keeps fold low from the first millivolt of a ramp
.ends bias
