# Wire loads

Nothing analog is drawn on ASAP7, so the routing is carried as a capacitor from every
local net to vss. Its value is the corner parameter `cwire`, 0.15 fF at tt, ss and ff.
`cells/netlist.tcl` gives each leaf's internal nets their `{cwire}` when it netlists the
schematic, and a net that leaves a cell gets its load in the level that owns it
(`lane/*.sp`). Package nets carry none. The specification's stretch rows rerun their
benches at `cwire = 3e-16`, which doubles every wire in the slice.

## The sampler's own nets

The sampler is the parasitic-critical block, so you can double its own wire loads alone
and leave every other net at `cwire`. The parameter `sampler_wire` in
`lane/rx_sampler.sp` is a multiplier with a default of 1. It covers every net that
belongs to one sampler.

| nets | where their load is | a sampler |
|---|---|---|
| op, on, sp, sn | `lane/rx_sampler.sp` | 4 |
| internal nets of the summer (trim DAC, tap, tail, pass switch controls) | `rx_summer` | 35 |
| the regeneration pair's clock delay chain and tail | `rx_regen` | 7 |
| the latch's internal nodes | `rx_srlatch` | 4 |

That is 50 nets, 7.5 fF a sampler at 0.15 fF. The sampler's ports (pad, reference,
clocks, the previous decision, taps, trims and q, qb) are shared with the levels around
it, which give them their loads at `cwire`. At the default the expanded netlist of the
whole slice, mismatch draws included, is identical to the one without the multiplier,
and `sampler_tb` and `sampler_regen` give the same figures and saved waveforms to the
last bit at ss. That was checked on 2026-12-21, working tree on top of commit 981b9e0,
with copies of the two decks that also write their waveforms, run through
`tclsh benches/sieslice.tcl deck` before and after the change.

Note that ngspice keeps the last `.param` of a name. A run must therefore set
`sampler_wire` after `lane/rx_sampler.sp` is read, or the file's default wins. The
hand-deck runner and the offset bench do this, and the other benches refuse the key.

## Rerunning the sampler with its nets doubled

```
make sampler-wires CORNER=ss
```

The target runs `benches/sampler_tb.sp` and `benches/sampler_regen.sp` at
`sampler_wire=1` and `2`, two decks side by side, then the offset bench at each load with
`SIESLICE_WORKERS` ngspice runs (default 3). It then prints every figure at the nominal
load, with the sampler's nets doubled, and the change. The figures are kept in
`build/sampler_wires/CORNER/`, and each run has its own folder
`build/bench/NAME/CORNER_sampler_wire1` or `..._sampler_wire2`, so the target never
touches the folders of a plain `make deck-NAME` or `make offset`. At ss it took 44 min
on the shared machine, of which each offset bench took 17 to 18 min (35 CPU-minutes).

You can run one piece by hand:

```
make deck-sampler_tb CORNER=ss DECK_ARGS=sampler_wire=2
SIESLICE_WORKERS=3 tclsh benches/sieslice.tcl offset --corner ss sampler_wire=2
```

## Figures at ss

Run: `make sampler-wires CORNER=ss` on 2026-12-21, working tree on top of commit
981b9e0, before the sampler repair (the datasheet, Sampler); it was not rerun on the
repaired sampler. Every nominal figure that the datasheet then listed at ss came out equal
to it. Since the repair `blocks` runs the sampler deck with every wire doubled (not the
sampler's nets alone) in CI: clock to settled latch 56.3 ps at ss (the `.ci/run` on a clean
clone of commit 705e83a).

| figure | 0.15 fF | sampler's nets at 0.3 fF | change | bench |
|---|---|---|---|---|
| summer gain at the regeneration instant (±5 mV) | 4.77 | 4.95 | +0.17 | `sampler_tb` |
| regeneration instant after the sampling clock | 18.5 ps | 22.4 ps | +3.9 ps | `sampler_tb` |
| clock to settled latch, 5–10 mV input (DFE loop, ≤ 50 ps at ss) | **51.9 ps** | **62.2 ps** | +10.3 ps | `sampler_tb` |
| clock to settled latch, 100 mV input | 45.5 ps | 53.1 ps | +7.6 ps | `sampler_tb` |
| summer output offset at trim code 31 | 5.3 mV | 8.4 mV | +3.1 mV | `sampler_tb` |
| wrong decisions | 0 of 18 | 0 of 18 | | `sampler_tb` |
| power per sampler at 4 GHz | 40.7 µW | 47.8 µW | +7.1 µW | `sampler_tb` |
| regeneration pair and latch offset, 16 seeds: mean / σ / worst | −4.75 / 8.48 / 14 mV | −4.5 / 8.25 / 14 mV | | `sampler_regen` |
| worst offset before trim (σ) | 27.95 mV (13.33) | 28.15 mV (13.29) | +0.2 mV | `offset` |
| worst threshold after trim, taps at 0 (row ≤ 12 mV) | 4.25 mV | 6.75 mV | +2.5 mV | `offset` |
| worst threshold at tap code 15 | 8.75 mV | 8.0 mV | −0.75 mV | `offset` |
| worst threshold at the model's tap code (14) | 8.5 mV | 7.75 mV | −0.75 mV | `offset` |
| worst tap pair's own offset, code 15 | 6.0 mV | 5.5 mV | −0.5 mV | `offset` |
| tap worth at code 15 | 2.049 mV a code | 2.021 mV a code | −0.028 | `offset` |
| samplers reversing at least twice while dithering | 30 of 32 | 31 of 32 | | `offset` |
| calibrated trim codes | 21–41 | 20–43 | | `offset` |

The regeneration pair's offset is read on a 4 mV grid. Its deck drives op and on from
sources with 3 fF each, so there the multiplier covers sp, sn and the pair's and latch's
own nets.

Every figure that has a row still meets it. The worst residual after trim, 6.75 mV, is
one sampler (seed 2, sampler 6) that ends its dithering on code 31 under both loads.
Its threshold moves 6.2 mV between codes 32 and 31 at the nominal load and 8.2 mV with
its nets doubled, against a mean step of about 2.9 mV, so the residual follows the trim
DAC's step across mid-scale, whose bit nodes are among the doubled nets.

The clock to a settled latch misses the DFE loop's 50 ps budget at ss by 12.2 ps with the
sampler's nets doubled, against 1.9 ps at the nominal load. The regeneration pair fires
from its own delayed clock (ckd, three inverters of 2, 2 and 6 fins in `rx_regen`), and
doubling the wire on that chain's nets moves the regeneration instant 3.9 ps later. Two
diagnostic runs on copies of the doubled deck (ngspice by hand, same date and tree)
split the 10.3 ps: the leaves' nets alone add 8.4 ps and move the instant by 3.8 ps, and
the level's four nets alone add 1.7 ps. The later instant is also why the gain rises,
since the summer integrates for longer. The circuit is unchanged. The whole lane was
error-free at ss with every wire doubled, these nets included (the README's `.ci/run` on
a clean clone of commit 9a1410c), but the lane has not been run with the sampler's nets
alone doubled.

## Every wire load doubled

`benches/wire_table.py` writes the table of every figure whose stretch row doubles every
wire, beside its binding row at 0.15 fF, from the `spec/values.csv` that `signoff run`
leaves in `build/signoff/sieslice/spec/`:

```
.venv/bin/python benches/wire_table.py --values build/signoff/sieslice/spec/values.csv \
    --out doc/wires_table.md --run "the .ci/run on a clean clone of commit XXXXXXX, DATE"
```

The table goes into `doc/wires_table.md`, whose first line names the command. It will be
generated from the final CI run and has not been generated yet.

<!-- every-wire table: doc/wires_table.md, written by benches/wire_table.py -->
