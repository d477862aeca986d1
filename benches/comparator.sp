* comparator: decisions at 1 mV overdrive, offset, hysteresis and kickback on the trim search's path
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/level_up.sp
.include $ROOT/spice/level_down.sp

.param vr=0.9968

* supplies, with a VCC source of its own for the comparator's current
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vdd12 vdd12 0 {vdd_dig}

* 10 uA into ibcmp from a PMOS mirror, as the bias block delivers it
* An ideal current source straight into the diode stopped the run with "timestep too small" at ibcmp.
vib ibsrc 0 {vdd}
ibias pbias 0 10u
xbd pbias pbias ibsrc ibsrc sg13_hv_pmos w=20u l=2u as=9.6p ad=9.6p ps=41u pd=41u
xbm ibcmp pbias ibsrc ibsrc sg13_hv_pmos w=20u l=2u as=9.6p ad=9.6p ps=41u pd=41u

* strobe from the 1.2 V logic, rising at 100 ns + k x 150 ns and high for one 50 ns cycle
vclk clk_s 0 pulse(0 {vdd_dig} 100n 0.2n 0.2n 49.8n 150n)
rclk clk_s cmp_clk 1k
xlclk cmp_clk clk vdd12 vccl 0 level_up

* enable, dropped after the last decision
ven en_s 0 pwl(0 {vdd} 13.21u {vdd} 13.211u 0)
ren en_s en 1k
cen en 0 20f

* VOUT from the output amplifier, under 100 ohm closed loop, with its 10 pF load
* VOUT - CMP_REF changes 2 ns after the strobe falls, away from the clock's breakpoints, because
* a trapezoidal run stopped with "timestep too small" where the two coincided. Strobes 0 to 12
* are the 1 mV sequence, with a 200 mV decision before each sign. Strobes 13 to 49 and 50 to 86
* ramp up and down through the threshold, 87 is one more decision, and 88 and 89 come with en low.
vout src_p 0 pwl(
+ 0 {vr+200m} 152n {vr+200m} 153n {vr-1m} 302n {vr-1m} 303n {vr+1m} 452n {vr+1m} 453n {vr-1m} 602n {vr-1m}
+ 603n {vr-1m} 752n {vr-1m} 753n {vr+1m} 902n {vr+1m} 903n {vr+1m} 1052n {vr+1m} 1053n {vr-200m}
+ 1202n {vr-200m} 1203n {vr+1m} 1352n {vr+1m} 1353n {vr-1m} 1502n {vr-1m} 1503n {vr+1m} 1652n {vr+1m}
+ 1653n {vr+1m} 1802n {vr+1m} 1803n {vr-1m} 1952n {vr-1m} 1953n {vr-3m} 2102n {vr-3m} 2103n {vr-2.2m}
+ 2252n {vr-2.2m} 2253n {vr-1.6m} 2402n {vr-1.6m} 2403n {vr-1.2m} 2552n {vr-1.2m} 2553n {vr-0.9m}
+ 2702n {vr-0.9m} 2703n {vr-0.7m} 2852n {vr-0.7m} 2853n {vr-0.6m} 3002n {vr-0.6m} 3003n {vr-0.55m}
+ 3152n {vr-0.55m} 3153n {vr-0.5m} 3302n {vr-0.5m} 3303n {vr-0.45m} 3452n {vr-0.45m} 3453n {vr-0.4m}
+ 3602n {vr-0.4m} 3603n {vr-0.35m} 3752n {vr-0.35m} 3753n {vr-0.3m} 3902n {vr-0.3m} 3903n {vr-0.25m}
+ 4052n {vr-0.25m} 4053n {vr-0.2m} 4202n {vr-0.2m} 4203n {vr-0.15m} 4352n {vr-0.15m} 4353n {vr-0.1m}
+ 4502n {vr-0.1m} 4503n {vr-0.05m} 4652n {vr-0.05m} 4653n {vr} 4802n {vr} 4803n {vr+0.05m} 4952n {vr+0.05m}
+ 4953n {vr+0.1m} 5102n {vr+0.1m} 5103n {vr+0.15m} 5252n {vr+0.15m} 5253n {vr+0.2m} 5402n {vr+0.2m}
+ 5403n {vr+0.25m} 5552n {vr+0.25m} 5553n {vr+0.3m} 5702n {vr+0.3m} 5703n {vr+0.35m} 5852n {vr+0.35m}
+ 5853n {vr+0.4m} 6002n {vr+0.4m} 6003n {vr+0.45m} 6152n {vr+0.45m} 6153n {vr+0.5m} 6302n {vr+0.5m}
+ 6303n {vr+0.55m} 6452n {vr+0.55m} 6453n {vr+0.6m} 6602n {vr+0.6m} 6603n {vr+0.7m} 6752n {vr+0.7m}
+ 6753n {vr+0.9m} 6902n {vr+0.9m} 6903n {vr+1.2m} 7052n {vr+1.2m} 7053n {vr+1.6m} 7202n {vr+1.6m}
+ 7203n {vr+2.2m} 7352n {vr+2.2m} 7353n {vr+3m} 7502n {vr+3m} 7503n {vr+3m} 7652n {vr+3m} 7653n {vr+2.2m}
+ 7802n {vr+2.2m} 7803n {vr+1.6m} 7952n {vr+1.6m} 7953n {vr+1.2m} 8102n {vr+1.2m} 8103n {vr+0.9m}
+ 8252n {vr+0.9m} 8253n {vr+0.7m} 8402n {vr+0.7m} 8403n {vr+0.6m} 8552n {vr+0.6m} 8553n {vr+0.55m}
+ 8702n {vr+0.55m} 8703n {vr+0.5m} 8852n {vr+0.5m} 8853n {vr+0.45m} 9002n {vr+0.45m} 9003n {vr+0.4m}
+ 9152n {vr+0.4m} 9153n {vr+0.35m} 9302n {vr+0.35m} 9303n {vr+0.3m} 9452n {vr+0.3m} 9453n {vr+0.25m}
+ 9602n {vr+0.25m} 9603n {vr+0.2m} 9752n {vr+0.2m} 9753n {vr+0.15m} 9902n {vr+0.15m} 9903n {vr+0.1m}
+ 10052n {vr+0.1m} 10053n {vr+0.05m} 10202n {vr+0.05m} 10203n {vr} 10352n {vr} 10353n {vr-0.05m}
+ 10502n {vr-0.05m} 10503n {vr-0.1m} 10652n {vr-0.1m} 10653n {vr-0.15m} 10802n {vr-0.15m} 10803n {vr-0.2m}
+ 10952n {vr-0.2m} 10953n {vr-0.25m} 11102n {vr-0.25m} 11103n {vr-0.3m} 11252n {vr-0.3m} 11253n {vr-0.35m}
+ 11402n {vr-0.35m} 11403n {vr-0.4m} 11552n {vr-0.4m} 11553n {vr-0.45m} 11702n {vr-0.45m} 11703n {vr-0.5m}
+ 11852n {vr-0.5m} 11853n {vr-0.55m} 12002n {vr-0.55m} 12003n {vr-0.6m} 12152n {vr-0.6m} 12153n {vr-0.7m}
+ 12302n {vr-0.7m} 12303n {vr-0.9m} 12452n {vr-0.9m} 12453n {vr-1.2m} 12602n {vr-1.2m} 12603n {vr-1.6m}
+ 12752n {vr-1.6m} 12753n {vr-2.2m} 12902n {vr-2.2m} 12903n {vr-3m} 13052n {vr-3m} 13053n {vr+1m}
+ 13202n {vr+1m} 13203n {vr+1m} 13352n {vr+1m} 13353n {vr+1m} 13502n {vr+1m})
rout src_p inp 50
cout inp 0 10p

* CMP_REF from the tester through 1 kohm
vref ref_s 0 {vr}
rref ref_s inn 1k

xdut inp inn clk out ibcmp en vcc 0 comparator
xld out cmp_out vdd12 vccl 0 level_down
cbridge cmp_out 0 20f

.control
save time v(vcc) v(vdd12) v(cmp_clk) v(clk) v(out) v(cmp_out) v(inp) v(inn) v(src_p) v(ref_s) i(vcc)
tran 0.1n 13.6u 0 0.5n
linearize v(vcc) v(vdd12) v(cmp_clk) v(clk) v(out) v(cmp_out) v(inp) v(inn) v(src_p) v(ref_s) i(vcc)

* sample index of a time t on the uniform grid: floor(t / grid + 0.5)
let grid = time[1] - time[0]
let period = floor(150n / grid + 0.5)
let strobes = 90
let first_up = 13
let first_down = 50
let first_off = 88
let half = v(vcc)[0] / 2
let logic_half = v(vdd12)[0] / 2
let input = v(inp) - v(inn)
let applied = v(src_p) - v(ref_s)

let wrong = 0
let decision_ns = 0
let path_ns = 0
let kick_peak_mv = 0
let kickback_residue_mv = 0
let up_trip = 1
let down_trip = -1
let previous = 1
let k = 0
while k lt strobes
  let edge = floor((100.1n + k * 150n) / grid + 0.5)
  let read_at = edge + floor(49n / grid + 0.5)
  let next_at = edge + period - floor(1n / grid + 0.5)
  let high = v(cmp_out)[read_at] gt logic_half
  let held = v(out)[next_at] gt half
  let over = applied[edge]
  let expect = over gt 0

  * decisions as the trim logic reads them, and as held until the next strobe
  if (k lt first_up) or (k eq first_off - 1)
    if high ne expect
      let wrong = wrong + 1
    end
  end
  if (k lt first_up) and (held ne expect)
    let wrong = wrong + 1
  end

  * trip points of the two ramps, halfway between the two values around the first change
  if (k gt first_up) and (k lt first_down) and (up_trip eq 1) and high
    let up_trip = (over + applied[edge - period]) / 2
  end
  if (k gt first_down) and (k lt first_off) and (down_trip eq -1) and (high eq 0)
    let down_trip = (over + applied[edge - period]) / 2
  end

  * clk to out, and CMP_CLK to CMP_OUT, wherever the decision changes
  if (k lt first_off) and (high ne previous)
    let clocked = v(clk)[edge, read_at] lt half
    let changed = (v(out)[edge, read_at] gt half) ne previous
    let delay = 1e9 * grid * length(changed) * (1 - mean(changed) - mean(clocked))
    if delay gt decision_ns
      let decision_ns = delay
    end
    let changed = (v(cmp_out)[edge, read_at] gt logic_half) ne previous
    let delay = 1e9 * grid * length(changed) * (1 - mean(changed))
    if delay gt path_ns
      let path_ns = delay
    end
  end
  let previous = high

  * input error against the sources, peak after the strobe and residue before the next one
  let kick_end = edge + floor(10n / grid + 0.5)
  let error = input[edge, kick_end] - applied[edge]
  let peak = 1000 * vecmax(abs(error))
  let residue = 1000 * abs(input[next_at] - applied[next_at])
  if k lt first_off - 1
    if peak gt kick_peak_mv
      let kick_peak_mv = peak
    end
    if residue gt kickback_residue_mv
      let kickback_residue_mv = residue
    end
  end
  let k = k + 1
end

* out low while disabled
let disabled_from = floor(13.23u / grid + 0.5)
let disabled_to = floor(13.599u / grid + 0.5)
if vecmax(v(out)[disabled_from, disabled_to]) gt 0.1 * half
  let wrong = wrong + 1
end

let offset_mv = 1000 * (up_trip + down_trip) / 2
let hysteresis_mv = 1000 * (up_trip - down_trip)
let wrong_decisions = wrong

* supply current, enabled over one strobe cycle and disabled
let on_from = floor(7.6u / grid + 0.5)
let off_from = floor(13.4u / grid + 0.5)
let supply_ua = -1e6 * mean(i(vcc)[on_from, on_from + period])
let disabled_ua = 1e6 * abs(mean(i(vcc)[off_from, off_from + floor(100n / grid + 0.5)]))
print offset_mv hysteresis_mv decision_ns path_ns kick_peak_mv kickback_residue_mv wrong_decisions supply_ua disabled_ua
.endc
.end
