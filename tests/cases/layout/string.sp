* series strings for the layout script's netlist reader
.subckt other a b
xrx a b gnd rppd w=1u l=1u
.ends other
.subckt string top bottom tap gnd
* two branches of two units, then one unit
xrleft1 top left_mid gnd rppd w=4u l=4.58u   ; first unit
xrleft2 left_mid tap gnd rppd
+ w=4u l=4.58u
xrright1 tap right_mid gnd rppd w=4u l=4.58u
xrright2 right_mid bottom gnd rppd w=4u l=4.58u
xq1 top tap bottom gnd npn13G2 Nx=2
.ends string
