* enstep: supplies ramped with EN low, then EN rising at 1.5 us, no carrier
.include $ROOT/spice/chain.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/bosun_top.sp
.include $ROOT/benches/top_pins.inc
.include $ROOT/benches/icp_pins.inc
.param slp=32 icp=32 rf_amp=0
vcc vcc 0 pwl(0 0 0.3u {vdd})
vdd12 vdd12 0 pwl(0 0 0.3u {vdd_dig})
ven en_s 0 pwl(0 0 1.5u 0 1.502u {vdd_dig})
vclk clk_s 0 0
rclk clk_s cmp_clk 1k

.control
* begin vce saves (written by benches/vce_probes.py)
* 200 npn13G2 below xdut (bosun_top)
save v(xdut.xbias.c1) v(xdut.xbias.c2) v(xdut.xbias.e2) v(xdut.xchain.fa) v(xdut.xchain.fb) v(xdut.xchain.o1n)
save v(xdut.xchain.o1p) v(xdut.xchain.o2n) v(xdut.xchain.o2p) v(xdut.xchain.o3n) v(xdut.xchain.o3p) v(xdut.xchain.o4n)
save v(xdut.xchain.o4p) v(xdut.xchain.o5n) v(xdut.xchain.o5p) v(xdut.xchain.o6n) v(xdut.xchain.o6p) v(xdut.xchain.xa1.tail)
save v(xdut.xchain.xa2.tail) v(xdut.xchain.xa3.tail) v(xdut.xchain.xa4.tail) v(xdut.xchain.xa5.tail) v(xdut.xchain.xa6.tail) v(xdut.xchain.xd0.tail)
save v(xdut.xchain.xd1.tail) v(xdut.xchain.xd2.tail) v(xdut.xchain.xd3.tail) v(xdut.xchain.xd4.tail) v(xdut.xchain.xd5.tail) v(xdut.xchain.xdtop.tail)
save v(xdut.xrep.copyn) v(xdut.xrep.copyp) v(xdut.xrep.xcopy.tail)
set vce_peak = 0
set vce_where = none
* end vce saves
* chain output current into the summing node: fold cascode in, subtracting mirror out
save time v(en) v(vout) v(vcc) v(xdut.biasn) v(xdut.vstg) v(xdut.xchain.acg)
save @n.xdut.xchain.xmca.nsg13_hv_pmos[ids] @n.xdut.xchain.xmm2.nsg13_hv_nmos[ids]
tran 1n 2.7u 0 5n
if time[length(time) - 1] < 2.6999u
  echo "Error: the run stopped early"
  quit 1
end
let isum = abs(@n.xdut.xchain.xmca.nsg13_hv_pmos[ids]) - abs(@n.xdut.xchain.xmm2.nsg13_hv_nmos[ids])
let vstg_drop = v(vcc) - v(xdut.vstg)

meas tran ten when v(en)=0.6 rise=1
meas tran biasn_final avg v(xdut.biasn) from=2.6u to=2.7u
meas tran drop_final avg vstg_drop from=2.6u to=2.7u
meas tran isum_final avg isum from=2.6u to=2.7u
meas tran vout_final avg v(vout) from=2.6u to=2.7u
meas tran vout_max max v(vout) from=2.4u to=2.7u
meas tran vout_min min v(vout) from=2.4u to=2.7u

* last time each signal sat outside its band, counted from EN
let late = time * (abs(v(xdut.biasn) - biasn_final) gt 2m)
let biasn_ns = (vecmax(late) - ten) * 1e9
let late = time * (abs(vstg_drop - drop_final) gt 2m)
let vstg_ns = (vecmax(late) - ten) * 1e9
let late = time * (abs(isum - isum_final) gt 0.3u)
let isum_ns = (vecmax(late) - ten) * 1e9
let late = time * (abs(v(vout) - vout_final) gt 20m)
let vout_ns = (vecmax(late) - ten) * 1e9
let vout_flat_mv = (vout_max - vout_min) * 1e3

* deepest drop below VCC past the settled drop after EN, stage bias and the reference base behind it
let after = time gt ten
let stage_bias_sag_mv = (vecmax(vstg_drop * after) - drop_final) * 1e3
let drop = (v(vcc) - v(xdut.xchain.acg)) * after
meas tran acg_final avg drop from=2.6u to=2.7u
let reference_sag_mv = (vecmax(drop) - acg_final) * 1e3
let isum_ua = isum_final * 1e6

* the bias must have been off before EN and on at the end
meas tran biasn_before find v(xdut.biasn) at=1.4u
if (biasn_before > 0.1) | (biasn_final < 0.5) | (ten < 1.49u)
  echo "Error: the part was not off before EN or is not on after it"
  quit 1
end

echo "biasn_v = $&biasn_final"
echo "vstg_drop_v = $&drop_final"
echo "isum_ua = $&isum_ua"
echo "vout_v = $&vout_final"
echo "biasn_ns = $&biasn_ns"
echo "vstg_ns = $&vstg_ns"
echo "isum_ns = $&isum_ns"
echo "vout_ns = $&vout_ns"
echo "vout_flat_mv = $&vout_flat_mv"
echo "stage_bias_sag_mv = $&stage_bias_sag_mv"
echo "reference_sag_mv = $&reference_sag_mv"

* largest VCE of any npn13G2, from the ramp with EN low to the end
* begin vce probes (written by benches/vce_probes.py)
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1a
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1b
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1c
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1d
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1e
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1f
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1g
end
let vce_this = vecmax(v(xdut.xbias.c1) - 0)
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq1h
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2a
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2b
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2c
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2d
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2e
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2f
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2g
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2h
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2i
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2j
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2k
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2l
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2m
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2n
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2o
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2p
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2q
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2r
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2s
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2t
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2u
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2v
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2w
end
let vce_this = vecmax(v(xdut.xbias.c2) - v(xdut.xbias.e2))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xbias.xq2x
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa1
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa2
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa3
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa4
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa5
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa6
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa7
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa8
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa9
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa10
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa11
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa12
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa13
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa14
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa15
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa16
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa17
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa18
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa19
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa20
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa21
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa22
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa23
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa24
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa25
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa26
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa27
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa28
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa29
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa30
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa31
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa32
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa33
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa34
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa35
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa36
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa37
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa38
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa39
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa40
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa41
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa42
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa43
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa44
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa45
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa46
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa47
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa48
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa49
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa50
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa51
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa52
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa53
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa54
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa55
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa56
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa57
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa58
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa59
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa60
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa61
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa62
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa63
end
let vce_this = vecmax(v(xdut.xrep.copyn) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqa64
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb1
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb2
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb3
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb4
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb5
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb6
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb7
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb8
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb9
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb10
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb11
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb12
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb13
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb14
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb15
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb16
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb17
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb18
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb19
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb20
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb21
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb22
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb23
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb24
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb25
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb26
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb27
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb28
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb29
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb30
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb31
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb32
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb33
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb34
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb35
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb36
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb37
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb38
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb39
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb40
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb41
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb42
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb43
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb44
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb45
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb46
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb47
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb48
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb49
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb50
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb51
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb52
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb53
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb54
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb55
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb56
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb57
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb58
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb59
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb60
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb61
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb62
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb63
end
let vce_this = vecmax(v(xdut.xrep.copyp) - v(xdut.xrep.xcopy.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xrep.xcopy.xqb64
end
let vce_this = vecmax(v(xdut.xchain.o1n) - v(xdut.xchain.xa1.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa1.xq1
end
let vce_this = vecmax(v(xdut.xchain.o1p) - v(xdut.xchain.xa1.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa1.xq2
end
let vce_this = vecmax(v(xdut.xchain.o2n) - v(xdut.xchain.xa2.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa2.xq1
end
let vce_this = vecmax(v(xdut.xchain.o2p) - v(xdut.xchain.xa2.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa2.xq2
end
let vce_this = vecmax(v(xdut.xchain.o3n) - v(xdut.xchain.xa3.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa3.xq1
end
let vce_this = vecmax(v(xdut.xchain.o3p) - v(xdut.xchain.xa3.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa3.xq2
end
let vce_this = vecmax(v(xdut.xchain.o4n) - v(xdut.xchain.xa4.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa4.xq1
end
let vce_this = vecmax(v(xdut.xchain.o4p) - v(xdut.xchain.xa4.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa4.xq2
end
let vce_this = vecmax(v(xdut.xchain.o5n) - v(xdut.xchain.xa5.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa5.xq1
end
let vce_this = vecmax(v(xdut.xchain.o5p) - v(xdut.xchain.xa5.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa5.xq2
end
let vce_this = vecmax(v(xdut.xchain.o6n) - v(xdut.xchain.xa6.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa6.xq1
end
let vce_this = vecmax(v(xdut.xchain.o6p) - v(xdut.xchain.xa6.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xa6.xq2
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xdtop.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xdtop.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xdtop.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xdtop.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xdtop.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xdtop.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xdtop.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xdtop.xq3b
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd0.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd0.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd0.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd0.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd0.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd0.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd0.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd0.xq3b
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd1.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd1.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd1.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd1.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd1.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd1.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd1.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd1.xq3b
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd2.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd2.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd2.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd2.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd2.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd2.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd2.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd2.xq3b
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd3.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd3.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd3.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd3.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd3.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd3.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd3.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd3.xq3b
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd4.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd4.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd4.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd4.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd4.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd4.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd4.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd4.xq3b
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd5.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd5.xq1
end
let vce_this = vecmax(v(xdut.xchain.fa) - v(xdut.xchain.xd5.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd5.xq2
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd5.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd5.xq3a
end
let vce_this = vecmax(v(xdut.xchain.fb) - v(xdut.xchain.xd5.tail))
if vce_this > $vce_peak
  set vce_peak = "$&vce_this"
  set vce_where = xdut.xchain.xd5.xq3b
end
* end vce probes
echo "vce_max_v = $vce_peak"
echo "vce_at: $vce_where"
rusage time
.endc
.end
