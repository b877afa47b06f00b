Second review of the plan: cases
================================

Three cases from a second review of the plan, found by reading the plan and the specification (nothing was
simulated by the review). Each is entered here in the project's words, with what the project did about it.
The first design review's findings (DR-1 to DR-13) and their tests are in ``doc/review.md``.

1. Launch delay of the logic's outputs
--------------------------------------

The 16 CK2 lines are sampled by rt2 well after the CK2 edge that launches them; the eight samples of a CK2
cycle span 6 of its 8 UI, leaving about 125 ps for launch delay, setup, hold and margins. The lane launches
the lines from bare kit flip-flops, with no clock-tree insertion delay, so a routed logic whose flops sit
behind a 100 ps tree could take the previous cycle's symbol while the lane and the flow's slack rows pass.

Rule for the parts not built yet: the flow constrains the logic's 16 outputs with minimum and maximum output
delays derived from rt2's acceptance window at each corner, clock tree included, and the lane adds the routed
insertion delay to its launch flops. The window of launch delay over which tx_ser delivers every symbol is
measured at tt and recorded in ``doc/timing.md``.

Status: not built yet (the flow does not exist); listed in ``signoff/pending`` as ``launch-delay-window``.

2. Settling of the analog steps during trimming
-----------------------------------------------

The trim loops could be proven only on a model that answers from static maps, so logic with no waits would
pass every bench while, on the chip, VDRV, pbias, ldac and the sampling capacitor are still moving when
LTRIM ranks codes.

Rule for the parts not built yet: each analog step gets a settling time measured in block simulations at
every corner; the logic waits that long; the model returns unsettled values before then, and the reported
trim time includes the waits.

Status: not built yet (seq, ztrim, ltrim and the model come next); listed in ``signoff/pending`` as
``trim-settling``.

3. Eye width of the narrowest sub-eye
-------------------------------------

The plan took the eye height as the smallest over the three sub-eyes and the width of *that* sub-eye, while
the row asks for the smallest width. A sub-eye that is taller but narrower than the least-high one would then
pass unseen.

Status: fixed in the bench receiver (``meas/``, tool ``rx``): the width of each of the three sub-eyes is
measured at its own threshold and the smallest is printed as ``eye_ui``, independently of which sub-eye has the
least height. Its test gives heights 40, 37 and 41 mV with widths 0.28, 0.36 and 0.31 UI and expects 37 mV and
0.28 UI.
