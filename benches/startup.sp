* startup: VCC ramps in 1 us with EN high, then again with VDD12 absent
.include $ROOT/spice/chain.sp
.include $ROOT/spice/replica.sp
.include $ROOT/spice/bosun_top.sp
.include $ROOT/benches/top_pins.inc
.include $ROOT/benches/icp_pins.inc
.param slp=32 icp=32 rf_amp=0
vcc vcc 0 pwl(0 0 1u {vdd})
vdd12 vdd12 0 {vdd_dig}
ven en_s 0 {vdd_dig}
vclk clk_s 0 0
rclk clk_s cmp_clk 1k

* bias block alone on metered loads, for its output currents
vcc_bias vcc vccb 0
xbias en_b vstg_b ipdiv_b ibgdet_b ibgoa_b iptoa_b iboa_b ibea_b ibcmp_b vccb 0 bias
xlu_b en en_b vdd12 vccb 0 level_up
vm1 ibgdet_b l1 0
vm2 ibgoa_b l2 0
vm3 iptoa_b l3 0
vm4 iboa_b l4 0
vm5 ibea_b l5 0
vm6 ibcmp_b l6 0
vmd d3 ipdiv_b 0
xl1 l1 l1 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xl2 l2 l2 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xl3 l3 l3 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xl4 l4 l4 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xl5 l5 l5 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xl6 l6 l6 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xbase vstg_b l5 0 0 sg13_hv_nmos w=2u l=2u m=3 as=1p ad=1p ps=5u pd=5u
cstg vstg_b 0 2p
xrd1 vccb d1 0 rppd w=2u l=11u
xrd2 d1 d2 0 rppd w=2u l=11u
xrd3 d2 d3 0 rppd w=2u l=11u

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
save time v(vcc) v(vout) i(vcc) i(vcc_bias) v(vstg_b) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vmd)
save v(xdut.biasn) v(xdut.vstg) v(xdut.xchain.acg)
tran 1n 3u 0 5n

* bias currents within 5 % of their end values, and no drift over the last 200 steps
let n = length(time)
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
let i5 = i(vm5)
let i6 = i(vm6)
let i7 = i(vmd)
let i8 = v(vcc) - v(vstg_b)
let bad = (abs(i1/i1[n-1] - 1) gt 0.05) + (abs(i2/i2[n-1] - 1) gt 0.05) + (abs(i3/i3[n-1] - 1) gt 0.05)
let bad = bad + (abs(i4/i4[n-1] - 1) gt 0.05) + (abs(i5/i5[n-1] - 1) gt 0.05) + (abs(i6/i6[n-1] - 1) gt 0.05)
let bad = bad + (abs(i7/i7[n-1] - 1) gt 0.05) + (abs(i8/i8[n-1] - 1) gt 0.05)
let drift = abs(i1[n-1]/i1[n-200] - 1) + abs(i3[n-1]/i3[n-200] - 1) + abs(i7[n-1]/i7[n-200] - 1)
if (abs(i1[n-1]) lt 5u) or (abs(i3[n-1]) lt 5u) or (abs(i7[n-1]) lt 50u)
  echo "Error: the bias has not started"
  quit 1
end
if (bad[n-1] gt 0) or (drift gt 0.005)
  echo "Error: the bias has not settled"
  quit 1
end
let start_ns = vecmax(time * (bad gt 0)) * 1e9
echo "start_ns = $&start_ns"

* the whole circuit: supply current and bias lines within 5 % as well
* the bias copy hangs on its own meter, so it is taken out of the VCC current
let icc = -(i(vcc) + i(vcc_bias))
let vb = v(xdut.biasn)
let vs = v(vcc) - v(xdut.vstg)
let late = (abs(icc/icc[n-1] - 1) gt 0.05) + (abs(vb/vb[n-1] - 1) gt 0.05) + (abs(vs/vs[n-1] - 1) gt 0.05)
let whole_ns = vecmax(time * (late gt 0)) * 1e9
echo "whole_start_ns = $&whole_ns"
let idd_on_ma = icc[n-1] * 1e3
echo "idd_on_ma = $&idd_on_ma"

* stage bias and the reference base behind it: deepest drop below VCC past the settled drop
let drop = v(vcc) - v(xdut.vstg)
let stage_bias_sag_mv = (vecmax(drop) - drop[n-1]) * 1e3
let drop = v(vcc) - v(xdut.xchain.acg)
let reference_sag_mv = (vecmax(drop) - drop[n-1]) * 1e3
echo "stage_bias_sag_mv = $&stage_bias_sag_mv"
echo "reference_sag_mv = $&reference_sag_mv"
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

* VDD12 absent: the EN pin is driven high, yet the part must stay off
alter vdd12 dc = 0
tran 1n 2u 0 5n
let itop = -(i(vcc) + i(vcc_bias))
meas tran idd_off avg itop from=1.5u to=2u
let idd_off_ua = idd_off * 1e6
echo "idd_off_ua = $&idd_off_ua"
rusage time
.endc
.end
