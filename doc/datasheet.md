# BOSUN-DETECT RF power detector

BOSUN-DETECT is a hard-macro RF power detector on IHP SG13G2 for the transmit power loop of a 2.4 GHz radio. It turns
a carrier of -55 to 0 dBm at RFIN into a DC voltage of 20 mV/dB, with its intercept at -80 dBm after production trim
(0.5 V at -55 dBm, 1.0 V at -30 dBm, 1.6 V at 0 dBm). It runs from a 2.7 to 3.6 V analog supply and takes its enable,
trim codes and comparator strobe from 1.2 V logic.

The detector is a successive-detection logarithmic amplifier. Five limiting A/0 cells of 10 dB each form the chain,
and seven full-wave detectors (one on a -10 dB tap of the input, one on the input itself and one after each cell)
add their currents. Each detector follows I_D tanh^2(v/4V_T), so the sum grows by about the same current for every
10 dB of input, and a transimpedance amplifier turns that sum into 20 mV/dB. The stage gain sets the spacing of the
detector taps and with it the slope, so it is fixed by a replica loop: a scaled copy of the A/0 cell takes the inner
tap of an rppd divider as its input, and an error amplifier drives the tail bias line BIASN until the copy's output
equals the outer tap. The copy then has the divider's ratio of 3.1623 (10 dB), and every cell of the chain runs on
the same BIASN. What is left of the slope error is trimmed by a 6-bit slope code (SLP) that switches segments of the
feedback resistor, and the intercept by a 6-bit intercept code (ICP) found on the tester by a successive
approximation through the on-chip comparator.

## Block diagram

```
 RFIN -> Cin -+- 50 ohm to AC ground (10 pF) --- reference base of cell 1
              |   +-------+      +-------+            +-------+
              +-->| A/0 1 |-Cc-->| A/0 2 |-Cc-> ... ->| A/0 5 |-Cc-> dummy stage
   C divider      +-------+      +-------+            +-------+
   (-10 dB)     |          |                                    |
      Dtop     D0          D1         ...        D4             D5   full-wave detectors
        +-------+----------+------ (I1 + I2) and I3 on two fold nodes, I3 mirrored and subtracted
                                          |
                        output amplifier: R_F with slope ladder (SLP), intercept ladder (ICP) -> VOUT
 replica:  PTAT current -> divider -> copy cell -> error amplifier -> BIASN (tails of all five cells)
 trim:     comparator (VOUT against CMP_REF on CMP_CLK) -> CMP_OUT -> trim_sar -> ICP
```

The blocks are described in the README (one SPICE subcircuit a file under spice/). The copy cell, one A/0 cell and
the divider are drawn; every other block is a schematic with estimated wire loads.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VCC, GND | supply | 2.7 to 3.6 V, rising and falling in 1 us or longer | analog supply |
| VDD12 | supply | 1.08 to 1.32 V | logic supply of the level shifters |
| RFIN | in | -55 to 0 dBm from 50 ohm | AC coupled on chip and terminated in 50 ohm |
| VOUT | out | 0.2 to 1.9 V | log output into 10 kohm in parallel with 10 pF |
| EN | in | 1.2 V logic | enable; the part stays off while VDD12 is absent |
| SLP[5:0] | in | 1.2 V logic | slope code, 0.75 to 1.25 of the nominal R_F in steps of 0.79 %, 32 is nominal |
| ICP[5:0] | in | 1.2 V logic | intercept code, about 0.3 dB a step, a higher code lowers VOUT, 32 is nominal |
| CMP_REF | in | 0.9 to 1.8 V | comparator reference from the tester |
| CMP_CLK | in | 1.2 V logic | comparator strobe, decision on the rising edge |
| CMP_OUT | out | 1.2 V logic | high when VOUT is above CMP_REF |

## Electrical characteristics

The figures come from the sign-off run of .ci/run on a clean clone of commit 7874dd4 (SIGNOFF PASS for the whole
circuit's configuration), simulated in ngspice on the kit's corner models: tt (3.3 V, 27 C), slow (ss with wcs passives and
HBT, 2.7 V, -40 C) and fast (ff with bcs, 3.6 V, 85 C). The copy cell, the A/0 cells and the divider are simulated
from their capacitance-only extraction and the other blocks from their schematics, so the source is given as
"extracted cells". The trim codes are found at 27 C and 3.3 V on each corner's process and held at the corner.

| parameter | conditions | tt | slow | fast | limit | source |
|---|---|---|---|---|---|---|
| slope after trim | -40 to -20 dBm, 2.4 GHz | 20.05 mV/dB | 19.73 mV/dB | 20.15 mV/dB | 19.2 to 20.8 | trim bench, extracted cells |
| intercept error after trim | against -80 dBm | +0.21 dB | -0.08 dB | +0.40 dB | +-1.5 dB | trim bench, extracted cells |
| intercept error before trim | codes 32, 27 C, 3.3 V | -0.52 dB | +1.36 dB | -2.15 dB | reported | trim bench, extracted cells |
| trim codes found | SLP / ICP | 33 / 33 | 29 / 32 | 37 / 33 | | trim bench, extracted cells |
| VOUT at -30 dBm | codes 32, untrimmed | 1.004 V | 0.988 V | 1.005 V | | chain bench, extracted cells |
| worst 10 dB step | -50 to -10 dBm, against 200 mV, untrimmed | 3.9 % | 4.1 % | 5.9 % | 20 % at tt, 40 % | chain bench, extracted cells |
| VOUT with no input | codes 32 | 0.381 V | 0.336 V | 0.415 V | | chain bench, extracted cells |
| log conformance range | within 1 dB, codes 32 | 57 dB | | | 40 dB | model bench, model |
| model against transistors | -50 to -10 dBm, codes 32 | 3.7 mV | | | 10 mV | model bench, model and extracted cells |
| input noise floor | .noise estimate, 10 MHz to 20 GHz over the chain gain | -63.5 dBm | -63.7 dBm | -63.4 dBm | reported | noise bench, extracted cells |
| supply current | VCC, 0 dBm | 8.09 mA | | | 12 mA | idd bench, extracted cells |
| supply current, off | VDD12 absent, EN driven | 0.05 uA | 0.03 uA | 0.14 uA | 10 uA (own row) | startup bench, extracted cells |
| enable time | EN to VOUT within 1 dB, -50 / -10 dBm, EN raised 0.6 us after a 0.3 us VCC ramp (a part held disabled for longer enables more slowly) | 550 / 596 ns | 603 / 659 ns | 497 / 562 ns | 2000 ns | enable bench, extracted cells |
| start-up time | VCC ramp in 1 us to bias within 5 % | 1327 ns | 1463 ns | 1281 ns | 2000 ns | startup bench, extracted cells |
| largest npn13G2 VCE | -50 to 0 dBm / enable / VCC ramp in 1 us (a faster VCC edge can fail the 1.5 V limit) | 1.23 / 1.19 / 1.12 V | 1.23 / 1.19 / 1.10 V | 1.32 / 1.28 / 1.20 V | 1.5 V | chain, enable, startup benches |
| copy cell's own gain error | input reversed at the held bias | +0.06 % | +0.05 % | -0.00 % | +-3 % | replica bench, extracted cells |
| same, 30 mismatch samples | seeded | -1.16 to +0.72 % | -1.18 to +0.82 % | -1.24 to +0.73 % | +-3 % | replica bench, extracted cells |
| A/0 cell gain | 2.4 GHz, on the loop's bias, from the cell's input to the next stage's input, through the coupling capacitor | 10.00 dB | | | 9.5 to 10.5 dB | a0cell bench, extracted cells |
| replica loop phase margin | | 74.7 deg | 74.2 deg | 74.9 deg | 50 deg | ealoop bench, schematic |
| output amplifier phase margin | SLP 0 and 63, 10 kohm and 10 pF, 150 uA into the summing node (VOUT 1.1 to 1.3 V) | 62.2 deg | 67.5 deg | 55.4 deg | 50 deg | outloop bench, schematic |

Rows with no figure at slow or fast are judged at typical only. Every limit above is the specification's, except
the two marked as own rows. The conformance and agreement rows come from the model bench, which runs at tt.

The A/0 cell gain is the stage gain that spaces the detector taps, so the a0cell bench reads it at the next stage's
input. The cell's own output over its input is higher by the coupling loss. The output amplifier's loop is read at
the operating point that 150 uA of detector current sets, where VOUT sits at 1.11 to 1.32 V over the three corners
and both slope codes (outloop deck run by hand on commit d85afca with that point printed, schematic).

## Operating box and largest input

The three sign-off corners sample two vertices of the operating box, so the replica loop and the start-up are also
held by rows at the other two: every locked corner's process at 85 C with 2.7 V and at -40 C with 3.6 V, and
signoff/replica_box.toml at ss with bcs passives and HBT, 85 C and 2.7 V. The error amplifier's output sits highest
at 85 C and 2.7 V, and there the worst process and passive corner (ss with wcs passives) keeps BIASN at 1.80 V, its
output cascode 0.19 V beyond saturation and 76.7 dB of loop gain (ealoop bench, schematic, commit a7b2bcb).

| parameter | conditions | tt | slow | fast | limit | source |
|---|---|---|---|---|---|---|
| copy cell's own gain error | 85 C, 2.7 V / -40 C, 3.6 V | -0.01 / +0.01 % | +0.10 / +0.08 % | -0.08 / -0.04 % | +-3 % | replica bench, extracted cells |
| replica loop DC gain | 85 C, 2.7 V / -40 C, 3.6 V | 77.9 / 83.5 dB | 76.7 / 84.7 dB | 77.1 / 82.7 dB | 60 dB (own rows) | ealoop bench, extracted cells |
| largest npn13G2 VCE | VCC ramp to 3.6 V | 1.12 V | 1.14 V | 1.20 V | 1.5 V | startup bench, extracted cells |
| VOUT at 0 / +5 / +10 dBm | codes 32 | 1.583 / 1.670 / 1.729 V | 1.565 / 1.644 / 1.682 V | 1.574 / 1.662 / 1.737 V | rising (own row, 10 mV a step) | chain bench, extracted cells |

The figures come from the clean-clone CI run of commit 7874dd4. At ss with bcs passives and HBT, 85 C and 2.7 V
(signoff/replica_box.toml, same run) the copy's own gain error is -0.02 % and the loop gain 75.5 dB.

The trim bench was also run at tt with the codes found at 27 C and 3.3 V as always and the readings taken at 85 C
and 2.7 V (`make trim-hot-low` on commit 7874dd4, extracted cells, gear integration at 10 ps for the readings at 85 C): the slope after trim is 20.08 mV/dB and the intercept error +0.51 dB,
against 19.2 to 20.8 mV/dB and 1.5 dB. The codes found were SLP = 33 and ICP = 33, and before trim the slope at 27 C and 3.3 V was 19.88 mV/dB.

The largest input is +10 dBm. Above 0 dBm the output keeps rising, so a power loop never reads a stronger carrier as
a weaker one: VOUT reads 1.583, 1.670 and 1.729 V at 0, +5 and +10 dBm at tt, and rises by at least 38 mV a 5 dB step at
every corner (table above). The base-collector junctions on the input node are meant to stay under 1 uA at the
peaks of a +10 dBm carrier, which a DC sweep of each device puts at 0.67 to 0.84 V of forward bias for cell 1's pair
and 0.75 to 0.9 V for D0 between 85 and -40 C. That held on the circuit where the input network was designed (cell 1
at 0.74, 0.82 and 0.67 V at tt, slow and fast, commit a426a1c), but on commit 7874dd4 cell 1's pair reads 0.81, 0.87
and 0.75 V (chain bench, top_vbc_max_v), over the line at every corner. The input node's bias sink is an eighth of a
chain tail on BIASN, sized for the tail before it was widened to 88 um, so it now carries about half its current and
the input node sits higher than designed. This is open in signoff/pending. The input impedance is
about 47 - j30 ohm at 2.4 GHz (hand AC run of the chain with its bias at tt, schematic).

CMP_REF works from 0.9 to 1.8 V. The comparator bench made every decision right from 0.7 to 1.8 V at slow and from
0.9 to 1.8 V at fast, while at 0.6 V and below the input PMOS leave saturation and decisions go wrong at both
corners, and at 1.9 V with 2.7 V of supply the tail runs out of headroom (schematic). The trim uses 0.997 V.

## Transfer curve and conformance

The curves below come from the real-number model with each corner's block parameters (`make records`, benches in
benches/blocks.toml, where the drawn cells are simulated as schematics), with both codes at 32 and no trim. The dots
are the whole circuit's readings from the chain bench of the CI run of commit 8ae4b8b (extracted cells). At each
corner the model stays within 1 dB of the line through its own -40 and -20 dBm readings from -53 to +5 dBm at tt,
-54 to +2 dBm at slow and -52 to +5 dBm at fast. Below -55 dBm the output flattens toward its no-input value, which
the five cells and the noise floor set.

![transfer curve](transfer.png)

![conformance error](conformance.png)

Over frequency the slope at codes 32 rises from about 18.5 mV/dB at 0.5 GHz to 19.9 to 20.7 mV/dB at 3 GHz, since
the stage gain falls with frequency and each detector then covers fewer decibels. The range within 1 dB stays
between 53 and 60 dB from 0.5 to 3 GHz (model, same records). The trim at 2.4 GHz sets the slope for that
frequency only.

![slope against frequency](frequency.png)

The model bench of signoff/bosun.toml measures the block parameters at tt and compares the model with its own run of
the whole circuit at codes 32 (CI run of commit 8ae4b8b, extracted cells):

| input | model | whole circuit | difference |
|---|---|---|---|
| -50 dBm | 0.6146 V | 0.6106 V | +4.0 mV |
| -40 dBm | 0.8043 V | 0.8049 V | -0.6 mV |
| -30 dBm | 1.0040 V | 1.0033 V | +0.8 mV |
| -20 dBm | 1.2042 V | 1.2014 V | +2.8 mV |
| -10 dBm | 1.3933 V | 1.3938 V | -0.5 mV |
| 0 dBm | 1.5924 V | 1.5814 V | +11.0 mV |

The detector laws of the model are fitted to the detectors' own currents inside the chain at twelve input levels,
so this comparison checks the fold, the output amplifier and the bias under the carrier on top of that fit more
than it checks the chain's law on its own. The model is read here without its noise term, since the circuit's
transient is noiseless. At 0 dBm D0 and Dtop
see the unlimited input and leave the tanh^2 law that the model gives them, so the model reads 11 mV high there;
the five levels that the specification compares stay within 4.0 mV. With the noise term the model's range within
1 dB is 57 dB at tt (-52 to +5 dBm).

## Trim procedure

The codes are found once on the tester at 27 C and 3.3 V and then held over supply and temperature. Each reading
waits 70 ns after a level or intercept code change and averages VOUT over the next 30 ns. A slope code change needs
2 us, since a cleared slope bit's switch gate charges through its 0.93 Mohm pull-up: clearing bit 5 (SLP 63 to 31)
settles VOUT to 1 mV in 781, 1113 and 813 ns at tt, slow and fast, setting it in 68 to 79 ns (outstep block bench,
schematic).

| step | input | codes | action | time |
|---|---|---|---|---|
| 1 | -40 dBm, then -20 dBm | SLP = ICP = 32 | read VOUT at both levels | 100 ns a reading |
| 2 | none | | SLP = 32 + round((20 mV/dB / s - 1) / 0.0079), where s is the slope of step 1 in mV/dB | 2 us wait |
| 3 | -30 dBm, CMP_REF = 0.9971 V | SLP from step 2 | pulse start of trim_sar, which sets ICP bit by bit | 6 bits at 20 MHz, 3 cycles a bit: 0.9 us |

CMP_REF sits half an intercept step (2.9 mV) below 1.000 V, so the search rounds to the nearest code instead of
truncating. For example, the trim bench at typical (CI run of commit 8ae4b8b, extracted cells) read 19.83 mV/dB in step 1,
set SLP = 33, and the search ended on ICP = 32 with VOUT at 1.0035 V; after trim the slope was 20.00 mV/dB and the
intercept 0.15 dB below -80 dBm.

## Trim logic

trim_sar (rtl/trim_sar.sv) runs on VDD12 and searches the intercept code by successive approximation. A rising
edge of start sets ICP to 100000, and each bit from the MSB is then held for SETTLE_CYCLES clock cycles while VOUT
settles, strobed through CMP_CLK for one cycle, and kept while CMP_OUT is high (VOUT still above CMP_REF, since a
higher code lowers VOUT). After the sixth bit done is asserted and ICP holds the result until the next start or
reset. Before the first search ICP holds the nominal code 32.

| port | direction | function |
|---|---|---|
| clk | in | search clock, up to 50 MHz (20 MHz with SETTLE_CYCLES = 2 on the tester) |
| rst_n | in | synchronous reset, active low |
| start | in | a rising edge starts a search |
| cmp | in | CMP_OUT of the macro |
| icp[5:0] | out | intercept code to the ICP pins |
| cmp_clk | out | comparator strobe to CMP_CLK |
| done | out | high once a search has ended |

The logic bench (tb/trim_sar_tb.sv, around the real-number model with the tt parameters) runs 25 searches at
20 MHz, with two and with four settling cycles: intercept errors up to 9 dB either way, comparator offsets up to two
steps, codes that clip at 0 and 63, a second start, and resets in the middle of a search. Each search must end
within one step of the code that puts the model's VOUT nearest the target, and every strobe must come at least
the settling cycles after a code change. The reset test drives start and cmp with random levels, X and Z and
counts every output bit that is unknown after reset, on the RTL and on the Yosys netlist in the kit's standard
cells. Both printed no failure (failures = 0, x_after_reset = 0, CI run of commit 8ae4b8b).

The stock OpenROAD flow takes trim_sar to a routed block of 144 standard cells (1896 um^2 of cells on a die of
99 x 99 um, most of it the power ring's margin) with a 20 ns clock, 5 % derate on both corners, and the slow and
fast standard-cell corners. Its worst setup slack is 14.70 ns (slow corner) and its worst hold slack 0.138 ns
(fast corner), with no routing violation (CI run of commit 8ae4b8b). The block has no metal fill, which is left to the chip level, so KLayout's
density rules are not met on the block alone.

At tt the model's ICP step is 5.67 mV, 0.28 dB at 20 mV/dB, so the intercept code covers about +9.1 and -8.8 dB
around its nominal code.

## Layout

The copy cell, one matched A/0 cell and the divider are drawn by layout/core.py from the kit's PCells and pass the
kit's DRC and LVS in signoff (CI run of commit 8ae4b8b). The copy cell holds its 128 pair devices in a 16 by 8
common-centroid array without dummy devices, the A/0 cell is mirror-symmetric, and the divider interleaves its
inner and outer segments on a common centroid with a dummy unit at each end. The rest of the core is not drawn yet.

| copy cell, 129.8 x 118.6 um | A/0 cell, 41.2 x 45.8 um |
|---|---|
| ![copy cell](layout_copy_cell.png) | ![A/0 cell](layout_a0_cell.png) |

![divider, 318.5 x 19.7 um](layout_divider.png)

## Open items

Every figure that the specification binds and that is not met yet is listed in signoff/pending, which CI prints.
At this release the whole circuit's configuration and the replica loop's own configuration meet every row, and
pending holds the rows of the drawn cells, which signoff judges only on a bench whose blocks are all drawn (their
stand-in items on the extracted cells are met, but for one A/0 cell sample with no operating point), together with
our own open items. The main one is cell 1's base-collector junction at +10 dBm, which conducts at the carrier's
peaks since the input node's bias sink was sized against the narrower tail. The others are the model's 11 mV at
0 dBm, the intercept code's range of about +-9 dB, two crossings where a run stops on a time step at ff, bcs and
-40 C, and the CI time.
