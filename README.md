# sieslice

sieslice is die-to-die PHY IP for an accelerator chiplet: a 16 Gb/s single-ended
receive slice and its SST driver, across 25 mm of organic package, on ASAP7 at
0.70 V ±5 %, 0 to 100 °C. The receiver has a 50 Ω termination to VDD and eight
quarter-rate charge-steering samplers with one DFE tap each, clocked from a
forwarded 8 GHz clock through two phase interpolators.

The lane is being brought up. It closes at the typical corner on bring-up models of
the sampler, clock path, retimer and driver (`lane/behav/`), with the transistor
package model and termination. Those models are not part of the IP, and signoff
never runs them.

## Set-up

```
make lane     # the lane at tt: errors, eye, energy, and docs/eye_tt.png
make test     # the tests
```

`signoff` is a tool this project needs; it is on the project's machines. Only a
last line of SIGNOFF PASS from `signoff run signoff/sieslice.toml` is signed off.
What is not met yet is listed in `signoff/pending`.
