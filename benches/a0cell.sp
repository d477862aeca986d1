* a0cell: one A/0 cell on the replica's bias, gain at 2.4 GHz to the next stage's input
.include $ROOT/spice/replica.sp

* supplies and bias
vcc vcc 0 {vdd}
ven en 0 {vdd}
xbias en vstg ipdiv ibgdet ibgoa iptoa iboa ibea ibcmp vcc 0 bias
xrep biasn ipdiv ibea en vcc 0 replica
cwire_biasn biasn 0 50f

* driver: the previous cell, driven differentially from a 50 ohm pair
vdp dp vstg dc 0 ac 0.5
vdn dn vstg dc 0 ac 0.5 180
rdp dp i0p 25
rdn dn i0n 25
xprev i0p i0n o0p o0n biasn vcc 0 a0_cell

* cell under test, coupled and loaded as in the chain
xccap o0p i1p cap_cmim w=26u l=26u
xccan o0n i1n cap_cmim w=26u l=26u
xrb1p vstg i1p 0 rhigh w=1u l=14.5u
xrb1n vstg i1n 0 rhigh w=1u l=14.5u
xrm1p i1p m1 0 rhigh w=1u l=7u
xrm1n m1 i1n 0 rhigh w=1u l=7u
xdet1 i1p i1n m1 fa fb ng vcc 0 det_cell
xdut i1p i1n o1p o1n biasn vcc 0 a0_cell
cwire_o1p o1p 0 5f
cwire_o1n o1n 0 5f

* next stage input with its detector
xcnp o1p i2p cap_cmim w=26u l=26u
xcnn o1n i2n cap_cmim w=26u l=26u
xrb2p vstg i2p 0 rhigh w=1u l=14.5u
xrb2n vstg i2n 0 rhigh w=1u l=14.5u
xrm2p i2p m2 0 rhigh w=1u l=7u
xrm2n m2 i2n 0 rhigh w=1u l=7u
xdet2 i2p i2n m2 fa fb ng vcc 0 det_cell
xnext i2p i2n o2p o2n biasn vcc 0 a0_cell

* detector tails and fold nodes held by the bench
xmng ibgdet ibgdet sng 0 sg13_hv_nmos w=1u l=4u m=7 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrng sng 0 0 rppd w=1u l=18u
rng ibgdet ng 10k
vfa fa 0 {vdd-0.35}
vfb fb 0 {vdd-0.35}

.control
save v(i1p) v(i1n) v(i2p) v(i2n) v(biasn)
op
echo "biasn_v = $&v(biasn)"
if v(biasn) < 0.8
  echo "Error: replica loop did not settle, biasn $&v(biasn)"
  quit 1
end
ac lin 1 2.4g 2.4g
let gain = (v(i2p) - v(i2n)) / (v(i1p) - v(i1n))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc
.end
