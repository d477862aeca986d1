* 1.2 V to VCC level shifter for the intercept code pins
.subckt level_code in out vdd12 vcc gnd
* input inverter, 1.2 V side
xinp inb in vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xinn inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* pull-downs and latch
* Six devices only: the whole-circuit transients pay for every device at each time point. The latch PMOS are
* 1u/0.5u, since 0.6u/1u ones took 2.5 ns to raise the ladder's MSB switch gate (icpedge bench).
xna a in gnd gnd sg13_hv_nmos w=8u l=0.45u as=3p ad=3p ps=17u pd=17u      ; beats the latch PMOS at 1.08 V gate drive, -40 C and 3.6 V
xnb out inb gnd gnd sg13_hv_nmos w=8u l=0.45u as=3p ad=3p ps=17u pd=17u
xpa a out vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
xpb out a vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends level_code
