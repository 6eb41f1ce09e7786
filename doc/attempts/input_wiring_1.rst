.. ---------------------------------------------------------------------------
.. input_wiring_1.rst    first attempt on the core's input wiring
.. ---------------------------------------------------------------------------

Input wiring, attempt 1
=======================

The core drawn with VPD had 9.53 fF of extracted wiring on IN and 10.58 fF
on EN, against the 8 fF that the plan keeps them to. In this attempt the
input buses were drawn at the Metal5 minimum width of 0.2 um instead of
0.3 um. The core was extracted with ``signoff extract signoff/tia_core.toml
tia_core`` and the nets measured with measure/wiring.py: 9.44 fF on IN and
10.49 fF on EN. The narrower buses were kept. The row stayed unmet (design
failures 8.3).
