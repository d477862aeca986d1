* A/0 copy cell for the replica loop, a quarter-current copy of a0_cell
.subckt copy_cell inp inn outp outn biasn vcc gnd
* loads, four R_L each, ten units of the chain load's length in series
* The units keep R_L's length and its share of contact resistance (tc1rc -950 ppm/K against 170 ppm/K of
* sheet), so the copy load tracks R_L in temperature. One long device drifts 1 % against R_L from 27 to 85 C.
xrlp1 vcc loadp1 gnd rppd w=5u l=1.65u
xrlp2 loadp1 loadp2 gnd rppd w=5u l=1.65u
xrlp3 loadp2 loadp3 gnd rppd w=5u l=1.65u
xrlp4 loadp3 loadp4 gnd rppd w=5u l=1.65u
xrlp5 loadp4 loadp5 gnd rppd w=5u l=1.65u
xrlp6 loadp5 loadp6 gnd rppd w=5u l=1.65u
xrlp7 loadp6 loadp7 gnd rppd w=5u l=1.65u
xrlp8 loadp7 loadp8 gnd rppd w=5u l=1.65u
xrlp9 loadp8 loadp9 gnd rppd w=5u l=1.65u
xrlp10 loadp9 outp gnd rppd w=5u l=1.65u

xrln1 vcc loadn1 gnd rppd w=5u l=1.65u
xrln2 loadn1 loadn2 gnd rppd w=5u l=1.65u
xrln3 loadn2 loadn3 gnd rppd w=5u l=1.65u
xrln4 loadn3 loadn4 gnd rppd w=5u l=1.65u
xrln5 loadn4 loadn5 gnd rppd w=5u l=1.65u
xrln6 loadn5 loadn6 gnd rppd w=5u l=1.65u
xrln7 loadn6 loadn7 gnd rppd w=5u l=1.65u
xrln8 loadn7 loadn8 gnd rppd w=5u l=1.65u
xrln9 loadn8 loadn9 gnd rppd w=5u l=1.65u
xrln10 loadn9 outn gnd rppd w=5u l=1.65u

* pair, 64 Nx = 1 instances a side in common centroid
* Every instance gets its own emitter-area draw, so keep them as separate instances and never merge them with m.
* With 64 a side the copy's own gain had 0.5 to 0.8 % sigma over 30 samples at every corner. Each instance costs
* about 13 us of CPU time at every Newton iteration of a whole-circuit run, and 128 a side doubled the trim search.
xqa1 outn inp tail gnd npn13G2 Nx=1
xqa2 outn inp tail gnd npn13G2 Nx=1
xqa3 outn inp tail gnd npn13G2 Nx=1
xqa4 outn inp tail gnd npn13G2 Nx=1
xqa5 outn inp tail gnd npn13G2 Nx=1
xqa6 outn inp tail gnd npn13G2 Nx=1
xqa7 outn inp tail gnd npn13G2 Nx=1
xqa8 outn inp tail gnd npn13G2 Nx=1
xqa9 outn inp tail gnd npn13G2 Nx=1
xqa10 outn inp tail gnd npn13G2 Nx=1
xqa11 outn inp tail gnd npn13G2 Nx=1
xqa12 outn inp tail gnd npn13G2 Nx=1
xqa13 outn inp tail gnd npn13G2 Nx=1
xqa14 outn inp tail gnd npn13G2 Nx=1
xqa15 outn inp tail gnd npn13G2 Nx=1
xqa16 outn inp tail gnd npn13G2 Nx=1
xqa17 outn inp tail gnd npn13G2 Nx=1
xqa18 outn inp tail gnd npn13G2 Nx=1
xqa19 outn inp tail gnd npn13G2 Nx=1
xqa20 outn inp tail gnd npn13G2 Nx=1
xqa21 outn inp tail gnd npn13G2 Nx=1
xqa22 outn inp tail gnd npn13G2 Nx=1
xqa23 outn inp tail gnd npn13G2 Nx=1
xqa24 outn inp tail gnd npn13G2 Nx=1
xqa25 outn inp tail gnd npn13G2 Nx=1
xqa26 outn inp tail gnd npn13G2 Nx=1
xqa27 outn inp tail gnd npn13G2 Nx=1
xqa28 outn inp tail gnd npn13G2 Nx=1
xqa29 outn inp tail gnd npn13G2 Nx=1
xqa30 outn inp tail gnd npn13G2 Nx=1
xqa31 outn inp tail gnd npn13G2 Nx=1
xqa32 outn inp tail gnd npn13G2 Nx=1
xqa33 outn inp tail gnd npn13G2 Nx=1
xqa34 outn inp tail gnd npn13G2 Nx=1
xqa35 outn inp tail gnd npn13G2 Nx=1
xqa36 outn inp tail gnd npn13G2 Nx=1
xqa37 outn inp tail gnd npn13G2 Nx=1
xqa38 outn inp tail gnd npn13G2 Nx=1
xqa39 outn inp tail gnd npn13G2 Nx=1
xqa40 outn inp tail gnd npn13G2 Nx=1
xqa41 outn inp tail gnd npn13G2 Nx=1
xqa42 outn inp tail gnd npn13G2 Nx=1
xqa43 outn inp tail gnd npn13G2 Nx=1
xqa44 outn inp tail gnd npn13G2 Nx=1
xqa45 outn inp tail gnd npn13G2 Nx=1
xqa46 outn inp tail gnd npn13G2 Nx=1
xqa47 outn inp tail gnd npn13G2 Nx=1
xqa48 outn inp tail gnd npn13G2 Nx=1
xqa49 outn inp tail gnd npn13G2 Nx=1
xqa50 outn inp tail gnd npn13G2 Nx=1
xqa51 outn inp tail gnd npn13G2 Nx=1
xqa52 outn inp tail gnd npn13G2 Nx=1
xqa53 outn inp tail gnd npn13G2 Nx=1
xqa54 outn inp tail gnd npn13G2 Nx=1
xqa55 outn inp tail gnd npn13G2 Nx=1
xqa56 outn inp tail gnd npn13G2 Nx=1
xqa57 outn inp tail gnd npn13G2 Nx=1
xqa58 outn inp tail gnd npn13G2 Nx=1
xqa59 outn inp tail gnd npn13G2 Nx=1
xqa60 outn inp tail gnd npn13G2 Nx=1
xqa61 outn inp tail gnd npn13G2 Nx=1
xqa62 outn inp tail gnd npn13G2 Nx=1
xqa63 outn inp tail gnd npn13G2 Nx=1
xqa64 outn inp tail gnd npn13G2 Nx=1

xqb1 outp inn tail gnd npn13G2 Nx=1
xqb2 outp inn tail gnd npn13G2 Nx=1
xqb3 outp inn tail gnd npn13G2 Nx=1
xqb4 outp inn tail gnd npn13G2 Nx=1
xqb5 outp inn tail gnd npn13G2 Nx=1
xqb6 outp inn tail gnd npn13G2 Nx=1
xqb7 outp inn tail gnd npn13G2 Nx=1
xqb8 outp inn tail gnd npn13G2 Nx=1
xqb9 outp inn tail gnd npn13G2 Nx=1
xqb10 outp inn tail gnd npn13G2 Nx=1
xqb11 outp inn tail gnd npn13G2 Nx=1
xqb12 outp inn tail gnd npn13G2 Nx=1
xqb13 outp inn tail gnd npn13G2 Nx=1
xqb14 outp inn tail gnd npn13G2 Nx=1
xqb15 outp inn tail gnd npn13G2 Nx=1
xqb16 outp inn tail gnd npn13G2 Nx=1
xqb17 outp inn tail gnd npn13G2 Nx=1
xqb18 outp inn tail gnd npn13G2 Nx=1
xqb19 outp inn tail gnd npn13G2 Nx=1
xqb20 outp inn tail gnd npn13G2 Nx=1
xqb21 outp inn tail gnd npn13G2 Nx=1
xqb22 outp inn tail gnd npn13G2 Nx=1
xqb23 outp inn tail gnd npn13G2 Nx=1
xqb24 outp inn tail gnd npn13G2 Nx=1
xqb25 outp inn tail gnd npn13G2 Nx=1
xqb26 outp inn tail gnd npn13G2 Nx=1
xqb27 outp inn tail gnd npn13G2 Nx=1
xqb28 outp inn tail gnd npn13G2 Nx=1
xqb29 outp inn tail gnd npn13G2 Nx=1
xqb30 outp inn tail gnd npn13G2 Nx=1
xqb31 outp inn tail gnd npn13G2 Nx=1
xqb32 outp inn tail gnd npn13G2 Nx=1
xqb33 outp inn tail gnd npn13G2 Nx=1
xqb34 outp inn tail gnd npn13G2 Nx=1
xqb35 outp inn tail gnd npn13G2 Nx=1
xqb36 outp inn tail gnd npn13G2 Nx=1
xqb37 outp inn tail gnd npn13G2 Nx=1
xqb38 outp inn tail gnd npn13G2 Nx=1
xqb39 outp inn tail gnd npn13G2 Nx=1
xqb40 outp inn tail gnd npn13G2 Nx=1
xqb41 outp inn tail gnd npn13G2 Nx=1
xqb42 outp inn tail gnd npn13G2 Nx=1
xqb43 outp inn tail gnd npn13G2 Nx=1
xqb44 outp inn tail gnd npn13G2 Nx=1
xqb45 outp inn tail gnd npn13G2 Nx=1
xqb46 outp inn tail gnd npn13G2 Nx=1
xqb47 outp inn tail gnd npn13G2 Nx=1
xqb48 outp inn tail gnd npn13G2 Nx=1
xqb49 outp inn tail gnd npn13G2 Nx=1
xqb50 outp inn tail gnd npn13G2 Nx=1
xqb51 outp inn tail gnd npn13G2 Nx=1
xqb52 outp inn tail gnd npn13G2 Nx=1
xqb53 outp inn tail gnd npn13G2 Nx=1
xqb54 outp inn tail gnd npn13G2 Nx=1
xqb55 outp inn tail gnd npn13G2 Nx=1
xqb56 outp inn tail gnd npn13G2 Nx=1
xqb57 outp inn tail gnd npn13G2 Nx=1
xqb58 outp inn tail gnd npn13G2 Nx=1
xqb59 outp inn tail gnd npn13G2 Nx=1
xqb60 outp inn tail gnd npn13G2 Nx=1
xqb61 outp inn tail gnd npn13G2 Nx=1
xqb62 outp inn tail gnd npn13G2 Nx=1
xqb63 outp inn tail gnd npn13G2 Nx=1
xqb64 outp inn tail gnd npn13G2 Nx=1

* tail, a quarter of the chain cell's fingers and four of its degeneration units
* The gate sits on biasn directly: no carrier here, and the loop loses a pole.
xmt tail biasn src gnd sg13_hv_nmos w=22u l=1u ng=1 as=8.4p ad=8.4p ps=44.8u pd=44.8u
xrs1 src deg1 gnd rppd w=4u l=6u
xrs2 deg1 deg2 gnd rppd w=4u l=6u
xrs3 deg2 deg3 gnd rppd w=4u l=6u
xrs4 deg3 gnd gnd rppd w=4u l=6u
.ends copy_cell
