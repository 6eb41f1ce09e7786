.. ---------------------------------------------------------------------------
.. thermal_shelf_2.rst    second attempt on the thermal shelf
.. ---------------------------------------------------------------------------

Thermal shelf, attempt 2
========================

``signoff sim signoff/deserfront.toml ac --schematic`` at fast_cold and
slow_hot on copies of the cells of commit fb294d1. With self-heating
switched off (selft=0) in one stage at a time, the shelf at fast_cold went
from -0.90 dB to -0.48 dB without the gain pair's heating and to -0.37 dB
without the CML stage's, while the followers' heating moves it by +0.05 dB
and the CB stage's not at all. The gain pair therefore had eight Nx=1
instances a side instead of four, each at half the power. The shelf came to
-0.73 dB at fast_cold, and slow_hot fell from 8.72 to 5.85 GHz, because the
extra instances double the capacitance on the CB collectors, which set the
dominant pole. The gain pair stayed at four instances a side.
