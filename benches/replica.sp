* Replica loop closed, five chain tails on BIASN
.include $ROOT/spice/replica.sp

* VCC ramps up: some mismatch samples find no operating point at fast otherwise
vcc vcc 0 pwl(0 0 1u {vdd})
vstage stage 0 pwl(0 0 1u {vdd-0.35})

* bias block stand-ins, ramped with VCC as the bias block's outputs are
* At full current from time 0 they forward-biased the copy cell at 0 V of supply, and one mismatch sample found no
* initial point.
bipdiv ipdiv 0 i=100u*(temper+273.15)/300.15*min(time/1u, 1)
bibea vcc ibea i=10u*min(time/1u, 1)
venable enable_source 0 pwl(0 0 1u {vdd})
renable enable_source en 1k

xreplica biasn ipdiv ibea en vcc 0 replica

* chain tails, cell 1 carries the small-signal probe and its own supply meter
vcell1 vcc vcc_cell1 0
vprobep stage probep pwl(0 0 5u 0 5.01u -1m)
vproben stage proben pwl(0 0 5u 0 5.01u 1m)
xcell1 probep proben c1p c1n biasn vcc_cell1 0 a0_cell
xcell2 stage stage c2p c2n biasn vcc 0 a0_cell
xcell3 stage stage c3p c3n biasn vcc 0 a0_cell
xcell4 stage stage c4p c4n biasn vcc 0 a0_cell
xcell5 stage stage c5p c5n biasn vcc 0 a0_cell

.control
save v(xreplica.innp) v(xreplica.innn) v(xreplica.copyp) v(xreplica.copyn) v(xreplica.outp) v(xreplica.outn)
save v(biasn) i(vcell1) i(vcc) v(vcc) v(c1p) v(c1n)
tran 10n 5.5u 0 5n
let din = v(xreplica.innp) - v(xreplica.innn)
let dcopy = v(xreplica.copyp) - v(xreplica.copyn)
let dref = v(xreplica.outp) - v(xreplica.outn)
let dcell = v(c1p) - v(c1n)
meas tran vin find din at=5u
meas tran vout find dcopy at=5u
meas tran vref find dref at=5u
meas tran vb find v(biasn) at=5u
meas tran vb_early find v(biasn) at=4u
meas tran itail find i(vcell1) at=5u
meas tran icc find i(vcc) at=5u
meas tran vsupply find v(vcc) at=5u
meas tran vo_before find dcell at=5u
meas tran vo_after find dcell at=5.5u
let vin_mv = 1000 * vin
let err = 100 * (vout / vin / 3.1623 - 1)
let loop_err = 100 * (vout / vref - 1)
let drift_mv = 1000 * abs(vb - vb_early)
* A loop that did not settle leaves biasn at a rail, drifting, or the copy far off its ratio.
if (vb < 0.5) | (vb > vsupply - 0.3) | (abs(loop_err) > 10) | (drift_mv > 1)
  echo "error: replica loop not settled, biasn" $&vb "drift" $&drift_mv "mV, loop error" $&loop_err
  quit 1
end
let tail_ma = 1000 * itail
let supply_ma = -1000 * icc
echo "copy_gain_err_pct = $&err"
echo "copy_vs_divider_pct = $&loop_err"
echo "biasn_v = $&vb"
echo "tail_ma = $&tail_ma"
echo "supply_ma = $&supply_ma"
echo "inner_tap_mv = $&vin_mv"

* chain cell gain from a 2 mV differential step once the loop has settled
let gain = db((vo_after - vo_before) / 2m)
echo "chain_cell_gain_db = $&gain"
rusage time
.endc
.end
