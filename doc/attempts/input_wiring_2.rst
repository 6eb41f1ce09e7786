.. ---------------------------------------------------------------------------
.. input_wiring_2.rst    second attempt on the core's input wiring
.. ---------------------------------------------------------------------------

Input wiring, attempt 2
=======================

After attempt 1 (9.44 fF on IN, 10.49 fF on EN), the EN pin was moved 8 um
in from the right edge, which leaves that part of its lead to the top
level, and a dead-end stub was drawn on IN out to the last N emitter, so
that both buses span the same length. Extracted with ``signoff extract
signoff/tia_core.toml tia_core`` and measured with measure/wiring.py: 9.86
fF on IN and 9.97 fF on EN. The change was kept, because equal wiring on
the two inputs matters more to the ripple rows than 0.4 fF. The row stayed
unmet (design failures 8.3).
