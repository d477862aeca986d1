# Block benches at the crossings

The locked corners pair the slow process with cold and the low supply, and the fast process with heat and the high
supply. A part in the field also meets the other combinations that the specification's ranges allow, so each block's
shortest bench is run once at four crossings of process, passives, supply and temperature. This is a record kept
outside CI. `make crossings` runs it through `signoff sim` with its own configuration, benches/crossings.toml, which
holds the four crossings as corners and copies of the locked rows that these benches print, with the locked limits.
Figures that only have a design target there are stretch rows, printed and gating nothing.

## Crossings

| crossing | MOS | resistors, capacitors | HBT | VCC | temperature | VDD12 |
|---|---|---|---|---|---|---|
| cold_high | ss | wcs | wcs | 3.6 V | -40 C | 1.08 V |
| hot_low | ff | bcs | bcs | 2.7 V | 85 C | 1.32 V |
| slow_bcs_passives | ss | bcs | wcs | 2.7 V | -40 C | 1.08 V |
| fast_wcs_passives | ff | wcs | bcs | 3.6 V | 85 C | 1.32 V |
| tt_bcs_hot_low | tt | bcs | bcs | 2.7 V | 85 C | 1.32 V |
| ss_bcs_hot_low | ss | bcs | bcs | 2.7 V | 85 C | 1.32 V |

In the first two, VDD12 sits at its low end where VCC is high and at its high end where VCC is low, so the level
shifters see the widest and the narrowest ratio of their two supplies. The two passive crossings keep the supply,
temperature and VDD12 of the locked slow and fast corners and change only the resistors and capacitors, so any
difference from those corners comes from the passives alone. The last two put the typical and the slow process with
bcs passives and HBT at 85 C and 2.7 V, where the replica loop needs its highest BIASN. They were added when the loop
ran out of the error amplifier's range there, and only the replica loop's benches have been run at them.

## Benches

| block | bench | what it measures |
|---|---|---|
| A/0 cell | a0cell | gain at 2.4 GHz on the loop's bias, driven and loaded as in the chain |
| detector | det | sum current at -60 to 0 dBm, increment of a 10 dB step |
| replica loop | ealoop | loop gain and phase margin |
| replica loop | replica | copy cell gain by input reversal, chain cell gain against its 27 C value |
| output amplifier | outloop | phase margin at SLP = 0 and 63 |
| output amplifier | outstep | settling to 1 mV after detector and intercept code steps, 4.8 GHz ripple |
| comparator | comparator | decisions at 1 mV, offset, hysteresis, CMP_CLK to CMP_OUT delay |
| bias | startup | VCC ramp with EN high: bias start, VCE of every npn13G2, VCC current with VDD12 absent |
| bias | enstep | EN step after a supply ramp, no carrier: settling of BIASN, the stage bias and VOUT |

The whole-circuit command benches (chain, enable, trim, idd, noise) are not run at the crossings.

## How the figures were made

Every crossing ran on commit dc0bf4e, checked out in a clean worktree so that uncommitted edits could not reach it.
Every block is its schematic (no extraction), the devices are nominal (no mismatch samples), and the simulator options
are those of the configuration (gear, reltol = 1e-3). The replica bench ran last. Its copy cell is the one that commit
56ea850 brought in (a quarter-current copy with 128 Nx = 1 instances a side), and it is unchanged at dbd6756.

The tt column comes from the tt corner of the same configuration, and the slow and fast columns from the same benches
at the locked slow and fast corners, all on the same commit and schematics. Where a run stopped, we repeated it by
hand from the deck that signoff wrote, with reltol = 1e-4 and nothing else changed, to tell a numerical stop from a
circuit that does not work. Those figures are marked "hand" and are not signoff results.

## Results

A limit marked "target" is a design target of the architecture, not a row of the specification. "Stop" means ngspice
ended the transient with "timestep too small".

| figure | limit | tt | slow | fast | cold_high | hot_low | slow_bcs_passives | fast_wcs_passives |
|---|---|---|---|---|---|---|---|---|
| a0cell.gain_db | 9.5 to 10.5 dB, at tt only | 10.00 | 9.60 | 10.28 | 9.63 | 10.01 | 9.58 | 10.32 |
| ealoop.pm_deg | at least 50 deg | 76.9 | 76.4 | 77.1 | 76.4 | 86.6 | 74.6 | 79.6 |
| ealoop.dc_gain_db | target 60 dB | 77.6 | 78.0 | 72.3 | 81.7 | **17.7** | 76.9 | 75.3 |
| replica.copy_gain_err_pct | -3 to 3 % | 0.06 | 0.05 | 0.00 | 0.08 | -0.79 | 0.06 | -0.01 |
| replica.copy_vs_outer_tap_pct | | -0.02 | -0.02 | -0.05 | 0.00 | -0.84 | -0.02 | -0.06 |
| replica.chain_cell_drift_db | target 0.03 dB | 0 | 0.010 | -0.016 | -0.020 | **-0.087** | -0.006 | -0.012 |
| outloop.pm_deg | at least 50 deg | 62.2 | 67.5 | 55.4 | 67.0 | 54.9 | 62.7 | 65.1 |
| outstep.settle_ns | target 70 ns | 64.5 | 61.4 | 61.3 | 61.0 | 61.7 | **76.7** | **74.0** |
| outstep.ripple_mv | target 1 mV | 0.52 | 0.42 | 0.62 | 0.39 | 0.63 | 0.40 | 0.56 |
| comparator.wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | stop, hand 0 |
| comparator.offset_mv | | 0.03 | 0.05 | 0.00 | 0.00 | 0.08 | 0.03 | stop, hand 0.15 |
| comparator.path_ns | | 10.7 | 13.4 | 10.3 | 24.8 | 12.2 | 13.9 | stop, hand 10.3 |
| startup.start_ns | at most 2000 ns | 1023 | 1121 | 1018 | 1054 | 1180 | stop, hand 1085 | 1033 |
| startup.vce_max_v | at most 1.5 V | 1.370 | 1.442 | 1.286 | **1.537** | 1.201 | stop, hand 1.497 | 1.251 |
| startup.idd_off_ua | at most 10 uA | 0.04 | 0.02 | 0.18 | 0.03 | 0.08 | stop, hand 0.02 | 0.18 |
| enstep.vout_ns | target 700 ns | 487 | 630 | 464 | stop, hand 573 | 479 | stop, hand 599 | 548 |
| det.inc_min_ua | | -36.2 | -33.8 | stop | -34.0 | stop, hand -38.6 | -40.6 | stop, hand -32.0 |
| det.inc_max_ua | | -35.0 | -32.3 | stop | -32.6 | stop, hand -37.3 | -38.2 | stop, hand -31.1 |

The locked rows that these benches print (copy_gain, ea_phase_margin, out_phase_margin, startup and the own rows
vce_ramp and off_without_logic_supply) are met at every crossing where the run finished, except vce_ramp at cold_high.
At slow_bcs_passives the startup run stopped, and its hand run meets them. The detector's sum flows out of the summing
node, so its increments are negative.

## Results on the circuit with the wider tails

The error amplifier's range and the start-up order were mended after the table above was made (see the next section),
and the benches that these changes touch were run again at the crossings. Every block is its schematic and every device
nominal, as above. The replica loop's benches ran on commit a7b2bcb (the chain tail then in eight fingers; commit
b7373d5 draws the same width in four, which moved the extracted ealoop figures at tt and slow by at most 0.15 deg of
phase margin, 0.05 dB of loop gain and 0.5 MHz of gate filter), and the bias block's on commit 84cfbfe. The slow and fast columns come from the same benches at the
locked corners with `--schematic`.

| figure | limit | tt | slow | fast | cold_high | hot_low | slow_bcs_passives | fast_wcs_passives | tt_bcs_hot_low | ss_bcs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| a0cell.gain_db | 9.5 to 10.5 dB, at tt only | 10.09 | 9.77 | 10.31 | 9.79 | 10.30 | 9.78 | 10.34 | 10.30 | 10.30 |
| ealoop.pm_deg | at least 50 deg | 74.4 | 73.9 | 74.7 | 73.8 | 74.9 | 72.3 | 77.4 | 75.0 | 75.1 |
| ealoop.dc_gain_db | target 60 dB | 82.3 | 83.7 | 78.9 | 84.7 | 77.1 | 81.7 | 81.8 | 76.4 | 75.5 |
| ealoop.biasn_v | | 1.546 | 1.462 | 1.610 | 1.455 | 1.619 | 1.431 | 1.658 | 1.684 | 1.747 |
| ealoop.cascode_vds_v | | 1.258 | 0.704 | 1.533 | 1.611 | 0.626 | 0.830 | 1.388 | 0.563 | 0.503 |
| ealoop.mirror_vds_v | | 1.130 | 1.017 | 1.225 | 1.008 | 1.235 | 1.053 | 1.199 | 1.301 | 1.366 |
| ealoop.gate_filter_mhz | above 50 MHz | 85.5 | 56.6 | 133.6 | 57.1 | 131.8 | 101.0 | 75.1 | 133.1 | 134.3 |
| replica.copy_gain_err_pct | -3 to 3 % | 0.06 | 0.05 | 0.00 | 0.08 | -0.08 | 0.06 | -0.02 | -0.05 | -0.02 |
| replica.copy_vs_outer_tap_pct | | -0.02 | -0.02 | -0.05 | 0.00 | -0.13 | -0.02 | -0.07 | -0.10 | -0.07 |
| replica.chain_cell_drift_db | target 0.03 dB | 0 | -0.019 | -0.013 | -0.022 | -0.016 | -0.022 | -0.011 | -0.015 | -0.015 |
| startup.vce_max_v | at most 1.5 V | 1.013 | | | 1.105 | 0.986 | 1.097 | 0.977 | | |
| startup.start_ns | at most 2000 ns | 1326 | | | 1291 | 1466 | 1403 | 1326 | | |
| startup.idd_off_ua | at most 10 uA | 0.048 | | | 0.040 | 0.085 | 0.022 | 0.172 | | |
| enstep.vce_max_v | at most 1.5 V | 1.012 | | | 1.173 | 0.986 | 1.097 | 0.990 | | |
| enstep.vout_ns | target 700 ns | 476 | | | 570 | 448 | 554 | 543 | | |

At 85 C and 2.7 V the replica loop was also run on every process with typical, bcs and wcs passives (a configuration
of nine corners kept outside the project, same benches, commit a7b2bcb). The worst corner is ss with wcs passives:
BIASN 1.799 V, output cascode 0.355 V from source to drain (0.19 V beyond saturation), 76.7 dB of loop gain, copy gain
+0.10 %. The own rows at 85 C and 2.7 V reach that point through the locked slow corner. The startup and enstep
benches were also run over the box of every process and passive corner at 2.7 and 3.6 V and -40 and 85 C (36 points,
commit 84cfbfe): the startup bench read at most 1.115 V of VCE and the enstep bench at most 1.173 V, with the stage
bias never below its settled value. Two of those runs stopped with "timestep too small" (ff with bcs passives and HBT
at -40 C, startup at 3.6 V and enstep at 2.7 V) and ran through with reltol = 1e-4 at 1.078 and 1.070 V
(signoff/pending).

## What failed and why

The first two failures below are mended on the circuit with the wider tails (previous section).

**Error amplifier at hot_low.** The replica loop's DC gain falls from about 75 dB to 17.7 dB. At the fast process and
85 C the chain tails need BIASN at 2.19 V. At 2.7 V the source of the folded cascode's output PMOS sits at 2.22 V, so
that cascode has only 34 mV from source to drain and works in triode. The locked fast corner needs the same BIASN but
has 3.6 V, and the slow corner has 2.7 V but needs only 1.8 V, so neither shows it. The phase margin improves, but the
copy then sits 0.84 % below the outer tap. Its own gain is 0.79 % short (the row still holds), and the chain cell
drifts -0.087 dB from its 27 C value against the 0.03 dB budget a stage, which is about 0.4 dB over five stages. BIASN
must stay within the error amplifier's output range at 2.7 V and 85 C, or that range must reach higher.

**Start-up VCE at cold_high.** In the startup bench's 1 us VCC ramp to 3.6 V, cell 3 of the chain sees 1.537 V from
collector to emitter, over the 1.5 V limit. The largest value occurs 74 ns after VCC reaches 3.6 V. At that moment the
stage bias sits about 0.6 V below VCC (0.34 V once settled) while BIASN is still at 1.3 V of its final 1.76 V. The
tails carry little current, so the emitters follow the bases down while the collectors stay at VCC. The hand run at
slow_bcs_passives leaves 1.497 V, and the locked slow corner 1.442 V. The margin shrank between commits 9d567e1 and
71182ac, where commit 7b6ad94 changed the bandgap and the detector reference among other things. The same cold_high
run gave 1.41 V on 9d567e1 and 1.55 V on 71182ac. The stage bias must not drop further below VCC than its settled
value while the tails start, or the tails must come up before it does.

**Check on a later commit.** Commit d8ade99 gave the bias block a PTAT core of its own and changed the divider unit.
On it, the startup bench at cold_high reads 1.559 V, and at hot_low the loop gain is 15.8 dB and the copy gain
-0.95 %, so both failures above remain.

**Output amplifier settling at the passive crossings.** The slowest case is the intercept code step from 32 to 0 at
SLP = 63, which raises VOUT. It settles to 1 mV in 76.7 ns at slow_bcs_passives and 74.0 ns at fast_wcs_passives,
against the 70 ns target, while the reverse step takes 46 and 59 ns. The locked slow and fast corners settle the same
step in 58 and 60 ns, and tt in 64.5 ns. The cause was not found. The kick on the intercept ladder's shared gate line
was checked and is smaller at slow_bcs_passives (4.5 mV) than at the locked slow corner (7.4 mV, both on 9d567e1), so
it is not the kick. There is no row for this figure. The trim search runs at 27 C and 3.3 V, where the step settles
within the target.

**Runs that stop.** Four benches stop with "timestep too small" at some crossings, each on an npn13G2 or on the
bench's own mirror node. Every one that we repeated with reltol = 1e-4 ran to the end, so the stops are numerical, not
circuits that fail to work.

| bench | where it stops | with reltol = 1e-4 |
|---|---|---|
| det | hot_low, fast_wcs_passives and the locked fast corner, from the -40 or -30 dBm level on, at the first npn13G2 of cell 1 or the bandgap | runs at hot_low and fast_wcs_passives, figures in the table (the locked fast corner was not repeated) |
| startup | slow_bcs_passives at 1.26 us, cell 1 | runs, figures in the table |
| enstep | cold_high at 1.57 us and slow_bcs_passives at 1.85 us, the bias block's npn13G2 xq4 | runs, figures in the table |
| comparator | fast_wcs_passives at 10.9 us, the bench's bias mirror node | runs, no wrong decision, offset 0.15 mV, hysteresis -0.25 mV |

The detector bench stops at all three points with 85 C and bcs HBT models, where the kit's npn13G2 self-heating gives
a NaN in the first iteration of an operating point. The whole-circuit benches avoid this with gear at 10 ps, and the
det bench runs gear at 40 ps. Note also that the det bench goes on after a stopped level and reads it as 0 uA, so only
the simulator's error text voids such a run.

**Other observations.** At cold_high the comparator path from CMP_CLK to CMP_OUT takes 24.8 ns against 10.7 ns at tt,
mostly in the strobe's level-up shifter at 1.08 V with ss devices at -40 C. That is still inside the 49 ns after which
the bench reads the decision. The strobe then reaches the latch after the bench's 10 ns kickback window closes, so the
kickback figure there (0.001 mV) means nothing. The output amplifier's phase margin is lowest at hot_low (54.9 deg),
4.9 deg inside the row. The A/0 cell's gain spreads from 9.58 dB at slow_bcs_passives to 10.32 dB at
fast_wcs_passives, which is 0.74 dB against 0.68 dB between the locked slow and fast corners.

## Not run

No mismatch samples were run at the crossings, so the copy_gain_mismatch row was not checked there. The whole-circuit
readings (slope, intercept, settling after enable with a carrier, supply current) were not made at the crossings, and
the drawn cells' extractions were not used.
