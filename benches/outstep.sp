* outstep: output amplifier settling after 10 dB detector steps and intercept code steps, carrier ripple

* Bias currents as the bias block will deliver them: a bandgap and a PTAT voltage over rppd, so they follow the
* corner's sheet resistance and its temperature coefficient.
.subckt oabias ibgoa iptoa iboa vcc
vbg vbg 0 1.2
xrbg vbg mbg 0 rppd w=1u l=464u
vmbg mbg 0 0
fbg vcc ibgoa vmbg 1
fbo vcc iboa vmbg 1
bpt vpt 0 v = 1.2 * (temper + 273.15) / 300.15
xrpt vpt mpt 0 rppd w=1u l=464u
vmpt mpt 0 0
fpt vcc iptoa vmpt 1
.ends oabias

* One amplifier with its loads. The slope code comes straight from 1.2 V logic pins, the intercept bits from
* VCC push-pull drivers; both through 1 kohm. Bits 3 to 0 of the intercept stay low.
.subckt oastep sum vout i5 i4 en vcc params: slope=32
vs5 s5s 0 {vdd_dig*(floor(slope/32) - 2*floor(slope/64))}
vs4 s4s 0 {vdd_dig*(floor(slope/16) - 2*floor(slope/32))}
vs3 s3s 0 {vdd_dig*(floor(slope/8) - 2*floor(slope/16))}
vs2 s2s 0 {vdd_dig*(floor(slope/4) - 2*floor(slope/8))}
vs1 s1s 0 {vdd_dig*(floor(slope/2) - 2*floor(slope/4))}
vs0 s0s 0 {vdd_dig*(slope - 2*floor(slope/2))}
rs5 s5s s5 1k
rs4 s4s s4 1k
rs3 s3s s3 1k
rs2 s2s s2 1k
rs1 s1s s1 1k
rs0 s0s s0 1k
rc5 i5 c5 1k
rc4 i4 c4 1k
rc3 0 c3 1k
rc2 0 c2 1k
rc1 0 c1 1k
rc0 0 c0 1k
xb ibgoa iptoa iboa vcc oabias
csum sum 0 1p
rload vout 0 10k
cload vout 0 10p
xoa sum vout s5 s4 s3 s2 s1 s0 c5 c4 c3 c2 c1 c0 ibgoa iptoa iboa en vcc 0 outamp
.ends oastep

vcc vcc 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* Step sequence, one 200 ns window a step:
*   50n  detector 70 to 103 uA (10 dB at mid scale, VOUT 0.8 to 1.0 V at codes 32), 250n back
*   700n detector 180 to 213 uA (10 dB at the top, VOUT up to 1.83 V at SLP = 63), 900n back
*   1350n ICP 32 to 48, 1550n back, 1750n 32 to 16 (MSB off, bit 4 on), 1950n back, 2150n 32 to 0, 2350n back
* The detector moves to 180 uA at 450n and to 103 uA at 1100n without a measurement.
.param tr = 1n
.param te = 200p
vdet det 0 pwl(0 70u 50n 70u {50n+tr} 103u 250n 103u {250n+tr} 70u 450n 70u {450n+tr} 180u
+ 700n 180u {700n+tr} 213u 900n 213u {900n+tr} 180u 1100n 180u {1100n+tr} 103u)
vi5 i5 0 pwl(0 {vdd} 1750n {vdd} {1750n+te} 0 1950n 0 {1950n+te} {vdd} 2150n {vdd} {2150n+te} 0
+ 2350n 0 {2350n+te} {vdd})
vi4 i4 0 pwl(0 0 1350n 0 {1350n+te} {vdd} 1550n {vdd} {1550n+te} 0 1750n 0 {1750n+te} {vdd}
+ 1950n {vdd} {1950n+te} 0)

* detector current into each amplifier, copied from vdet's voltage
gd0 sum0 0 det 0 1
xa0 sum0 vo0 i5 i4 en vcc oastep slope=0
gd32 sum32 0 det 0 1
xa32 sum32 vo32 i5 i4 en vcc oastep slope=32
gd63 sum63 0 det 0 1
xa63 sum63 vo63 i5 i4 en vcc oastep slope=63

* carrier ripple on the SLP = 32 amplifier, switched on for the second run only
irip sum32 0 sin(0 0 4.8g)

* slope code steps on an amplifier of its own at a fixed 213 uA (VOUT near the top), for the third run
* 63 to 31 clears bit 5, the largest segment, and 31 to 63 sets it again. A cleared bit's switch gate charges
* through its 0.93 Mohm pull-up, a set bit's is pulled down by its driver.
.subckt oaslope sum vout s5s s4s s3s s2s s1s s0s en vcc
rs5 s5s s5 1k
rs4 s4s s4 1k
rs3 s3s s3 1k
rs2 s2s s2 1k
rs1 s1s s1 1k
rs0 s0s s0 1k
rc5 vcc c5 1k
rc4 0 c4 1k
rc3 0 c3 1k
rc2 0 c2 1k
rc1 0 c1 1k
rc0 0 c0 1k
xb ibgoa iptoa iboa vcc oabias
csum sum 0 1p
rload vout 0 10k
cload vout 0 10p
xoa sum vout s5 s4 s3 s2 s1 s0 c5 c4 c3 c2 c1 c0 ibgoa iptoa iboa en vcc 0 outamp
.ends oaslope
vhi slp_hi 0 pwl(0 {vdd_dig} 100n {vdd_dig} {100n+te} 0 4100n 0 {4100n+te} {vdd_dig})
vlo slp_lo 0 {vdd_dig}
gds sums 0 det 0 1
xas sums vos slp_hi slp_lo slp_lo slp_lo slp_lo slp_lo en vcc oaslope

.control
save v(vo0) v(vo32) v(vo63) v(vos)
tran 0.1n 2550n
let tlast = time[length(time) - 1]
if tlast < 2549n
  echo "ERROR: outstep: transient stopped early"
  quit 1
end

* settling: last time VOUT is more than 1 mV off the mean of the last 20 ns of its window
compose starts values 50n 250n 700n 900n 1350n 1550n 1750n 1950n 2150n 2350n
let settle_ns = 0
foreach slope 0 32 63
  let k = 0
  foreach case det_mid_up det_mid_down det_top_up det_top_down icp_32_48 icp_48_32 icp_32_16 icp_16_32 icp_32_0 icp_0_32
    let tstep = starts[k]
    let tfin = tstep + 180n
    let tend = tstep + 199n
    let tpre = tstep - 20n
    let vfinal = -1
    let vbefore = -1
    meas tran vfinal avg v(vo{$slope}) from=$&tfin to=$&tend
    meas tran vbefore avg v(vo{$slope}) from=$&tpre to=$&tstep
    if vfinal < 0 or vbefore < 0
      echo "ERROR: outstep: no final value for $case at SLP = $slope"
      quit 1
    end
    if abs(vfinal - vbefore) < 50m
      echo "ERROR: outstep: $case at SLP = $slope moved VOUT by less than 50 mV"
      quit 1
    end
    let err = abs(v(vo{$slope}) - vfinal)
    let tset = -1
    meas tran tset when err = 1m cross = last from=$&tstep to=$&tfin
    if tset < 0
      echo "ERROR: outstep: no settling crossing for $case at SLP = $slope"
      quit 1
    end
    let settle_{$case}_slp{$slope}_ns = (tset - tstep) / 1n
    print settle_{$case}_slp{$slope}_ns
    let settle_ns = max(settle_ns, settle_{$case}_slp{$slope}_ns)
    let k = k + 1
  end
end
print settle_ns

alter @irip[sin] = [ 0 100u 4.8g ]
tran 4p 15n 10n
meas tran rip_max max v(vo32) from = 12n to = 15n
meas tran rip_min min v(vo32) from = 12n to = 15n
let ripple_mv = (rip_max - rip_min) / 1m
print ripple_mv

* slope code steps: last time VOUT is more than 1 mV off its value 3.9 us after the step
alter @irip[sin] = [ 0 0 4.8g ]
alter vdet pwl = [ 0 213u 1 213u ]
tran 1n 8100n
let tlast = time[length(time) - 1]
if tlast < 8099n
  echo "ERROR: outstep: slope step run stopped early"
  quit 1
end
let slp_settle_ns = 0
compose slp_starts values 100n 4100n
let k = 0
foreach case slp_63_31 slp_31_63
  let tstep = slp_starts[k]
  let tfin = tstep + 3950n
  let tend = tstep + 3999n
  let vfinal = -1
  let vbefore = -1
  meas tran vfinal avg v(vos) from=$&tfin to=$&tend
  let tpre = tstep - 20n
  meas tran vbefore avg v(vos) from=$&tpre to=$&tstep
  if vfinal < 0 or vbefore < 0
    echo "ERROR: outstep: no final value for $case"
    quit 1
  end
  let moved_mv = (vfinal - vbefore) / 1m
  print moved_mv
  if abs(moved_mv) < 20
    echo "ERROR: outstep: $case moved VOUT by less than 20 mV"
    quit 1
  end
  let err = abs(v(vos) - vfinal)
  let tset = -1
  meas tran tset when err = 1m cross = last from=$&tstep to=$&tfin
  if tset < 0
    echo "ERROR: outstep: no settling crossing for $case"
    quit 1
  end
  let settle_{$case}_ns = (tset - tstep) / 1n
  print settle_{$case}_ns
  let slp_settle_ns = max(slp_settle_ns, settle_{$case}_ns)
  let k = k + 1
end
print slp_settle_ns
.endc
.end
