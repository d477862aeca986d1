* icpedge: an intercept-code level shifter driving the MSB switch of the intercept ladder
vcc vcc 0 {vdd}
vdd12 vdd12 0 {vdd_dig}
vin in_s 0 pulse(0 {vdd_dig} 5n 0.2n 0.2n 20n 50n)
rin in_s in 1k
xshift in out vdd12 vcc 0 level_code

* MSB switch of the ladder, source and body on the summing node
vsum sum 0 1.0
vdc dc5 0 0.5
xsc5 dc5 out sum sum sg13_hv_pmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.7u pd=32.7u
cwire out 0 10f

.control
tran 10p 60n 0 10p
let high = v(vcc)[0]
let logic = v(vdd12)[0]
let low10 = 0.1 * high
let high90 = 0.9 * high
let mid = 0.5 * high
let logic_mid = 0.5 * logic
meas tran rise trig v(out) val=$&low10 rise=1 targ v(out) val=$&high90 rise=1
meas tran fall trig v(out) val=$&high90 fall=1 targ v(out) val=$&low10 fall=1
meas tran delay_up trig v(in) val=$&logic_mid rise=1 targ v(out) val=$&mid rise=1
meas tran delay_down trig v(in) val=$&logic_mid fall=1 targ v(out) val=$&mid fall=1
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let delay_up_ns = delay_up * 1e9
let delay_down_ns = delay_down * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
.endc
.end
