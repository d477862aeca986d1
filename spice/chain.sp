* detector chain: input network, five A/0 cells, seven detectors, fold and subtraction
.subckt chain rfin sum biasn vstg ibgdet vcc gnd
* input network
xcin rfin in1 cap_cmim w=52u l=52u                  ; 4 pF, 17 ohm at 2.4 GHz against the 100 ohm loop
xrterm in1 acg gnd rppd w=10u l=1.65u               ; 50 ohm termination
xcacg1 acg gnd cap_cmim w=58u l=58u                 ; 2 x 5 pF: AC ground for the reference base (DR-3)
xcacg2 acg gnd cap_cmim w=58u l=58u
xcvstg vstg vcc cap_cmim w=36u l=36u                ; 2 pF, holds the stage bias line to VCC at RF

* input bias
* At +10 dBm the input node peaks 1 V above its DC level, so cell 1 and D0 sit lower than the later stages. Cell 1's
* base-collector junction passes 1 uA at 0.84 V forward at -40 C but at 0.67 V at 85 C, and at -40 C its VCE (VBE
* of 0.86 V) bounds the drop instead, so the drop on acg grows with temperature: a scaled chain tail (PTAT) and a
* bandgap sink share xracg. With xmsh at an eighth of the 44 um tail it was sized against, the drop was 0.39 / 0.47 /
* 0.53 V at -40 / 27 / 85 C. The tails are now 88 um, so xmsh is a sixteenth and carries about half its current,
* and the drop is smaller than that (signoff/pending). D0's collectors sit on the fold nodes, which sag to 0.5 V
* below VCC at -40 C, so its bases sit a further 0.4 V lower, flat.
xracg vcc acg gnd rppd w=1u l=10.9u                 ; 2.9 kohm, 30 ns with the 10 pF
xmsh acg biasn ssh gnd sg13_hv_nmos w=5.5u l=1u as=2.1p ad=2.1p ps=11.8u pd=11.8u   ; a sixteenth of the 88 um tail, about half the 115 uA meant, by width
xrsh ssh gnd gnd rppd w=1u l=12u                    ; 3.2 kohm, eight times the tail's 400 ohm (sized for 44 um)
xrref0 acg ref0 gnd rppd w=1u l=38.2u               ; 10 kohm at 40 uA
xmbg ref0 ibgdet sbg gnd sg13_hv_nmos w=1u l=4u m=28 as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; a detector tail, 40 uA
xrbg sbg gnd gnd rppd w=1u l=4.5u                   ; a detector tail's degeneration
xcref0 ref0 acg cap_cmim w=36u l=36u                ; 2 pF, D0's reference base on the input's AC ground
xcin0 in1 in0 cap_cmim w=26u l=26u                  ; 1 pF into D0's signal base, 66 ohm against the 2 kohm string
xcta in1 top cap_cmim w=11.5u l=11.5u               ; -10 dB tap for Dtop with the capacitor below and Dtop's base
xctb top acg cap_cmim w=16.8u l=16.8u
xrtop acg top gnd rhigh w=1u l=14.5u                ; 20 kohm DC path for the tap

* single-ended detector midpoints (third base halfway between the signal bases)
xrm0a in0 m0 gnd rppd w=1u l=3.7u                   ; 1 kohm each, matched pair, also the DC path of in0
xrm0b m0 ref0 gnd rppd w=1u l=3.7u
xrmta top mt gnd rppd w=1u l=3.7u
xrmtb mt acg gnd rppd w=1u l=3.7u

* gain cells
xa1 in1 acg o1p o1n biasn vcc gnd a0_cell
xa2 i2p i2n o2p o2n biasn vcc gnd a0_cell
xa3 i3p i3n o3p o3n biasn vcc gnd a0_cell
xa4 i4p i4n o4p o4n biasn vcc gnd a0_cell
xa5 i5p i5n o5p o5n biasn vcc gnd a0_cell
xa6 i6p i6n o6p o6n biasn vcc gnd a0_cell           ; dummy next stage, gives cell 5 the same load as the others

* coupling and stage bias
xcc1p o1p i2p cap_cmim w=26u l=26u                  ; 1 pF against about 60 fF of stage input
xcc1n o1n i2n cap_cmim w=26u l=26u
xcc2p o2p i3p cap_cmim w=26u l=26u
xcc2n o2n i3n cap_cmim w=26u l=26u
xcc3p o3p i4p cap_cmim w=26u l=26u
xcc3n o3n i4n cap_cmim w=26u l=26u
xcc4p o4p i5p cap_cmim w=26u l=26u
xcc4n o4n i5n cap_cmim w=26u l=26u
xcc5p o5p i6p cap_cmim w=26u l=26u
xcc5n o5n i6n cap_cmim w=26u l=26u
xrb2p vstg i2p gnd rhigh w=1u l=14.5u               ; 20 kohm, 8 MHz high-pass with Cc
xrb2n vstg i2n gnd rhigh w=1u l=14.5u
xrb3p vstg i3p gnd rhigh w=1u l=14.5u
xrb3n vstg i3n gnd rhigh w=1u l=14.5u
xrb4p vstg i4p gnd rhigh w=1u l=14.5u
xrb4n vstg i4n gnd rhigh w=1u l=14.5u
xrb5p vstg i5p gnd rhigh w=1u l=14.5u
xrb5n vstg i5n gnd rhigh w=1u l=14.5u
xrb6p vstg i6p gnd rhigh w=1u l=14.5u
xrb6n vstg i6n gnd rhigh w=1u l=14.5u

* detectors
xdtop top acg mt fa fb ibgdet vcc gnd det_cell units=24   ; 0.86 I_D on the unlimited input (DR-4)
xd0 in0 ref0 m0 fa fb ibgdet vcc gnd det_cell units=24
xd1 i2p i2n m2 fa fb ibgdet vcc gnd det_cell
xd2 i3p i3n m3 fa fb ibgdet vcc gnd det_cell
xd3 i4p i4n m4 fa fb ibgdet vcc gnd det_cell
xd4 i5p i5n m5 fa fb ibgdet vcc gnd det_cell
xd5 i6p i6n m6 fa fb ibgdet vcc gnd det_cell

* stage-input midpoints: the bias resistors drop 13 mV of cell base current, so vstg is no midpoint
xrm2p i2p m2 gnd rhigh w=1u l=7u                    ; 10 kohm each, 0.1 dB of extra stage load
xrm2n m2 i2n gnd rhigh w=1u l=7u
xrm3p i3p m3 gnd rhigh w=1u l=7u
xrm3n m3 i3n gnd rhigh w=1u l=7u
xrm4p i4p m4 gnd rhigh w=1u l=7u
xrm4n m4 i4n gnd rhigh w=1u l=7u
xrm5p i5p m5 gnd rhigh w=1u l=7u
xrm5n m5 i5n gnd rhigh w=1u l=7u
xrm6p i6p m6 gnd rhigh w=1u l=7u
xrm6n m6 i6n gnd rhigh w=1u l=7u

* I_D reference, seven units against the tails' 28
* The tails, the fold sink and the cascode bias all sit on the diode itself, so its only load is gate capacitance
* and it settles within 0.3 us of EN. Any filter capacitor here loads the diode (about 47 kohm at 10 uA): the old
* 10 kohm, 100 kohm and 2.1 pF made it creep for over 1 us.
xmref ibgdet ibgdet sref gnd sg13_hv_nmos w=1u l=4u m=7 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrref sref gnd gnd rppd w=1u l=18u                  ; 4.8 kohm, four times the tail's 1.2 kohm
cwire_ng ibgdet gnd 20f

* fold sources, 0.32 mA a node, 8 times a 40 uA reference
* The reference runs at 40 uA so the fold gate keeps up with the detector tails at start-up. The fold nodes still
* dip to about 1.25 V at the slow corner as the tails turn on after EN, which leaves the chain below 1.2 V VCE.
xmpref pg pg vcc vcc sg13_hv_pmos w=100u l=1u ng=8 as=38p ad=38p ps=208u pd=208u
xmpsink pg ibgdet spg gnd sg13_hv_nmos w=1u l=4u m=28 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrpsink spg gnd gnd rppd w=1u l=4.5u
xmfa fa pg vcc vcc sg13_hv_pmos w=800u l=1u ng=40 as=304p ad=304p ps=1.6m pd=1.6m   ; wide for 0.3 V of headroom
xmfb fb pg vcc vcc sg13_hv_pmos w=800u l=1u ng=40 as=304p ad=304p ps=1.6m pd=1.6m

* cascode gate: a diode at VCC - 0.35 V sets the fold nodes there
xrcas vcc xs gnd rhigh w=1u l=25.5u                 ; 35 kohm at 10 uA
xmcasd xs vcas vcas vcc sg13_hv_pmos w=5u l=0.5u as=1.9p ad=1.9p ps=12u pd=12u
xmcass vcas ibgdet scas gnd sg13_hv_nmos w=1u l=4u m=7 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrcass scas gnd gnd rppd w=1u l=18u
xmca sum vcas fa vcc sg13_hv_pmos w=100u l=0.5u ng=10 as=38p ad=38p ps=220u pd=220u   ; 20 x the diode, equal at 0.2 mA
xmcb mir vcas fb vcc sg13_hv_pmos w=100u l=0.5u ng=10 as=38p ad=38p ps=220u pd=220u

* subtracting mirror: sum loses (I_fold - I3) and gains (I_fold - I1 - I2)
xmm1 mir mir sm1 gnd sg13_hv_nmos w=40u l=1u ng=4 as=15p ad=15p ps=88u pd=88u
xrm1 sm1 gnd gnd rppd w=4u l=4.2u                   ; 300 ohm degeneration for mirror matching
xmm2 sum mir sm2 gnd sg13_hv_nmos w=40u l=1u ng=4 as=15p ad=15p ps=88u pd=88u
xrm2 sm2 gnd gnd rppd w=4u l=4.2u

* wire estimates
cwire_fa fa gnd 40f
cwire_fb fb gnd 40f
cwire_sum sum gnd 20f
cwire_in1 in1 gnd 15f
cwire_in0 in0 gnd 5f
cwire_ref0 ref0 gnd 5f
cwire_o1p o1p gnd 5f
cwire_o1n o1n gnd 5f
cwire_o2p o2p gnd 5f
cwire_o2n o2n gnd 5f
cwire_o3p o3p gnd 5f
cwire_o3n o3n gnd 5f
cwire_o4p o4p gnd 5f
cwire_o4n o4n gnd 5f
cwire_o5p o5p gnd 5f
cwire_o5n o5n gnd 5f
.ends chain
