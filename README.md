# BOSUN-DETECT

BOSUN-DETECT is a hard-macro RF power detector on IHP SG13G2 for the transmit power loop of a 2.4 GHz radio. It is a
successive-detection logarithmic amplifier: five tanh A/0 gain cells of 10 dB each, seven full-wave detectors that
sum their currents, and a transimpedance output amplifier that turns the sum into 20 mV/dB with the intercept at
-80 dBm after production trim (0.5 V at -55 dBm, 1.0 V at -30 dBm, 1.6 V at 0 dBm).

The stage gain is fixed by replica gain fixation. A copy of the A/0 cell takes the inner tap of an rppd divider as
its input, and an error amplifier drives the tail bias line BIASN until the copy's output equals the outer tap, so
the copy has exactly the divider's ratio of 3.1623 (10 dB). BIASN biases every cell of the chain, so the chain's
gain, and with it the slope and the spacing of the detector taps, follows a resistor ratio instead of process and
temperature.

```
 RFIN -> Cin -+- 50R to AC ground (10 pF) -- reference base of cell 1
              |   +------+      +------+            +------+
              +-->| A/0 1|-Cc-->| A/0 2|-Cc-> ... -->| A/0 5|-Cc-> dummy stage
    Cdiv -10 dB   +------+      +------+            +------+
        |       |          |                                   |
      Dtop     D0         D1        ...      D4                D5     (full-wave detectors)
        +-------+----------+-- (I1+I2) and I3 on two fold nodes, I3 mirrored and subtracted
                                              |
                              output amplifier: R_F || C_F, slope ladder SLP, intercept ladder ICP -> VOUT
 replica: PTAT current -> divider (60 mV / 190 mV) -> copy cell -> folded-cascode DDA -> BIASN
 trim:    comparator (VOUT against CMP_REF on CMP_CLK) -> CMP_OUT -> trim_sar -> ICP
```

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD
with the stock OpenROAD flow in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, Magic, Netgen, Python 3 and
`signoff`, the sign-off command of this project's flow. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the pending list (signoff/pending), which CI prints.

| command | what it does |
|---|---|
| `make` | builds the trim logic for d_cosim and runs the main reading of the whole circuit at typical (the chain bench) |
| `make check` | CI's test command: builds everything, runs the measurement-code tests, `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make sim-BENCH CORNER=slow` | one bench at one corner while designing |
| `make block-BENCH CORNER=slow` | one bench of benches/blocks.toml (det, comparator, outstep, icpedge, sar_cosim, enstep, chainlow) |
| `make layout` | draws the copy cell, the A/0 cell and the divider into build/gds (part of `make check`) |
| `make crossings` | the block benches at the crossings of process, passives, supply and temperature, a record kept outside CI |
| `make convergence` | the -30 dBm reading under each integration method and step against trapezoidal integration at 10 ps (gear at 5 ps where that stops), a record kept outside CI; `make convergence-hot` and `make convergence-fast` repeat it at tt, 85 C, 2.7 V and at the fast corner |
| `make trim-hot-low` | the trim bench at tt with the codes found at 27 C and 3.3 V and the readings at 85 C and 2.7 V, a record kept outside CI |
| `make probes` | rewrites the VCE probe list of the startup deck after an npn13G2 is added or moved |
| `make flow` | trim_sar through the stock OpenROAD flow (also a bench of `make check`) |
| `make records` | the model's transfer curve, conformance and frequency records at tt, slow and fast into doc/records, kept outside CI |
| `make plots` | the datasheet's plots from doc/records (needs matplotlib) |
| `make model-params` | runs the model bench at tt and copies its parameter file to tests/cases/model/params_tt.txt for the logic testbench |

`.ci/run` checks the tools and calls `make check`.

## Blocks

| block | file | contents |
|---|---|---|
| A/0 cell | spice/a0_cell.sp | npn13G2 pair (Nx = 8), 250 ohm rppd loads, 88 um sg13_hv tail with 400 ohm degeneration and a gate RC to BIASN |
| detector | spice/det_cell.sp | full-wave G/0 cell, (I1 + I2) - I3 = I_D tanh^2(v/4V_T), I_D = 40 uA from 28 units of the chain's 1u/4u reference |
| chain | spice/chain.sp | input network with its own DC level (D0 behind 1 pF, lower still), five cells and a dummy stage, seven detectors, fold sources and the subtracting mirror |
| copy cell | spice/copy_cell.sp | a quarter-current copy of the A/0 cell: 64 Nx = 1 instances a side in common centroid, loads of ten R_L units |
| divider | spice/divider.sp | 61 rppd units, outer over inner 117/37 = 3.1622, inner tap about 60 mV at 100 uA |
| error amplifier | spice/ea.sp | folded-cascode DDA with degenerated tails and fold sources, sg13_hv NMOS inputs of 840 um2, output range up to 1.8 V of BIASN at 2.7 V |
| replica | spice/replica.sp | divider, copy cell and error amplifier as the loop |
| output amplifier | spice/outamp.sp | two-stage Miller op amp settling to 1 mV in 70 ns, R_F with the slope ladder, intercept ladder, temperature term |
| comparator | spice/comparator.sp | cascoded PMOS preamplifier with rppd loads, StrongARM latch, hold |
| bias | spice/bias.sp | PTAT core (8 against 24 instances at V_T ln 60), bandgap current whose product with an rppd resistor is flat, start-up and enable, the VCC - 0.35 V stage bias, held at VCC until a copy of the chain's fold gate has turned on |
| level shifters | spice/level_up.sp, spice/level_code.sp, spice/level_down.sp | EN and CMP_CLK (held low without VDD12), the ICP pins, CMP_OUT; the static SLP pins drive the slope switches directly |
| top | spice/bosun_top.sp | all of the above |
| trim logic | rtl/trim_sar.sv | successive approximation of the intercept code |
| model | model/bosun_model.sv | real-number model of the whole macro, parameters from the model bench's block benches |
| logic testbench | tb/trim_sar_tb.sv, tb/trim_sar_reset_tb.sv | trim_sar's search around the model, and its reset test on the RTL and on gates |
| flow | flow/ | trim_sar through the stock OpenROAD flow, slow and fast corners with a 5 % derate |

The datasheet, doc/datasheet.md, gives the electrical characteristics at tt, slow and fast with the run behind each
figure, the transfer curve and conformance over temperature, and the trim procedure.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VCC, GND | supply | 2.7 to 3.6 V, rising and falling in 1 us or longer | analog supply |
| VDD12 | supply | 1.08 to 1.32 V | logic supply, level shifters only |
| RFIN | in | -55 to 0 dBm from 50 ohm | AC coupled on chip, terminated in 50 ohm |
| VOUT | out | 0.2 to 1.9 V | log output, load 10 kohm in parallel with 10 pF |
| EN | in | 1.2 V logic | enable; the part stays off while VDD12 is absent |
| SLP[5:0] | in | 1.2 V logic | slope code, 0.75 to 1.25 of nominal R_F in steps of 0.79 %, 32 is nominal |
| ICP[5:0] | in | 1.2 V logic | intercept code, about 5.7 mV (0.29 dB) a step, a higher code lowers VOUT |
| CMP_REF | in | 0.9 to 1.8 V | reference from the tester |
| CMP_CLK | in | 1.2 V logic | comparator strobe, decision on the rising edge |
| CMP_OUT | out | 1.2 V logic | high when VOUT > CMP_REF |

## Trim procedure

The codes are found at 27 C and 3.3 V and then held over supply and temperature.

| step | input | codes | action |
|---|---|---|---|
| 1 | -40 dBm, then -20 dBm | SLP = ICP = 32 | read VOUT twice, 100 ns a reading (the last 30 ns averaged) |
| 2 | none | | SLP = 32 + round((20 mV/dB / s - 1) / 0.0079), s the measured slope, then wait 2 us |
| 3 | -30 dBm, CMP_REF = 0.9971 V | ICP by trim_sar | 6 bits at 20 MHz, 3 cycles a bit (strobe 100 ns after each code change) |

CMP_REF sits half an intercept step below 1.000 V so the search rounds to the nearest code instead of truncating.
The wait after step 2 is needed because a cleared slope bit's switch gate charges through its 0.93 Mohm pull-up:
clearing bit 5 settles VOUT to 1 mV in 0.78 to 1.11 us at tt, slow and fast (outstep block bench, schematic), while
an intercept code step settles in 70 ns. The trim bench settles the circuit again with the new slope code before
the search. The intercept after trim is judged as the zero crossing of the line through the -40 and -20 dBm readings, so a
slope error counts in the intercept too.

## Layout

layout/core.py draws three cells of the core from the kit's PCells with KLayout: the copy cell (its 128 pair devices
in a 16 by 8 common-centroid array, one side a row in the order ABBABAAB so that each side has one edge row, the
load strings above and the tail below, substrate ties on both sides of the tail and at both ends of the ground rail;
it has no dummy devices, see signoff/pending), one A/0 cell (pair and loads
mirror-symmetric) and the divider (units in one row, inner and outer segments interleaved on a common centroid, a
dummy at each end). The sizes come from the netlists in spice/, so a size change there needs no edit of the script.
`make layout` writes build/gds; signoff/copy_cell.toml, signoff/a0_cell.toml and signoff/divider.toml check each
cell's DRC and LVS and simulate its row on the capacitance-only extraction, and every bench of signoff/bosun.toml
uses the three extractions. The pictures are written by `$PYTHON_EXE layout/core.py build/gds --png doc`.

| copy cell (129.8 x 118.6 um) | A/0 cell (41.2 x 45.8 um) |
|---|---|
| ![copy cell](doc/layout_copy_cell.png) | ![A/0 cell](doc/layout_a0_cell.png) |

![divider, 318.5 x 19.7 um](doc/layout_divider.png)

## Model, trim logic and flow

model/bosun_model.sv is a real-number model of the macro in SystemVerilog. It follows the carrier as 64 samples over
a quarter cycle (the chain is odd and every detector even, so a quarter cycle holds the whole average) through the
input network, five tanh stages and seven tanh^2 detectors, and turns the summing-node current into VOUT with R_F of
the slope code, the ladder current of the intercept code, V_REF, the temperature term and a first-order output pole.
A seeded Gaussian term at the input stands for the noise, sized from a .noise run. The model bench
(benches/model.py) measures every parameter at its corner through block benches: the output amplifier with the real
bias block at all 128 codes, and the chain on its own with the summing node held, where each stage's output and each
detector's collector currents are read inside the chain's transient at twelve levels. It then runs the model from
-70 to +5 dBm and compares it with its own run of the whole circuit at -50 to -10 dBm. No parameter is fitted to the
whole circuit's readings, but the detector laws are fitted to the detectors' own currents in the chain at those
twelve levels (two numbers for D1 to D5 together, two each for D0 and Dtop, about 1 uA of residual). agree_mv is
therefore a check of the fold, the output amplifier's transfer and the replica loop's bias under the carrier on top
of that fit, more than an independent check of the chain's law. The chain bench holds BIASN at the loop's settled
value with an ideal source, which only the bench uses.

tb/trim_sar_tb.sv runs trim_sar on the model with a behavioural comparator and checks every search against the code
that the model itself puts nearest the target, and tb/trim_sar_reset_tb.sv is the reset test, on the RTL and on a
Yosys netlist in the kit's standard cells. flow/flow.py takes trim_sar through the stock OpenROAD flow with the slow
and fast corners and a 5 % derate, and reads slack and routing violations from its own timing step on the final
database.

Four faults are planted by signoff in a copy of the project, each a patch in tests/faults whose first lines say it
is a deliberate test bug: a fold-source resistor of the error amplifier typed short (caught by copy_gain), the A/0
pair's second device mirrored the wrong way in the layout script (caught by LVS in signoff/a0_cell.toml), the input
coupling capacitor typed at a tenth of its side (the model's range_db falls from 57 to 4 dB, caught by
conformance), and trim_sar reloading its settling counter one cycle short (caught by logic_bench).

## Results

The figures below come from the run of .ci/run on a clean clone of commit 7874dd4 (shared/ beside it, an empty
HOME), which ended in SIGNOFF PASS for signoff/bosun.toml and signoff/replica_box.toml and SIGNOFF OPEN for the three
drawn cells' configurations, with the kit's corner models: tt (3.3 V, 27 C), slow (ss with wcs passives and HBT,
2.7 V, -40 C) and fast (ff with bcs, 3.6 V, 85 C). The copy cell, the A/0 cells and the divider are simulated from
their capacitance-only extraction (drawn by layout/core.py), every other block from its schematic. Rows the
specification binds are marked with their limit, and signoff/pending gives the reason for every row that is missed.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| main_tt, main | chain.step_dev_pct | 20 % at tt, 40 % | 3.91 | 4.09 | 5.85 |
| vce | chain.vce_max_v | 1.5 V | 1.23 | 1.23 | 1.32 |
| vce_start | enable.vce_max_v, -50 / -10 dBm | 1.5 V | 1.13 / 1.19 | 1.17 / 1.19 | 1.21 / 1.28 |
| settle | enable.settle_ns, -50 / -10 dBm, EN raised 0.6 us after a 0.3 us VCC ramp (a part held disabled for longer enables more slowly) | 2000 ns | 550 / 596 | 603 / 659 | 497 / 562 |
| slope | trim.slope_mv_db after trim | 19.2 to 20.8 | 20.05 | 19.73 | 20.15 |
| intercept | trim.intercept_err_db after trim | +-1.5 dB | +0.21 | -0.08 | +0.40 |
| intercept_untrimmed | trim.intercept_raw_db at 27 C, 3.3 V | reported | -0.52 | +1.36 | -2.15 |
| copy_gain | replica.copy_gain_err_pct, the copy's own gain | +-3 % | +0.06 | +0.05 | -0.00 |
| copy_gain_mismatch | replica, 30 samples a corner | +-3 % | -1.16 to +0.72 | -1.18 to +0.82 | -1.24 to +0.73 |
| cell_gain | a0cell.gain_db at 2.4 GHz, from the cell's input to the next stage's input, through the coupling capacitor | 9.5 to 10.5 dB | 10.00 | | |
| ea_phase_margin | ealoop.pm_deg | 50 deg | 74.7 | 74.2 | 74.9 |
| out_phase_margin | outloop.pm_deg, 150 uA into the summing node (VOUT 1.1 to 1.3 V in a hand run of the deck on commit d85afca) | 50 deg | 62.2 | 67.5 | 55.4 |
| idd | idd.idd_ma | 12 mA | 8.09 | | |
| startup | startup.start_ns | 2000 ns | 1327 | 1463 | 1281 |
| vce_ramp (own) | startup.vce_max_v | 1.5 V | 1.12 | 1.10 | 1.20 |
| vce_ramp_high_supply (own) | startup.vce_max_v at 3.6 V | 1.5 V | 1.12 | 1.14 | 1.20 |
| off_without_logic_supply (own) | startup.idd_off_ua | 10 uA | 0.05 | 0.03 | 0.14 |
| vce_ramp_off (own) | enable.vce_ramp_off_v | 1.5 V | 1.02 | 1.13 | 0.86 |
| copy_gain_hot_low, copy_gain_cold_high (own) | replica.copy_gain_err_pct at 85 C, 2.7 V / -40 C, 3.6 V | +-3 % | -0.01 / +0.01 | +0.10 / +0.08 | -0.08 / -0.04 |
| ea_loop_gain_hot_low, ea_loop_gain_cold_high (own) | ealoop.dc_gain_db at 85 C, 2.7 V / -40 C, 3.6 V | 60 dB | 77.9 / 83.5 | 76.7 / 84.7 | 77.1 / 82.7 |
| top_monotonic (own) | chain.top_rise_mv, 0 to +5 to +10 dBm | 10 mV | 59.4 | 38.3 | 74.9 |
| noise_floor | noise.floor_dbm, a .noise estimate | reported | -63.5 | -63.7 | -63.4 |
| conformance | model.range_db, on the model | 40 dB | 57 | | |
| model_agreement | model.agree_mv, -50 to -10 dBm | 10 mV | 3.7 | | |
| logic_bench, logic_reset | logic.failures, logic.x_after_reset | 0 | 0, 0 | | |
| flow_setup, flow_hold | flow.setup_slack_ns, flow.hold_slack_ns, worst of slow and fast | 0 ns | 14.70, 0.138 | | |
| flow_drc | flow.drc_violations | 0 | 0 | | |

signoff/replica_box.toml holds the replica loop at ss with bcs passives and HBT, 85 C and 2.7 V, which no locked
corner reaches: copy gain -0.02 %, phase margin 75.3 deg, loop gain 75.5 dB and 0.50 V across the error amplifier's
PMOS output cascode (row at least 0.31 V, its saturation voltage and 0.15 V), in the same CI run. The datasheet,
doc/datasheet.md, gathers these figures with their runs.

The drawn cells' own configurations (same CI run) pass DRC and LVS. Their rows are measured only on a bench whose
blocks are all drawn, so the items on the extracted cell with the rest of the loop as schematic stand in. The copy
cell's and the divider's items are met, and the extracted A/0 cell reads 9.55 to 10.29 dB over 29 of 30 samples at
tt, while sample 11 finds no operating point in the a0cell bench.

The slope code found at 27 C and 3.3 V was 33, 29 and 37, and the intercept code 33, 32 and 33 at tt, slow and fast.
The chain's readings at typical with both codes at 32 are 0.611, 0.805, 1.004, 1.203, 1.395 and 1.583 V from -50 to
0 dBm, 1.670 and 1.729 V at +5 and +10 dBm, and 0.381 V with no input (chain bench in the same CI run).

Records outside CI: `make trim-hot-low` (the trim at tt read at 85 C and 2.7 V) gave 20.08 mV/dB and +0.51 dB on
commit 7874dd4 (extracted cells); `make block-chainlow` read 0.445 V at -60 dBm and 0.609 V at -50 dBm at typical
(a step 18 % short of 200 mV, VCE at most 1.11 V; commit c323f78, schematic); the icpedge bench gives the ICP level
shifters edges of 0.2 to 1.5 ns into the ladder's MSB switch at tt, slow, fast and both supply crossings (commit
7b6ad94); doc/crossings.md and doc/convergence.md hold the crossings and the integration checks.

## Simulation time

The circuit has 128 npn13G2 in the copy array, 32 in the bias block and about 40 in the chain and detectors. Each
npn13G2 costs about 13 us at every Newton iteration, so the array has 64 devices a side rather than 128, and no
dummy devices. Each whole-circuit carrier run takes about 6,700 time points for 200 ns with trapezoidal integration
at 30 ps, and 20,000 with gear at 10 ps, which the fast corner's runs and the +5 / +10 dBm run of the chain bench use.
The trim search takes 35,674 points at each corner since its deck puts back trtol = 7 (it took 86,135 before). The
clean-clone CI run of commit 7874dd4 took 6128 s on eight cores and 32,870 CPU-s, but other simulations ran beside
it on the same machine, and each time point cost about 1.75 times what the same run had cost earlier that day, so
these figures overstate a run alone (signoff/pending, project:ci_time). The two enable runs at the fast corner
(120,000 points each) end last. .ci/run prints both times at its end.

## Simulation method

Every whole-circuit bench (chain, enable, trim, idd, noise) is a command bench in Python built on
benches/wholecircuit.py, and runs two transients. The first ramps VCC and VDD12 from 0 V in 0.3 us with gear
integration at 1 ns steps and holds until VOUT moves less than 0.3 mV over 200 ns, failing if that has not happened
by 3 us. Its last state is written with `wrnodev`. The second transient starts from that state through `.ic`, turns
the carrier on and steps its level inside the run, 100 ns a level, each reading the average of the last 30 ns. A
.op of the whole circuit fails at the fast corner (npn13G2 self-heating), while the operating point with every node
held at its `.ic` value converges everywhere.

Carrier runs use trapezoidal integration at 30 ps, and gear integration at 10 ps above 60 C or above 0 dBm, where
trapezoidal integration at 30 ps stops (with bcs HBT models at 85 C on a self-heating NaN, with typical models at
85 C and 2.7 V on D5's middle device, and at +10 dBm). The trim search is the only run with XSPICE devices (trim_sar
through d_cosim), and ngspice then lowers trtol from 7 to 1, which made the search take 2.4 times the time points of
a plain run. Its deck sets xtrtol = 7, and at the fast corner it then took 35,674 points instead of 86,135 with the
same decisions and code (doc/failures.md). On the schematic before the blocks were rebuilt for speed, a
200 ns run at typical from the settled state read 1.0014 V at -30 dBm with codes at 32, against 1.0031 V with
trapezoidal integration at 10 ps (1.7 mV low). With bcs HBT models at 85 C the trapezoidal runs stopped on a NaN
in an npn13G2's self-heating at 20 and 30 ps and with added damping. `make
convergence` repeats the comparison on the whole circuit; on commit b3aa0da trapezoidal integration at 30 ps read
1.12 mV and gear at 10 ps 1.10 mV below the trapezoidal 10 ps run at -30 dBm (doc/convergence.md, schematic). At 5 ns steps the
ramp stopped now and then on an npn13G2 that starts from zero current, in the bias core or the copy cell, so it
runs at 1 ns.

