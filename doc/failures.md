# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

## Detector midpoint on the stage bias line

The chain's detectors first took their third base straight from the stage bias line. With no input the sum
still carried 44 uA, about 1.3 dB of intercept at 20 mV/dB and drifting with beta. Cause: each stage input is fed
through 20 kohm, and the cell's base current drops 13 mV across it, so the middle device of each detector sat 13 mV
above the signal bases. Fix: every detector after a cell takes its third base from a 10 kohm + 10 kohm midpoint
between its two signal bases. The standing sum fell to -0.5 uA (chain operating point at tt, schematic).

## Chain cell gain at the planned tail current

At a 0.8 mA tail the chain's cell had 9.1 dB of gain at 2.4 GHz, measured at the next stage's input (chain AC run
at tt, schematic), and the law bent below -50 dBm. Cause: emitter and base resistance of the Nx = 4 pair and the
coupling loss take about 2 dB off the ideal g_m R_L. Fix: the replica's input is set so that the loop settles near
0.92 mA, where the cell has 10.3 dB.

## CPU time of an RF reading

A 20 ns transient of the whole circuit took 45 s of CPU at typical with 20 ps steps, about 37 CPU-minutes an RF
microsecond, against the plan's 2. Each sg13_hv device (PSP through OSDI) costs about 25 us a Newton iteration, and
the first top level held about 380 of them, 168 in the level shifters alone. Fixes: the twelve static code pins got
a six-device level shifter, the output amplifier went from 86 to 53 devices, the step went to 40 ps (10 points a
carrier cycle, 0.6 % less detector current than at 20 ps, the same in every bench), and the output pole moved from
3 MHz to 17.5 MHz. A reading is given 150 ns to settle and is averaged over 30 ns, although the output amplifier's
step response reaches 1 mV only after 120 to 190 ns, so a full-scale reading can still carry a few mV of tail.

## Whole-circuit operating point

The whole circuit found no operating point: Newton, gmin stepping, source stepping and the default transient
operating point all failed after five minutes, naming npn13G2 instances in the bias core, the copy cell or a
detector. The blocks alone converged. Cause: bistable latches (the comparator's hold latch) and npn13G2 devices that
start at zero current with self-heating on. Fix: every whole-circuit deck reaches its operating point by ramping
the supplies (ngspice `optran 1 0 0 5n 6u 2u`) and then checks BIASN and the stage bias before it reads anything.
A 10 ns ramp step still failed at typical, so 5 ns is used.

## Transient stop at 0 dBm

The chain run at 0 dBm stopped 20 ns in with "timestep too small" at the bias core's npn13G2 (trapezoidal
integration, 40 ps steps). A 20 ps step or gear integration both finished; gear at 40 ps costs the same as
trapezoidal, so every simulation now uses gear. The decks also check that each transient reached its end, since a
stopped run still leaves a partial plot that a measure can read.

## Replica samples without an operating point at fast

22 of 30 mismatch samples of the replica bench found no operating point at the fast corner. Nodesets broke the
nominal run. Fix: the bench ramps VCC and reads the loop at 5 us; one sample still stopped at 1.9 us with
"timestep too small" until the step was limited to 5 ns.

## Replica bench: PTAT source in braces

A bench current source of `{100u*(temper+273.15)/300.15}` stopped ngspice with "Undefined parameter [temper]",
because braces are evaluated when the deck is read. Fix: a B-source with `temper` in its expression.

## Error amplifier: cascode bias and bandwidth

- At slow the copy sat 0.71 % off the divider. The cascode bias came from an rhigh drop that grew at -40 C and wcs
  to a 0.66 V fold drop, so the output cascode was near triode. Fix: a long PMOS diode (4u/6u) that tracks the
  cascodes' gate-source voltage.
- The first unity-gain frequency was 0.89 MHz, since BIASN carries about 2.4 pF of chain gate filters and the pairs
  sit at 126 mV differential. Fix: 56 uA tails, input W/L of 27 and 0.2 pF of cap_cmim, for 2.0 to 2.5 MHz.
- Slew was 14 uA because the sourcing fold node collapsed with 8 uA in the cascodes. Fix: 72 uA fold sources.
- That fix put a PMOS cascode in triode at slow (copy error 1.59 %), since the stacked-diode output mirror rose to
  2.1 V at -40 C. Fix: mirror devices of 40u/10u and 40u/2u.

## Bias block

- The PTAT core ran at 2.3 uA instead of 10 uA because one core NMOS drain was left on a floating node.
- The PTAT and bandgap currents moved 3 % and 1.6 % with VCC, since one core NMOS drain followed VCC. A cascode
  gated from a tap above the other core diode brought this to 0.11 % and 0.39 %.
- The bandgap current rose 4.9 % over temperature with R2 too large against rppd's positive coefficient. R2 went
  from 185 um to 130 um and R3 was rescaled, for +-0.14 %.
- vstg moved 9 mV under load at fast because an oversized mirror device pushed the follower out of saturation;
  20u/1u brought that to 1.5 mV.
- The vstg follower had 14 to 46 degrees of phase margin. 4.5 pF with a 10 kohm zero on its internal node gives at
  least 66 degrees.

## Comparator decisions alternating

The first comparator's decisions alternated whatever the input. The hold latch loaded the two latch outputs
unequally depending on its stored state, and the preamplifier gain was only 3.5. Equal inverters on both latch
outputs, a NAND hold latch and a 100u/2u input pair fixed that at the block level, but that comparator still
failed in its real surroundings: driven like the trim search (CMP_REF through 1 kohm, VOUT from 50 ohm with 10 pF,
the strobe through level_up), it decided high at every step from -3 mV to +3 mV and put 105 mV of kick on its
inputs (comparator bench at tt, schematic). That is the path error behind the search that kept bits with VOUT
below CMP_REF. The comparator was rebuilt:

- Without cascodes the latch's clock edge pulled the preamplifier outputs down by 130 mV, and the kick moved
  CMP_REF's pin by 7 mV during the decision, while VOUT's low impedance held still: 0.55 mV of offset. PMOS
  cascodes between the pair and its loads, gates on ground and wells on VCC, brought it to 0.025 mV. With the
  wells on their own sources the drain junction coupled the kick back in (0.2 mV).
- Set devices 1 um wide on the latch outputs loaded them by the held state, for -0.3 mV of hysteresis.
  Minimum-size devices give -0.1 mV. Moving their sources to the opposite output fed the held node back into the
  latch (+1 mV, 12 wrong decisions).
- After a +200 mV decision, a -1 mV one came out high, since the internal node of the input device that was off
  stayed at its precharge level. An equalising device across the two internal nodes during reset fixed it.
- An ideal 10 uA bias source stopped the run with "timestep too small" at ibcmp, as the old bench did. The bench
  feeds the bias from a PMOS mirror, as the bias block does.
- A trapezoidal run stopped exactly where a VOUT step of the bench fell on a clock breakpoint. The bench moves VOUT
  2 ns after the strobe falls.
- 5 of 30 mismatch samples at tt stop with "timestep too small" about 6 ns after a strobe, reported at the bench's
  bias node. The cause is not found; the nominal runs at all three corners are clean under gear and trapezoidal
  integration.

## Output amplifier

- The loop could not be opened from outside, since the summing node and the op amp's input were one net. The
  amplifier is now a wrapper around a core with the inverting input on its own pin.
- The uncascoded bandgap copy that makes V_REF moved it by 14.7 mV over 2.7 to 3.6 V (0.2 dB at the output). An
  NMOS cascode from the op amp's tail node brought this to 1.5 mV.
- With the steering device's gate on the op amp tail, a high bit lifted the shared drain to 2 V and the device
  conducted back into the summing node, so the ladder sank 21 uA instead of 32 uA.
- The first amplifier settled to 1 mV 120 to 190 ns after a full step, so a reading needed 150 ns. The rebuilt one
  settles within 70 ns at every corner (outstep bench, schematic). On the way:
  - C_F cut from 1.5 to 0.8 pF on the old op amp rang, since a smaller C_F needs about twice the op amp's
    bandwidth.
  - The output PMOS biased from the master gate line through one 200 kohm carried the output swing back through
    the boost capacitor and moved V_REF by 0.5 % for 150 ns. Two 200 kohm with 1 pF to VCC between them fixed it.
  - A two-device intercept ladder (PMOS switch and sink) kicked the shared gate line by 36 mV when the MSB came
    out of triode, and VOUT overshot 120 mV. A dump NMOS on bits 3 to 5 keeps those sinks conducting.
  - Sink units of 0.5u/4u recovered their gate line in 20 ns and MSB steps took 72 ns; 0.5u/1.5u units fixed it.
  - Cc of 0.5 to 0.6 pF settled faster at slow but left 35 to 42 degrees of phase margin at fast.
  - A wider output NMOS (80u) gave 5.2 mV of systematic offset.
- V_REF's 0.2 us time constant kept VOUT moving long after EN. It now takes 30 uA into a third of the old
  resistor with 0.22 pF, about 11 ns.

## Chain enable path

The detector tails took their gate through 100 kohm and 1.5 pF, so they turned on after the fold sources during a
VCC ramp. After EN that delay and the filter before it kept the chain's output current creeping for over 1.2 us.
Only the 100 kohm filter removed still left the line 16 % low at 0.5 us, since the reference diode (about 47 kohm
at 10 uA) charged the remaining 2.3 pF. The tails, the fold sink and the cascode sink now take their gate straight
from the diode, and the chain's currents settle about 0.3 us after EN. At slow the fold nodes dip to 1.25 V for a
moment after EN and the detector junctions conduct briefly, with at most 1.19 V of VCE. An 80 uA fold reference
with a 50 kohm tail filter, and a 40 uA reference with it, each stopped a start-up run with "timestep too small"
in the bias core; those were dropped.

## Bias block and error amplifier rebuilt for enable

The bias block became a current-mode bandgap whose core current is the flat bandgap current, so the
voltage-to-current converter, its transistor and gate lines are gone (72 to 35 MOS). The error amplifier got
degenerated tails and fold sources with small gates and resistor-set cascode gates (44 to 23 MOS). On the way:

- A start-up NMOS from EN into the core could not lift vbn to about 1.9 V at slow, and the core stayed off. A
  PMOS injector fed from EN, released by the PTAT line, replaced it.
- A kick that pulled vbp to ground made the currents overshoot 16-fold (2u/1u) or start in 300 ns (0.5u/20u).
  About 20 uA into vbn does neither.
- The current-mode core has a positive loop gain of about 0.5, which slowed its gate lines to about 2 MHz. Short
  PMOS gates and 20 uA a branch settle the bias to 1 % 100 to 200 ns after EN.
- 1000 um2 fold sources put 4 pF on their gate line, the tails came up first, the fold nodes collapsed to 1.46 V,
  and BIASN started 0.9 us after EN. Degenerated 170 um2 fold sources and a 100 kohm tail-gate delay fixed it.
- 0.3 V of fold degeneration left the output cascode in triode at slow (45.7 dB of DC gain); 0.2 V with a fold W/L
  of 60 gives 76 dB.
- Faster loops settled worse: input pairs at W/L 20 switched hard while slewing and BIASN overshot 19 mV (690 ns),
  and 0.1 pF of compensation overshot 9 mV (611 ns).

## Trim search

- Icarus without a timescale ran the search in 1 s units, so nothing happened in the cosimulation. A timescale file
  is compiled ahead of the RTL.
- An adc_bridge with separate low and high thresholds gives X during each clock edge, and Icarus counted 0 to X and
  X to 1 as two rising edges, so the search advanced twice a cycle and found 31 instead of 37. One threshold at half
  of VDD12 fixed it.
- A half step of offset in the intercept ladder does not make the search round: a constant is absorbed like any
  other offset, and the search still ends 0 to 1 step above the reference. The trim procedure now sets CMP_REF half
  a step below 1.000 V instead.

## Start-up: stage bias line at half the supply

During a 1 us VCC ramp the chain's devices saw 2.48 V collector to emitter (startup bench at tt, schematic). The
stage bias follower could only source current, and the 10 pF on cell 1's AC ground held vstg near VCC/2, so every
stage base sat low while the collectors followed VCC. Fix: a `ready` line in the bias block holds vstg at VCC through
a PMOS until the bandgap mirror runs, and a small copy presets the follower's gate near its running level. A first
version that grounded that gate instead emptied its 4.5 pF and gave a 770 ns dip.

## Start-up: replica loop 2 us late

BIASN stayed near 0 V until about 3.5 us after the ramp started. The error amplifier's fold-source gate carries
about 10 pF and was charged by 10 uA, so the tails turned on before the fold sources, the fold nodes fell to 0.08 V,
and they recovered on 16 uA of surplus current. Fix: a start-up path puts four times ibea into the tail gate line
and pulls the fold-source gates down until the fold sources carry more than the tails. Both are gated by ibea, so
nothing moves before the bias runs. The fold current went to 86 uA so that one side's 84 uA of slew current no
longer starves the output mirror (BIASN had overshot 13 %); 100 uA moved the copy error at slow from 0.10 % to
0.73 %.

## Start-up: detector collectors into saturation

With the start-up fixed, cell 2 still saw 1.57 V at typical. The fold-source gate slewed on 10 uA while the
detector tails turned on within 6 ns, so the fold nodes dropped to 1.46 V, the detectors' base-collector junctions
conducted and pulled the stage inputs down through their bias resistors. Fix: the fold reference runs at 40 uA
(ratio 8 instead of 32), and the detector tails take their gate through 100 kohm and 1.5 pF, so they turn on after
the fold sources. The largest VCE during the ramp is now 1.17 V at typical and 1.22 V at slow.

## Noise floor integrated on the input side

The first noise bench integrated the input-referred noise density and read -30 dBm. Out of band the chain has
almost no gain, so the input-referred density there is huge and swamps the integral. Fix: the output noise at the
last detector's input is integrated and divided by the chain's gain at 2.4 GHz (-62.9 dBm at typical, a .noise
estimate).

## Whole-circuit operating point at the fast corner

At ff with bcs passives, 3.6 V and 85 C the supply-ramped operating point (`optran`) failed at once: every node
turned NaN and ngspice named the bias core's npn13G2. It failed with ramp steps of 1 ns to 5 ns, ramps of 0 to 4 us,
gmin and source stepping first, rshunt or gmin alone, and with self-heating off in the bias devices. A plain
transient that ramps the supplies from 0 V reached the state (VOUT 0.4212 V). Fix: every whole-circuit bench now
runs that ramp as its own transient (gear, held until VOUT moves less than 0.3 mV over 200 ns), writes
the last state with `wrnodev`, and starts its carrier run from it through `.ic`. The operating point with every
node held at its `.ic` value converges at all three corners, and the noise bench uses the same values as
`.nodeset` (-62.1 dBm at fast, a .noise estimate). Starting with `uic` instead failed at the first step, since the
devices' internal nodes are not in the state file and start at 0 V.

## Trapezoidal integration at the fast corner

With bcs HBT models at 85 C, every trapezoidal carrier run of the chain stopped between 100 and 305 ns with "The
temperature limiting function received NaN" and "timestep too small", the trouble reported at D5's middle device
(chain readings at fast, schematic). It stopped at 30 ps and at 20 ps, with the trapezoidal damping option xmu at
0.4 and 0.3, with reltol 3e-4, and with D5's middle pair drawn as one Nx = 2 device. With self-heating off in the
detectors only, the stop moved to the dummy cell's pair, so no single device causes it. The waveforms up to the
stop are ordinary (stage inputs swinging 0.29 V, fold nodes and BIASN steady). Gear integration at 10 ps finished
the same run (steps within 6.5 % of 200 mV, VCE at most 1.14 V) at 2.3 s of CPU a nanosecond, about 2.7 times the
trapezoidal cost at typical. Hot bcs carrier runs therefore use gear at 10 ps, which read 1.4 mV below
trapezoidal integration at 10 ps in the convergence run of the design review. The cause inside the device model
is not found. `.option klu` was tried for speed and failed at once with "out of memory".

## Trapezoidal integration in the supply ramp

The first ramp ran with trapezoidal integration at 5 ns steps and stopped at 0.68 us at typical with "timestep too
small" at a chain cell's npn13G2, whose self-heating node had turned NaN. The ramp runs with gear integration; only
the carrier runs use trapezoidal integration, at 30 ps.

## Output amplifier start-up in the whole circuit

The rebuilt output amplifier met its settling and phase-margin goals in its block bench, but in the whole circuit
V_REF stayed near 0 V until 1.5 us after the supply ramp and then crept by 12 mV over another microsecond, so the
hold phase of the chain bench at typical took a stuck VOUT of 0.11 V for settled. The master mirror's cascode
took its gate from the op amp's tail, which only rises with V_REF, while V_REF is made from the master: a loop
that starts slowly. Its gate is now a diode stacked on the bandgap input, which starts with the bias. The creep
came from the output PMOS's bias filter, which hung on the master line and charged through it; that PMOS now has
its own diode (two MOS, two passives fewer). V_REF is then steady by 1.5 us at all three corners (supply ramps in
a scratch copy of the chain bench's hold run, schematic).

## Supply current with VDD12 absent

The startup bench's case with VDD12 at 0 V read 12.6 uA at typical and 22 uA at slow against 10 uA, once the
output PMOS had its own bias diode: with EN low nothing biases that diode, and the 28-finger PMOS leaked from its
floating gate. A small PMOS now pulls its gate to VCC while EN is low (0.02 uA at slow in a scratch copy of the
startup run).

## Ramp stops in the bias core and the copy cell

The same netlist change that starts the output amplifier made the typical ramp stop at 0.45 us with "timestep too
small" at the bias core's Q1, whose self-heating node turned NaN while it started from zero current; a 2 ns step or
a 1 us ramp ran through. In the next CI run the slow corner's ramp of the trim bench stopped the same way at the
copy cell. Which npn13G2 stops, and whether, moved with every change of the netlist, so every ramp now runs at 1 ns
steps (twelve ramps of the CI run at all corners rerun that way went through, about 30 s of CPU more each). The
startup bench judges the start-up itself.

## VCE while the supplies ramp with EN low

With EN low, a ramp of VCC and VDD12 from 0 V in 0.3 us gave cell 1's pair 1.61 V collector to emitter at typical
and 1.59 V at slow (enable bench, ramp before EN, schematic), above the 1.5 V limit; the startup bench ramps with
EN high and never showed it. The bias block holds the stage bias line at VCC through a PMOS gated by its run node
until the core starts, but with EN low the PTAT gate line lags VCC, its mirror pulls run up with the supply, and
the line lagged VCC by 0.75 V, with the cell's emitters following its bases down. A PMOS gated by EN now holds the
line at VCC while EN is low: 1.19 V at typical in a scratch copy of the ramp. The row vce_ramp_off keeps the case.

## Replica sample without an initial point

One of 30 mismatch samples of the replica bench at typical stopped at its initial time point ("timestep too small"
at the copy cell), once the error amplifier was rebuilt. The bench's PTAT and error-amplifier currents were at full
value from time 0 while VCC started at 0 V, so they forward-biased the copy cell with no supply. They now ramp with
VCC, as the bias block's outputs do, and all 90 samples give a figure.

## Bench faults met in the CI run

- The idd bench read its idle current in one transient and used it after a second one, which makes a new plot, so
  the figure was missing ("no such variable"). The idle reading is now kept in a variable before the second run;
  a run of the bench at tt afterwards gave 8.33 mA.
- The first trim runs started ngspice without the kit's start-up file and with PDK unset, so the PSP and r3_cmc
  models did not load and the operating point failed. The trim script now writes the kit's start-up file into its
  run folder and sets PDK. Its search through d_cosim also ran past signoff's default 30 minutes, so the bench
  has a 110-minute limit.
- The enable bench used `pin_dbm` only inside an expression, and signoff refused it for never using `{pin_dbm}`.
  The deck now reads it as `.param pin_level={pin_dbm}`.
- The first trim search through the new benches measured each strobe with `find v(vout,cmp_ref)`, which a measure
  does not accept, so a 30-minute run ended without its decisions. The difference is now a vector of its own, and
  tests/test_wholecircuit.py runs that measure on a deck of known shape.
- The own row vce_ramp_off first had no `at` levels, so signoff ran the enable bench once more without an input
  level and the bench failed on the missing SIGNOFF_PIN_DBM. The row now shares the enable runs at -50 and -10 dBm.
- The enable bench first held its disabled ramp until VOUT stopped moving, but with EN low VOUT only leaks, and
  every run failed at 3 us. With EN low the hold now ends at its first check.
- The enable run at fast and -10 dBm hit signoff's 40-minute limit at 1.03 us of 1.2 us while it shared the cores
  with other runs; the limits of the chain, enable and trim benches were raised to 60, 100 and 90 minutes.

## Slope drift over temperature

After the 27 C trim the slope read 18.59 mV/dB at the slow corner and 20.81 at the fast one (CI run of ab3e211),
about -7 % and +4 % against the 2 % of drift budgeted. Detector sums at 2.4 GHz with the chain, bias and replica
on their own (ss and tt at -40, 27 and 85 C, 2.7 and 3.3 V) split it up:

- The detector tails lost 5.8 % of their current at -40 C and gained 2.6 % at 85 C against the 10 uA reference.
  The tails were single 4u/2u devices mirrored from a 1u/2u diode, and the kit's model gives the two widths
  different temperature behaviour. A mirror check of 28 units of 1u/2u against 7 of them moved 0.2 % over the
  range. The tails, the fold sink and the cascode diode are now built from the reference's unit, at 1u/4u, since
  at 1u/2u the tail current still moved 2.5 % a volt of VCC through channel-length modulation (1.1 % at 1u/4u).
- The bandgap current was flat, so the slope followed R_F's 170 ppm/K. R2 is now shorter (203 um to 185 um), so
  the bandgap current times an rppd resistor stays within 0.25 % from -40 to 85 C at tt, ss and ff, and the output
  mirrors are narrower (20 um to 18.75 um) to keep their currents.
- With the tails at their planned 40 uA the slope at codes 32 was 21.9 mV/dB. R_F is 8.8 % shorter and the offset
  source four units larger, which gave 20.00 mV/dB and +0.10 dB at tt.

Whole-circuit readings at -40 and -20 dBm with codes at 32, same process at 27 C and 3.3 V against the corner's
temperature and supply, moved the slope -1.2 % (ss, -40 C, 2.7 V) and +0.1 % (ff, 85 C, 3.6 V), and the intercept
+0.14 dB and -0.15 dB. These were scratch runs on the committed circuit with the earlier copy cell, not a
committed bench; the trim bench at each corner is the record.

## Copy cell rebuilt as a scaled array

- The first scaled copy had one long rppd device a load. Its share of contact resistance (tc1rc -950 ppm/K against
  170 ppm/K of sheet) is smaller than R_L's, so it drifted 1 % against R_L from 27 to 85 C and moved the chain
  cell's gain by -0.13 dB. Each load is now ten units of R_L's own length in series, which track R_L within 0.01 %
  at every corner and temperature.
- The replica bench first read the chain cell's gain 200 ns after its probe step, which took in about 0.3 dB of the
  pair's own heating (thermal time constant about 5 ns) that the carrier never sees. The step is now read 0.2 ns
  after a 20 ps edge.
- Hold and reversal switches with hysteresis and 1 ns edges stopped the replica bench at slow with "timestep too
  small". The switches have no hysteresis, 10 ns edges and 10 Gohm off.
- A replica transient that stopped early left its figures empty while the deck exited normally. The bench now
  fails unless the transient reached its last time point.
- With Nx = 4 the chain cell drifted -0.032 dB from its 27 C gain at -40 C (replica bench, chain_cell_drift_db),
  against 0.03 dB a stage. Nx = 8 halves the pair's emitter-resistance share and gives -0.012 dB at slow and
  -0.014 dB at fast. The 2.4 GHz gain it costs was recovered through the divider tap (unit 3.34 um to 4.58 um,
  10.00 dB in the a0cell bench at tt), which raised the chain tail from 0.77 to 0.92 mA.

## PTAT current mismatch

The a0cell bench under 30 mismatch samples at tt gave 8.53 to 11.56 dB (0.73 dB sigma) against 9.5 to 10.5 dB, with
the divider's inner tap between 34 and 84 mV. The divider current came from the bias block's PTAT line, which had
19 % sigma over 30 samples (bias block alone, tt). The core's PMOS mirror carried the whole bandgap current (21.6
uA), so 1 % of mirror mismatch became 5 % of its 6.5 uA PTAT part, and Q4, one instance copying Q1, added about
14 %. The chain cell's gain moves about 0.045 dB a percent of divider current at the present tap.

The PTAT current now has a core of its own: eight Nx = 1 instances against 24 Nx = 10 instances with R1 in their
emitters, the first at twice the current through a PMOS mirror, collectors compared through an NMOS pair and one
follower driving both bases. R1 carries V_T ln 60 (about 106 mV), so mirror errors enter divided by ln 60, and the
npn13G2 mismatch averages over 32 instances. The PTAT outputs are MOS copies of that line, and the bandgap core
takes a PTAT share from it. Over 30 samples the PTAT outputs have 1.6 % and 1.2 % sigma and the bandgap outputs
1.5 % (was 4 %); the a0cell bench gave 9.47 to 10.26 dB (0.18 dB sigma). Start-up and the enable step are within
40 ns of before at every corner (startup and enstep benches before and after, scratch copy of the tree).

- At ff, 85 C with EN low, leakage floated the new follower's gate to 0.7 V and it drew 2.3 uA through the disable
  device. An NMOS switch gated by EN in the follower's drain brings the off current to 3 nA.
- The first sizing (PTAT PMOS at L = 5 um, 8u/8u NMOS mirror) settled to 5 % about 640 ns after EN, against about
  240 ns for the old core, since the kick released as soon as the PTAT line moved and the large gates then charged
  from about 10 uA. L = 2 um PMOS and 4u/4u NMOS fixed it, at 1.6 % sigma instead of 1.2 %.
- A cascode on the bandgap core's PTAT share improved its supply rejection to 0.01 % but moved it -0.32 % at ss and
  -40 C, so that device has none.

## Layout of the core

- KLayout's mirror flag flips about the x axis, so the A/0 cell's second npn13G2 came out upside down and LVS found
  inn and outp shorted. It is now placed with a 180 degree rotation and the mirror, a flip about the y axis. The
  planted layout fault puts the old placement back.
- A one-cut via stack left its inner metals as 0.29 x 0.2 um islands, under the minimum area of Metal2 to Metal4.
  Each inner layer now gets a 0.76 x 0.2 um pad, 0.25 um clear of an npn13G2 emitter strap.
- The npn13G2 emitter strap is centred 7.5 nm below the device origin, so vias on it fell off the 5 nm grid (1152
  Via2 and 192 Metal3 errors). Via and wire centres are rounded to 10 nm.
- The copy cell's degeneration string reached the tail's source bar with a straight strap that missed the bar, and
  LVS found src open. An elbow joins them.
- The generated VCE probes of the startup bench still listed the old copy cell, so `make build` stopped on
  "benches/startup.sp is out of date" until `make probes` regenerated them for the 256-device array.
- With the copy array inside a ring of 68 shorted dummies, the extracted copy cell made a whole-circuit carrier run
  cost 61 % more CPU time than with the schematic (150 ns at tt from a settled state: 230 s against 143 s; the same
  extraction without the dummies took 143 s). Each row of the array holds one side, so the dummies at the row ends
  guarded both sides alike; only the top and bottom rows, both on side A, need them. The array then kept a dummy
  row above and below (32 devices). Those rows came out floating (their Metal1 no longer reached the ground rail,
  and LVS drops a shorted dummy on any net), and they still raised a 150 ns carrier run at tt from 89 s to 130 s.
  Each shorted dummy costs four to five working devices' CPU time. The array now has no dummy devices, and its
  row order ABBABAAB gives each side one of the two edge rows.

## CPU time of the copy array

With the 128-a-side copy array the trim bench's search at slow and fast took about 1800 CPU-s against about 700
before, and the whole trim bench 2221 and 2345 CPU-s (trim runs of commit c323f78, schematic), which would have
left CI over its 60 minutes once the extracted cells were in. A 150 ns carrier run at tt from a settled state
took 70.5 s with the old four-a-side copy, 92.5 s with 64 a side and 142.5 s with 128 a side, so each npn13G2
costs about 13 us at every Newton iteration, and the shorted dummies about four times that. The copy now has 64
Nx = 1 instances a side. The replica bench with 30 samples gave 0.53 %, 0.55 % and 0.55 % sigma of the copy's own
gain at tt, slow and fast (worst -1.65 %), inside the 1 % budget.

## Misses at the crossings

The block benches at the four crossings (doc/crossings.md, schematic, no mismatch) found two blocks that miss,
neither mended yet, both in signoff/pending:

- Error amplifier at ff, 85 C and 2.7 V: 17.7 dB of DC loop gain against 72 to 82 dB everywhere else. BIASN must
  reach 2.19 V there, while the output cascode's source sits at 2.22 V, so the cascode is in triode. The copy's own
  gain reads -0.8 % and the chain cell drifts -0.087 dB from its 27 C gain. BIASN rose by about 0.1 V when the chain
  tail went from 0.77 to 0.92 mA.
- Start-up at ss, -40 C and 3.6 V: 1.56 V collector to emitter at cell 3, 74 ns after VCC reaches 3.6 V, against
  1.5 V. The stage bias dips about 0.6 V below VCC while BIASN is still at 1.3 V of its final 1.76 V, so the
  emitters follow the bases down while the collectors stay at VCC.

The intercept-code step from 32 to 0 at SLP = 63 settles in 74 and 77 ns at the passive crossings against the 70 ns
of the simulation budget; the cause is not found. On the circuit before the PTAT core was rebuilt, several runs stopped
with "timestep too small" (det at 85 C with bcs HBT, startup and enstep at ss with bcs passives, enstep at cold and
high supply, the comparator at ff with wcs passives) and ran through with reltol 1e-4, so those are numerical; the
enstep and startup stops were gone with the new core. The det bench read a stopped level as 0 uA and went on, and
only the simulator's error text voided the run; it now fails when a level's transient stops early.

## Planted circuit fault after the layout

The CI run of commit f332f6e ended in SIGNOFF FAIL on one item: the planted fault that shortened a copy load by a
unit was not caught. Once the copy cell is drawn, every bench simulates its extraction, so a patch to
spice/copy_cell.sp no longer reaches the simulation, and the layout script refuses a load string with a dangling
unit. The patch also no longer applied after the array was halved. The circuit fault is now a slip in the error
amplifier, which is not drawn: one fold-source resistor typed 86.5 um instead of 89 um, which puts the copy's own
gain 4.0 % high at tt (replica bench on a patched copy of the tree).

## Replica bench printing a constant

At tt the replica bench printed chain_cell_drift_db = 0, since its 27 C reference run is the corner run itself; no
row read it, but it was a figure that could not fail. The bench now prints the drift only where a second run at
27 C was made (slow and fast).

## Shorter enable runs

To cut the enable bench's CPU time (7055 of the 18057 CPU-s of the CI run of commit a77dd79), its carrier run was
made to pause every 50 ns from 0.7 us and stop once VOUT had stayed within 2 mV over 300 ns. At tt and -10 dBm the
trapezoidal run stopped with "timestep too small" at the first resume, 700 ns, on the comparator's bias node; the
gear ramp loop pauses and resumes without trouble at 1 ns steps. A plain shorter run does not serve either, since
VOUT still creeps by 0.9 to 1.4 mV over the last 250 ns of the 1.2 us runs, against the 2 mV flatness that a run
must show. The enable run stays at 1.2 us until that creep is found.

## Model parameters from a sine-driven detector

A detector bench driven by a sine at 2.4 GHz gave I_D 51.6 uA with a 123 mV knee, which put a saturated detector at
45 uA against the 36 uA it carries in the chain: at 2.4 GHz a detector's current depends on the waveform, and a
sine is not what the stages deliver. A law fitted against one stage's waveforms then read up to 73 mV high, since
the model's stages have no bandwidth and its wave gets squarer with every stage. The model bench now reads every
detector's collector currents and each stage's output inside the chain's own transient at twelve levels, and fits
the detector laws against the model's own multi-stage waves. Agreement with the whole circuit is 4.0 mV at tt.

## Model bench read windows

Stepping the carrier level exactly at the end of a read window made the input network's gain read 0.630 instead of
0.469 in the model bench. Its level steps now come 1 ns into the next level. The whole-circuit benches step on the
window's end too, which behind the output pole moves a reading by an estimated 0.2 mV.

## Icarus and SystemVerilog

Icarus 13 does not pass a string parameter from a parent on to a child ("Unable to bind variable"), so the model's
sweep testbench gets the parameter file as a macro and the logic testbench puts the file in its run folder under
the model's default name. `table` and `before` are keywords and were renamed, a ternary between two string literals
pads the shorter with spaces, and a function's own name used as a variable inside an index made vvp stop with an
unresolved functor; each was rewritten.

## First planted model fault

The first model fault tried, the two AC-ground capacitors of the input at a tenth of their side, made D0 respond
mostly to common mode, down to -60 uA at +5 dBm. No tanh^2 law fits that, so the model bench stopped with an error
instead of giving a figure, which is no catch. The fault is now the input coupling capacitor typed 5.2 um square
instead of 52 um, which drops range_db from 57 to 4 dB.

## Flow steps that pass with violations

The stock flow's make exits 0 with routing violations still open (a trial stopped after one router iteration left
30), so flow/flow.py counts the detailed router's violations from its report and log. Its first timing step used
`report_worst_slack -corner`, which this OpenROAD rejects (STA-0562); slacks are read with `sta::worst_slack
-scene`. At 55 % utilization the stock power grid's TopMetal2 straps did not fit the core (PDN-0185), so the flow
runs at 40 %.

## CI over its 60 minutes

The CI run of commit 8ae4b8b was green but took 3950 s on the clock (20417 CPU-s, 5.7 CPU-hours), over the 60
minutes of the simulation budget. signoff starts runs in the order of the locked rows, so the three trim runs, each
about 35 minutes long and the longest chain of runs, waited 10 to 13 minutes behind the chain and enable runs, and
the planted model fault then reran the model bench alone for most of the 618 s of the fault phase. The model bench
now runs the whole circuit's readings beside its block benches, which brought the fault phase to 415 s. Running
signoff/bosun.toml with twelve jobs on the eight cores, so that the trim runs start at once, did not help: in the CI
run of commit e2f18ff the trim runs shared the cores with the rest until the queue drained, every run took more CPU
time for it, and CI took 3821 s and 23223 CPU-s (6.45 CPU-hours, over the budget's 6). `make signoff` is back to
signoff's own job count.

## Model sampling and stage law

With 64 samples over a whole carrier cycle the model's detector average was 3.7 mV (0.19 dB) off the exact
integral. The chain is odd and every detector even, so the model now takes its 64 samples over a quarter cycle, within
0.9 mV of the integral (tests/test_model_icarus.py). The stages' compression differs from A tanh(Gx/A) by up to 5 %
between 50 and 200 mV of output; the detector laws, fitted in the chain, absorb most of it, and the model's stages
have no bandwidth of their own.

## Logic bench tripped by the model's noise

The logic bench's first settling check compared one reading of the model with a later one and failed on the model's
own input noise, about 0.4 mV rms at VOUT. It now averages 8 samples a code and 32 for the late reading, and allows a
quarter of an intercept step.

## Time points of the trim search

The search run of the trim bench took 91,777 time points for 1.06 us at the fast corner, where its 30 ps step asks
for 35,333, and so about 2,100 CPU-s of the trim bench's 2,500. The step sizes were small all through the run, even
in its first 25 ns where nothing digital moves (1,464 points against 840 for the same deck with the logic's A
devices taken out). Cause: ngspice lowers trtol from 7 to 1 wherever an XSPICE A device is present ("Reducing trtol
to 1 for xspice 'A' devices"), and a lone adc_bridge was enough to do it. Fix: the search deck sets xtrtol = 7, the
trtol of every other carrier run. At the fast corner the search took 35,674 points and 1,323 s against 86,135 points
and 2,728 s on the same deck and state, with the same six decisions and the same code (33); each VOUT - CMP_REF at
a strobe moved by 0.5 to 0.6 mV, inside the 2 mV that the convergence rule allows (both runs by hand from the trim
bench's fast run folder, extracted cells, on one host under the same load).

## Slope code change during the search

The trim bench started its intercept search from the state that it had settled with SLP = 32, with the new slope
code applied at the start of the run. A cleared slope bit's switch gate charges through its 0.93 Mohm pull-up into
about 0.55 pF, so R_F settled for about a microsecond while the search ran: clearing bit 5 (SLP 63 to 31) settles
VOUT to 1 mV in 781 ns at tt and 1,113 ns at slow (outstep bench, 213 uA, schematic), while setting it takes 68 to
77 ns. The trim procedure said that every reading waits 70 ns after a code change. Fix: the procedure waits 2 us
after the slope code is applied, and the trim bench settles the circuit again with the new code before the search.

## Replica loop out of range at 85 C and 2.7 V

The loop makes I_T R_L follow V_T, so at 85 C the chain tails carry about 20 % more current while their mobility
falls, and BIASN rose to 2.27 V at tt (2.31 V at ss with bcs passives), above the 2.2 V up to which the error
amplifier held gain: copy gain -3.7 %, loop gain 2 dB (replica and ealoop benches at 85 C and 2.7 V, schematic).
Tails 2.2 times wider at the same degeneration brought BIASN to 1.93 V at tt, but with wcs passives it still reached
2.03 V at ss, where the output cascode's source sat at 2.09 V, so the cascode was in triode and the loop had 32.7 dB.
wcs resistors raise the tails' degeneration drop and the drops of the amplifier's own bias resistors together, so
wcs, not bcs, is the worst passive corner. Fix: the tails 4.4 times their first width (88 um in four fingers, the
copy's 22 um in one), wider and shorter fold sources, a re-split cascode bias and a larger lift for the output
mirror's cascode. Every process and passive corner at 85 C and 2.7 V now keeps 0.19 V or more beyond the cascode's
saturation and 75.5 dB of loop gain (schematic, nominal devices, commit a7b2bcb).

## Error amplifier's fold bias after its tails were widened

Doubling the reference diode xmd and the tail sources while xmpbn, which shares their gate line nb, stayed at its
old width lowered nb until the fold bias fell below the input pairs' 60 uA. BIASN then sat at 0.02 to 0.07 V with
every device off, and the ealoop bench stopped on its settle check at every corner. Fix: xmpbn doubled with xmd, so
it keeps its current density.

## Gate filter below 50 MHz after the tails were widened

The wider tail's gate capacitance put cell 1's gate filter at 44.7 MHz at ss with wcs passives and -40 C. Fix: a
smaller filter capacitor (11.5 um square), 55.2 MHz at slow on the extracted cell. The filter capacitors are part of
BIASN's dominant pole, so the loop's unity-gain frequency rose to 4.1 MHz at ff, bcs and -40 C, and the
compensation capacitor went from 0.25 to 0.38 pF to bring it back under 4 MHz.

## Extracted finger count of the wider tails

The first wider tails were drawn with twice the fingers of the old ones (eight for the chain, two for the copy).
The extraction keeps every finger as its own MOS, which added 25 devices to every whole-circuit run, about a tenth
more CPU time a time point. Fix: the chain tail in four fingers of 22 um and the copy tail in one, the finger counts
of the first tails. The extracted A/0 cell still reads 10.00 dB at tt.

## Planted fault patch after the amplifier change

The fold-resistor fault carries the amplifier's fold-source lines as context, so the new fold sources broke the
patch, and the fault check would have failed in CI. The patch was made again against the new netlist with the same
slip. It moves the copy's own gain by +4.7, +5.1 and +4.4 % at tt, slow and fast (schematic, by hand).

## Start-up VCE of 1.56 V at ss, -40 C and 3.6 V

While the chain starts, the detector tails run before the fold sources, whose gate of about 1700 um2 of PMOS is
discharged by 40 uA. The fold nodes fall to about VCC - 1.2 V and the detectors saturate, and their bases draw 0.1
to 0.3 mA from the stage inputs. The stage bias line, a 6.7 kohm pull-up with a follower that only sinks, had been
released from its hold as soon as the PTAT core ran, so it sagged 0.64 V and cell 2's pair saw 1.56 V (startup bench
at cold_high, schematic). Fix: the hold stays on until a copy of the fold gate, about six times slower per unit
current, reaches a third of its current. The startup bench reads at most 1.115 V over the box, and start-up takes
about 300 ns longer (1651 ns at the worst point). The lasting fix is the fold start-up order in the chain.

A first attempt replaced the pull-up with a flipped-voltage follower. Nothing then held the line during the supply
ramp, and it fell 1.1 V below VCC (1.61 V of VCE). A second trip circuit set a 1:1 sense device against a long
pull-down on VCC, which won at 3.6 V and -40 C, so the hold never released and the settled stage bias was 0.10 V
below VCC instead of 0.34 V. The trip now sinks from the bandgap line with a sense device eight times its diode.

## Output fold-back above +8 dBm

The input node swings 1 V peak at +10 dBm. D0's bases sat on it at VCC - 0.34 V while its collectors sat on the fold
nodes, 0.3 to 0.58 V below VCC, so its signal device reached 0.9 to 1.0 V forward across its base-collector junction,
which passes 1 uA at 0.75 V at 85 C (DC sweep of one device). The junction fed the I1 + I2 fold node, D0's I1 + I2
fell from 37.7 to 31.5 uA between +8 and +10 dBm at fast, and VOUT fell by 53 mV from +8 to +10 dBm at tt. Cell 1's
pair reached 0.78 V. A flat DC shift cannot serve cell 1, since its forward base-collector voltage plus its largest
VCE is about 2.1 V whatever its bias, and at -40 C its VCE already sets the limit. Fix: the input node's DC level
comes from VCC through 2.9 kohm with a scaled chain tail and a bandgap sink, 0.39, 0.47 and 0.53 V below VCC at -40,
27 and 85 C, and D0 takes the input through 1 pF with its bases a further 0.4 V lower. VOUT now reads 1.581, 1.669
and 1.729 V at 0, +5 and +10 dBm at tt (chain bench, extracted cells, commit a426a1c).

## Replica loop operating point at ff, 85 C and 2.7 V

After the tails went back to four fingers, the ealoop bench's operating point failed at ff with bcs models at 85 C
and 2.7 V ("Transient op failed, timestep too small"), while the same bench had run there before. The direct Newton
iteration from zero bias turns an npn13G2's self-heating node NaN with bcs models at 85 C, and gmin stepping, source
stepping and the transient fallback then fail in turn. Fix: the bench skips the direct iteration and starts from
gmin stepping (noopiter), which found BIASN at 1.619 V and 77.1 dB, the figures of the run before.

## Input node sink sized against the old tail

The input node's bias sink (xmsh in spice/chain.sp) is an eighth of a chain tail on BIASN, so its current tracks the
tails' with temperature. It was sized as an eighth of the 44 um tail while the tails were widened to 88 um at the same
time in another part of the work, and the two were merged without a new run of the +10 dBm readings. At the lower
BIASN of the wider tails the sink carries about half its 115 uA, the input node sits about 0.1 V higher than
designed, and cell 1's pair reads 0.81, 0.87 and 0.75 V forward across its base-collector junction at +10 dBm at tt,
slow and fast (clean-clone CI run of commit 7874dd4), over the 1 uA line, against 0.74, 0.82 and 0.67 V before the
merge. VOUT still rises to +10 dBm. The fix, xmsh at 11 um, is listed in signoff/pending until it is run.

## Comparator bench stops at the fast corner

Moving CMP_REF on the comparator block bench (`--at vr=...`), the fast corner's runs at 0.75, 0.8, 0.85, 1.7 and
1.9 V stopped with "timestep too small" at the bench's bias mirror node pbias, while 0.9 to 1.8 V ran through with no
wrong decision. The node belongs to the bench's current mirror, which stands in for the bias block's output, so the
stop is the bench's numerics and not the comparator. It is not mended: those points are left out of the stated
CMP_REF range of 0.9 to 1.8 V, and the stops belong with project:comparator_mismatch in signoff/pending.

## Copy cell's tail beyond the latch-up distance

The copy cell's only substrate ties outside its transistor array sat at the two ends of the ground rail, about 60 um
from the tail device, whose 22 um wide channel stands on end below the array. The lower 13 um of the tail's N+ active lay
more than the kit's 20 um from any tie (rule LU.b, "any portion of N+Activ"); its upper end is within 20 um of the
ties of the array. Fix: a tie on each side of the tail at its mid-height, strapped to the ground rail in Metal1
outside the degeneration row. Every part of the cell's N+ active is now within 20 um of a tie, measured on the layout
that `make layout` writes (a one-off KLayout region run, not committed). The cell still passes DRC, LVS and
extraction (`signoff run signoff/copy_cell.toml --only drc,lvs,pex`) and meets its copy-gain row at tt with the
extracted cell in the schematic loop (`signoff sim signoff/copy_cell.toml replica --corner tt`, 30 samples, -1.06 to
+1.49 % against -3 to +3 %).

## Trim search in a checkout path with a capital letter

benches/trim.py writes the absolute path of build/trim_sar_bench.vvp into the d_cosim model line, and ngspice
lowercases it. In a clean clone under /tmp/ci.AFa2 (commit 64d2707) Icarus was handed /tmp/ci.afa2/... and found no
file; d_cosim warned of 4/0 inputs and 8/0 outputs, the search made no decision, tt and fast failed on the strobe1
measure, and slow hung in ivlng with both threads waiting until the run was stopped. A ten-line deck in /tmp/CaseT
showed the same lowercasing. The bench fails rather than passing, but it fails for the path and not the circuit. It is
not mended: the likely fix is a path relative to the run folder, where ngspice runs. Until then CI is run from a
lower-case path, and the defect stands as project:cosim_path in signoff/pending.
