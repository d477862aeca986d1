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
* chain output current into the summing node: fold cascode in, subtracting mirror out
save time v(en) v(vout) v(vcc) v(xdut.biasn) v(xdut.vstg)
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
rusage time
.endc
.end
