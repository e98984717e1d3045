# Slice logic

The logic in `rtl/` trains one receive slice and holds its codes: it deserialises the
retimer's sixteen 2 GHz outputs into words on the 500 MHz word clock, calibrates the eight
samplers' offsets, locks the bang-bang clock recovery, searches the data samplers' DFE tap,
centres each data sampler's threshold on its own errors, and checks the PRBS7. Software
reaches it through an APB4 register block that PeakRDL generates from
`regmap/sieslice.rdl`, on its own clock.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ck2 | in | 1 | 2 GHz retimer clock from the slice |
| wclk | in | 1 | 500 MHz word clock, ck2 / 4, rising with a ck2 rising edge |
| rst_n | in | 1 | asynchronous reset, active low, released on ck2 and wclk |
| rx | in | 16 | retimer outputs o0..o15, launched on ck2 |
| cal | out | 1 | pass switches open, sampler inputs at vref |
| pi_code | out | 6 | interpolator code |
| dtap | out | 4 | data samplers' tap code |
| etap | out | 4 | edge samplers' tap code (0 unless forced) |
| trim | out | 48 | trim of sampler j in trim[6j+5:6j], j in phase order D0 E0 D1 E1 D2 E2 D3 E3 |
| pclk, presetn | in | 1 | APB clock and its asynchronous reset, active low, released on pclk |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0], pstrb[3:0], pprot[2:0] | in | | APB4 |
| pready, pslverr, prdata[31:0] | out | | APB4 |

## Clocks, resets and crossings

Three clock domains meet in the logic. ck2 fills a 64-bit shift register with the
retimer's outputs; wclk, which rises with every fourth ck2 rising edge, copies it as one
word, a synchronous transfer between related clocks that your timing constraints must treat
as such (the word clock's edge takes the four ck2 cycles before it). Everything else runs on
wclk except the register block, which runs on pclk.

Each domain has its own reset synchroniser (`rst_sync`): a reset asserts at once, without a
clock, and releases on the second edge of the domain's clock. `rst_n` resets the ck2 and
wclk domains, `presetn` the register block; the register block keeps your settings through
a reset of the slice. Both ends of every pulse crossing (the single pulses, the write flag
and the status handshake) are reset by either reset, synchronised into each end's own
clock, so a slice reset alone or an APB reset alone never makes the two ends disagree and
never reads as a start: an idle slice stays idle, and a trained slice keeps tracking
through an APB reset.

`regs_cdc` carries the registers across:

| crossing | how | what you must do |
|---|---|---|
| settings to wclk | one flop a bit, copied three or four word clocks after an APB write, a pulse or a status request, so never while a setting changes | write settings while the sequencer is idle; the C code's calls refuse to write them otherwise |
| start, step_go, abort, clear_errors to wclk | toggle, two flops, edge detect | one write gives one word-clock pulse; leave a few pclk cycles between writes of the same field |
| status and results to pclk | request/answer handshake: wclk copies all of them at once, pclk takes the copy | nothing: a read returns one coherent snapshot |
| word clock alive | pclk counts the completed handshakes | read `wclk_alive` twice: a count that stands still means the word clock stopped |

When the word clock stops, register reads and writes still complete (they run on pclk);
the status stands at its last snapshot and `wclk_alive` stops counting.

## Words

The deserialiser's data word holds data bit i of the word in `data[i]`, oldest first, and the
edge word holds in `edge[i]` the edge sample between data bits i and i+1 (`edge[31]` sits
before the next word's `data[0]`). Data bit i was decided by data sampler D(i mod 4), edge bit
i by edge sampler E(i mod 4). In the serial order of the retimer, stream bit 2i is `data[i]`
and stream bit 2i+1 is `edge[i]`.

## Blocks

| file | block | what it does |
|---|---|---|
| `sieslice_pkg.sv` | package | sequencer states, status codes, the settings and report records |
| `rst_sync.sv` | reset synchroniser | asynchronous assertion, release on the domain's clock |
| `deser.sv` | deserialiser | rx on ck2 to a 32-bit data word and a 32-bit edge word on wclk, taken from a copy of the stream held over ck2's falling edge, which changes half a ck2 period either side of the word clock's edge |
| `bbpd.sv` | phase detector | a vote at every edge sample between differing data bits: early (the edge equals the bit before it; asks for a higher code) or late; counts of each a word |
| `cdr_loop.sv` | clock recovery loop | second order, one code a step, at most one step a window; locked while the code stays within two codes of its running mean |
| `prbs7_chk.sv` | PRBS7 checker | self-synchronising x^7 + x^6 + 1, then free running; errors a word and a data sampler; saturating counters |
| `offset_cal.sv` | offset calibration | all eight samplers at once, successive approximation, then dithering; a trim is kept only once its sampler has nulled |
| `dfe_search.sv` | tap search | coarse then fine over at most 7 tap codes, each eye edge found by a binary search of the interpolator code |
| `vcentre.sv` | centring | each data sampler's trim set midway between the codes where its errors start |
| `train_seq.sv` | sequencer | the steps in order, their time-outs, status codes, step mode, the run counter, mission mode |
| `regs_cdc.sv` | registers | the PeakRDL register block and its crossings |
| `sieslice_logic.sv` | top level | the blocks, mission mode's offset and lost-lock count, the output codes from flops and the forced codes |
| `lint.vlt` | lint waivers | each with its reason |
| `sources.f` | source list | in compile order, for every tool |
| `pkg_export.py` | export | states and status codes as a C header (`--c`) or as tables (`--markdown`) |

## Training

Write `ctrl.start` and the sequencer runs the steps below in order. Each accepted start
steps `status.runs` (modulo 256), so you can tell that your start was taken even when the
step it started ended before your next read; a start written while the sequencer is busy is
ignored and not counted. Every start clears the PRBS7 error counters, since calibration
opens the pass switches. Each step has its own time-out in word clocks (`step[n].timeout`,
950 by default) and writes the word clocks it took to `step[n].took`. A step that fails
stops the sequencer in state `ST_FAILED` with a status code and the failing state in
`status.failed_state`. With `ctrl.step_mode` set, the sequencer stops after each step that
passes with `status.waiting` set, until you write `ctrl.step_go`. `ctrl.abort` stops a
training at once; the slice keeps its codes and its trims. With `ctrl.cal_only` set, a start
runs calibration alone and keeps the trained codes: a calibration repeated after training
keeps the tap, the interpolator code and each data sampler's centring, which is held as a
shift from its calibrated code (the line's mid-level and the tap pair's offset, which
calibration at vref never sees). A full training drops the shifts and centres again. After
a full training, and after a calibration of a trained slice, the slice is in mission mode
(below) unless you set `ctrl.hold_code`.

| n | state | what it does | passes when | time-out, default | fails with | word clocks on the defaults | tt trace |
|---|---|---|---|---|---|---|---|
| 0 | ST_CAL (1) | offset calibration of the eight samplers, cal = 1, taps at 0 | every sampler showed `cal_cfg.reversals` reversals in a round of `cal_cfg.dither_steps` dithering steps | `step[0].timeout`, 950 (1.9 µs) | CODE_CAL_FAILED (2) at the time-out, `cal_result.fail_mask` = samplers that did not | 70 or more: 10 decisions × (6 settling + 1), more when a round shows too few reversals | 100 (0.200 µs) |
| 1 | ST_CDR (2) | clock recovery lock | the code stayed within two codes of its running mean for `cdr_cfg.lock_updates` updates | `step[1].timeout`, 950 (1.9 µs) | CODE_NO_TRANSITIONS (3) at the first window with fewer than `cdr_cfg.min_votes` votes, else CODE_TIMEOUT (1) | 336 at most without jitter: 14 a window (9, of which 3 count votes, and 5 of update), up to 16 windows to reach the lock point (never more than half a UI away) and 8 to lock; 323 at most over the `logic` bench's 200 lock points with jitter | 155 (0.310 µs) |
| 2 | ST_TAP (3) | tap search, loop frozen at its mean | the search ends with an error-free span | `step[2].timeout`, 950 (1.9 µs) | CODE_NO_EYE (4) when no tap has one, else CODE_TIMEOUT (1) | 891 at most: 7 taps × (9 probes × (6 + 8) + 1 to record the tap), one to start and one to finish | 891 (1.782 µs), 7 taps |
| 3 | ST_CENTRE (4) | data sampler centring, once PRBS7 has locked | both eye edges of every data sampler found | `step[3].timeout`, 950 (1.9 µs) | CODE_TIMEOUT (1) | 168 after lock: 12 probes × (6 + 8) | 171 (0.342 µs) |
| 4 | ST_PRBS (5) | settle and PRBS7 lock on the final codes | `prbs_cfg.lock_words` clean words in lock, counted from `cdr_cfg.latency_words` after the step starts | `step[4].timeout`, 950 (1.9 µs) | CODE_NO_LOCK (5) at the time-out | 22: 6 + 16 | 23 (0.046 µs) |
| | ST_DONE (6) | trained; the error counters restart at lock; mission mode: the loop tracks | | | | about 1500 from start (3.0 µs), calibration at 70 | 1340 (2.680 µs) from start |

A step stopped by `ctrl.abort` ends in ST_FAILED with CODE_ABORTED (6). The lengths on the
defaults are counted from the algorithm (500 word clocks are 1 µs). The last column is the
trace of one training in `doc/training_trace.png`, recorded from the RTL's own signals at
every word clock by `make trace` (working tree on commit dbd18be, 2026-12-22): the `logic`
bench's `train_tt` case, the C code on the RTL in Verilator against the lane model of
`tests/cases/char_tt.json` with seed 1. Each step's length there equals its `step[n].took`.
The sequencer started 0.375 µs after reset release and was done at 3.055 µs, and the C code
read the PRBS7 lock at 3.097 µs (`lock_us_train_tt` of `make logic` on the same tree and day).

![training at tt](training_trace.png)

The trace shows the interpolator code, the phase detector's early − late summed over 14 word
clocks with the loop's own window balance at each update, the tap codes, the eight trims, the
sequencer state and the two lock flags. The checker already locks on the idle slice at code 0,
loses the lock while calibration holds the samplers at vref, and keeps it through the
searches. The loop's lock flag holds through the searches, while the loop is frozen, and
into mission mode, where the loop runs again and the code dithers by one around the
trained centre. Every data sampler's eye reaches past both ends of the trim range
here, so the centring searches each data trim to code 63 and to code 0 and then returns it
to its calibrated code.

### Offset calibration

All eight samplers calibrate at once with `cal` = 1 and both tap codes forced to 0 (the
taps come back afterwards, also when they are forced). Each sampler decides eight times a
word. A decision step waits `cal_cfg.settle_words` word clocks after a trim change, then takes
a majority of `cal_cfg.votes` decisions (its first decisions in time). Six steps of successive
approximation from code 32 keep a trim bit after a majority of ones; then the trim dithers by
one code (up after ones, down after zeros, within 0 to 63) in rounds of
`cal_cfg.dither_steps` steps. A sampler that shows `cal_cfg.reversals` reversals in a round
is nulled and holds its code; the others go on dithering until the step's time-out. A sampler
beyond the trim range pins at 0 or 63 and never reverses: its bit stays set in the fail mask.

The search and the dithering run in a working register; the trim the slice keeps outside
calibration is written only when its sampler nulls. So an abort or a time-out leaves every
sampler that had not nulled at the trim it had before the calibration, and a sampler beyond
the trim range keeps its old trim too.

### Clock recovery

The loop sums the phase detector's votes over a window of `cdr_cfg.update_words` word clocks,
counting only the votes that arrive `cdr_cfg.latency_words` or more word clocks after its last
update, so every vote it counts saw its last step. After the window's last word the update
runs for five word clocks, one stage a word clock, and no votes are summed meanwhile. It steps
the code by at most one: the sign of the votes, plus the carry of an integral path that counts
one in the votes' direction a window and is worth one code a window at 2^`integral_shift`
counts. The code changes on the fifth word clock and the next window starts there, so a window
takes `update_words` + 5 word clocks (14 on the defaults). A freeze or a stop drops an update
that is under way. The code wraps modulo 64 (a full turn of the interpolator is
phase-continuous). A running mean of the code, over about eight updates, is the code the loop
freezes at when the tap search starts. The loop is locked once the code has stayed within two
codes of that mean for `cdr_cfg.lock_updates` updates in a row. A code that leaves the ±2
window restarts the mean there, so a ramp never locks; a restart at one end of the ±1
dither keeps the dither's other end inside the window, so a loop whose lock point falls on a
whole code locks as surely as one whose lock point falls between two codes.

### Tap search

With the loop frozen at its mean code, the search tries tap codes 0, 5, 10 and 15, then the
best one's neighbours below and above, then one more in the better direction (at most seven
codes). At each tap it probes the frozen code, then finds each eye edge by a binary search of
the interpolator code over 16 codes (half a unit interval) from it: a probe waits
`cdr_cfg.latency_words` word clocks and counts errors over `prbs_cfg.probe_words` words with the
checker's syndrome, so no lock is needed. The widest error-free span wins; of equally wide
ones, the one with fewer errored bits over its probes (equal spans were probed at about the
same codes, and the sharper eye errs less at its edges), then the first. The interpolator
goes to the winner's centre, the data tap to its code, and `tap_result` reports the span and
centre. The trims are not touched; the edge samplers keep tap code 0.

### Centring

After the tap search, once the checker has locked, each data sampler's trim is searched up
and then down from its calibrated code to the ends of the trim range (a binary search each
way, all four samplers at once, each on its own errors: data bit i belongs to D(i mod 4)).
The trim goes midway between the first codes with errors; `centre.span` reports the
error-free codes between them, and `centre_flags.beyond` a sampler with no error up to an
end of the range.

An end of the range is not an edge of the eye. For a sampler reported beyond, both edges
are first clipped to the shorter reach from its calibrated code c, min(c, 63 − c) codes,
and the trim goes midway between the clipped edges:

| errors found | where the trim goes |
|---|---|
| on both sides | midway between the two edges, however far they lie from c |
| on neither side (the eye covers the whole range) | c, the calibrated null |
| on one side only, at r codes from c | r below the shorter reach: (reach − r) / 2 codes from c, away from the found edge; r at or past the shorter reach: c |

So an edge beyond reach never moves the threshold, a single found edge never draws the trim
toward itself, and the move away from it never exceeds what that edge and the reach prove.
Each shift is rounded toward code 0, as between two found edges. Where the eye is taller
than the trim reaches, the threshold therefore stays at its null even when the eye's centre
lies elsewhere, since the errors cannot show where that centre is.

### PRBS7 checker

Each data bit is checked against the two bits six and seven before it (x^7 + x^6 + 1). After
`prbs_cfg.lock_words` clean words the checker locks and runs its own sequence, so each wrong
bit counts once and at its own sampler. A word whose 32 bits are equal counts as an error in
full: all-zeros passes the recurrence, and neither it nor all-ones ever locks. The lock holds
through the searches' errors; outside them a word with more than 8 wrong bits drops it.
`prbs_errors` counts wrong bits and wrong words, saturating at 65535, from the last clear,
the last start or the end of training.

### Mission mode

After a training the loop does not stop: in ST_DONE it runs on, so that the interpolator
code follows the drift of the forwarded clock's phase against the data with temperature and
supply. The tap search leaves the data samplers at the eye's centre, some codes from the
loop's lock point; that offset, `mission.offset` (the tap search's centre minus the loop's
frozen code, two's complement), is kept as a fixed term, and the interpolator gets the
loop's code plus the offset. The taps and the trims hold. The loop's second-order path runs
on with the integral it had at lock, so a steady drift is followed without a standing phase
error. In lock the code dithers by a code either way of the trained centre, the 1.95 ps of
CDR dither in the architecture's timing budget.

`status.tracking` reads 1 while the loop tracks. The loop counts as lost when its lock test
fails for 320 word clocks in a row (0.64 µs): longer than the loop needs to lock again after
one excursion past ±2 codes of its mean (at most `cdr_cfg.lock_updates` windows), so a
single excursion is not a loss. A loss sets `status.lost_lock` and steps `mission.lost_locks`
(saturating at 255); both hold until the next start or `ctrl.clear_errors`. The lock test
fails on any drift faster than about a quarter of a code a loop window (the running mean
lags it by more than two codes), roughly 15 ps/µs, so a lost lock also tells you of a drift
that the loop still follows but with little room left.

Set `ctrl.hold_code` to hold the interpolator code where it is instead (for margining, or
to compare); clear it and the loop tracks again from the held code. A calibration repeated
on a trained slice stops the loop while it runs and lets it go again afterwards; the loop
then locks again within about 0.2 µs, during which it is not yet counted as lost.

## Registers

The register table is `doc/registers.md` (PeakRDL writes it; edit
`regmap/sieslice.rdl`, then `make regmap`). The defaults below fit the 10 µs of training
(Time, below).

| register | field | default | meaning |
|---|---|---|---|
| cal_cfg | votes | 3 | decisions a calibration step, majority decides |
| cal_cfg | reversals | 2 | reversals a dithering round must show |
| cal_cfg | dither_steps | 4 | steps a dithering round |
| cal_cfg | settle_words | 6 | word clocks from a trim change to the first decision read, also the centring's wait |
| cdr_cfg | update_words | 9 | word clocks a loop window takes before its update, of which the last `update_words` − `latency_words` sum votes; the update takes 5 more |
| cdr_cfg | latency_words | 6 | word clocks from a code change to the first vote counted, also the tap search's wait |
| cdr_cfg | integral_shift | 8 | the integral path is worth one code a window at 2^8 counts |
| cdr_cfg | lock_updates | 8 | updates in a row within two codes of the mean for lock |
| cdr_cfg | min_votes | 16 | qualified votes a window needs, else no transitions |
| prbs_cfg | lock_words | 16 | clean words for PRBS7 lock |
| prbs_cfg | probe_words | 8 | words a tap or centring probe counts errors |
| step[0..4] | timeout | 950 | word clocks each step may take; five fit 10 µs |
| ctrl | hold_code | 0 | holds the interpolator code after training instead of tracking |
| status | runs | | accepted starts since the slice's reset, modulo 256 |
| status | tracking, lost_lock | | mission mode on; the loop lost lock since the last start or clear |
| mission | lost_locks, offset | | losses of lock while tracking (saturating); the tap search's offset from the loop's code |
| centre_flags | beyond | | data samplers whose eye edge lies past an end of the trim range |

The sequencer's states and status codes are defined once, in `rtl/sieslice_pkg.sv`;
`python3 rtl/pkg_export.py --c` writes them as a C header and `--markdown` as tables.

| state | value | meaning |
|---|---|---|
| ST_IDLE | 0 | after reset, waiting for start |
| ST_CAL | 1 | offset calibration |
| ST_CDR | 2 | clock recovery lock |
| ST_TAP | 3 | tap search, loop frozen |
| ST_CENTRE | 4 | data sampler centring |
| ST_PRBS | 5 | settle and PRBS7 lock |
| ST_DONE | 6 | trained, or calibrated in cal_only |
| ST_FAILED | 7 | stopped: see code and failed_state |

| status code | value | meaning |
|---|---|---|
| CODE_OK | 0 | running or passed |
| CODE_TIMEOUT | 1 | the step passed its time-out |
| CODE_CAL_FAILED | 2 | calibration timed out: samplers in fail_mask |
| CODE_NO_TRANSITIONS | 3 | a loop window held fewer than min_votes votes |
| CODE_NO_EYE | 4 | no error-free code at any tap |
| CODE_NO_LOCK | 5 | no PRBS7 lock within the time-out |
| CODE_ABORTED | 6 | stopped by abort |

## Latency

A code or trim is decided on a word-clock edge and reaches the slice from a flop one word
clock later: every control that reaches the analog (cal, the interpolator code, the taps and
the trims) comes from a flop, so none of them can glitch while its decode settles. The slice
shows the change in the rx bits two word clocks after that (in the lane model); the
deserialiser captures that word one word clock after it starts, and the phase detector and
the checker register their results one word clock after that. A vote or error that saw a
change therefore reaches the loop, the tap search or the centring six word clocks after the
decision. The defaults wait that long: `cdr_cfg.latency_words` = 6 (the loop counts votes
from the seventh word clock of its window, the searches probe from the seventh word clock
after a change) and `cal_cfg.settle_words` = 6 (calibration reads the deserialiser's word
directly, one word clock earlier, so it has one to spare). With `cdr_cfg.update_words` = 9 a
window counts three words of votes, as it did before the output flops.

The loop's own update adds five word clocks after the last word of a window, one stage each,
so that every stage fits a word clock at the slow corner: the integral's sum, the clamped
integral, the fraction's sum, the carry with the step and the next code, then the mean and the
lock count. The code changes at the end of the fifth, and the window that follows starts with
it, so `latency_words` still counts from the code change. Calibration adds no word clock: its
majority is decided on the word it reads, and the trim changes on the next edge.

The tap search takes one word clock after each tap's last probe to compare its eye with the
best so far, so a tap takes one word clock more than its probes. The PRBS7 checker's error
counters add each word's errors one word clock after the word, so `prbs_errors` lags the
checker's own word results by one word clock.

## Time

The architecture splits the 10 µs of the training row into 0.5 µs for calibration, 1.0 µs
for clock recovery, 3.2 µs for the tap search, 0.5 µs for centring and 1.0 µs for PRBS7 lock,
with 3.8 µs in reserve. The lengths on the defaults in the training table fit these shares.

The worst case follows from the time-outs alone. A step that passes does so at its time-out
at the latest, and a step that does not pass stops the training there, so from the start
pulse reaching the sequencer to ST_DONE a training takes at most the sum of the five
time-outs: 5 × 950 = 4750 word clocks, 9.50 µs on the defaults. Before that, your code
writes the start and it crosses into the word-clock domain; the C code's `sieslice_train`
takes about 0.3 µs from reset release to the start at a 100 MHz APB (the `logic` bench's
trace), so a training that passes every step just inside its time-out is done within about
9.8 µs of reset release. A slower APB clock adds to the start in proportion. The bound
holds for any lane, since no step may run past its time-out; the longest step on the
defaults, the tap search's 891 word clocks, sits 59 inside it.

## Training code

The C training code in `fw/` (C99) trains the slice through the registers. It reaches them
only through `read32(context, byte_address)` and `write32(context, byte_address, value)`,
which you supply in `struct sieslice_bus` with two bounds, `poll_limit` and `stall_limit`
(0 selects the default of each). `make fw` builds it as a shared library.

| call | what it does |
|---|---|
| `sieslice_check` | reads the identity register |
| `sieslice_set_timeouts` | writes the five steps' time-outs in word clocks; a zero keeps a register as it is |
| `sieslice_train` | a whole training from the reset state, one step at a time with step mode |
| `sieslice_calibrate` | offset calibration alone (`ctrl.cal_only`); the taps keep their codes |
| `sieslice_begin`, `sieslice_wait_step`, `sieslice_step_go` | a start, a wait for a step to end (waiting, done or failed), and `ctrl.step_go` |
| `sieslice_read_result` | every result register, without starting anything, mission mode's included (`runs`, `tracking`, `lost_lock`, `lost_locks`, `track_offset`) |
| `sieslice_errors` | the PRBS7 error counters, cleared first if you ask (a clear also clears the lost-lock flag and count) |
| `sieslice_configure` | the calibration, clock recovery and PRBS7 setups named by `SIESLICE_SET_` bits in `setup.set`; the other fields keep their values |
| `sieslice_force` | the forced codes and trims, then `ctrl.force`; NULL clears `ctrl.force` alone |
| `sieslice_hold` | `ctrl.hold_code`: hold the interpolator code after training, or let the loop track |

A start is recognised by `status.runs`: the code reads it before writing the start and
waits until it differs, so a step that ends before the next status read (a calibration that
nulls in one round is busy for 144 ns, shorter than two status reads at 10 MHz) is never
taken for a time-out. Every call that decides on the status before writing (a start,
`sieslice_set_timeouts`, `sieslice_configure`, `sieslice_force`, `sieslice_hold`) first
waits for two `wclk_alive` counts, so that it reads a snapshot taken after the call began:
the status reads zero from an APB reset until the first snapshot. A training or a
calibration keeps `ctrl.hold_code` and clears `ctrl.force`.

Each call returns one of the codes below and writes it to `result.error`; the sequencer's own
status code is in `result.code`.

| value | return code | when | what you do |
|---|---|---|---|
| 0 | SIESLICE_OK | the call did what it says | |
| 1 | SIESLICE_STEP_FAILED | the sequencer stopped in ST_FAILED, or a run ended in a state other than ST_DONE | read `state`, `code`, `failed_state` and `fail_mask` in the result |
| 2 | SIESLICE_POLL_LIMIT_REACHED | the sequencer did not answer within the wait's bound (below): it ran past its own time-outs, or your `poll_limit` cut the wait short | the sequencer may still be busy: wait with `sieslice_wait_step` or stop it with `ctrl.abort` before a new start |
| 3 | SIESLICE_WORD_CLOCK_STOPPED | `wclk_alive` stood still for `stall_limit` reads in a row (8 by default) | check the forwarded clock; the status holds its last snapshot |
| 4 | SIESLICE_BAD_IDENT | `id` does not read 0x51E50100; nothing was written | check the base address and your bus callbacks |
| 5 | SIESLICE_BAD_ARGUMENT | a null bus, callback, result, time-out array or setup, a time-out over 20 bits, a setup field or forced code out of its register's range, or `sieslice_step_go` while the sequencer does not wait | |
| 6 | SIESLICE_BUSY | a start (`sieslice_train`, `sieslice_calibrate`, `sieslice_begin`), `sieslice_set_timeouts`, `sieslice_configure`, `sieslice_force` or `sieslice_hold` while the sequencer is busy: a step runs or waits for `ctrl.step_go`; nothing was written | finish the training under way (`sieslice_wait_step`, `sieslice_step_go`) or stop it with `ctrl.abort`, then start again |

The sequencer ignores a start while it is busy, so the code refuses one: otherwise it would
take the running training's busy flag for its own start. It also refuses new time-outs then,
because a training's waits are bounded by the time-outs it started with.

### How long a wait lasts

Every wait reads the status and `wclk_alive` in turn, so no call can hang: it ends when the
sequencer answers, when the word clock stands still for `stall_limit` reads, or at its bound.
The bound follows the programmed time-outs, read from `step[n].timeout` when the wait starts,
so the code waits as long as the sequencer may run, whatever your APB clock. It is counted in
`wclk_alive` counts, not in reads. A count is one status snapshot, which crosses a two-flop
synchroniser each way: it takes at least one word clock, so a bound in counts is never shorter
than the same number of word clocks.

| wait | in | bound in `wclk_alive` counts |
|---|---|---|
| control levels settled before a start | `sieslice_train`, `sieslice_calibrate`, `sieslice_begin` | 4 (the wait's length, not a limit) |
| the start or `ctrl.step_go` seen | `sieslice_train`, `sieslice_calibrate`, `sieslice_begin`, `sieslice_step_go` | 16 |
| a whole training to its end | `sieslice_train`, `sieslice_calibrate`, and `sieslice_wait_step` outside step mode | the sum over the steps that run of (`step[n].timeout` + 1), plus 16; calibration alone runs step 0 only |
| one step in step mode | `sieslice_train` in step mode, `sieslice_wait_step` | the largest `step[n].timeout` + 1, plus 16 |

A step ends at its time-out at the latest, and the 16 counts cover the status snapshot's lag.
On the defaults (five time-outs of 950) a whole training's wait is bounded at 4771 counts;
with the clock recovery's time-out at 1,000,000 word clocks (2 ms) it is 1,003,821, and the
call returns SIESLICE_STEP_FAILED with CODE_TIMEOUT when that step times out.

In time a bound lasts longer than the sequencer can run, by the length of a snapshot in word
clocks. With a 500 MHz word clock and a 100 MHz APB the register block completes a snapshot
every third APB clock (read from its handshake, not measured), so a count is 30 ns, 15 word
clocks: a hung sequencer holds `sieslice_train` for about 145 µs on the defaults, and for
about 157 ms with every time-out at its largest (1,048,575).

With `poll_limit` at 0 (the default) a wait also ends after (bound + 2) × `stall_limit` status
reads, which the counts reach first. If you set `poll_limit`, a wait ends after that many status
reads as well, even while the sequencer may still be running a step that can pass; it then
returns SIESLICE_POLL_LIMIT_REACHED, and the next start returns SIESLICE_BUSY until the
sequencer stops. Set it only to cut a wait shorter than the time-outs on purpose.

`tests/test_fw.py` runs the library against a register block and sequencer held in Python,
whose word clock runs eight word clocks at each register access and whose `wclk_alive` counts
word clocks. Its cases on the waits:

| case | what it shows |
|---|---|
| `test_long_clock_recovery_time_out_is_waited_for` | the clock recovery's time-out at 1,000,000 word clocks, whole and in step mode: SIESLICE_STEP_FAILED with CODE_TIMEOUT in ST_CDR, 1,000,000 word clocks taken, after more than 20,000 polls |
| `test_start_while_busy_returns_an_error` | a training, a calibration and new time-outs while a step-mode training waits: SIESLICE_BUSY, nothing written; the training under way goes on to done |
| `test_retry_after_a_cut_wait_is_refused` | a wait cut short by `poll_limit` = 20, then a start: SIESLICE_BUSY, one start accepted |
| `test_hung_sequencer_ends_at_its_time_outs` | a sequencer that never moves, default bounds: SIESLICE_POLL_LIMIT_REACHED once the word clock has run past the five time-outs (4755 word clocks), at most 103 word clocks later (88 and the last poll's own 15) |
| `test_hung_sequencer_ends_at_the_poll_limit` | the same with `poll_limit` = 50: at most 53 status reads |
| `test_stopped_word_clock_returns_an_error` | the word clock stopped from the start and after 1000 word clocks: SIESLICE_WORD_CLOCK_STOPPED |

## Make targets and tests

| target | what it runs |
|---|---|
| `make regmap` | PeakRDL: the register block (APB4, asynchronous active-low reset) and the C header into `regmap/generated/`, the register table into `doc/registers.md` |
| `make rtl-lint` | `verilator --lint-only -Wall` with every block as its own top, then the whole design elaborated by Yosys (read_slang) |
| `make rtl-synth` | Yosys: `read_slang` and `synth -top sieslice_logic` to generic cells; the log in `build/rtl/synth.log` |
| `make trace` | the `logic` bench's `train_tt` case alone in `build/bench/trace/`, its trace from the RTL's signals a word clock (`trace_tt.csv`, which `make logic` also writes) and `doc/training_trace.png`; 35 to 80 s |
| `make rtl-test` | pytest on `tests/logic/`: the cocotb tests on Verilator (`--timing`, two build jobs) and the reset test in Icarus; 11 passed, no known miss, in 73 s wall on the working tree that became commit dbd18be, builds included |

`make test` runs the reset test but leaves the cocotb tests to `make rtl-test`: from a clean
build they take about two minutes on two cores, most of it the Verilator builds. A failing cocotb test that stays in
is listed in `tests/logic/known_misses.txt` with its reason (none now); the runner fails on
any other.

| test | block | what it shows |
|---|---|---|
| `unit_deser.bit_map` | deser | data[i] is stream bit 2i, edge[i] bit 2i+1, words in order |
| `unit_bbpd.vote_signs`, `qualification`, `random_words` | bbpd | early and late by the edge's bit, no vote between equal bits, counts against a reference over 400 random words |
| `unit_cdr_loop.steps_toward_offset`, `steps_the_short_way` | cdr_loop | one code a step, at most one step a window, the short way round the 64 codes |
| `unit_cdr_loop.dithers_one_code` | cdr_loop | within 3 codes peak to peak in lock, locked |
| `unit_cdr_loop.locks_on_and_between_codes` | cdr_loop | lock points at 37.0 and 37.5 codes with 1 code σ of vote jitter: locked within 1000 word clocks on each of 20 seeds (review finding J1) |
| `unit_cdr_loop.freezes_at_mean` | cdr_loop | the frozen code within a code of the dither's mean and held |
| `unit_cdr_loop.no_transitions`, `few_transitions` | cdr_loop | no step and no lock under `min_votes`, the flag set |
| `unit_prbs7_chk.*` | prbs7_chk | lock after 16 clean words from any phase, injected errors counted once at their sampler, all-zeros and all-ones never lock, the held lock, saturation |
| `unit_dfe_search.*` | dfe_search | the widest eye and its centre, across the code wrap, no eye, equal eyes told apart by their errors; at most 7 taps |
| `unit_vcentre.*` | vcentre | each sampler midway between its edges, all four at once, also with an edge past the shorter reach or at code 0; an edge past code 63 reported; an eye over the whole range keeps the calibrated trims (tt's in review item L1); one edge found, one beyond: the shift clipped to the shorter reach, none when the found edge lies past it (ss's trims in L1 kept) |
| `unit_train_seq.*` | train_seq | the steps in order with their took counts; each step's time-out and status code; the fail mask; no transitions, no eye; step mode; abort; cal_only; `runs` steps on accepted starts only; tracking after a full training, not with `hold_code`, not after a failure |
| `unit_regs_cdc.*` | regs_cdc | settings written on APB reach wclk; one pulse a write; 100 reads of a changing register never torn; wclk_alive stops with the word clock and reads still complete; a word-side reset alone and an APB-side reset alone after a pulse give no pulse (J2) |
| `unit_top.cal_converges` | top | every sampler within a code of its flip point |
| `unit_top.cal_out_of_range` | top | two samplers past the trim range: time-out, CODE_CAL_FAILED, their bits in the mask, their previous trims kept (J4) |
| `unit_top.cal_forces_taps_to_zero` | top | taps 0 in every calibration word, the forced taps back afterwards |
| `unit_top.whole_training` | top | start to done on a synthetic slice within 5000 word clocks, code on the eye centre, tap and data trims where the slice puts them |
| `unit_top.stuck_zero_fails`, `stuck_one_fails` | top | CODE_NO_TRANSITIONS in the clock recovery step, never a lock |
| `unit_top.recalibration_keeps_training` | top | calibration repeated after training (R4): taps 0 while cal = 1, then the same codes and trims |
| `test_reset.test_reset_outputs_known` | top | every output 0 or 1 in reset without a clock, with clocks, after release and in a second reset between edges |
| `test_reset.test_reset_fails_on_planted_unknown` | top | the same test fails on `tests/faults/logic_reset_unknown.patch` (the loop's code left out of the reset) applied to a copy |

Icarus 13 refuses the unpacked structs of the PeakRDL register block, so the reset test
simulates the design as Yosys elaborates it (`read_slang`, `proc`, `bwmuxmap`, no
optimisation), written out as Verilog. That netlist is at least as pessimistic about unknowns
as the source: a multiplexer with an unknown select gives an unknown.

The synthetic slice (`tests/logic/slice_model.py`) is the logic tests' own: calibration
decisions from known flip codes with noise, PRBS7 sampled at the code's distance from an eye
centre with Gaussian jitter that grows away from a best tap, and a vertical eye around each
data sampler's centre. It checks the logic's behaviour, not the lane's margins.
