.. ---------------------------------------------------------------------------
.. thermal_shelf_3.rst    third attempt on the thermal shelf
.. ---------------------------------------------------------------------------

Thermal shelf, attempt 3
========================

The same runs as attempt 2, with eight gain-pair instances and six CML
instances a side, so that both stages whose heating sets the shelf carry
less power a device. The shelf came to -0.59 dB at fast_cold, still past
the plan's 0.5 dB, and slow_hot fell from 8.72 to 5.65 GHz. Halving a
stage's share of the shelf doubles the capacitance on the node that sets
its pole, so no split of the hot devices keeps the 7 GHz bandwidth and
reaches 0.5 dB. Both stages stayed as they were.
