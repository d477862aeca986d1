* A/0 limiting gain cell
.subckt a0_cell inp inn outp outn biasn vcc gnd
* loads
xrlp vcc outp gnd rppd w=2u l=1.65u                 ; 250 ohm, I_T*R_L sets the 230 mV limit
xrln vcc outn gnd rppd w=2u l=1.65u

* pair
* Nx = 8 halves the emitter resistance's share of the gain. The copy's devices lose none, and re drifts as T^-0.42
* while the loop makes 1/gm follow rppd, so with Nx = 4 the cell's gain moved 0.032 dB from 27 C to -40 C.
xq1 outn inp tail gnd npn13G2 Nx=8                  ; 0.46 mA a side
xq2 outp inn tail gnd npn13G2 Nx=8

* tail
xrgate biasn gt gnd rhigh w=1u l=3.3u               ; 5 kohm with the gate filter below: 80 MHz, keeps carrier off BIASN
xcgate gt gnd cap_cmim w=11.5u l=11.5u              ; 0.2 pF, the tail's own gate makes up the rest
* Wide, so BIASN stays below 1.8 V at 85 C and 2.7 V, inside the error amplifier's output range. Four long fingers,
* since the extraction keeps every finger as a device and each costs CPU time in every whole-circuit run.
xmt tail gt src gnd sg13_hv_nmos w=88u l=1u ng=4 as=33.4p ad=33.4p ps=96u pd=96u
xrs src gnd gnd rppd w=4u l=6u                      ; 400 ohm degeneration, 0.37 V at 0.92 mA
.ends a0_cell
