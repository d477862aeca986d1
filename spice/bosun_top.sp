* BOSUN-DETECT top level
.subckt bosun_top rfin vout en slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0
+ cmp_ref cmp_clk cmp_out vcc vdd12 gnd
* logic inputs to VCC levels; EN keeps the part off while VDD12 is absent
* The SLP pins need no shifter: they are static, and a 1.2 V level turns the slope switch drivers on against
* their high-ohmic pull-ups.
xlen en en_h vdd12 vcc gnd level_up
xli5 icp5 icp5_h vdd12 vcc gnd level_code
xli4 icp4 icp4_h vdd12 vcc gnd level_code
xli3 icp3 icp3_h vdd12 vcc gnd level_code
xli2 icp2 icp2_h vdd12 vcc gnd level_code
xli1 icp1 icp1_h vdd12 vcc gnd level_code
xli0 icp0 icp0_h vdd12 vcc gnd level_code
xlclk cmp_clk clk_h vdd12 vcc gnd level_up

* analog core
xbias en_h vstg ipdiv ibgdet ibgoa iptoa iboa ibea ibcmp vcc gnd bias
xrep biasn ipdiv ibea en_h vcc gnd replica
xchain rfin sum biasn vstg ibgdet vcc gnd chain
xout sum vout slp5 slp4 slp3 slp2 slp1 slp0 icp5_h icp4_h icp3_h icp2_h icp1_h icp0_h
+ ibgoa iptoa iboa en_h vcc gnd outamp

* trim comparator
xcmp vout cmp_ref clk_h cmp_h ibcmp en_h vcc gnd comparator
xld cmp_h cmp_out vdd12 vcc gnd level_down

* wire estimates
cwire_biasn biasn gnd 50f
cwire_vstg vstg gnd 100f
cwire_sum sum gnd 30f
cwire_vout vout gnd 50f
.ends bosun_top
