* Reference divider for the replica loop, outer over inner 117/37 = 3.16216 from unit counts
.subckt divider outp outn innp innn ipdiv vcc gnd
* feed from VCC
* Eight units put the string's middle near VCC - 0.35 V at 100 uA, the chain's input level. The end
* units double as the array's dummies.
xrfeed1 vcc feed1 gnd rppd w=4u l=4.71u
xrfeed2 feed1 feed2 gnd rppd w=4u l=4.71u
xrfeed3 feed2 feed3 gnd rppd w=4u l=4.71u
xrfeed4 feed3 feed4 gnd rppd w=4u l=4.71u
xrfeed5 feed4 feed5 gnd rppd w=4u l=4.71u
xrfeed6 feed5 feed6 gnd rppd w=4u l=4.71u
xrfeed7 feed6 feed7 gnd rppd w=4u l=4.71u
xrfeed8 feed7 outp gnd rppd w=4u l=4.71u

* outer segment upper, 2 units
xrupper1a outp upper_1 gnd rppd w=4u l=4.71u
xrupper1b upper_1 upper_mid gnd rppd w=4u l=4.71u
xrupper2a outp upper_2 gnd rppd w=4u l=4.71u
xrupper2b upper_2 upper_mid gnd rppd w=4u l=4.71u
xrupper3a upper_mid upper_3 gnd rppd w=4u l=4.71u
xrupper3b upper_3 innp gnd rppd w=4u l=4.71u
xrupper4a upper_mid upper_4 gnd rppd w=4u l=4.71u
xrupper4b upper_4 innp gnd rppd w=4u l=4.71u

* inner segment, 3/5 + 5/4 = 1.85 units
xrinner1a innp inner_1a gnd rppd w=4u l=4.71u
xrinner1b inner_1a inner_1b gnd rppd w=4u l=4.71u
xrinner1c inner_1b inner_mid gnd rppd w=4u l=4.71u
xrinner2a innp inner_2a gnd rppd w=4u l=4.71u
xrinner2b inner_2a inner_2b gnd rppd w=4u l=4.71u
xrinner2c inner_2b inner_mid gnd rppd w=4u l=4.71u
xrinner3a innp inner_3a gnd rppd w=4u l=4.71u
xrinner3b inner_3a inner_3b gnd rppd w=4u l=4.71u
xrinner3c inner_3b inner_mid gnd rppd w=4u l=4.71u
xrinner4a innp inner_4a gnd rppd w=4u l=4.71u
xrinner4b inner_4a inner_4b gnd rppd w=4u l=4.71u
xrinner4c inner_4b inner_mid gnd rppd w=4u l=4.71u
xrinner5a innp inner_5a gnd rppd w=4u l=4.71u
xrinner5b inner_5a inner_5b gnd rppd w=4u l=4.71u
xrinner5c inner_5b inner_mid gnd rppd w=4u l=4.71u
xrinner6a inner_mid inner_6a gnd rppd w=4u l=4.71u
xrinner6b inner_6a inner_6b gnd rppd w=4u l=4.71u
xrinner6c inner_6b inner_6c gnd rppd w=4u l=4.71u
xrinner6d inner_6c inner_6d gnd rppd w=4u l=4.71u
xrinner6e inner_6d innn gnd rppd w=4u l=4.71u
xrinner7a inner_mid inner_7a gnd rppd w=4u l=4.71u
xrinner7b inner_7a inner_7b gnd rppd w=4u l=4.71u
xrinner7c inner_7b inner_7c gnd rppd w=4u l=4.71u
xrinner7d inner_7c inner_7d gnd rppd w=4u l=4.71u
xrinner7e inner_7d innn gnd rppd w=4u l=4.71u
xrinner8a inner_mid inner_8a gnd rppd w=4u l=4.71u
xrinner8b inner_8a inner_8b gnd rppd w=4u l=4.71u
xrinner8c inner_8b inner_8c gnd rppd w=4u l=4.71u
xrinner8d inner_8c inner_8d gnd rppd w=4u l=4.71u
xrinner8e inner_8d innn gnd rppd w=4u l=4.71u
xrinner9a inner_mid inner_9a gnd rppd w=4u l=4.71u
xrinner9b inner_9a inner_9b gnd rppd w=4u l=4.71u
xrinner9c inner_9b inner_9c gnd rppd w=4u l=4.71u
xrinner9d inner_9c inner_9d gnd rppd w=4u l=4.71u
xrinner9e inner_9d innn gnd rppd w=4u l=4.71u

* outer segment lower, 2 units
xrlower1a innn lower_1 gnd rppd w=4u l=4.71u
xrlower1b lower_1 lower_mid gnd rppd w=4u l=4.71u
xrlower2a innn lower_2 gnd rppd w=4u l=4.71u
xrlower2b lower_2 lower_mid gnd rppd w=4u l=4.71u
xrlower3a lower_mid lower_3 gnd rppd w=4u l=4.71u
xrlower3b lower_3 outn gnd rppd w=4u l=4.71u
xrlower4a lower_mid lower_4 gnd rppd w=4u l=4.71u
xrlower4b lower_4 outn gnd rppd w=4u l=4.71u

* return into the PTAT sink
xrreturn1 outn return_1 gnd rppd w=4u l=4.71u
xrreturn2 return_1 ipdiv gnd rppd w=4u l=4.71u
.ends divider
