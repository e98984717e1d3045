Design review
=============

The plan had two reviews by reading. The findings of the first (F1 to F14) are
kept, with the test that shows each fixed, in the project's review table. The
second review's cases are below. Each case was worked by reading the plan and
the specification; the ones marked as run were then simulated on the lane.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - Far-end crosstalk follows the aggressor's slope, so aligned edges put
       it at the victim's crossings, not at mid-bit. A neighbour skewed by
       half a UI puts about 12 mV of FEXT on the sampling instant.
     - major
     - The lane bench runs the neighbour aligned and half a UI late at the
       trained codes, and its checked PRBS7 at the one with the smaller summer
       eye. The model's sweep over the whole UI comes with the model.
     - ``lane`` prints the eye at each and ``aggressor_skew_ui``. On the
       bring-up lane at tt, a sweep over 0, 0.25, 0.5 and 0.75 UI gave the
       largest pad-side eye with the neighbour aligned and the smallest at
       0.75 UI, so the case held.
   * - R2
     - Nothing checks that edge samples reach the phase detector in the right
       order. An edge word one 4 GHz period late gives random votes and no
       lock, while both benches still pass.
     - major
     - The retimer's file gives the sampling instant of every output bit
       (sampler and 4 GHz cycle). Replaying the transistor lane's words
       through the RTL deserialiser and phase detector comes with the logic.
     - Not built yet: the logic bench.
   * - R3
     - The timing budget deducts 1.25 ps for converter duty, but a 14 mV
       input-pair offset at 17.6 mV/ps moves the edges by 1.6 ps (4.8 ps at
       3 sigma).
     - major
     - Mismatch runs of the clock path over fixed seeds will give the model
       measured phase spacings in place of budget terms.
     - Not built yet: the ``blocks`` bench and the model.
   * - R4
     - Repeating offset calibration after training leaves the DFE taps on, so
       each sampler sees its neighbour's decision (about 20 mV) and the trims
       wander; the step can report success with a 20 mV error.
     - major
     - Calibration forces every data and edge tap code to zero and restores
       them afterwards. The lane bench already calibrates with both tap codes
       at zero.
     - Not built yet: a logic test that repeats calibration after training.
   * - R5
     - ``.noise`` linearises the charge-steering summer at a DC point where it
       has neither its gain nor its currents, so its input-referred noise is
       meaningless, and both margin rows depend on it.
     - major
     - Device noise taken at bias points along the evaluation, weighted by
       its transfer to the output at the regeneration instant, plus the reset
       kT/C noise, referred to the input by the transient gain.
     - Not built yet: the model's noise term.
