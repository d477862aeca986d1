* Replica loop gain, double injection at BIASN
.include $ROOT/spice/copy_cell.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/ea.sp

vcc vcc 0 {vdd}
vstage stage 0 {vdd-0.35}

* bias block stand-ins
bipdiv ipdiv 0 i=100u*(temper+273.15)/300.15
iibea vcc ibea 10u
venable enable_source 0 {vdd}
renable enable_source en 1k

* replica loop as in replica.sp, opened at BIASN by the probe
xdivider outp outn innp innn ipdiv vcc 0 divider
xcopy innp innn copyp copyn biasn vcc 0 copy_cell
xea outp outn copyn copyp eaout ibea en vcc 0 ea

* Middlebrook probe: vinject in series (run 1), iinject into the load side (run 2).
* Both keep the loop closed at DC.
vinject biasn eaout dc 0 ac 1
iinject 0 biasn dc 0 ac 0

* chain tails
xcell1 stage stage c1p c1n biasn vcc 0 a0_cell
xcell2 stage stage c2p c2n biasn vcc 0 a0_cell
xcell3 stage stage c3p c3n biasn vcc 0 a0_cell
xcell4 stage stage c4p c4n biasn vcc 0 a0_cell
xcell5 stage stage c5p c5n biasn vcc 0 a0_cell

.control
* The direct Newton iteration from zero bias can turn an npn13G2's self-heating node NaN with bcs models at 85 C,
* and the fallbacks then fail too, so gmin stepping starts at once.
option noopiter
op
let vb = v(biasn)
let vc = v(vcc)
if (vb < 0.5) | (vb > vc - 0.3)
  echo "error: replica loop not settled, biasn" $&vb
  quit 1
end

* output headroom: drain to source of the PMOS output cascode and of the NMOS one below it
* Both need about 0.16 V to stay in saturation at 85 C, so the printed value less that is the margin.
let cascode_vds = v(xea.fr) - vb
let mirror_vds = vb - v(xea.mc2)
echo "biasn_v = $&vb"
echo "cascode_vds_v = $&cascode_vds"
echo "mirror_vds_v = $&mirror_vds"

* voltage injection: return over forward
ac dec 40 1 1g
let tv = -v(eaout) / v(biasn)
let freq = frequency
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1 1g
* current injection: current into the amplifier side over current into the load side
let ti = ac2.i(vinject) / (1 - ac2.i(vinject))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(loop)
let ph = 180 / pi * cph(loop)

let dc_gain = mag[0]
echo "dc_gain_db = $&dc_gain"

* first 0 dB crossing, interpolated
let n = length(mag)
let k = 1
let found = 0
while k < n
  if (mag[k-1] >= 0) & (mag[k] < 0)
    let frac = mag[k-1] / (mag[k-1] - mag[k])
    let lf = log10(ac1.freq[k-1]) + frac * (log10(ac1.freq[k]) - log10(ac1.freq[k-1]))
    let ugf = 10^lf / 1e6
    let pm = 180 + ph[k-1] + frac * (ph[k] - ph[k-1])
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "error: loop gain never crosses 0 dB"
  quit 1
end
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm"

* gate filter of cell 1, BIASN to its tail gate
let filter = ac1.v(xcell1.gt) / ac1.v(biasn)
let filter_db = db(filter) - db(filter[0])
let k = 1
let found = 0
while k < n
  if (filter_db[k-1] >= -3) & (filter_db[k] < -3)
    let frac = (filter_db[k-1] + 3) / (filter_db[k-1] - filter_db[k])
    let lf = log10(ac1.freq[k-1]) + frac * (log10(ac1.freq[k]) - log10(ac1.freq[k-1]))
    let gate_filter = 10^lf / 1e6
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "error: gate filter never falls 3 dB"
  quit 1
end
echo "gate_filter_mhz = $&gate_filter"
.endc
.end
