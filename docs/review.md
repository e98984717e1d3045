# Review table

Each finding of the plan's design review (F1–F14, in *sieslice — design review of the
plan*), the test or run that shows it fixed, and its result. A finding whose part is not
built yet says which part will show it.

| # | finding | test or run | result |
|---|---|---|---|
| F1 | return loss fails at ss with 80 fF of receiver | `pad` bench at tt, ss and ff (and ss with cwire doubled) with the clocks running; the receiver's capacitance beside the pad is printed as `cap_receiver_ff`, and the datasheet has the capacitance table | met in the CI `signoff run` of commit 8ca8363: tt 13.36 dB, ss 11.69 dB, ff 14.19 dB; receiver 29.5, 26.5 and 30.5 fF against the 60 fF budget; ss with doubled wires 11.67 dB |
| F2 | shunt calibration switch cannot null the offset | `lane` calibrates all eight samplers through the series pass switch, line driven: successive approximation, then 4 steps of one-code dithering; prints the trims, each sampler's reversal count and `cal_reversals` (samplers with 2 or more) | not yet fixed. The switch and its shunt are in and the driven line does not disturb calibration (0.3 mV, one-sampler run); in the CI `signoff run` of commit 8ca8363 the reversal counts are 0,0,0,1,0,0,0,1 at tt, 0,0,0,1,1,1,0,2 at ss and 0,0,0,1,0,1,0,2 at ff (`cal_reversals` 0, 1, 1), and sampler 1 stays at code 0. The cause is in the regeneration pair and SR latch (design failures); open for the offset milestone |
| F3 | a sampler beyond the trim never times out | `logic` bench, one and two samplers out of range | not built yet (logic, next milestone) |
| F4 | the trim as eye probe is clipped | `logic` bench, tap search by interpolator code | not built yet (logic, next milestone) |
| F5 | tap search overruns the training time | `logic` bench, lock_us and each step's time | not built yet (logic, next milestone) |
| F6 | a stuck lane trains "successfully" | `logic` bench, stuck-0 and stuck-1 cases | not built yet (logic, next milestone) |
| F7 | bang-bang limit cycle of ±4 codes | `logic` bench, code range after lock; `blocks` margins at both ends | not built yet (logic and model, next milestone) |
| F8 | timing budget left 1.6 ps for the channel | `blocks` prints each budget term beside the margins | not built yet (model, next milestone) |
| F9 | untrimmed offset and driver mid-level | driver ≥ 80 % ideal resistor and DC mid-level (`benches/tx_tb.sp`); `lane` prints the pad mid-level against vref; `offset` prints the untrimmed distribution | driver 83–88 % resistor, DC mid-level +0.08 / +2.08 / −0.54 mV at tt / ss / ff (`benches/tx_tb.sp`); lane pad mid-level against vref +1.8 / +4.9 / +1.2 mV at tt / ss / ff (CI `signoff run` of commit 8ca8363); `offset` not built yet |
| F10 | peak-distortion analysis on a saturating output | `lane` model_match; `blocks` superposition check | not built yet (model, next milestone) |
| F11 | trained codes from another lane | `lane` runs its own calibration and code search with its own mismatch seed and prints its trims, its estimate and its codes | CI `signoff run` of commit 8ca8363, tt: trims 19, 0, 8, 41, 52, 12, 23, 21 (calibration does not yet null, F2); interpolator 59, tap 9; ss: 0 and 10; ff: 55 and 8; the RTL training replaces the bench's search in the next milestone |
| F12 | simulation budget over the CI limit | each bench's time and the whole CI time, in the closing note of each milestone | whole `.ci/run` on a clean clone of commit 8ca8363 with an empty HOME: 4924 s (82 min), over the 60 min aim and under the 120 min limit; under that load each `lane` bench took 68–73 min and each `pad` bench 18 min (28 min with doubled wires, started late); alone at tt, `lane` took 38 min and `pad` 9 min (earlier session) |
| F13 | no forwarded clock hangs everything | cocotb case with the word clock stopped | not built yet (logic and C code, next milestone) |
| F14 | energy would count the aggressor | aggressor on its own supply (`vdd_agg`) and termination; `lane` prints energy from the IP's supplies with a breakdown | CI `signoff run` of commit 8ca8363, tt: 0.246 pJ/bit, of which driver 0.026, termination 0.154, samplers 0.019, clock path 0.042, retimer 0.006 (aggressor excluded) |
