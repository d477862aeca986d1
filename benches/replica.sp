* Replica loop with five chain tails on BIASN, then the copy's own gain at the held bias
.include $ROOT/spice/replica.sp

* supplies, ramped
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

* replica loop, wired as in replica.sp
* The blocks are placed here rather than through the replica subcircuit, because the copy's input must be
* reversed and BIASN held, and neither can be reached inside it. Keep the two wirings the same.
xdivider outp outn innp innn ipdiv vcc 0 divider
xcopy cinp cinn copyp copyn biasn vcc 0 copy_cell
xea outp outn copyn copyp biasn_ea ibea en vcc 0 ea

* hold and reversal switches
* hold rises at 2 us: the EA is cut off BIASN, which an ideal track-and-hold then drives at the value it had.
* reverse rises at 2.5 us and crosses the copy's input.
* The switches have no hysteresis and 10 ns edges, because a 1 ns edge with hysteresis stopped the slow corner
* with a too small time step.
vhold hold 0 pwl(0 0 2u 0 2.01u 1)
vtrack track 0 pwl(0 1 2u 1 2.01u 0)
vreverse reverse 0 pwl(0 0 2.5u 0 2.51u 1)
vstraight straight 0 pwl(0 1 2.5u 1 2.51u 0)
.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e10
sloop biasn_ea biasn track 0 bench_switch
etrack tracked 0 biasn_ea 0 1
strack tracked held track 0 bench_switch
chold held 0 1n
ehold held_out 0 held 0 1
shold held_out biasn hold 0 bench_switch
sinpp innp cinp straight 0 bench_switch
sinnn innn cinn straight 0 bench_switch
sinpn innp cinn reverse 0 bench_switch
sinnp innn cinp reverse 0 bench_switch

* chain tails, cell 1 carries the small-signal probe and its own supply meter
* The probe step is read 0.2 ns after its 20 ps edge, before the pair's own heating follows (about 5 ns), because
* the carrier never sees that heating. Read 200 ns later, the same step gives about 0.3 dB more.
vcell1 vcc vcc_cell1 0
vprobep stage probep pwl(0 0 2.25u 0 2.25002u -1m)
vproben stage proben pwl(0 0 2.25u 0 2.25002u 1m)
xcell1 probep proben c1p c1n biasn vcc_cell1 0 a0_cell
xcell2 stage stage c2p c2n biasn vcc 0 a0_cell
xcell3 stage stage c3p c3n biasn vcc 0 a0_cell
xcell4 stage stage c4p c4n biasn vcc 0 a0_cell
xcell5 stage stage c5p c5n biasn vcc 0 a0_cell

* die temperature as a voltage, for the reference run's check
btemperature temperature 0 v=temper

.control
save v(cinp) v(cinn) v(copyp) v(copyn) v(outp) v(outn) v(biasn) v(biasn_ea) i(vcell1) i(vcc) v(vcc) v(c1p) v(c1n)
save v(temperature)

* run at the corner, then at 27 C on the same process, supply and mismatch draw for the chain cell's drift
set run = 1
set runs = 2
while $run <= $runs
  destroy all
  tran 10n 2.75u 0 5n

  * A stopped or missing transient must fail the run, since a measure on it keeps no value.
  let tlast = 0
  let tlast = time[length(time) - 1]
  if tlast < 2.74u
    echo "error: transient stopped at" $&tlast "s"
    quit 1
  end
  let din = v(cinp) - v(cinn)
  let dcopy = v(copyp) - v(copyn)
  let dref = v(outp) - v(outn)
  let dcell = v(c1p) - v(c1n)

  * loop closed
  meas tran vin_loop find din at=2u
  meas tran vout_loop find dcopy at=2u
  meas tran vref find dref at=2u
  meas tran vb find v(biasn) at=2u
  meas tran vb_early find v(biasn) at=1.5u
  meas tran itail find i(vcell1) at=2u
  meas tran icc find i(vcc) at=2u
  meas tran vsupply find v(vcc) at=2u
  meas tran celsius find v(temperature) at=2u

  * BIASN held, input straight, chain probe stepped, then input reversed
  meas tran vb_held find v(biasn) at=2.7u
  meas tran vin_plus find din at=2.2u
  meas tran vout_plus find dcopy at=2.2u
  meas tran vo_before find dcell at=2.25u
  meas tran vo_fast find dcell at=2.25022u
  meas tran vo_after find dcell at=2.45u
  meas tran vin_minus find din at=2.7u
  meas tran vout_minus find dcopy at=2.7u

  * A loop that did not settle leaves biasn at a rail, drifting, or the copy far off the outer tap.
  let loop_err = 100 * (vout_loop / vref - 1)
  let drift_mv = 1000 * abs(vb - vb_early)
  let hold_mv = 1000 * abs(vb_held - vb)
  if (vb < 0.5) | (vb > vsupply - 0.3) | (abs(loop_err) > 5) | (drift_mv > 0.2)
    echo "error: replica loop not settled at" $&celsius "C, biasn" $&vb "drift" $&drift_mv "mV, loop error" $&loop_err "%"
    quit 1
  end
  if (hold_mv > 0.1) | (abs(vin_minus / vin_plus + 1) > 0.05)
    echo "error: bias not held or input not reversed, biasn moved" $&hold_mv "mV"
    quit 1
  end
  let cell_gain = (vo_fast - vo_before) / 2m
  let cell_dc_gain = (vo_after - vo_before) / 2m
  if (cell_gain < 1) | (cell_dc_gain < 1)
    echo "error: chain cell probe step gave a gain of" $&cell_gain "at once and" $&cell_dc_gain "settled"
    quit 1
  end

  if $run = 1
    let copy_gain = (vout_plus - vout_minus) / (vin_plus - vin_minus)
    let err = 100 * (copy_gain / 3.1623 - 1)
    let loop_ratio_err = 100 * (vout_loop / vin_loop / 3.1623 - 1)
    let gain_db = db(cell_gain)
    let dc_gain_db = db(cell_dc_gain)
    let vin_mv = 1000 * vin_loop
    let tail_ma = 1000 * itail
    let supply_ma = -1000 * icc
    echo "copy_gain_err_pct = $&err"
    echo "loop_ratio_err_pct = $&loop_ratio_err"
    echo "copy_vs_outer_tap_pct = $&loop_err"
    echo "chain_cell_gain_db = $&gain_db"
    echo "chain_cell_dc_gain_db = $&dc_gain_db"
    echo "biasn_v = $&vb"
    echo "tail_ma = $&tail_ma"
    echo "supply_ma = $&supply_ma"
    echo "inner_tap_mv = $&vin_mv"
    set gain_corner = "$&cell_gain"
    set dc_gain_corner = "$&cell_dc_gain"
    * At 27 C the corner run is its own reference.
    if abs(celsius - 27) < 0.01
      set runs = 1
      set gain_room = "$&cell_gain"
      set dc_gain_room = "$&cell_dc_gain"
    end
    option temp=27
    set run = 2
  else
    if abs(celsius - 27) > 0.01
      echo "error: reference run at" $&celsius "C instead of 27 C"
      quit 1
    end
    set gain_room = "$&cell_gain"
    set dc_gain_room = "$&cell_dc_gain"
    set run = 3
  end
end

* At 27 C there is no second run to compare with, so no drift is printed there.
if $runs = 2
  let drift_db = db($gain_corner / $gain_room)
  let dc_drift_db = db($dc_gain_corner / $dc_gain_room)
  echo "chain_cell_drift_db = $&drift_db"
  echo "chain_cell_dc_drift_db = $&dc_drift_db"
end
rusage time
.endc
.end
