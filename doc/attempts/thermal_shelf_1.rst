.. ---------------------------------------------------------------------------
.. thermal_shelf_1.rst    first attempt on the thermal shelf
.. ---------------------------------------------------------------------------

Thermal shelf, attempt 1
========================

Transimpedance at 1 MHz lay 0.53 to 0.88 dB under its 100 MHz value over
the corners, against the plan's 0.5 dB, because the gain pair and the CML
devices heat with the signal. In this attempt the CML stage had six Nx=4
instances a side instead of four, so that each carries two thirds of the
power. The shelf came to 0.56 dB at its worst corner, and the bandwidth at
slow_hot fell by 0.6 GHz. The figures are those that the pending list has
carried since the run; its deck was not kept. The CML stage stayed at four
instances a side.
