# Integration method and step of the carrier runs

Every whole-circuit carrier run integrates with the trapezoidal method at 30 ps. At 85 C with bcs HBT models the
trapezoidal runs stop on an npn13G2 self-heating NaN, so those runs use gear integration at 10 ps instead. Gear
damps a 2.4 GHz carrier at coarse steps, and any method and step is allowed only if its -30 dBm reading is within
2 mV of a trapezoidal run at 10 ps (design review, RV-12). `make convergence` checks both choices against that rule
on the whole circuit.

## How the check runs

The target runs the command bench convergence of the blocks configuration through `signoff sim` at tt (typical
models, 3.3 V, 27 C, VDD12 at 1.2 V), with every block as its schematic and both codes at 32. The circuit is
settled once from a supply ramp. Four carrier runs then start from that state, one for each method and step, each
with -40 dBm for 100 ns and then -30 dBm for 100 ns. A reading is the mean of VOUT over the last 30 ns of its level,
and every run uses reltol = 1e-3.

## Result

The run was made on commit 9d567e1, checked out into a clean worktree of its own so that uncommitted circuit
edits could not reach it.

| method | step | -40 dBm (V) | -30 dBm (V) | -30 dBm against trapezoidal at 10 ps | rule | analysis time (s) |
|---|---|---|---|---|---|---|
| trapezoidal | 10 ps | 0.8111 | 1.0214 | reference | | 249 |
| trapezoidal | 30 ps | 0.8104 | 1.0196 | -1.81 mV | within 2 mV | 103 |
| gear | 10 ps | 0.8104 | 1.0200 | -1.37 mV | within 2 mV | 223 |
| gear | 30 ps | 0.8024 | 1.0093 | -12.13 mV | outside | 99 |

The command took 680 CPU-s in all, the settling run included.

Both methods that the benches use meet the rule at typical. Trapezoidal integration at 30 ps keeps only 0.19 mV
of margin, so the check should be repeated whenever the chain or the output amplifier changes. Gear at 30 ps reads
12 mV (0.6 dB) low, so no carrier run uses gear above 10 ps.

Note that gear at 10 ps is checked here at typical only. It is used only at 85 C with bcs HBT models, where no
trapezoidal reference can be run, so the rule has not been shown at the corner where that method is actually used.

## Result on the rebuilt circuit

The target ran again on commit b3aa0da (new PTAT core, detector tails from the reference's unit, 64-a-side copy
array, Nx = 8 chain pair), schematic, in a clean worktree, 921 CPU-s in all.

| method | step | -40 dBm (V) | -30 dBm (V) | -30 dBm against trapezoidal at 10 ps | rule | analysis time (s) |
|---|---|---|---|---|---|---|
| trapezoidal | 10 ps | 0.8120 | 1.0099 | reference | | 304 |
| trapezoidal | 30 ps | 0.8112 | 1.0088 | -1.12 mV | within 2 mV | 139 |
| gear | 10 ps | 0.8112 | 1.0088 | -1.10 mV | within 2 mV | 382 |
| gear | 30 ps | 0.8007 | 0.9986 | -11.29 mV | outside | 157 |

Both choices stay within the rule at typical, trapezoidal integration at 30 ps now with 0.88 mV of margin.

## Result at 85 C and 2.7 V

Carrier runs above 60 C use gear integration at 10 ps, since trapezoidal integration at 30 ps stops there. `make
convergence-hot` runs the same bench at tt with 85 C and 2.7 V. Its reference is trapezoidal integration at 10 ps,
and where that stops the bench takes gear at 5 ps instead. It ran on commit 7874dd4 with the drawn cells extracted,
1,392 CPU-s in all.

| method | step | -30 dBm (V) | -30 dBm against trapezoidal at 10 ps | rule |
|---|---|---|---|---|
| trapezoidal | 10 ps | 1.0057 | reference | |
| trapezoidal | 30 ps | stopped at 100 ns ("timestep too small" on D5's middle device xd5.xq3b) | | |
| gear | 10 ps | 1.0048 | -0.93 mV | within 2 mV |
| gear | 30 ps | 0.9985 | -7.20 mV | outside |

Trapezoidal integration at 10 ps ran to the end here, so the fallback to gear at 5 ps was not needed. Gear at 10 ps,
which the benches use at this point, meets the rule. A first run on commit b91d0e9, before the error amplifier's
range was mended, gave the same picture (trapezoidal at 30 ps stopped at 103 ns on the same device, gear at 10 ps
0.89 mV below trapezoidal at 10 ps). The check has not been run at the fast corner, where the benches also use gear
at 10 ps and trapezoidal integration stops on the self-heating NaN (`make convergence-fast`).
