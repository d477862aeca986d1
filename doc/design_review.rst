Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the architecture against the
kit's models and working concrete cases by hand. A second reading added three cases (R2-1 to R2-3). Each entry below
is a failing case that held for the plan, the change it caused, and the bench or run that now covers it. "Covered"
names the bench; whether the row is met at each corner is in signoff/pending and the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - One fold node collecting only I1 + I2 gives half the signal on a standing 20 uA a cell, and SLP clips at 63.
     - serious
     - I1 + I2 and I3 fold on two nodes, I3 is mirrored and subtracted, so the standing current cancels. Fold
       sources carry 0.32 mA a node against a 0.28 mA full-drive sum.
     - chain bench (step_dev_pct at codes 32), det bench (increment a 10 dB step)
   * - DR-2
     - A PTAT-minus-bandgap current of the wrong sign doubles the intercept drift with temperature.
     - serious
     - The temperature term raises VOUT at hot. Its sign is checked at both ends of the range.
     - trim bench at slow and fast (intercept_err_db), outloop DC check
   * - DR-3
     - The reference base of cell 1 on 20 kohm alone adds 0.37 mV rms of noise and lifts the floor to -56 dBm.
     - serious
     - The reference base and the termination return sit on 10 pF of cap_cmim.
     - noise bench (floor_dbm), chain bench at -50 dBm (-60 dBm is no longer read, see signoff/pending)
   * - DR-4
     - The sum per 10 dB falls from 0.93 to 0.67 I_D across the range, and D0 and Dtop overshoot.
     - serious
     - D0 and Dtop carry 0.86 I_D. The design range is -55 to 0 dBm.
     - model bench (range_db, not built yet), chain bench
   * - DR-5
     - With an 18 mV replica input the cell has 8.9 dB at 2.4 GHz.
     - serious
     - The replica input is raised to 43 mV (outer tap 137 mV) and set with the a0cell bench so the cell, driven
       through Cc and loaded as in the chain, has 9.9 dB at 2.4 GHz at typical.
     - a0cell bench (gain_db)
   * - DR-6
     - The copy gain under mismatch reaches 4.2 % at slow with small EA inputs and a 20 uA divider.
     - serious
     - Outer tap 137 mV, EA input devices of 840 um2, cascoded tails, 100 uA divider, 77 dB loop gain.
     - replica bench, 30 mismatch samples at every corner
   * - DR-7
     - The trim sequence and readings took about 56 CPU-minutes a corner.
     - serious
     - Every RF run starts from its supply-ramped operating point with EN high and the codes applied. The output
       pole moved from 3 MHz to 17.5 MHz so a reading takes 180 ns, steps are 40 ps, the static code pins got a
       six-device level shifter, and d_cosim runs only in the 1.15 us search.
     - CPU time printed by each RF bench, CI time of .ci/run
   * - DR-8
     - The search truncates, strobes before VOUT settles, and the comparator offset has no budget.
     - serious
     - The search rounds because CMP_REF sits half a step below 1.000 V (a half step of ladder offset, as first
       planned, is absorbed like any offset). A settling wait before each strobe, 0.32 dB steps over +-10 dB,
       comparator preamplifier devices of 200 um2 or more.
     - trim bench (intercept_err_db at every corner)
   * - DR-9
     - An 18 mV replica input lets the copy offset move the intercept by up to 14.6 dB.
     - moderate
     - The larger replica input brings the spread inside the +-10 dB ICP range.
     - replica mismatch samples
   * - DR-10
     - With VDD12 absent, a cross-coupled level shifter can enable the part at random.
     - moderate
     - The EN level shifter holds its output low while VDD12 is absent.
     - startup bench, second case with VDD12 at 0 V
   * - DR-11
     - The intercept budget missed the copy's thermal offset at cold and the EA offset drift.
     - moderate
     - Both are in the temperature line of the budget.
     - trim bench at slow
   * - R2-1
     - Trimming VOUT to 1.000 V at -30 dBm and judging the same point hides a slope error, which moves the real
       intercept by 0.5 dB for each percent of slope.
     - serious
     - intercept_err_db is the zero crossing of the line through the corner's -40 and -20 dBm readings, so slope
       drift counts in full. The intercept budget carries 0.5 dB a percent of slope drift.
     - trim bench, tests/test_trimcalc.py
   * - R2-2
     - The reference base of cell 1 lags a fast VCC ramp behind a 200 ns RC, and the pair then sees VCE above 1.5 V.
     - serious
     - That node is fed through 2 kohm, so the RC is 20 ns. The startup bench prints VCE of every npn13G2 during
       the ramp.
     - startup bench (vce_max_v)
   * - R2-3
     - D0 and Dtop had no midpoint for the third base, so their law limits at +1 and -1/3 and 0 dBm reads low.
     - serious
     - The third base of D0 and Dtop sits on the midpoint of a matched rppd divider between the two signal bases.
       The detectors after the cells use the same kind of midpoint, since the base current of the cells drops 13 mV
       across the bias resistors.
     - chain bench at 0 dBm; the model comparison at 0 dBm waits for the model

Review of the first circuit
---------------------------

The whole circuit at typical was read against the plan, and the replica loop was run under 30 mismatch samples
with its gain measured by reversing the copy's input. A reviewer then checked the revised replica and simulation
budget by hand against the kit's model files, and a convergence run of the readings added RV-12. Entries whose
fix is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-1
     - The copy-cell figure divided the copy's output by its input with the loop closed, which the loop holds at
       the divider ratio whatever the copy's offset. By input reversal the first copy has 4.5 % sigma.
     - serious
     - The replica bench holds BIASN once the loop has settled, reverses the copy's input and prints the copy's
       own gain, with the loop-tracking ratio and the chain cell's gain beside it. The copy is a quarter-current
       array of 64 Nx = 1 instances a side in common centroid with loads of ten R_L units. Thirty samples give
       0.53 to 0.55 % sigma at tt, slow and fast, worst -1.65 % (signoff sim of the replica bench on commit
       7c4c201, schematic). The 128 a side of the plan doubled the trim bench's CPU time, and 64 a side meet the
       1 % budget.
     - replica bench at three corners with 30 samples; the planted fault copy_load_unit_skipped
   * - RV-2
     - The trim search kept bits with VOUT 9 to 12 mV below CMP_REF, so the intercept at typical was +1.15 dB.
     - serious
     - The trim bench prints every strobe with VOUT minus CMP_REF and the comparator's answer. The comparator was
       rebuilt with cascodes against its clock kick into the 1 kohm CMP_REF source and minimum-size hold devices
       against hysteresis; every strobe now decides with the sign of its input, and the intercept at typical is
       -0.15 dB (CI run of commit ab3e211).
     - trim bench (decision lines, intercept_err_db), comparator block bench
   * - RV-3
     - CI took 97 of 120 minutes before any corner closed.
     - serious
     - The simulation budget: fewer devices, 100 ns readings, one carrier run a bench after a cheap supply ramp,
       shorter enable runs. .ci/run prints wall and CPU time.
     - .ci/run
   * - RV-4
     - No whole-circuit operating point at the fast corner (npn13G2 self-heating NaN in the first iteration).
     - serious
     - Every whole-circuit bench ramps the supplies from 0 V in a gear transient, writes the settled state, and
       starts its carrier run from it through ``.ic``.
     - chain, enable, trim, idd and noise at fast
   * - RV-5
     - The slow corner's -20 dBm run stopped with "timestep too small" at the copy cell.
     - moderate
     - The stop came with gear integration after ``optran``. The new benches start from the ramped state, and the
       chain, enable and trim runs at slow finish under trapezoidal integration.
     - chain at slow
   * - RV-6
     - EN to VOUT within 1 dB took 1.4 to 1.7 us through deliberate RC delays.
     - moderate
     - The bias block and error amplifier were rebuilt for a fast enable, the detector-tail gate filter was
       removed, and V_REF's time constant fell from 200 ns to about 11 ns. EN to VOUT within 1 dB takes 490 to
       624 ns.
     - enable bench at every corner, enstep block bench
   * - RV-7
     - A scaled copy carries none of the chain pair's emitter resistance, so the chain cell drifts 0.13 dB low at
       -40 C after a 27 C trim.
     - serious
     - The replica bench prints the chain cell's gain against a 27 C run on the same process and supply. The chain
       pair is Nx = 8, which halves its emitter-resistance share: +0.010 dB at slow and -0.015 dB at fast, and
       up to +0.042 dB in one of 30 samples at slow (same run as RV-1).
     - replica bench at slow and fast
   * - RV-8
     - The first budget did not add up for the copy array's 256 devices.
     - serious
     - The budget is restated in CPU time as well as minutes. Each npn13G2 costs about 13 us at every Newton
       iteration, so the copy array has 64 devices a side and no dummy devices.
     - .ci/run (wall and CPU time), cpu_s of every whole-circuit bench
   * - RV-9
     - One settling cycle and slow ICP edges leave up to 0.9 of a step at the strobe.
     - serious
     - Two settling cycles and one strobe cycle a bit at 20 MHz; the ICP pins keep push-pull shifters, and only
       the static SLP pins lose theirs. The ICP shifters drive the ladder's MSB switch with edges of 0.2 to 1.5 ns
       at tt, slow, fast and both supply crossings.
     - trim bench, decision lines; icpedge block bench
   * - RV-10
     - A 1 us no-carrier phase ends while the bias is still within 5 % of final.
     - serious
     - Every whole-circuit bench holds the ramp until VOUT moves less than 0.3 mV over 200 ns and fails if that
       has not happened by 3 us.
     - every whole-circuit bench, tests/test_wholecircuit.py
   * - RV-11
     - A single-pole tail that meets 1 dB at 1 us still moves 9.4 mV later, so a flatness check would void runs.
     - moderate
     - Enable runs of 1.2 us judged against a 1 dB band, void unless VOUT is flat within 2 mV over the last
       300 ns.
     - enable bench
   * - RV-12
     - Gear integration at 40 ps reads every level about 15 mV low.
     - serious
     - Carrier runs use trapezoidal integration at 30 ps (1.7 mV below a 10 ps trapezoidal run at -30 dBm). At
       85 C with bcs HBT models trapezoidal runs stop on an npn13G2 self-heating NaN, and those runs use gear at
       10 ps (1.4 mV low in the review's convergence run).
     - every carrier run; `make convergence` (doc/convergence.md)

Review of the third landing
---------------------------

The landed circuit was read again, and each case of a reviewer who hunted faults across the whole design by hand was
run on the project's own benches at the operating points that the specification's ranges allow and the three
locked corners do not reach. A second reviewer then read the planned fixes for collisions with the margins that
exist. RV-14, RV-20, RV-22 and RV-23 to RV-25 belong to the drawing of the replica loop and the drawn cells' sign-off,
and are not entered here yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-13
     - At 85 C and 2.7 V the chain tails need BIASN near 2.27 V (tt) to 2.31 V (ss with bcs passives), above the
       2.2 V up to which the error amplifier holds gain: copy gain -3.7 %, loop gain 2 dB at tt, and no settled
       loop at ss with bcs passives. The locked corners pair 85 C with 3.6 V, so CI never saw it.
     - serious
     - The chain tails are 4.4 times their first width at unchanged degeneration (88 um in four fingers, the copy's
       22 um in one), so BIASN stays at or below 1.80 V at 85 C and 2.7 V on every process and passive corner. The
       error amplifier got wider fold sources, a re-split cascode bias and a larger lift for its output mirror's
       cascode. Its output cascode keeps at least 0.19 V beyond saturation there and the loop at least 75.5 dB of DC
       gain, and the worst corner turned out to be wcs passives, not bcs (schematic, nominal devices, commit
       a7b2bcb). Gate filters stay above 55 MHz and the extracted A/0 cell reads 10.00 dB at tt.
     - own rows copy_gain_hot_low, copy_gain_cold_high, ea_loop_gain_hot_low and ea_loop_gain_cold_high at every
       locked corner; signoff/replica_box.toml (ss with bcs passives, 85 C, 2.7 V); tt_bcs_hot_low and
       ss_bcs_hot_low in doc/crossings.md; `make trim-hot-low` (datasheet)
   * - RV-15
     - Start-up VCE reaches 1.56 V at ss, -40 C and 3.6 V, over the specification's 1.5 V.
     - serious
     - The cause is in the chain: the detector tails start before the fold sources' gate has come down, saturate the
       detectors and draw 0.1 to 0.3 mA of base current from the stage inputs, which the stage bias line's pull-up
       cannot supply. The stage bias hold now lasts until a slow copy of the fold gate turns on. The startup bench
       reads at most 1.115 V at 35 of 36 points of the box (every process and passive corner at 2.7 and 3.6 V, -40
       and 85 C, schematic, commit 84cfbfe), against 1.56 V before. The last point stopped on a time step and reads
       1.078 V with reltol = 1e-4. Start-up takes up to 1651 ns.
     - own row vce_ramp_high_supply (startup bench at 3.6 V at every locked corner); startup and enstep benches
       in doc/crossings.md
   * - RV-16
     - The output folds back above +8 dBm (1.702 V at +8 and 1.649 V at +10 dBm at tt), which a power loop reads as
       about +2 dBm.
     - serious
     - Probing confirmed the cause: D0's signal device reached 0.995 V forward across its base-collector junction at
       +10 dBm (tt), and its I1 + I2 fell from 37.7 to 31.5 uA between +8 and +10 dBm (fast). The input node's DC
       level now comes from VCC through 2.9 kohm with a scaled chain tail and a bandgap sink, 0.39 / 0.47 / 0.53 V
       below VCC at -40 / 27 / 85 C, and D0 takes the input through 1 pF with its bases a further 0.4 V lower. A
       junction counts as conducting above 1 uA (DC sweep of the device). At +10 dBm every junction on the input
       node stays below that, cell 1's pair by 11 to 14 mV, the largest VCE is 1.44 V, and VOUT reads 1.581, 1.669
       and 1.729 V at 0, +5 and +10 dBm at tt (chain bench, extracted cells, commit a426a1c). On commit 7874dd4,
       after the tails were widened again, cell 1's pair reads 0.75 to 0.87 V, over that line, since the input
       node's sink was sized against the old tail (signoff/pending).
     - own row top_monotonic (chain bench, a short gear run at +5 and +10 dBm from the settled state, at least 10 mV
       a step); datasheet, largest input
   * - RV-17
     - The stated CMP_REF range of 0.2 to 1.9 V is not available: the input PMOS leave saturation at low
       references, and the tail runs out of headroom at high ones with 2.7 V.
     - moderate
     - Measured on the comparator bench at slow and fast with CMP_REF from 0.2 to 1.9 V: every decision is right
       from 0.7 to 1.8 V at slow and from 0.9 to 1.8 V at fast, wherever the run finished. Decisions go wrong at 0.6
       V and below at both corners and at 1.9 V at slow. Runs at 0.75 to 0.85 and 1.7 V at fast stopped with
       "timestep too small" in the bench's bias mirror. The stated range is 0.9 to 1.8 V, and the trim uses 0.997 V.
     - comparator block bench with the reference moved by `--at vr=...` (README, datasheet)
   * - RV-18
     - A cleared SLP bit's switch gate charges through 0.93 Mohm into about 0.55 pF, so R_F settles for about 1 us
       after a slope code change, while the procedure waited 70 ns after every code change.
     - moderate
     - Measured on the outstep bench at 213 uA: clearing bit 5 (SLP 63 to 31) settles VOUT to 1 mV in 781, 1113 and
       813 ns at tt, slow and fast, and setting it takes 68 to 79 ns. The trim procedure waits 2 us after the slope
       code is applied, and the trim bench settles the circuit again with the new code before the search.
     - outstep block bench (slp_settle_ns); trim bench
   * - RV-19
     - The output amplifier's phase margin was expected to fall with the chain's lighter summing node.
     - checked, holds
     - None. Run both ways, the bench's 1 pF is the worse case (61.4 against 62.2 degrees at tt, 58.4 against
       55.4 at fast).
     - outloop bench
   * - RV-21
     - A trim row at tt, 85 C and 2.7 V would add a 2,500 CPU-s run at the end of CI, since signoff starts own rows
       after the locked ones.
     - serious
     - The trimmed reading at that point is a recorded make target (`make trim-hot-low`), and its cause, the
       replica loop, is held by own rows on the short benches.
     - `make trim-hot-low` (datasheet); the RV-13 rows
   * - RV-26
     - `at` moves only supply and temperature, so no row reaches ss with bcs passives, the worst case that RV-13
       listed.
     - moderate
     - signoff/replica_box.toml holds the replica and ealoop rows at ss with bcs passives and HBT, 85 C and 2.7 V,
       with the output cascode's drain-source voltage as a row of its own. The worst corner turned out to be wcs
       passives, which the own rows reach through the slow corner.
     - signoff/replica_box.toml, run by CI
   * - RV-27
     - Where trapezoidal integration stops, the 10 ps trapezoidal reference of the method check may not run.
     - moderate
     - The convergence bench takes trapezoidal integration at 10 ps as its reference and falls back to gear at 5 ps
       where that stops. Every carrier run above 60 C or above 0 dBm uses gear at 10 ps. At tt, 85 C and 2.7 V
       trapezoidal integration at 10 ps ran, at 30 ps it stopped at 100 ns on D5's middle device, and gear at 10 ps
       read 0.93 mV below the reference (commit 7874dd4). The fast corner has not been checked yet.
     - `make convergence-hot` (doc/convergence.md)
   * - RV-28
     - The fold nodes cannot rise above about VCC - 0.3 V while D0's base peaks near VCC + 0.65 V at +10 dBm, and
       cell 1's pair on the same node reaches about +0.9 V across its base-collector junction.
     - moderate
     - D0's bases sit 0.4 V below the input node's DC level behind 1 pF. Cell 1 cannot take a flat shift, since its
       forward base-collector voltage plus its largest VCE is about 2.1 V whatever its bias, so the input node's
       drop below VCC grows with temperature instead (RV-16).
     - own row top_monotonic; the chain bench prints top_vbc_max_v and top_vce_max_v
   * - RV-29
     - The datasheet and README left out conditions that a user needs to reproduce four rows.
     - moderate
     - The rows name the A/0 gain's nodes, the VCC edge rate, the enable's starting state and the output
       amplifier's operating point.
     - datasheet and README tables
