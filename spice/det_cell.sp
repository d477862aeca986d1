* full-wave G/0 detector: (I1 + I2) - I3 = I_D tanh^2(v/4V_T)
.subckt det_cell inp inn inm outs outm ng vcc gnd units=28
* signal pair and the double-area middle device
xq1 outs inp tail gnd npn13G2 Nx=1                  ; 40 uA tail, far below ikf, low base current
xq2 outs inn tail gnd npn13G2 Nx=1
xq3a outm inm tail gnd npn13G2 Nx=1                 ; twice the emitter area of Q1 as two instances
xq3b outm inm tail gnd npn13G2 Nx=1

* tail, units of the chain's I_D reference
* The tail is built from the reference's own 1u/4u unit. A single 4u/2u device against a 1u/2u diode lost 6 % of
* its current at -40 C and gained 3 % at 85 C (narrow-width effect), which moved the slope by as much.
xmt tail ng src gnd sg13_hv_nmos w=1u l=4u m={units} as=0.38p ad=0.38p ps=2.76u pd=2.76u    ; 28 units, 40 uA
xrs src gnd gnd rppd w=1u l={4.5u*28/units}          ; 1.2 kohm at 28 units, 48 mV, keeps the tails within 1 % of each other
.ends det_cell
