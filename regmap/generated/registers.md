<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: sieslice_regs
  - regmap/sieslice.rdl
-->

## sieslice_regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x88

<p>Training sequencer, calibration, clock recovery and PRBS7 checker of one receive slice.</p>

|Offset|  Identifier |             Name            |
|------|-------------|-----------------------------|
| 0x00 |      id     |           Identity          |
| 0x04 |     ctrl    |           Control           |
| 0x08 |    status   |            Status           |
| 0x0C |   cal_cfg   |      Calibration setup      |
| 0x10 |  cal_result |      Calibration result     |
| 0x14 |   trim_lo   |    Trims, samplers 0 to 3   |
| 0x18 |   trim_hi   |    Trims, samplers 4 to 7   |
| 0x1C |    codes    |            Codes            |
| 0x20 | force_codes |         Forced codes        |
| 0x24 |force_trim_lo|Forced trims, samplers 0 to 3|
| 0x28 |force_trim_hi|Forced trims, samplers 4 to 7|
| 0x2C |   cdr_cfg   |     Clock recovery setup    |
| 0x30 |   prbs_cfg  |         PRBS7 setup         |
| 0x40 |   step[0]   |              —              |
| 0x48 |   step[1]   |              —              |
| 0x50 |   step[2]   |              —              |
| 0x58 |   step[3]   |              —              |
| 0x60 |   step[4]   |              —              |
| 0x70 | prbs_errors |         PRBS7 errors        |
| 0x74 |    votes    |            Votes            |
| 0x78 |  wclk_alive |       Word clock alive      |
| 0x7C |    centre   |       Centring result       |
| 0x80 |  tap_result |      Tap search result      |
| 0x84 | centre_flags|        Centring flags       |

### id register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|   Reset  |Name|
|----|----------|------|----------|----|
|31:0|   ident  |   r  |0x51E50100|  — |

### ctrl register

- Absolute Address: 0x4
- Base Offset: 0x4
- Size: 0x4

|Bits| Identifier |Access|Reset|Name|
|----|------------|------|-----|----|
|  0 |    start   |  rw  | 0x0 |  — |
|  1 |  step_mode |  rw  | 0x0 |  — |
|  2 |   step_go  |  rw  | 0x0 |  — |
|  3 |    abort   |  rw  | 0x0 |  — |
|  4 |    force   |  rw  | 0x0 |  — |
|  5 |clear_errors|  rw  | 0x0 |  — |
|  6 |  cal_only  |  rw  | 0x0 |  — |

#### start field

<p>Starts a training from reset state.</p>

#### step_mode field

<p>Stops after each step until step_go.</p>

#### step_go field

<p>Starts the next step in step mode.</p>

#### abort field

<p>Stops a training; the slice keeps its codes.</p>

#### force field

<p>Drives the forced codes and trims instead of the trained ones.</p>

#### clear_errors field

<p>Clears the PRBS7 error counters.</p>

#### cal_only field

<p>Runs only offset calibration.</p>

### status register

- Absolute Address: 0x8
- Base Offset: 0x8
- Size: 0x4

| Bits| Identifier |Access|Reset|Name|
|-----|------------|------|-----|----|
| 3:0 |    state   |   r  |  —  |  — |
| 7:4 |    code    |   r  |  —  |  — |
|  8  |    busy    |   r  |  —  |  — |
|  9  |    done    |   r  |  —  |  — |
|  10 |   locked   |   r  |  —  |  — |
|  11 | cal_failed |   r  |  —  |  — |
|  12 |   waiting  |   r  |  —  |  — |
|19:16|failed_state|   r  |  —  |  — |

#### state field

<p>Sequencer state (datasheet, training flow).</p>

#### code field

<p>Status code of the last step: 0 running or passed.</p>

#### locked field

<p>PRBS7 checker locked.</p>

#### cal_failed field

<p>Offset calibration failed: see cal_result.</p>

#### waiting field

<p>Step mode: waiting for step_go.</p>

#### failed_state field

<p>Failing step (state at the failure).</p>

### cal_cfg register

- Absolute Address: 0xC
- Base Offset: 0xC
- Size: 0x4

| Bits| Identifier |Access|Reset|Name|
|-----|------------|------|-----|----|
| 3:0 |    votes   |  rw  | 0x3 |  — |
| 7:4 |  reversals |  rw  | 0x2 |  — |
| 11:8|dither_steps|  rw  | 0x4 |  — |
|19:12|settle_words|  rw  | 0x5 |  — |

#### votes field

<p>Decisions a search step, majority decides.</p>

#### reversals field

<p>Reversals the dithering must show.</p>

#### dither_steps field

<p>Dithering steps.</p>

#### settle_words field

<p>Word clocks from a trim change to the first decision read.</p>

### cal_result register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 7:0| fail_mask|   r  |  —  |  — |

#### fail_mask field

<p>Samplers that did not reverse (bit k: D0 E0 D1 E1 ... in phase order).</p>

### trim_lo register

- Absolute Address: 0x14
- Base Offset: 0x14
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   trim0  |   r  |  —  |  — |
| 13:8|   trim1  |   r  |  —  |  — |
|21:16|   trim2  |   r  |  —  |  — |
|29:24|   trim3  |   r  |  —  |  — |

### trim_hi register

- Absolute Address: 0x18
- Base Offset: 0x18
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   trim4  |   r  |  —  |  — |
| 13:8|   trim5  |   r  |  —  |  — |
|21:16|   trim6  |   r  |  —  |  — |
|29:24|   trim7  |   r  |  —  |  — |

### codes register

- Absolute Address: 0x1C
- Base Offset: 0x1C
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |  pi_code |   r  |  —  |  — |
| 11:8|   dtap   |   r  |  —  |  — |
|15:12|   etap   |   r  |  —  |  — |

#### pi_code field

<p>Interpolator code.</p>

#### dtap field

<p>Data samplers' tap code.</p>

#### etap field

<p>Edge samplers' tap code.</p>

### force_codes register

- Absolute Address: 0x20
- Base Offset: 0x20
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |  pi_code |  rw  | 0x0 |  — |
| 11:8|   dtap   |  rw  | 0x0 |  — |
|15:12|   etap   |  rw  | 0x0 |  — |

### force_trim_lo register

- Absolute Address: 0x24
- Base Offset: 0x24
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   trim0  |  rw  | 0x20|  — |
| 13:8|   trim1  |  rw  | 0x20|  — |
|21:16|   trim2  |  rw  | 0x20|  — |
|29:24|   trim3  |  rw  | 0x20|  — |

### force_trim_hi register

- Absolute Address: 0x28
- Base Offset: 0x28
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   trim4  |  rw  | 0x20|  — |
| 13:8|   trim5  |  rw  | 0x20|  — |
|21:16|   trim6  |  rw  | 0x20|  — |
|29:24|   trim7  |  rw  | 0x20|  — |

### cdr_cfg register

- Absolute Address: 0x2C
- Base Offset: 0x2C
- Size: 0x4

| Bits|  Identifier  |Access|Reset|Name|
|-----|--------------|------|-----|----|
| 3:0 | update_words |  rw  | 0x8 |  — |
| 7:4 | latency_words|  rw  | 0x5 |  — |
| 11:8|integral_shift|  rw  | 0x8 |  — |
|15:12| lock_updates |  rw  | 0x8 |  — |
|23:16|   min_votes  |  rw  | 0x10|  — |

#### update_words field

<p>Word clocks between loop updates.</p>

#### latency_words field

<p>Word clocks from a code step to the first vote it moves.</p>

#### integral_shift field

<p>Integral path: the integrator counts one a window in the votes' direction and is worth one code a window at 2^n counts.</p>

#### lock_updates field

<p>Updates the code must stay within one code of its reference for clock recovery lock.</p>

#### min_votes field

<p>Qualified votes a window needs, else no transitions.</p>

### prbs_cfg register

- Absolute Address: 0x30
- Base Offset: 0x30
- Size: 0x4

|Bits| Identifier|Access|Reset|Name|
|----|-----------|------|-----|----|
| 7:0| lock_words|  rw  | 0x10|  — |
|15:8|probe_words|  rw  | 0x8 |  — |

#### lock_words field

<p>Clean words for lock.</p>

#### probe_words field

<p>Word clocks a tap or centring probe counts errors.</p>

## step register file

- Absolute Address: 0x40
- Base Offset: 0x40
- Size: 0x8
- Array Dimensions: [5]
- Array Stride: 0x8
- Total Size: 0x28

|Offset|Identifier|Name|
|------|----------|----|
|  0x0 |  timeout |  — |
|  0x4 |   took   |  — |

### timeout register

- Absolute Address: 0x40
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |  rw  |0x3E8|  — |

#### words field

<p>Word clocks this step may take.</p>

### took register

- Absolute Address: 0x44
- Base Offset: 0x4
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |   r  |  —  |  — |

#### words field

<p>Word clocks the last run of this step took.</p>

## step register file

- Absolute Address: 0x48
- Base Offset: 0x40
- Size: 0x8
- Array Dimensions: [5]
- Array Stride: 0x8
- Total Size: 0x28

|Offset|Identifier|Name|
|------|----------|----|
|  0x0 |  timeout |  — |
|  0x4 |   took   |  — |

### timeout register

- Absolute Address: 0x48
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |  rw  |0x3E8|  — |

#### words field

<p>Word clocks this step may take.</p>

### took register

- Absolute Address: 0x4C
- Base Offset: 0x4
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |   r  |  —  |  — |

#### words field

<p>Word clocks the last run of this step took.</p>

## step register file

- Absolute Address: 0x50
- Base Offset: 0x40
- Size: 0x8
- Array Dimensions: [5]
- Array Stride: 0x8
- Total Size: 0x28

|Offset|Identifier|Name|
|------|----------|----|
|  0x0 |  timeout |  — |
|  0x4 |   took   |  — |

### timeout register

- Absolute Address: 0x50
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |  rw  |0x3E8|  — |

#### words field

<p>Word clocks this step may take.</p>

### took register

- Absolute Address: 0x54
- Base Offset: 0x4
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |   r  |  —  |  — |

#### words field

<p>Word clocks the last run of this step took.</p>

## step register file

- Absolute Address: 0x58
- Base Offset: 0x40
- Size: 0x8
- Array Dimensions: [5]
- Array Stride: 0x8
- Total Size: 0x28

|Offset|Identifier|Name|
|------|----------|----|
|  0x0 |  timeout |  — |
|  0x4 |   took   |  — |

### timeout register

- Absolute Address: 0x58
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |  rw  |0x3E8|  — |

#### words field

<p>Word clocks this step may take.</p>

### took register

- Absolute Address: 0x5C
- Base Offset: 0x4
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |   r  |  —  |  — |

#### words field

<p>Word clocks the last run of this step took.</p>

## step register file

- Absolute Address: 0x60
- Base Offset: 0x40
- Size: 0x8
- Array Dimensions: [5]
- Array Stride: 0x8
- Total Size: 0x28

|Offset|Identifier|Name|
|------|----------|----|
|  0x0 |  timeout |  — |
|  0x4 |   took   |  — |

### timeout register

- Absolute Address: 0x60
- Base Offset: 0x0
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |  rw  |0x3E8|  — |

#### words field

<p>Word clocks this step may take.</p>

### took register

- Absolute Address: 0x64
- Base Offset: 0x4
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|19:0|   words  |   r  |  —  |  — |

#### words field

<p>Word clocks the last run of this step took.</p>

### prbs_errors register

- Absolute Address: 0x70
- Base Offset: 0x70
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0|  errors  |   r  |  —  |  — |
|31:16|   words  |   r  |  —  |  — |

#### errors field

<p>Errored bits since the last clear, saturating.</p>

#### words field

<p>Errored words since the last clear, saturating.</p>

### votes register

- Absolute Address: 0x74
- Base Offset: 0x74
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 15:0|  balance |   r  |  —  |  — |
|31:16|   count  |   r  |  —  |  — |

#### balance field

<p>Early minus late votes over the last update window, two's complement.</p>

#### count field

<p>Qualified votes over the last update window.</p>

### wclk_alive register

- Absolute Address: 0x78
- Base Offset: 0x78
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|15:0|   count  |   r  |  —  |  — |

#### count field

<p>Counts word-clock activity as seen on pclk; stands still when the word clock stops.</p>

### centre register

- Absolute Address: 0x7C
- Base Offset: 0x7C
- Size: 0x4

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   span0  |   r  |  —  |  — |
| 13:8|   span1  |   r  |  —  |  — |
|21:16|   span2  |   r  |  —  |  — |
|29:24|   span3  |   r  |  —  |  — |

#### span0 field

<p>Error-free trim codes around D0's centre.</p>

### tap_result register

- Absolute Address: 0x80
- Base Offset: 0x80
- Size: 0x4

|Bits| Identifier|Access|Reset|Name|
|----|-----------|------|-----|----|
| 6:0| eye_codes |   r  |  —  |  — |
|13:8|centre_code|   r  |  —  |  — |

#### eye_codes field

<p>Error-free interpolator codes at the chosen tap.</p>

#### centre_code field

<p>Interpolator code at the eye's centre.</p>

### centre_flags register

- Absolute Address: 0x84
- Base Offset: 0x84
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 3:0|  beyond  |   r  |  —  |  — |

#### beyond field

<p>Data samplers (bit k: Dk) whose eye edge lies beyond the trim range.</p>
