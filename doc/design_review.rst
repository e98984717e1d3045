Design review
=============

Every finding of the design reviews is kept here with its failing case, its severity, the
fix, and the test or run that shows it fixed with its result. F1 to F14 come from the
review of the plan before any circuit, R1 to R5 from a second reading of the plan, G1 to G9
from the review of the first lane, H1 to H5 from the review of the revised plan, J1 to J11
from the review of the trained lane, K1 to K5 from the review of the second-lane plan, L1
to L5 from the review of the landed specification, and M1 and M2 from the review of the
logic, the C code and the flow. A finding whose part is not built yet says so and names the
part that will show it. The second lane is built only once the specification's rows stand,
so no test of K1 to K5 exists yet.

Severity: *critical* stops a binding row from being met or measured; *major* leaves a row
met on figures that could be wrong or a budget without its term; *minor* costs margin or
time only.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - failing case
     - severity
     - fix
     - test or run, and result
   * - F1
     - Return loss at ss with 80 fF of receiver beside the pad: RL 9.7 dB.
     - critical
     - Receiver budget 60 fF at ss (6 fF a summer, 12 fF for termination and wires).
     - ``pad`` bench at every corner. Met in a ``.ci/run`` on a clean clone of commit
       3c42670: 13.15 / 11.66 / 14.14 dB at tt / ss / ff, receiver 27.2 / 26.1 / 29.9 fF.
   * - F2
     - A shunt calibration switch fights 25 Ω of line: every decision has one sign.
     - critical
     - Series pass switch from the pad, open in calibration, shunt to the reference behind
       it, matched dummy on the reference side.
     - ``lane`` calibrates through the switch with the line driven and prints each
       sampler's reversal count. Met with G1: every sampler reverses at least twice at
       tt, ss and ff (lane runs of commit 66f9207).
   * - F3
     - A sampler beyond the trim never times out; no failure is reported.
     - critical
     - Dithering must reverse; an end-stop sampler times out and sets its bit in a fail
       mask.
     - ``logic`` cases cal_one_out_of_range and cal_two_out_of_range: calibration timed
       out after 1000 word clocks with "calibration failed" and masks 0x08 and 0x18;
       ``cal_timeout_reported`` = 1 (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c). Passing.
   * - F4
     - The trim as an eye probe is clipped, so the tap search returns tap 0 at ss.
     - major
     - Probe horizontally with the interpolator code, CDR frozen.
     - ``logic`` case tap_choice: the RTL chose taps 8 / 9 / 15 at tt / ss / ff against
       the model's 15 / 14 / 15, and its 1e-12 timing eye there is within 0.14 / 0.33 /
       0 ps of the model's best, inside one interpolator code (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c). Passing.
   * - F5
     - The tap search overruns training: 11.2 µs against 10 µs.
     - critical
     - Coarse then fine over at most 7 codes, binary search of each eye edge.
     - ``logic``: reset to PRBS7 lock in 2.717 / 2.677 / 2.317 µs at tt / ss / ff
       (calibration 0.220, clock recovery 0.194, tap search 1.642, centring 0.318, PRBS7
       0.044 µs at tt)
       (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c). Met (row: ≤ 10 µs).
   * - F6
     - A stuck lane trains "successfully": all zeros is a fixed point of the checker.
     - major
     - A word with no transition is an error; lock needs a minimum of qualified votes.
     - ``logic`` cases stuck_0 and stuck_1: training stops in clock recovery with "no
       transitions" and never locks (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c). Passing.
   * - F7
     - The bang-bang loop's limit cycle is ±4 codes, frozen at a random point.
     - major
     - One update per 8 word clocks on votes that saw the last step; margins at the lock
       code ±1.
     - ``blocks`` margins at the lock code −1 and +1 (worst of the two): 1.78 / 1.53 /
       3.23 ps of dither at tt / ss / ff inside margins of 0.262 / 0.202 / 0.289 UI on
       the worse side (model of commit 5c454ce on the characterisation of the lane runs of commit 66f9207).
       ``logic`` case code_range_in_lock: codes 59 to 61 over 2000 word clocks in lock,
       2 codes peak to peak (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c).
   * - F8
     - The timing budget left 1.6 ps for the channel; duty, skew, dither and lock-point
       terms were missing.
     - major
     - Budget per side with each term; INL through the code-to-time table.
     - ``blocks`` prints each budget term beside the margins. At ss: random jitter
       2.09, noise 1.26, offset 2.26, dither 1.53 and data-phase error 2.16 ps; margins
       0.312 / 0.202 UI (model of commit 5c454ce). The converter duty (3.36 ps at ss) is
       inside the phase term and deducted once (design failures).
   * - F9
     - Untrimmed offset σ ≈ 18 mV; a driver mostly of transistors moves the line
       mid-level 20 mV from the reference.
     - major
     - Driver ≥ 80 % ideal resistor; trim ≥ ±50 mV at ss; one instance a transistor.
     - Driver 83–88 % resistor, DC mid-level +0.08 / +2.08 / −0.54 mV
       (``benches/tx_tb.sp``); lane pad mid-level against the reference +1.8 / +4.9 /
       +1.2 mV (CI ``signoff run`` of commit 8ca8363). The ``offset`` bench calibrates 32
       samplers through their pass switches with the line driven: worst threshold after
       trim 5.75 / 3.75 / 4.75 mV at tt / ss / ff against 12 mV (offset bench runs of
       commits f97f4e9 and b3b8316).
   * - F10
     - Peak-distortion analysis on a saturating summer output reads h1 at half its size.
     - critical
     - Pulses at the summer input; the summer's transfer measured at each corner.
     - ``blocks`` superposition check: the pattern 1101 misses the sum of its pulses by
       6.5 / 10.0 / 16.7 mV on its edges and 0.8–3.6 mV at the sampling instants.
       ``lane`` ``model_error_pct`` 454 / 365 / 533 % at tt / ss / ff on the static
       transfer (lane runs of commit 66f9207). After three attempts (design failures) the
       model reads the summer's transfers after a one and a zero at the trained tap code and
       each data sampler's calibrated trim, and pools the four samplers as the checker does:
       3.0 / 15.0 / 0.9 % at tt / ss / ff (lane runs of commits 0f839fd, 78c49ef and
       52a43f0), met.
   * - F11
     - Trims and code-to-time tables from another lane become ±45 mV thresholds.
     - critical
     - The lane calibrates itself with its own seed; the model is built from the lane's
       own blocks at its corner.
     - ``lane`` prints its trims, reversal counts, codes and the model's eye at them.
       The RTL trains on the model of the lane's own small decks with each sampler nulled at
       the lane's own trim; its calibration there lands within one code of the lane's
       (0 to 1 at every corner; own row ``rtl_cal_match``). tt: trims 18, 31, 15, 31, 21,
       26, 41, 33; RTL codes 59 / 10 (the ``.ci/run`` on a clean clone of commit 9a1410c).
   * - F12
     - Simulation budget: the benches would fill the whole CI limit.
     - major
     - One pulse set a corner, short summer decks, benches split so they run side by side.
     - Each bench's time and the CI time in the closing note of each milestone (see
       G6).
   * - F13
     - With no forwarded clock the registers and the C code hang.
     - major
     - Registers on the APB clock, word-clock-alive counter, every C poll bounded.
     - ``logic`` case word_clock_stopped: the C code returned "word clock stopped" 1.26 µs
       after the call; every poll is bounded (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c). Passing.
   * - F14
     - The energy figure would count the aggressor's driver and termination.
     - major
     - The aggressor on its own supply; energy from the IP's supplies with a breakdown.
     - ``lane`` energy breakdown over the checked window, tt: 0.241 pJ/bit, of which
       driver 0.026, termination 0.144, samplers 0.022, clock path 0.042 and retimer
       0.006 (lane runs of commit 66f9207).
   * - R1
     - Aligned aggressor edges put FEXT at the crossings; a neighbour half a UI late puts
       about 12 mV on the sampling instant.
     - major
     - The model sweeps the aggressor over one UI; the lane runs the worst phase.
     - The model sweeps the neighbour over 8 phases of one UI and prints each phase's
       margin and eye; the lane ran at the worst: 0 / 0 / 0.125 UI at tt / ss / ff, with
       0 errors (lane runs of commit 66f9207).
   * - R2
     - An edge word one 4 GHz period late gives random votes and no lock.
     - major
     - The retimer's bit map gives each output's sampler and cycle.
     - ``lane`` at every corner: a second whole-lane run on the trained trims and taps
       samples 8 codes below and 8 above the trained code, and its words and the checked
       run's go through ``rtl/deser.sv`` and ``rtl/bbpd.sv`` (Icarus). The RTL's counts
       equal a plain decode in every word, and the balance is +18 / −19, +18 / −19 and
       +17 / −20 at tt / ss / ff, the model's for the same bits (the ``.ci/run`` on a clean clone of commit 9a1410c); own row
       ``r2_vote_order``. ``tests/test_lane_check.py``: an edge slip of one 4 GHz cycle
       either way, inverted edges, swapped votes and a planted deserialiser slip each fail
       it. Passing.
   * - R3
     - Converter duty: a 14 mV offset moves the edges 1.6 ps (4.8 ps at 3σ); the budget
       has 1.25 ps.
     - major
     - The clock path's spacings and duty over mismatch seeds enter the model.
     - ``blocks`` measures them over seeds 1–4 and the model deducts the worst data-phase
       error (2.16 ps at ss), with the duty inside it. The converter duty is 47.3–50.4 % at
       ss (``make seeds``), outside 50 ± 1 %: **not met** after three recorded attempts at
       a duty corrector (design failures); the best held 49.2–51.3 % at ss but widened the
       edge offsets and stays out of the IP. The margin rows hold with the spread deducted.
   * - R4
     - Calibration repeated after training with the taps on wanders by about 20 mV.
     - major
     - Every tap code forced to zero during calibration, restored after.
     - The lane calibrates with both tap codes at zero. ``logic`` case
       recalibration_with_taps: the taps read 0 in all 84 calibration words and 9 again
       after, the trims within one code of the trained ones (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c); it fails with the tap
       forcing removed (a temporary copy). Passing.
   * - R5
     - ``.noise`` at a DC point gives the charge-steering summer's noise meaningless
       values.
     - major
     - Noise stated from the summer's capacitances and evaluation window.
     - ``blocks`` states it: 0.77 / 0.96 / 0.69 mV rms at tt / ss / ff. The check
       against a seeded transient-noise run of the summer is not built yet.
   * - G1
     - PMOS isolation passes the summer's 0.4 V common mode poorly; sp − sn over op − on
       ran −0.27 to 1.27, and dithering reversed 0–2 times in 4 steps.
     - critical
     - The regeneration pair decides on op − on itself.
     - ``lane`` reversal counts: 2–3 on every sampler at tt, 3 at ss and ff; own row
       ``cal_reversals``. The sp − sn eye is 468.6 / 402.3 / 486.1 mV beside the
       pooled op − on eye of 133.9 / 125.2 / 129.5 mV (lane runs of commit 66f9207).
   * - G2
     - Short search runs scored codes with figures that cannot fail; each sampler chose
       its own sign and alignment.
     - critical
     - One alignment for the four data samplers and a fixed sign; no search runs.
     - ``tests/test_lane_check.py``: a noise lane shows a closed eye and errors; an
       inverted or swapped sampler shows errors. Each test was seen failing on its
       mutant. Passing.
   * - G3
     - The aggressor phase measured worst at bring-up was never run.
     - major
     - The lane runs at the model's worst aggressor phase.
     - ``lane`` prints the phase it ran: 0 / 0 / 0.125 UI (lane runs of commit 66f9207).
   * - G4
     - Codes came from the pad's analog waveform, which no receiver has.
     - critical
     - Codes from the RTL trained on the model built from the lane's own block
       measurements.
     - ``lane`` trains the RTL (Verilator, driven by the C code) at a pause of its run and
       prints its codes beside the model's own search, the model's eye at them and the
       transistor eye: 0 errors in 133 / 134 / 135 bits at tt / ss / ff on the RTL's codes
       59 / 10, 60 / 8 and 57 / 11 (interpolator / tap), model eye 18.2 / 14.2 / 19.2 %
       off the lane's (the ``.ci/run`` on a clean clone of commit 9a1410c). Met.
   * - G5
     - With the dies' rails 5 % apart the line's mid-level moves ±17.5 mV, unseen by
       calibration.
     - major
     - Split rails as a crossed case; the model carries the split; vcentre removes it.
     - ``make crossed`` ran the lane at ss with the rails split both ways
       (``doc/crossed.md``): 0 errors in 135 and 133 bits, eye 105.4 / 101.8 mV, the
       mid-level +22.7 / −6.6 mV from vref, the lock point 1.75 / 2.72 ps from the model's
       (own row 2.5 ps: missed at a receiver of 0.735 V) and edge offsets 1.06 / 1.04 ps.
       On the RTL's codes (``tclsh benches/crossed.tcl lane_ss_tx_high lane_ss_tx_low`` at
       commit 9a1410c, not yet on the page): 0 errors in 134 bits both ways, eye 193.9 /
       156.1 mV, mid-level +22.9 / −6.6 mV, lock point 0.37 / 0.51 ps from the model's,
       edge offsets 1.86 / 0.82 ps. The model does not carry the split, so the RTL's
       centring, trained on the model, does not see it: open, in ``signoff/pending``.
   * - G6
     - CI took 82–90 min with two benches; 26 ns of whole lane at a 0.5 ps step.
     - major
     - At most 15 ns of whole-lane transient a lane bench at a 1 ps step, no search runs.
     - Alone on a shared machine (load 8–10): ``lane`` 28–31 min with 3 workers,
       ``blocks`` 8–10 min with 3–4 workers (lane runs of commit 66f9207). A whole ``.ci/run``
       on a clean clone of commit 3c42670 took 4540 s (76 min), over the 60 min aim and
       under the 120 min limit: each 16 Gb/s ``lane`` bench 56–58 min under that load,
       ``blocks`` 15–21 min, ``pad`` 19–31 min, the planted slip 8 min. **Not met.**
       Since then the lane's characterisation skips the clock seeds and the pattern and adds
       the summer's transfers for its model eye (about 21 CPU-min, then 22 CPU-min of whole
       lane), the pad runs at a 1 ps step (5.7 against 21 CPU-min, the same return loss),
       and the ``pi`` (7–8 CPU-min a corner) and ``offset`` (35–45 CPU-min a corner)
       benches came in (standalone runs named in the datasheet). A whole ``.ci/run`` on a
       clean clone of commit 3ad3571 took 5065 s (84 min, 560 CPU-minutes): each 16 Gb/s
       ``lane`` 61–63 min, ``offset`` 30–33 min, ``blocks`` 14–20 min, ``pad`` 11 min,
       ``pi`` 14 min, the planted slips 8 min. The small decks then moved to a 2 ps
       maximum step (37–46 % less CPU time, figures compared against 1 ps in the design
       failures), and the tests to 8 workers. A whole ``.ci/run`` on a clean clone of
       commit 18c84a6 took 3991 s (66.5 min): signoff's spec check 3562 s with 385
       CPU-minutes of benches (each 16 Gb/s ``lane`` 48–50 min wall and 32–34 CPU-min,
       the stretch lanes 31–33 CPU-min, ``offset`` 20–38, ``blocks`` 12–14, ``pad``
       3.4–6.4, ``pi`` 4.5), the planted slips 371 s. At ff every offset and pad deck
       stopped on a small time step at 2 ps and ran again at 1 ps; such runs now go to
       1.5 ps first, every bench but the lane runs at nice 10 so that the lanes, the
       longest chains, get the cores first, and the lane runs the summer's transfers at
       trims 16 and 48 (six small decks its codes do not need) beside its whole-lane run
       instead of before it. A whole ``.ci/run`` on a clean clone of commit 83d583f
       (with the ``logic`` bench and its planted slip) took 3295 s (54.9 min): spec 2867 s,
       the three planted slips 342 s, the tests 31 s. The 16 Gb/s lanes finished 27–30 min
       in, the last stretch lane (doubled wires at tt) started 36 min in. The lane then
       moved onto the RTL's codes: its calibration runs beside its small decks, the RTL
       trains at a pause, and the R2 run (7.4 ns of whole lane, 7.7–8.9 CPU-min) runs beside
       the checked bits at tt, ss and ff. A whole ``.ci/run`` on a clean clone of commit
       9a1410c took 3479 s (58.0 min): the tests 37 s, spec 3039 s, the three planted slips
       362 s; each 16 Gb/s ``lane`` 23–25 min wall (whole lane 20.4–21.9 CPU-min), the
       stretch lanes 17–18 min, ``offset`` 25–29, ``blocks`` 14–18, ``pad`` 9–16, ``pi``
       10, ``logic`` 1.7. **Met** (≤ 60 min); the specification's 30 min aim is not.
       The logic's flow then joined signoff, and a ``.ci/run`` on a clean clone of commit
       18172dc took 100.5 min. The whole lane with every wire doubled became a recorded
       sweep (``make wires2x``), the vote-order run moved to ss alone, the flow to three
       threads and fewer flops (53 CPU-min alone, from 125), and the offset bench to a
       time step held by windows (two thirds of its CPU). A whole ``.ci/run`` on a clean
       clone of commit 23075cf took 2445 s (40.8 min) and 306 CPU-minutes: the tests 38 s,
       spec 2104 s, the four planted slips 271 s; each 16 Gb/s ``lane`` 23.5–24.7 min wall
       and 29–36 CPU-min (the vote-order run 7.7 of the 36 at ss), the 20 Gb/s lane 24 min
       and 28 CPU-min, ``flow`` 31 min and 59 CPU-min, ``offset`` 10–12 CPU-min,
       ``blocks`` 8–9, ``pad`` 2–5, ``pi`` 3–4, ``logic`` 1.2. **Met** (≤ 50 min and
       ≤ 350 CPU-minutes); the specification's 30 min aim is not.
   * - G7
     - The checker's tests could not catch a swapped sign or edge on the paths sign-off
       uses.
     - major
     - Tests with known answers, each failing on its mutant.
     - ``tests/test_lane_check.py``: the regeneration-clock instant, the regeneration
       offset's sign, a varying-amplitude eye, an inverted summer, swapped summers and
       outputs, a noise run, the log check and the energy arithmetic; each seen failing
       on its mutant. Passing.
   * - G8
     - Block figures came from decks that name the kit's install path and pick corners
       with ``.if``.
     - minor
     - Block benches take their corner from the limits file; a make target each.
     - ``make deck-NAME CORNER=C`` runs every block deck (driver, retimer, clock path,
       summer capacitance and the five sampler decks) with the corner header from the
       limits file, and the datasheet names the target beside each figure. Each deck was
       run at tt (several at ss) and gave the datasheet's figures again. Met.
   * - G9
     - Unequal phase loads put E1 and E3 5.2 and 6.4 ps off their data midpoints at ss.
     - critical
     - Every phase carries the same load.
     - Without mismatch the clock bench (``make clock``) gives 31.23–31.28 ps spacings
       and at most 0.07 ps of edge offset at every corner. In the lane's own mismatch the
       worst edge offset is 1.08 / 1.04 / 1.99 ps at tt / ss / ff (lane runs of commit 66f9207):
       **not met**, from interpolator and converter mismatch; own row ``edge_offset``,
       pending.
   * - H1
     - The lane bench cannot fit 15 ns if it measures its own code-to-time table.
     - major
     - Whole-lane transient only for calibration and checked bits; the rest from small
       decks.
     - ``lane`` prints ``lane_ns``: 14.925 ns at 16 Gb/s, with its calibration beside the
       small decks; the vote-order run (R2) is 7.425 ns beside the checked bits (the ``.ci/run`` on a clean clone of commit 9a1410c).
   * - H2
     - Split rails plus a 12 mV residual close the ss input half-eye of 23 mV.
     - major
     - The data-driven centring step (vcentre) after the tap search.
     - ``logic`` cases split_rails_up and split_rails_down (±17.5 mV at ss): error-free,
       every data threshold within 2.7 mV of its target (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c). The transistor lane
       runs on the RTL's centring at every corner (shifts of 6 to 18 codes, 0 errors;
       the ``.ci/run`` on a clean clone of commit 9a1410c), and at ss with the rails split both ways (0 errors; see G5).
   * - H3
     - The tap pair's own offset appears only at the trained tap code.
     - major
     - vcentre; the ``offset`` bench reports the residual at tap codes 0, 15 and the
       trained one.
     - ``offset`` over 32 samplers: worst threshold at tap code 15 is 7.5 / 8.75 / 4.0 mV
       at tt / ss / ff, the tap pair's own offset at most 6.25 mV, under 12 mV without
       vcentre (offset bench runs of commits f97f4e9 and b3b8316). ``logic`` case
       tap_pair_offset (±12 / ±8 mV at ss): error-free, every data threshold within 2.9 mV
       of its target after vcentre (``logic`` in the ``.ci/run`` on a clean clone of commit 9a1410c).
   * - H4
     - Nothing ties the model's sampling instant to the transistors'.
     - major
     - The lane compares its edge votes with the model's and turns the difference into
       time.
     - ``lane`` prints ``lock_offset_ps``: −1.10 / −1.42 / +0.45 ps at tt / ss / ff
       (lane runs of commit 66f9207); own row ``lock_offset`` at 2.5 ps. The lane prints
       the model's margins at its own codes with its own measured phase error deducted and
       its lock offset moving room between the sides (tt 0.341 / 0.276 UI, lane run of commit
       a79027d); the blocks bench's margins deduct the row's 2.5 ps on each side.
   * - H5
     - A run that starts from power-up carries the line's slow tail into its first bits.
     - minor
     - Warm-up from the lane's own step response, checked once against a continuous run.
     - The step response is within 1 mV after 2.48 / 2.12 / 2.97 ns at tt / ss / ff
       (``blocks``); the lane's first checked bit is at 6.1 ns of one continuous run, so
       no separate comparison run was needed (lane runs of commit 66f9207).
   * - J1
     - The lock test restarts its mean when the code leaves ±1 of it, the edge of a ±1
       dither: with 1 code σ of vote jitter, 3 of 120 trainings never locked in 1000 word
       clocks.
     - major
     - Lock counts updates within ±2 codes of the running mean; a leave still restarts the
       mean, so a restart at one end of the dither keeps the other end inside the window
       (``rtl/cdr_loop.sv``).
     - Fixed. The ``logic`` bench's ``lock_points`` case trains the RTL's calibration and
       clock recovery on a synthetic lane with 200 seeded lock points (100 on whole codes,
       100 between) and 1 code σ of vote jitter: 200 of 200 locked inside the 950-word
       time-out, the slowest in 323 word clocks (0.646 µs). On the old lock rule (the
       file at commit 5bbca45 in a scratch copy) 13 of 200 never locked, all on whole
       codes, and the slowest that did took 939. ``unit_cdr_loop.dithers_one_code`` passes
       and is off the known-miss list; ``unit_cdr_loop.locks_on_and_between_codes`` locks
       20 of 20 seeds at 37.0 and at 37.5 (17 of 20 on the old rule). Figures of the
       ``.ci/run`` on a clean clone of commit c14b007.
   * - J2
     - Each end of the start toggle is reset by a different reset, so a slice or APB reset
       alone reads as a start: an idle lane trains itself, a live one retrains on defaults
       with its pass switches open.
     - major
     - Both ends of every pulse crossing (the pulses, the write flag and the status
       handshake) are reset by either reset, synchronised into each end's clock
       (``rtl/sieslice_logic.sv``, ``rtl/regs_cdc.sv``).
     - Fixed. ``logic`` bench in the ``.ci/run`` on a clean clone of commit c14b007:
       ``slice_reset_alone`` (a trained lane, ``rst_n`` alone:
       ``status.runs`` 0 and the state idle over 719 word clocks, no calibration word, the
       twelve setting registers unchanged) and ``apb_reset_alone`` (``presetn`` alone:
       runs stays 1, the lane stays done and tracking, codes 59 to 61 before and after).
       With the crossings wired back to one reset each (a scratch copy), both fail: the
       slice reset alone starts a calibration and the APB reset alone retrains.
       ``unit_regs_cdc.one_reset_alone_sends_no_pulse`` shows the same at the block.
   * - J3
     - The C code sees a start only as busy or a new state in a status read; a calibration
       nulled in one round is busy for 124 ns, under two reads at a 25 MHz APB, and is
       reported as a time-out.
     - major
     - ``status.runs`` steps on each accepted start, and the C code waits for it to change
       instead of for busy; every call that decides on the status first waits for a
       snapshot taken after it began.
     - Fixed. ``logic`` bench in the ``.ci/run`` on a clean clone of commit c14b007:
       ``one_round_cal_at_25mhz`` and ``one_round_cal_at_10mhz``,
       five calibrations each that null in one round (72 word clocks, 144 ns busy), every
       one reported as passed with runs counting 1 to 5. At 25 MHz the status handshake
       takes three APB clocks (120 ns), under the 144 ns, so the old C code passes there
       too; at 10 MHz it reported 3 of 4 calibrations from done as POLL_LIMIT_REACHED
       (the C code at commit 5bbca45, a scratch build). ``tests/test_fw.py``: a
       calibration that ends before the first status read is seen started; the counter's
       wrap from 255.
   * - J4
     - An abort or a short time-out in a calibration's first 37 word clocks leaves each
       trim at the search's partial code, up to 90 mV off, though the slice is documented
       to keep its codes.
     - major
     - The search and dithering run in a working register; a sampler's kept trim is
       written only when it nulls, so an abort or a time-out leaves the trims it had
       (``rtl/offset_cal.sv``).
     - Fixed. ``logic`` bench ``abort_in_calibration`` (the ``.ci/run`` on a clean clone of
       commit c14b007): on a lane trained at tt, a
       calibration aborted at each of word clocks 1 to 40 (each landing observed) and
       another stopped by a time-out of 1 to 40 words: after all 80 the trims and taps
       are those before the calibration. On the old calibration (a scratch copy) the
       first abort set every trim to 0 and 15 of 40 aborts and 14 of 40 time-outs changed
       the trims. ``unit_top.cal_out_of_range``: the samplers past the trim range keep
       their previous trim.
   * - J5
     - After training the loop stops and the code never follows drift. The model's lock
       code moves 4 codes (7.8 ps) from ss to ff and up to 3 (5.9 ps) over temperature and
       supply at tt, against 11.25 ps of right margin at ss and the 9.4 ps row.
     - major
     - Mission mode: in ST_DONE the loop runs on with its integral, the interpolator gets
       its code plus the tap search's offset from the frozen lock code, taps and trims
       held; ``status.tracking``, a lost-lock flag (out of lock 320 word clocks in a row)
       and ``mission.lost_locks``; ``ctrl.hold_code`` holds the code instead.
     - Fixed. Drift measured by ``make drift`` (``blocks`` at tt, commit 5bbca45 with the
       bench changes of this work): lock code 28 / 27 at 0 / 100 °C and 27 / 29 at 0.665 /
       0.735 V, at most 2 codes (3.37 ps) (Crossed corners, Lock code drift at tt).
       ``logic`` bench ``mission_drift`` (the ``.ci/run`` on a clean clone of commit
       c14b007): trained at ss, the sampling phase ramps 40 ps
       over 50 µs (0.8 ps/µs, twice the 20 ps asked): the code followed by −38.49 ps, 0
       errors in 800,000 model bits and in the RTL's counters, no loss of lock. With the
       code held (``ctrl.hold_code`` set in a scratch copy of the case) the same ramp gave
       15,824 model errors. ``mission_lost_lock``: a 30 ps/µs ramp for 2 µs sets the flag
       and counts a loss, and the lane is error-free after it relocks.
   * - J6
     - In the lane's own clock drive (clkbuf's 4 + 5 fins into about 149, 25–30 ps phase
       edges) clock to settled latch is 57.3 ps at ss, over the DFE loop's 50 ps; the bench
       deck's 12 ps edges give 51.9 ps.
     - major
     - clkbuf's output stage at 12 + 12 fins (about three times), its first stage 5 / 3 fins so a
       phase falls before its complement rises; every phase still carries one sampler's ck,
       the opposite one's ckb and a retimer buffer. The latch's outputs are inverters on its
       own nodes, its pull-ups gated by sp and sn. The sampler's bench is clocked through
       clkbuf in its lane load.
     - ``make deck-sampler_tb`` through clkbuf in its lane load (commit 2206c79): clock to settled
       latch 5–10 mV is 36.1 / 48.5 / 28.6 ps at tt / ss / ff, the phase at its pin rising in
       10.2 / 13.6 / 8.5 ps. ``blocks`` runs the same deck at every corner and the lane prints
       its phases' edges: clock to settled latch 36.1 / 48.5 / 28.6 ps in ``blocks`` at tt / ss / ff (56.3 ps at ss with every wire doubled), and the lane's phases rise in 10.3 / 13.8 / 8.6 ps and fall in 7.2 / 9.1 / 6.3 ps at their worst (the ``.ci/run`` on a clean clone of commit 2206c79).
       **Fixed.**
   * - J7
     - Tap code 15 moves the threshold by about 34–35 mV, which cancels 26.8 % of the main
       cursor at tt and 25.2 % at ff; the specification asks for 0 to 30 %.
     - major
     - The tap capacitors on 0.24 fF units, since the repaired summer's gain fell and its kick
       stops the input pair before the tap: tap code 15 reached 51 % at tt on 0.33 fF units.
       A stop switch opened by the kick's inverse ends the tap's charge with the pair's.
     - ``blocks`` prints ``tap_reach_pct`` (100 · 2 · tap(15) / main cursor, both from its own
       characterisation) and ``tap_reach_pct_needed`` (first post-cursor over the main cursor)
       at every corner: 31.9 / 39.2 / 30.1 % reached against 15.9 / 19.8 / 12.3 % needed (the ``.ci/run`` on a clean clone of commit 2206c79). **Fixed.**
   * - J8
     - At tap 15 the tap pair's offset moves with the trim: 12–16 mV low at trim 16,
       18.5 mV high at trim 48, under 1.2 mV at 32. The ``offset`` bench's samplers land on
       trims 19–44 and miss it; the lane's D1 runs at 13–17.
     - major
     - The centring step (vcentre) after the tap search centres each data sampler on its
       own errors, and the lane runs on the RTL's centred trims; the ``offset`` bench
       reports the tap pair's mid-point across the trim range, its ends included.
     - ``offset`` adds one mismatch-free deck of samplers forced to trims 8, 16, 32, 48 and 56
       and prints, for each, the mid-point of the after-one and after-zero thresholds at
       tap 15 and at the model's tap less its tap-0 threshold: residual with tap 15 on at the calibrated trims 11.0 / 10.25 / 13.75 mV at tt / ss / ff; the forced trims' mid-points at tap 15 lie within 3.5 / 18.75 / 4.0 mV of their tap-0 thresholds where both thresholds were found, and after a zero at trim 8 (and at trim 16 at tt and ff) no input within ±256 mV gives a zero (2 / 1 / 2 such trims) (the ``.ci/run`` on
       a clean clone of commit 2206c79). A search that ends at its ±256 mV bracket is counted
       (``tap15_beyond_bracket``): there no input in the bracket gives the other decision.
       Built: the bench reports it. The lane's data samplers sit at trims 20 to 39 on the RTL's codes, error-free at every corner.
   * - J9
     - The model's headline input eye is read at the phase of least timing margin, not
       least height (19–20 % lower, near 0.55 UI), and its ``pda_eye_mv``, printed as the
       worst case, reads about five times the transistor eye (684.5 against 133.8 mV at
       tt).
     - minor
     - Each eye reported at its own worst aggressor phase and the timing at its own; the
       code-0 output eye dropped or renamed.
     - Not built yet: a model test with an aggressor whose worst height and worst timing
       fall at different phases. No row reads either figure: ``model_match`` uses the eye
       at the lane's codes and trims.
   * - J10
     - The timing eye is flat over the upper tap codes (0.14 ps from 8 to 15 at tt), so the
       model's widest-eye rule takes the top code and gives up 11–16 % of eye height.
     - minor
     - Of the taps within 0.5 ps of the widest timing eye, the model takes the tallest.
     - Not built yet: a model test with a flat width and a clear height optimum. The lane
       already prints both taps: the RTL's 9 / 8 / 11 against the model's 15 / 14 / 15 at
       tt / ss / ff (the ``.ci/run`` on a clean clone of commit 5539442).
   * - J11
     - The specification fixes the reference at 0.525 V; the benches scale it with the
       receive die's supply (0.499 / 0.551 V at ss / ff). Held at 0.525 V it sits 26 mV off
       the line's mid-level at ss, unseen by calibration.
     - major
     - A crossed case: the lane on the RTL's codes at ss and ff with the reference held at
       0.525 V (``vref=0.525``, ``make crossed-vref``), the centring step absorbing the
       shift.
     - Built; the centring does not absorb the shift. ``make crossed-vref`` on commit
       dbd18be (Crossed corners, Reference held at a fixed voltage): 0 errors in 134 / 135
       bits at ss / ff, eye 145.7 / 194.5 mV, the line's mid-level −17.6 / +29.0 mV from
       the reference. Every data sampler's eye is taller than the trim reaches, so the
       centring finds no edge and moves no data trim (shifts 0, 0, 0, 0 at both corners):
       the offset stays in every data threshold. At ss the lane misses model_match
       (29.5 % against 20 %) and lock_offset (3.7 ps against 2.5 ps) at this crossing;
       at ff every row is met but edge_offset, which signoff lists as unmet at every
       corner. Open in the pending list.
   * - K1
     - A 4-bit deskew trim (at most 1.6 ps a step, 24 ps span) reaches about ±7 ps at ff
       against a ±10 ps budget, and a bit slip removes whole UIs only: a 20 ps skew leaves
       lane 1 8 ps off centre, with 3.25 ps of margin at ss.
     - critical
     - A 5-bit trim in each lane's phase bank: at least ±10 ps at ff, at most 1.1 ps a step
       at ss, monotonic at every corner. Word alignment takes whole UIs only, and a
       fractional skew beyond the trim marks the lane failed.
     - Not built yet: the deskew trim's own bench (delay against code at every corner and
       over mismatch seeds), and ``logic`` bench cases with a skew of whole UIs plus an
       in-range fraction, and with a fraction beyond the trim ending at ×1. The scaling
       the review used is the datasheet's clkbuf delay in the retimer, 16.1 / 21.8 /
       12.8 ps at tt / ss / ff (``make deck-retime_tb``).
   * - K2
     - One shared code centres one lane: with lock-to-centre offsets of 2.5 ps of opposite
       sign, lane 1 keeps 8.75 ps of right margin at ss, under the 9.4 ps row. A trim held
       from tt grows 1.35 times at ss and leaves 6.95 ps.
     - critical
     - Each lane's horizontal centre through its own deskew trim; in mission mode each trim
       follows its own edge votes slowly, its mean frozen as in F7; the trim's step and
       dither in the model's budget.
     - Not built yet: the J5 drift ramp in the ``logic`` bench on both lanes and after a
       switch-over, and the two-lane model's margins for each lane. The one-lane ramp of J5
       is not built either.
   * - K3
     - Retraining a failed lane moves the shared code by up to 16 codes, beyond the working
       lane's 11–17 ps of margin; live margining moves both lanes and has nothing to
       measure against, since each bit belongs to one data sampler.
     - major
     - Retraining and margining take the link out of mission mode with both lanes on PRBS7;
       one sweep margins both lanes; margining on live data waits for an error sampler a
       lane, a later step.
     - Not built yet: a repair-and-retrain case and a margin scan against the model in the
       ``logic`` bench.
   * - K4
     - Tap searches one lane after the other take 10.4 µs before word alignment, over the
       10 µs row; eight time-outs of 1000 word clocks bound a passing training at 16 µs,
       and ×1 after a switch-over takes 11.4 µs.
     - critical
     - Both lanes' tap searches in the same sweeps of the shared code, each lane scoring
       its own taps from its own errors; the step time-outs split again to at most 5000
       word clocks in sum, for ×2 and for ×1 after a switch-over.
     - Not built yet: the ``logic`` bench's worst training time stated from the time-outs,
       and its slowest ×2 and ×1 cases measured. One lane today: five time-outs of 1000
       word clocks fit the 10 µs, and reset to lock takes 2.877 / 2.797 / 2.877 µs at tt /
       ss / ff, 1.656 µs of it the tap search at tt (``logic`` in the ``.ci/run`` on a
       clean clone of commit 5539442).
   * - K5
     - A two-lane bench alone costs about 40 CPU-minutes in one run (a bench may take 25)
       and brings CI to about 62 min; sweeping the other lane over ±0.2 UI only reads eye
       and margins at a benign phase, the worst being near 0.75 and 0.55 UI.
     - major
     - The one-lane bench keeps the specification's rows with its aggressor over a whole
       UI; the two-lane bench runs as two parallel segments with the H5 warm-up, at ss in
       CI and at tt and ff as make targets with recorded results; CI is measured again
       before it lands.
     - Not built yet: the two-lane bench's time and the CI time in the closing note. The
       one-lane bench already sweeps its aggressor over one UI and runs the worst phase (R1,
       G3). The ``.ci/run`` on a clean clone of commit 23075cf took 40.8 min and 306
       CPU-minutes, which leaves 44 CPU-minutes of CI's 350 for it.
   * - L1
     - The centring step took an end of the trim range as the eye's edge when the edge lay
       beyond it, so the data trims went to mid-range (31 31 31 31 at tt from calibrated 18
       15 21 41; 29 28 30 33 at ss from 20 17 22 40), 15–31 mV from each null, beyond the
       12 mV residual; with 25 mV of residual the model's ss margins fall below 0.15 UI.
     - major
     - An edge beyond reach does not move the threshold: both edges are clipped to the
       shorter reach from the calibrated code, so an eye covering the whole range keeps its
       calibrated code, a single found edge never draws the trim toward itself, and two
       found edges centre it as before.
     - ``unit_vcentre`` cases eye_covers_whole_range (trims stay 18 15 21 41),
       one_edge_beyond (27 46 20 40), lane_edges_ss (trims stay 20 17 22 40) and
       both_edges_past_reach pass; on the old RTL the first three fail (``make rtl-test``
       on the working tree that became commit 2887097). ``logic``: every data trim ends at its
       calibrated code at tt, ss and ff, each threshold within 2.2 mV of its null, 0 of
       15 cases failing. The lane on the RTL's codes: centring shifts 0, 0, 0, 0 at tt,
       ss and ff, 0 errors, pooled eye 247.8 / 210.4 / 209.3 mV, model match 4.9 / 9.6 /
       11.4 % (the ``.ci/run`` on a clean clone of commit 23075cf). **Fixed.**
   * - L2
     - The tail capacitor (20.7 fF at ss), four to five times the output node, drags both
       outputs to 0.15–0.19 V at ss: the input pair goes into triode, and for a one op − on
       falls from +337 mV at 10–13 mV/ps through the regeneration window while a zero holds
       −473 mV.
     - major
     - The tail at 10 fF and a 3.5 fF kick capacitor from a delayed copy of ck, which lifts
       the tail by about 0.1 V some 10 ps (ss) after ck and cuts the input pair off before
       the instant; a stop switch ends the tap's charge at the same time. Both outputs stay
       above 0.40 V at ss for inputs within 10 mV, the level at which the regeneration
       pair's NMOS devices keep 0.1 V of gate drive. Three attempts without the kick
       failed (design failures).
     - ``make deck-sampler_tb`` (commit 2206c79): op − on moves 3.8 / 4.9, 2.1 / 8.0 and 8.8 / 3.8 % over ±5 ps for a
       ±100 mV one / zero at tt / ss / ff, the lower output at 0.509 / 0.441 / 0.565 V for inputs
       within 10 mV. ``blocks`` prints the same figures at every corner and the lane on
       the mean of its own correctly decided ones and zeros: hold 3.8 / 4.9, 2.1 / 8.0 and 8.8 / 3.8 % in ``blocks``; in the lane 7.13 / 6.00 % at tt, 9.04 / 10.28 % at ss and 6.48 / 4.58 % at ff, the lower output there at 0.30 / 0.27 / 0.34 V for the lane's full swing (the ``.ci/run`` on a
       clean clone of commit 2206c79). Not met in the lane at ss by 0.28 % for its mean zero; pending with the recorded attempts.
   * - L3
     - The NMOS-only latch leaves its high output undriven during reset, and the next
       sampler's precharge couples q up to 0.883 V at ss on a 0.665 V supply (the CI's
       ``summer_gain`` deck; 0.95 / 0.99 V at tt / ff, 0.92–0.94 V in the ss lane).
     - major
     - The NMOS-only latch kept; q and qb are inverters on its own nodes lq and lqb, so the
       next tap pair hangs on a driven node; a 0.1 fF capacitor from the inverted input
       cancels the pull-up's coupling into the floating high side in reset.
     - ``make deck-sampler_tb`` (commit 2206c79): q, qb, lq and lqb stay within 24.9 / 30.8, 20.2 / 21.6 and 28.0 / 37.2 mV
       over VDD / under ground at tt / ss / ff. The lane saves every sampler's q and qb and
       the data samplers' lq and lqb: 24.9 / 30.8, 20.2 / 21.6 and 28.0 / 37.2 mV in ``blocks``, and 30.5 / 43.8, 26.3 / 32.8 and 32.1 / 47.6 mV in the lane at tt / ss / ff (the ``.ci/run`` on a clean clone of commit
       2206c79). The DFE loop: J6. **Fixed.**
   * - L4
     - The lane's sampling phases rise in 28.6–31.4 ps at ss (J6's drive), the
       complementary phase falls 1.75–4.1 ps after ck rises, and isolation and tail are
       timed from two phases: the pair regenerates 4.8–6.1 ps later than characterised.
     - major
     - clkbuf resized with the fall first (J6); the regeneration pair's isolation (ckdb, one
       1-fin stage) and its tail (ckd, one more) both timed from the sampler's own clock; the
       sampler's bench clocked through clkbuf.
     - ``make deck-sampler_tb`` (commit 2206c79): the tail clear is still on −0.21 / −0.80 / 0.16 ps after
       evaluation starts at tt / ss / ff, the instant 15.3 / 19.8 / 12.6 ps after the clock. The
       lane prints each phase's rise and fall and the worst overlap of the eight samplers:
       worst overlap 0.10 / 0.43 / −0.09 ps in the lane, −0.21 / −0.80 / 0.16 ps in ``blocks`` (the ``.ci/run`` on a clean clone of commit 2206c79). **Fixed.**
   * - L5
     - Every characterisation figure and the eye row are read at ckd's mid-swing, 5–6 ps
       after the pair stops listening: at ss the eye is 298.9 mV there against 456 mV at
       the pair's inputs, and the ones clear the threshold by 58 mV, the zeros by 241 mV.
     - major
     - The summer read and the model built at the instant the pair stops listening; each
       side's vertical margin and the sp − sn eye printed there.
     - Not built yet: the lane and ``blocks`` printing that instant, both sides' margins and
       the sp − sn eye. The lane already prints the sp − sn eye beside the summer's:
       526.0 / 461.7 / 537.2 mV against 333.4 / 298.9 / 299.9 mV at tt / ss / ff (the
       ``.ci/run`` on a clean clone of commit 5539442).
   * - M1
     - With the clock recovery's time-out at 1,000,000 word clocks (2 ms, legal), the C
       code gave up after 20,000 polls (about 1.4 ms at a 100 MHz APB) while the step could
       still pass; a retry was ignored by the busy sequencer, and the code took the old
       run's busy flag for its own start.
     - major
     - Each wait bounded in ``wclk_alive`` counts by the programmed time-outs (the sum of
       each running step's time-out plus one, and 16 counts for the status snapshot's
       lag); a start or new time-outs while the sequencer is busy return SIESLICE_BUSY
       with nothing written.
     - ``tests/test_fw.py``: the long time-out returns STEP_FAILED with CODE_TIMEOUT after
       62,515 polls, whole and in step mode; a start while busy and a retry after a cut
       wait return SIESLICE_BUSY with one start accepted; a hung sequencer ends 88 word
       clocks after its time-outs at most. Built from the old source five of the six new
       cases fail. ``logic``: 0 of 15 cases failing (the ``.ci/run`` on a clean clone of
       commit 23075cf). **Fixed.**
   * - M2
     - The lock held setup slack only at the slow corner and hold only at the fast one,
       while the specification asks for no negative slack at both.
     - major
     - Two locked rows, ``flow_setup_slack_fast`` and ``flow_hold_slack_slow``, on the
       figures the ``flow`` bench already prints.
     - Signoff's run of the ``flow`` bench: setup +75.1 / +157.3 ps and hold +45.6 /
       +18.3 ps at the slow / fast corner, 0 violations; all five flow rows met (the
       ``.ci/run`` on a clean clone of commit 23075cf). **Met.**
