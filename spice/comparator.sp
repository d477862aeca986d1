* Clocked comparator
.subckt comparator inp inn clk out ibcmp en vcc gnd

* bias, 20 uA preamplifier tail from the 10 uA input
* The enable switch sits in series with the mirror, so the 10 uA input keeps its diode and the
* bias line never floats.
xnd ibcmp ibcmp gnd gnd sg13_hv_nmos w=4u l=4u as=1.9p ad=1.9p ps=9u pd=9u
xnm pd ibcmp sw gnd sg13_hv_nmos w=4u l=4u as=1.9p ad=1.9p ps=9u pd=9u
xnsw sw en gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.9p ad=1.9p ps=9u pd=9u
xpd pd pd vcc vcc sg13_hv_pmos w=10u l=2u as=4.8p ad=4.8p ps=21u pd=21u
xpt tail pd vcc vcc sg13_hv_pmos w=10u l=2u m=2 as=4.8p ad=4.8p ps=21u pd=21u

* preamplifier, gain about 16
* The cascodes keep the latch's clock kick off the input gates. CMP_REF comes through 1 kohm and
* VOUT through well under 100 ohm, so a kick that reached the gates became 0.55 mV of offset.
* Their gates sit on ground and their wells on VCC, since a well on cp coupled dp back to the
* gates through the drain junction (0.2 mV of offset).
xip cp inp tail tail sg13_hv_pmos w=100u l=2u as=48p ad=48p ps=201u pd=201u   ; 200 um2, 0.45 mV sigma for the pair
xin cn inn tail tail sg13_hv_pmos w=100u l=2u as=48p ad=48p ps=201u pd=201u
xcp dp gnd cp vcc sg13_hv_pmos w=20u l=0.45u as=9.6p ad=9.6p ps=41u pd=41u
xcn dn gnd cn vcc sg13_hv_pmos w=20u l=0.45u as=9.6p ad=9.6p ps=41u pd=41u
xrp dp gnd gnd rppd w=0.5u l=250u                ; 1.3 V common mode for the latch's NMOS inputs
xrn dn gnd gnd rppd w=0.5u l=250u

* latch
* Precharged high while clk is low, so it needs no clock inverter. yb falls when inp > inn.
* After a large input one input device stays off and leaves its side's internal node high,
* which tilted the next decision by more than 1 mV, so xeq shorts xa and xb during reset.
xlt lt clk gnd gnd sg13_hv_nmos w=4u l=1u as=1.9p ad=1.9p ps=9u pd=9u      ; long, to soften the tail current step at the clock edge
xla xa dp lt gnd sg13_hv_nmos w=4u l=1u as=1.9p ad=1.9p ps=9u pd=9u
xlb xb dn lt gnd sg13_hv_nmos w=4u l=1u as=1.9p ad=1.9p ps=9u pd=9u
xna ya yb xa gnd sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xnb yb ya xb gnd sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xpa ya yb vcc vcc sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xpb yb ya vcc vcc sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xeq xa clk xb vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xra ya clk vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xrb yb clk vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u

* hold
* The set devices pull up, so the precharged latch leaves the keeper alone between strobes.
* Their gate load on ya and yb depends on the held state and tilts the next decision towards
* the opposite answer, so they are minimum size (1 um wide gave 0.3 mV of hysteresis).
* The keeper's NMOS are long so that either set device overrides them.
xsp out yb vcc vcc sg13_hv_pmos w=0.35u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xsn outb ya vcc vcc sg13_hv_pmos w=0.35u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xkp1 out outb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xkn1 out outb gnd gnd sg13_hv_nmos w=0.35u l=4u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xkp2 outb out vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
xkn2 outb out gnd gnd sg13_hv_nmos w=0.35u l=4u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* out held low while disabled
xoff outb en vcc vcc sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
.ends comparator
