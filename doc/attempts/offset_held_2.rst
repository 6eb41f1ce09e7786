.. ---------------------------------------------------------------------------
.. offset_held_2.rst    second attempt on the held offset
.. ---------------------------------------------------------------------------

Held offset, attempt 2
======================

1 Change
--------

The attribution of attempt 1 puts the CML stage's area draws second to
the gain pair's in the drift that a held code leaves (1.95 of 9.33 mV on
slow_hot sample 4), and the CML stage lies outside the drawn core. It
therefore had six Nx=4 instances a side instead of four, at the same
tail current, so that its draws average over more devices. The followers
stayed at two a side. The added instances came after the eight existing
ones, which kept their draws, and every device after the CML stage in the
netlist (bias, DAC and comparator) took new draws.

2 Figures
---------

The runs were ``signoff sim signoff/deserfront.toml trim --corner
slow_hot,slow_cold --samples 4`` and ``ac --corner slow_hot`` on copies
of the cells of commit 76e1d9e, with the extracted core. The table below
gives offset_held in mV before and after.

====== ============ ============
Sample slow_hot     slow_cold
====== ============ ============
1      1.00 / 1.07  1.00 / 1.07
2      4.15 / 5.10  1.65 / 2.60
3      2.72 / 0.53  2.72 / 0.53
4      9.37 / 10.69 8.23 / 9.14
====== ============ ============

The bandwidth at slow_hot fell from 7.80 to 7.39 GHz, with peaking of
0.53 dB, with the added devices on the followers' outputs.

3 Conclusion
------------

Sample 4 missed by more than before. The CML stage's new draws changed
its share of the drift, while the gain pair's 5.5 mV stayed as it was. The stage kept 0.39 GHz of its 0.80 GHz margin to 7 GHz, so a
larger array is not open either. The CML stage stayed at four instances
a side.
