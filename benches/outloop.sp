* outloop: output amplifier loop gain at SLP = 0 and 63, DC transfer at codes 32

* Codes reach the pins through 1 kohm: the slope pins from 1.2 V logic, the intercept pins from VCC drivers.
.subckt code6 b5 b4 b3 b2 b1 b0 vcc params: code=32
rh5 vcc b5 {1k + 1e9*(1 - (floor(code/32) - 2*floor(code/64)))}
rh4 vcc b4 {1k + 1e9*(1 - (floor(code/16) - 2*floor(code/32)))}
rh3 vcc b3 {1k + 1e9*(1 - (floor(code/8) - 2*floor(code/16)))}
rh2 vcc b2 {1k + 1e9*(1 - (floor(code/4) - 2*floor(code/8)))}
rh1 vcc b1 {1k + 1e9*(1 - (floor(code/2) - 2*floor(code/4)))}
rh0 vcc b0 {1k + 1e9*(1 - (code - 2*floor(code/2)))}
rl5 b5 0 {1k + 1e9*(floor(code/32) - 2*floor(code/64))}
rl4 b4 0 {1k + 1e9*(floor(code/16) - 2*floor(code/32))}
rl3 b3 0 {1k + 1e9*(floor(code/8) - 2*floor(code/16))}
rl2 b2 0 {1k + 1e9*(floor(code/4) - 2*floor(code/8))}
rl1 b1 0 {1k + 1e9*(floor(code/2) - 2*floor(code/4))}
rl0 b0 0 {1k + 1e9*(code - 2*floor(code/2))}
.ends code6

* Bias currents as the bias block will deliver them: a bandgap and a PTAT voltage over rppd, so they follow the
* corner's sheet resistance and its temperature coefficient.
.subckt oabias ibgoa iptoa iboa vcc
vbg vbg 0 1.2
xrbg vbg mbg 0 rppd w=1u l=464u
vmbg mbg 0 0
fbg vcc ibgoa vmbg 1
bpt vpt 0 v = 1.2 * (temper + 273.15) / 300.15
xrpt vpt mpt 0 rppd w=1u l=464u
vmpt mpt 0 0
fpt vcc iptoa vmpt 1
ibo vcc iboa 10u
.ends oabias

* One amplifier with its loads; sum and inn are separate so the loop can be probed between them.
.subckt oaloop sum inn vout en vcc vdig params: slope=32 intercept=32
xs s5 s4 s3 s2 s1 s0 vdig code6 code={slope}
xi c5 c4 c3 c2 c1 c0 vcc code6 code={intercept}
xb ibgoa iptoa iboa vcc oabias
csum sum 0 1p
rload vout 0 10k
cload vout 0 10p
xoa sum inn vout s5 s4 s3 s2 s1 s0 c5 c4 c3 c2 c1 c0 ibgoa iptoa iboa en vcc 0 outamp_core
.ends oaloop

vcc vcc 0 {vdd}
vdig vdig 0 {vdd_dig}
ven en_src 0 {vdd}
ren en_src en 1k

* Detector current: idet sets it, the other amplifiers copy it.
idet sum m 150u
vdet m 0 0

* complete block at codes 32, its supply through vccd
vccd vccd 0 {vdd}
xs s5 s4 s3 s2 s1 s0 vdig code6 code=32
xc c5 c4 c3 c2 c1 c0 vcc code6 code=32
xb ibgoa iptoa iboa vcc oabias
csum sum 0 1p
rload vout 0 10k
cload vout 0 10p
xdut sum vout s5 s4 s3 s2 s1 s0 c5 c4 c3 c2 c1 c0 ibgoa iptoa iboa en vccd 0 outamp

* AC current into V_REF for its time constant, switched on in the third AC run
iref 0 xdut.xcore.vref dc 0 ac 0

* Loop probes at SLP = 0 and 63. The first AC run injects a voltage (vinj), the second a current (iinj).
xl0 y0 x0 vo0 en vcc vdig oaloop slope=0
fdet0 y0 0 vdet 1
vmy0 j0 y0 0
vinj0 x0 j0 dc 0 ac 1
iinj0 0 j0 dc 0 ac 0
xl63 y63 x63 vo63 en vcc vdig oaloop slope=63
fdet63 y63 0 vdet 1
vmy63 j63 y63 0
vinj63 x63 j63 dc 0 ac 1
iinj63 0 j63 dc 0 ac 0

.control
save v(vout) v(sum) v(xdut.xcore.vref) i(vccd) v(y0) v(x0) v(j0) v(vo0) v(y63) v(x63) v(j63) v(vo63) i(vmy0) i(vinj0) i(vmy63) i(vinj63)
dc idet 0 280u 10u
let settle = abs(v(sum)[15] - v(xdut.xcore.vref)[15])
if settle > 5m
  echo "ERROR: outloop operating point: summing node $&settle V off the reference"
  quit 1
end
let vout_0ua_v = v(vout)[0]
let vout_150ua_v = v(vout)[15]
let vout_280ua_v = v(vout)[28]
let rf_slp32_ohm = (v(vout)[16] - v(vout)[14]) / 20u
let rf_slp0_ohm = (v(vo0)[16] - v(vo0)[14]) / 20u
let rf_slp63_ohm = (v(vo63)[16] - v(vo63)[14]) / 20u
print vout_0ua_v vout_150ua_v vout_280ua_v rf_slp0_ohm rf_slp32_ohm rf_slp63_ohm

* supply current of the block with its load, VOUT near 0.4, 1.0 and 1.6 V
let idd_0ua_ma = -i(vccd)[0] / 1m
let idd_100ua_ma = -i(vccd)[10] / 1m
let idd_200ua_ma = -i(vccd)[20] / 1m
print idd_0ua_ma idd_100ua_ma idd_200ua_ma

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
ac dec 40 1k 1g
let tv0 = -v(j0) / v(x0)
let tv63 = -v(j63) / v(x63)
alter @vinj0[acmag] = 0
alter @vinj63[acmag] = 0
alter @iinj0[acmag] = 1
alter @iinj63[acmag] = 1
ac dec 40 1k 1g
let ti0 = -i(vmy0) / i(vinj0)
let ti63 = -i(vmy63) / i(vinj63)
let t0 = (ac1.tv0 * ti0 - 1) / (ac1.tv0 + ti0 + 2)
let t63 = (ac1.tv63 * ti63 - 1) / (ac1.tv63 + ti63 + 2)
let gain0 = db(t0)
let gain63 = db(t63)
let phase0 = cph(t0) * 180 / pi
let phase63 = cph(t63) * 180 / pi
let fc0 = -1
let fc63 = -1
meas ac fc0 when gain0 = 0 fall = 1
meas ac fc63 when gain63 = 0 fall = 1
if fc0 < 0 or fc63 < 0
  echo "ERROR: outloop: loop gain has no 0 dB crossing"
  quit 1
end
meas ac phc0 find phase0 at = fc0
meas ac phc63 find phase63 at = fc63
meas ac dc0 find gain0 at = 1k
meas ac dc63 find gain63 at = 1k
let pm_slp0_deg = 180 + phc0
let pm_slp63_deg = 180 + phc63
let pm_deg = min(pm_slp0_deg, pm_slp63_deg)
let ugf_slp0_mhz = fc0 / 1e6
let ugf_slp63_mhz = fc63 / 1e6
let gain_1khz_slp0_db = dc0
let gain_1khz_slp63_db = dc63
print pm_deg pm_slp0_deg pm_slp63_deg ugf_slp0_mhz ugf_slp63_mhz gain_1khz_slp0_db gain_1khz_slp63_db

* V_REF time constant from the 3 dB corner of its source impedance
alter @iinj0[acmag] = 0
alter @iinj63[acmag] = 0
alter @iref[acmag] = 1
ac dec 40 1k 1g
let zref = mag(v(xdut.xcore.vref))
let zcorner = zref[0] / sqrt(2)
let fref = -1
meas ac fref when zref = zcorner fall = 1
if fref < 0
  echo "ERROR: outloop: no 3 dB corner on V_REF"
  quit 1
end
let vref_kohm = zref[0] / 1k
let vref_tau_ns = 1 / (2 * pi * fref) / 1n
print vref_kohm vref_tau_ns

.endc
.end
