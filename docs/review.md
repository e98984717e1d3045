# Review table

Each finding of the plan's design review (F1–F14, in *sieslice — design review of the
plan*), the test or run that shows it fixed, and its result. A finding whose part is not
built yet says which part will show it.

| # | finding | test or run | result |
|---|---|---|---|
| F1 | return loss fails at ss with 80 fF of receiver | `pad` bench at tt, ss and ff (and ss with cwire doubled); receiver capacitance printed as `cap_receiver_ff` | pending: transistor receiver not complete |
| F2 | shunt calibration switch cannot null the offset | `lane` calibrates all eight samplers through the series pass switch with the line driven, and prints the trims and the reversals | pending: transistor sampler not complete |
| F3 | a sampler beyond the trim never times out | `logic` bench, one and two samplers out of range | not built yet (logic, next milestone) |
| F4 | the trim as eye probe is clipped | `logic` bench, tap search by interpolator code | not built yet (logic, next milestone) |
| F5 | tap search overruns the training time | `logic` bench, lock_us and each step's time | not built yet (logic, next milestone) |
| F6 | a stuck lane trains "successfully" | `logic` bench, stuck-0 and stuck-1 cases | not built yet (logic, next milestone) |
| F7 | bang-bang limit cycle of ±4 codes | `logic` bench, code range after lock; `blocks` margins at both ends | not built yet (logic and model, next milestone) |
| F8 | timing budget left 1.6 ps for the channel | `blocks` prints each budget term beside the margins | not built yet (model, next milestone) |
| F9 | untrimmed offset and driver mid-level | driver ≥ 80 % ideal resistor (`benches/tx_tb.sp`); `lane` prints the pad mid-level against vref; `offset` prints the untrimmed distribution | pending: transistor driver not complete; `offset` not built yet |
| F10 | peak-distortion analysis on a saturating output | `lane` model_match; `blocks` superposition check | not built yet (model, next milestone) |
| F11 | trained codes from another lane | `lane` runs its own calibration and code search with its own mismatch seed and prints its trims | pending: transistor lane not complete |
| F12 | simulation budget over the CI limit | each bench's time and the whole CI time, in the closing note of each milestone | pending |
| F13 | no forwarded clock hangs everything | cocotb case with the word clock stopped | not built yet (logic and C code, next milestone) |
| F14 | energy would count the aggressor | aggressor on its own supply (`vdd_agg`); `lane` prints energy from the IP's supplies with a breakdown | pending: transistor lane not complete |
