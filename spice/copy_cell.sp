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

* pair, 128 Nx = 1 instances a side in common centroid
* Every instance gets its own emitter-area draw, so keep them as separate instances and never merge them with m.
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
xqa65 outn inp tail gnd npn13G2 Nx=1
xqa66 outn inp tail gnd npn13G2 Nx=1
xqa67 outn inp tail gnd npn13G2 Nx=1
xqa68 outn inp tail gnd npn13G2 Nx=1
xqa69 outn inp tail gnd npn13G2 Nx=1
xqa70 outn inp tail gnd npn13G2 Nx=1
xqa71 outn inp tail gnd npn13G2 Nx=1
xqa72 outn inp tail gnd npn13G2 Nx=1
xqa73 outn inp tail gnd npn13G2 Nx=1
xqa74 outn inp tail gnd npn13G2 Nx=1
xqa75 outn inp tail gnd npn13G2 Nx=1
xqa76 outn inp tail gnd npn13G2 Nx=1
xqa77 outn inp tail gnd npn13G2 Nx=1
xqa78 outn inp tail gnd npn13G2 Nx=1
xqa79 outn inp tail gnd npn13G2 Nx=1
xqa80 outn inp tail gnd npn13G2 Nx=1
xqa81 outn inp tail gnd npn13G2 Nx=1
xqa82 outn inp tail gnd npn13G2 Nx=1
xqa83 outn inp tail gnd npn13G2 Nx=1
xqa84 outn inp tail gnd npn13G2 Nx=1
xqa85 outn inp tail gnd npn13G2 Nx=1
xqa86 outn inp tail gnd npn13G2 Nx=1
xqa87 outn inp tail gnd npn13G2 Nx=1
xqa88 outn inp tail gnd npn13G2 Nx=1
xqa89 outn inp tail gnd npn13G2 Nx=1
xqa90 outn inp tail gnd npn13G2 Nx=1
xqa91 outn inp tail gnd npn13G2 Nx=1
xqa92 outn inp tail gnd npn13G2 Nx=1
xqa93 outn inp tail gnd npn13G2 Nx=1
xqa94 outn inp tail gnd npn13G2 Nx=1
xqa95 outn inp tail gnd npn13G2 Nx=1
xqa96 outn inp tail gnd npn13G2 Nx=1
xqa97 outn inp tail gnd npn13G2 Nx=1
xqa98 outn inp tail gnd npn13G2 Nx=1
xqa99 outn inp tail gnd npn13G2 Nx=1
xqa100 outn inp tail gnd npn13G2 Nx=1
xqa101 outn inp tail gnd npn13G2 Nx=1
xqa102 outn inp tail gnd npn13G2 Nx=1
xqa103 outn inp tail gnd npn13G2 Nx=1
xqa104 outn inp tail gnd npn13G2 Nx=1
xqa105 outn inp tail gnd npn13G2 Nx=1
xqa106 outn inp tail gnd npn13G2 Nx=1
xqa107 outn inp tail gnd npn13G2 Nx=1
xqa108 outn inp tail gnd npn13G2 Nx=1
xqa109 outn inp tail gnd npn13G2 Nx=1
xqa110 outn inp tail gnd npn13G2 Nx=1
xqa111 outn inp tail gnd npn13G2 Nx=1
xqa112 outn inp tail gnd npn13G2 Nx=1
xqa113 outn inp tail gnd npn13G2 Nx=1
xqa114 outn inp tail gnd npn13G2 Nx=1
xqa115 outn inp tail gnd npn13G2 Nx=1
xqa116 outn inp tail gnd npn13G2 Nx=1
xqa117 outn inp tail gnd npn13G2 Nx=1
xqa118 outn inp tail gnd npn13G2 Nx=1
xqa119 outn inp tail gnd npn13G2 Nx=1
xqa120 outn inp tail gnd npn13G2 Nx=1
xqa121 outn inp tail gnd npn13G2 Nx=1
xqa122 outn inp tail gnd npn13G2 Nx=1
xqa123 outn inp tail gnd npn13G2 Nx=1
xqa124 outn inp tail gnd npn13G2 Nx=1
xqa125 outn inp tail gnd npn13G2 Nx=1
xqa126 outn inp tail gnd npn13G2 Nx=1
xqa127 outn inp tail gnd npn13G2 Nx=1
xqa128 outn inp tail gnd npn13G2 Nx=1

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
xqb65 outp inn tail gnd npn13G2 Nx=1
xqb66 outp inn tail gnd npn13G2 Nx=1
xqb67 outp inn tail gnd npn13G2 Nx=1
xqb68 outp inn tail gnd npn13G2 Nx=1
xqb69 outp inn tail gnd npn13G2 Nx=1
xqb70 outp inn tail gnd npn13G2 Nx=1
xqb71 outp inn tail gnd npn13G2 Nx=1
xqb72 outp inn tail gnd npn13G2 Nx=1
xqb73 outp inn tail gnd npn13G2 Nx=1
xqb74 outp inn tail gnd npn13G2 Nx=1
xqb75 outp inn tail gnd npn13G2 Nx=1
xqb76 outp inn tail gnd npn13G2 Nx=1
xqb77 outp inn tail gnd npn13G2 Nx=1
xqb78 outp inn tail gnd npn13G2 Nx=1
xqb79 outp inn tail gnd npn13G2 Nx=1
xqb80 outp inn tail gnd npn13G2 Nx=1
xqb81 outp inn tail gnd npn13G2 Nx=1
xqb82 outp inn tail gnd npn13G2 Nx=1
xqb83 outp inn tail gnd npn13G2 Nx=1
xqb84 outp inn tail gnd npn13G2 Nx=1
xqb85 outp inn tail gnd npn13G2 Nx=1
xqb86 outp inn tail gnd npn13G2 Nx=1
xqb87 outp inn tail gnd npn13G2 Nx=1
xqb88 outp inn tail gnd npn13G2 Nx=1
xqb89 outp inn tail gnd npn13G2 Nx=1
xqb90 outp inn tail gnd npn13G2 Nx=1
xqb91 outp inn tail gnd npn13G2 Nx=1
xqb92 outp inn tail gnd npn13G2 Nx=1
xqb93 outp inn tail gnd npn13G2 Nx=1
xqb94 outp inn tail gnd npn13G2 Nx=1
xqb95 outp inn tail gnd npn13G2 Nx=1
xqb96 outp inn tail gnd npn13G2 Nx=1
xqb97 outp inn tail gnd npn13G2 Nx=1
xqb98 outp inn tail gnd npn13G2 Nx=1
xqb99 outp inn tail gnd npn13G2 Nx=1
xqb100 outp inn tail gnd npn13G2 Nx=1
xqb101 outp inn tail gnd npn13G2 Nx=1
xqb102 outp inn tail gnd npn13G2 Nx=1
xqb103 outp inn tail gnd npn13G2 Nx=1
xqb104 outp inn tail gnd npn13G2 Nx=1
xqb105 outp inn tail gnd npn13G2 Nx=1
xqb106 outp inn tail gnd npn13G2 Nx=1
xqb107 outp inn tail gnd npn13G2 Nx=1
xqb108 outp inn tail gnd npn13G2 Nx=1
xqb109 outp inn tail gnd npn13G2 Nx=1
xqb110 outp inn tail gnd npn13G2 Nx=1
xqb111 outp inn tail gnd npn13G2 Nx=1
xqb112 outp inn tail gnd npn13G2 Nx=1
xqb113 outp inn tail gnd npn13G2 Nx=1
xqb114 outp inn tail gnd npn13G2 Nx=1
xqb115 outp inn tail gnd npn13G2 Nx=1
xqb116 outp inn tail gnd npn13G2 Nx=1
xqb117 outp inn tail gnd npn13G2 Nx=1
xqb118 outp inn tail gnd npn13G2 Nx=1
xqb119 outp inn tail gnd npn13G2 Nx=1
xqb120 outp inn tail gnd npn13G2 Nx=1
xqb121 outp inn tail gnd npn13G2 Nx=1
xqb122 outp inn tail gnd npn13G2 Nx=1
xqb123 outp inn tail gnd npn13G2 Nx=1
xqb124 outp inn tail gnd npn13G2 Nx=1
xqb125 outp inn tail gnd npn13G2 Nx=1
xqb126 outp inn tail gnd npn13G2 Nx=1
xqb127 outp inn tail gnd npn13G2 Nx=1
xqb128 outp inn tail gnd npn13G2 Nx=1

* tail, one finger of the chain cell's and four of its degeneration units
* The gate sits on biasn directly: no carrier here, and the loop loses a pole.
xmt tail biasn src gnd sg13_hv_nmos w=5u l=1u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
xrs1 src deg1 gnd rppd w=4u l=6u
xrs2 deg1 deg2 gnd rppd w=4u l=6u
xrs3 deg2 deg3 gnd rppd w=4u l=6u
xrs4 deg3 gnd gnd rppd w=4u l=6u
.ends copy_cell
