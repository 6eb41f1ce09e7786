.. ---------------------------------------------------------------------------
.. input_wiring_3.rst    third attempt on the core's input wiring
.. ---------------------------------------------------------------------------

Input wiring, attempt 3
=======================

From attempt 2 (9.86 fF on IN, 9.97 fF on EN), both buses were moved so
that each crosses only the other side's Metal2 straps, not the emitters and
the sink drains. Extracted with ``signoff extract signoff/tia_core.toml
tia_core`` and measured with measure/wiring.py: 9.79 fF on IN and 10.26 fF
on EN, with the coupling between IN and EN up from 0.76 to 1.21 fF. The
change was reverted.

About 5.7 fF of each net is the metal of the Nx=2 emitters and the sink
drains, and the ABBA row needs a bus of at least 45 um on EN, so 8 fF is
out of reach without a smaller sink, which costs noise, or a new floorplan
of the CB row, which moves the collector loads that set CP and CN. The
thick-oxide sinks that the reference-absent case needs later took IN and
EN to 11.76 and 11.81 fF (design failures 8.3 and 8.10).
