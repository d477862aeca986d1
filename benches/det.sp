* det: detector sum of the chain, increment for each 10 dB step at 2.4 GHz
.include $ROOT/spice/chain.sp
.include $ROOT/spice/replica.sp

vcc vcc 0 {vdd}
ven en 0 {vdd}
xbias en vstg ipdiv ibgdet ibgoa iptoa iboa ibea ibcmp vcc 0 bias
xrep biasn ipdiv ibea en vcc 0 replica
xchain rfin sum biasn vstg ibgdet vcc 0 chain

* unused bias outputs into their receivers' diodes
xmoa ibgoa ibgoa 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmpt iptoa iptoa 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmbo iboa iboa 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmbc ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u

* the output amplifier's virtual ground, held by the bench
vsum sum 0 1.0

vrf rf 0 dc 0 sin(0 1m 2.4g)
rsrc rf rfin 50

.control
save i(vsum)
op
let standing_ua = i(vsum)*1e6
echo "standing_ua = $&standing_ua"
set levels = ( -60 -50 -40 -30 -20 -10 0 )
set sums = ( )
foreach lev $levels
  let amp = 2*sqrt(0.1*exp($lev*0.2302585))
  alter @vrf[sin] = [ 0 $&amp 2.4g ]
  destroy all
  tran 40p 60n 0 40p
  let tlast = 0
  let tlast = time[length(time) - 1]
  if tlast < 59.9n
    echo "Error: the run at $lev dBm stopped early"
    quit 1
  end
  meas tran isum avg i(vsum) from=40n to=60n
  let idet = isum*1e6
  set sums = ( $sums $&idet )
  echo "sum at $lev dBm: $&idet uA"
end
if $#sums <> 7
  echo "Error: $#sums of 7 readings"
  quit 1
end
let inc = vector(6)
let inc[0] = $sums[2] - $sums[1]
let inc[1] = $sums[3] - $sums[2]
let inc[2] = $sums[4] - $sums[3]
let inc[3] = $sums[5] - $sums[4]
let inc[4] = $sums[6] - $sums[5]
let inc[5] = $sums[7] - $sums[6]
print inc
let mid = vector(4)
let mid[0] = inc[1]
let mid[1] = inc[2]
let mid[2] = inc[3]
let mid[3] = inc[4]
let inc_min_ua = vecmin(mid)
let inc_max_ua = vecmax(mid)
echo "inc_min_ua = $&inc_min_ua"
echo "inc_max_ua = $&inc_max_ua"
rusage time
.endc
.end
