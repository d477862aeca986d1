* Bias currents and stage bias line
.subckt bias en vstg ipdiv ibgdet ibgoa iptoa iboa ibea ibcmp vcc gnd

* bandgap core
* Current-mode bandgap: N1 and N2 hold vq1 and vr1 at one Vbe, so r2a and r2b add a Vbe/R share to the PTAT
* current that r1 sets. The share is chosen so that the current falls as rppd rises (170 ppm/K), because every
* bandgap current ends in an rppd resistor (R_F, the V_REF resistor, the stage bias drop) and the slope and V_REF
* follow the product. A flat current left the slope 1 % low at -40 C and 1 % high at 85 C.
xq1 vq1 vq1 gnd gnd npn13G2 Nx=1
xq2a vq2 vq2 gnd gnd npn13G2 Nx=1                 ; eight separate instances for the 1:8 centroid
xq2b vq2 vq2 gnd gnd npn13G2 Nx=1
xq2c vq2 vq2 gnd gnd npn13G2 Nx=1
xq2d vq2 vq2 gnd gnd npn13G2 Nx=1
xq2e vq2 vq2 gnd gnd npn13G2 Nx=1
xq2f vq2 vq2 gnd gnd npn13G2 Nx=1
xq2g vq2 vq2 gnd gnd npn13G2 Nx=1
xq2h vq2 vq2 gnd gnd npn13G2 Nx=1
xr1 vr1 vq2 gnd rppd w=1u l=30.8u                   ; 8 kohm, 6.5 uA PTAT at 27 C
xr2a vq1 gnd gnd rppd w=1u l=185u                   ; 48 kohm, makes the current times an rppd resistor flat in temperature
xr2b vr1 gnd gnd rppd w=1u l=185u
xn1 vbn vbn vq1 gnd sg13_hv_nmos w=40u l=4u as=19.2p ad=19.2p ps=81u pd=81u   ; 0.8 mV sigma for the pair, 1.5 % of the PTAT current
xn2 dn2 vbn vr1 gnd sg13_hv_nmos w=40u l=4u as=19.2p ad=19.2p ps=81u pd=81u
xn2c vbpc vbnc dn2 gnd sg13_hv_nmos w=40u l=1u as=19.2p ad=19.2p ps=81u pd=81u
xrc vbnc vbn gnd rppd w=1u l=54u                    ; N2's cascode gate 0.28 V above vbn
xp1 s1 vbp vcc vcc sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=81u pd=81u
xp1c vbp vbpc s1 s1 sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=81u pd=81u
xrp vbp vbpc gnd rppd w=1u l=54u                    ; every PMOS cascode gate 0.28 V below vbp
xp2 s2 vbp vcc vcc sg13_hv_pmos w=40u l=1u as=19.2p ad=19.2p ps=81u pd=81u
xp2c vbnc vbpc s2 s2 sg13_hv_pmos w=40u l=0.5u as=19.2p ad=19.2p ps=81u pd=81u

* start-up and enable
* Until the PTAT line runs, run is low and xkick feeds vbn from EN. With EN low the kick has no source and
* xdis holds the core off.
xkick vbn run en vcc sg13_hv_pmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u               ; about 20 uA
xdis vbp en vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xrunp run vpt vcc vcc sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=21u pd=21u
xrunn run vcc gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.3p ad=0.3p ps=2u pd=2u        ; about 2 uA

* PTAT line
* Q4 shares vq1, and its collector sits one Vbe up like Q1's, so it copies Q1's current without Early error.
xq4 c4 vq1 gnd gnd npn13G2 Nx=2
xn4 vpt vbn c4 gnd sg13_hv_nmos w=13u l=2u as=6.2p ad=6.2p ps=27u pd=27u
xpt st vpt vcc vcc sg13_hv_pmos w=13u l=1u as=6.2p ad=6.2p ps=27u pd=27u
xptc vpt vbpc st st sg13_hv_pmos w=13u l=0.5u as=6.2p ad=6.2p ps=27u pd=27u

* PTAT outputs
* Short gates keep the PTAT line quick to start.
xpo3 so3 vpt vcc vcc sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=21u pd=21u
xpo3c iptoa vbpc so3 so3 sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=21u pd=21u
xpd sd vpt vcc vcc sg13_hv_pmos w=10u l=1u as=4.8p ad=4.8p ps=21u pd=21u
xpdc vnp vbpc sd sd sg13_hv_pmos w=10u l=0.5u as=4.8p ad=4.8p ps=21u pd=21u
xnp vnp vnp gnd gnd sg13_hv_nmos w=4u l=2u as=1.9p ad=1.9p ps=9u pd=9u

* divider sink, 100 uA PTAT
xnd dd vnp gnd gnd sg13_hv_nmos w=4u l=2u m=10 as=1.9p ad=1.9p ps=9u pd=9u
xndc ipdiv vbnc dd gnd sg13_hv_nmos w=4u l=1u m=10 as=1.9p ad=1.9p ps=9u pd=9u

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
* Until the core runs, xhu holds vstg at VCC: the chain's 10 pF to ground would drag it toward VCC/2 during
* a supply ramp while the collectors sit at VCC. With EN low, run rises with VCC during a ramp, so xhe holds
* vstg instead (cell 1 saw 1.61 V collector to emitter without it).
xhu vstg run vcc vcc sg13_hv_pmos w=10u l=0.45u as=4.8p ad=4.8p ps=21u pd=21u
xhe vstg en vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.9p ad=1.9p ps=9u pd=9u
.ends bias
