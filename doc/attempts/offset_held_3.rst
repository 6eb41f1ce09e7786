.. ---------------------------------------------------------------------------
.. offset_held_3.rst    third attempt on the held offset
.. ---------------------------------------------------------------------------

Held offset, attempt 3
======================

1 Change
--------

The followers had four Nx=1 instances a side and the CML stage six Nx=4
instances a side, together, so that both groups outside the drawn core
that add to the held drift (3.0 of 9.33 mV on slow_hot sample 4, attempt
1) average over more devices. The added instances came after the
existing ones in each block.

2 Figures
---------

The runs were ``signoff sim signoff/deserfront.toml trim --corner
slow_hot,slow_cold --samples 4`` and ``ac --corner slow_hot`` on copies
of the cells of commit 76e1d9e, with the extracted core. The table below
gives offset_held in mV before and after.

====== ============ ============
Sample slow_hot     slow_cold
====== ============ ============
1      1.00 / 2.08  1.00 / 2.08
2      4.15 / 2.10  1.65 / 2.10
3      2.72 / 3.66  2.72 / 3.80
4      9.37 / 6.62  8.23 / 6.59
====== ============ ============

The bandwidth at slow_hot went from 7.80 to 7.84 GHz, with peaking of
0.61 dB.

3 The gain pair
---------------

The gain pair holds the larger part of the drift, and it is in the drawn
core. A probe kept every draw of slow_hot sample 4 and gave the gain
pair's eight devices Nx=2 in the extracted netlist, which halves the
ohmic part of their Vbe draw. With ``python3
benches/records/held_drift.py RUN --code 31 --groups gain_pair`` (commit
a34bac6) the
gain pair's unfollowed part fell from 5.53 to 2.23 mV and that of every
group from 9.33 to 6.96 mV. The same change on the schematic took the
bandwidth at slow_hot from 8.59 to 5.79 GHz (``signoff sim
signoff/deserfront.toml ac --corner slow_hot --schematic``), because the
devices' junctions double the capacitance on the CB collectors, as eight
instances a side did in design failures 1.1 and 9.11. A change of the
gain pair would also need the core to be drawn again.

4 Conclusion
------------

Every sample of these runs held 8 mV, and offset_fused too (6.62 mV at
most), at no cost in bandwidth or current. Attempts 1 and 2 show that
the new draws of the added devices move sample 4 by more than a
millivolt either way, so part of the gain may be the draw and not the
averaging, and the runs covered four samples at two corners where the
row takes ten at four. The cells stayed as they were, and the change
is to be judged by the full row before it is kept.
