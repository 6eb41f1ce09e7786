.. ---------------------------------------------------------------------------
.. offset_held_1.rst    first attempt on the held offset
.. ---------------------------------------------------------------------------

Held offset, attempt 1
======================

1 Attribution
-------------

A code found at slow_hot and held at -40 C left 9.37 mV on slow_hot
sample 4, against 8 mV, and the same sample trimmed at slow_cold and held
at 95 C left 8.23 mV (trim bench at commit 76e1d9e, ``signoff sim
signoff/deserfront.toml trim --corner slow_hot --samples 4`` and
``--corner slow_cold --samples 10``). Both corners use the ss models and
the same seed, so a sample is the same part at both, trimmed at opposite
ends of the range. Its untrimmed offset is only -4.07 mV at 95 C and the
code is 31, so the DAC corrects almost nothing, and the miss is the
drift of the offset itself.

The drift was split by device group with benches/records/held_drift.py
(commit 65b8bde), which runs DC points of the sample at a fixed code with
the mismatch of one group alone. The kit takes no draw for a device with
mm_ok=0, so the script copies the kit's mismatch libraries with every
draw taken and scaled by a switch, and the deck with every switch on
reproduces the trim bench's point (9.3704 mV at -40 C, code 31). The
command was ``python3 benches/records/held_drift.py
build/held/spec/trim/slow_hot_sample_4 --code 31``.

The table below gives each group's offset in mV at code 31, less the
offset with no mismatch (1.242, 1.183 and 1.082 mV). Drift is the offset
at -40 C less that at 95 C. The unfollowed part is the offset at -40 C
less the offset at 95 C scaled by the DAC's code step (4.887 mV at
-40 C, 4.429 mV at 95 C), which is what a code found at 95 C leaves at
-40 C.

============== ======= ======= ======= ======= ==========
Group          -40 C   27 C    95 C    Drift   Unfollowed
============== ======= ======= ======= ======= ==========
every group    8.129   2.839   -1.087  9.215   9.328
gain pair      37.398  32.688  28.882  8.516   5.530
CML stage      -3.483  -4.233  -4.922  1.439   1.947
followers      -5.163  -5.417  -5.677  0.514   1.101
CB pair        -0.585  -0.811  -1.188  0.603   0.726
CB loads       -13.235 -13.061 -12.463 -0.772  0.517
gain tails     1.878   1.673   1.377   0.501   0.359
CB sinks       -7.539  -7.184  -6.580  -0.959  -0.279
gain loads, RE -0.675  -0.640  -0.598  -0.077  -0.016
bias           -0.105  -0.091  -0.064  -0.040  -0.033
DAC units      -0.015  -0.010  -0.005  -0.011  -0.010
DAC, rest      0.006   0.006   0.003   0.003   0.003
dummy          0.000   0.000   0.000   0.000   0.000
divider        0.000   0.000   0.000   0.000   0.000
comparator     0.000   0.000   0.000   0.000   0.000
============== ======= ======= ======= ======= ==========

The groups add up to within 0.4 mV of the whole. The gain pair's area
draws give the largest offset and more than half of the unfollowed part.
Its offset falls 23 % from -40 C to 95 C while the code step falls 9.4 %,
because the area draw moves Vbe by (VT + Ic re) times the draw, and the
ohmic part (about 18 mV at 0.63 mA in an Nx=1 device) does not grow with
temperature as VT and the rsil load do. The CB loads and sinks, which
carry the next largest offsets, follow the code step within a few
percent. Outside the drawn core, the CML stage and the followers hold
3.0 mV of the unfollowed part between them.

2 Change
--------

The followers had four Nx=1 instances a side instead of two, at the same
sink current, so that their area draws average over twice as many
devices. The added instances came after the four existing ones, which
kept their draws, but every device after the followers in the netlist
(CML stage, bias, DAC and comparator) took new draws.

3 Figures
---------

The runs were ``signoff sim signoff/deserfront.toml trim --corner
slow_hot,slow_cold --samples 6`` and ``ac --corner slow_hot`` on copies
of the cells of commit 76e1d9e, with the extracted core. The table below
gives offset_held in mV before and after.

====== ============ ============
Sample slow_hot     slow_cold
====== ============ ============
1      1.00 / 1.33  1.00 / 1.33
2      4.15 / 1.47  1.65 / 1.47
3      2.72 / 1.95  2.72 / 1.95
4      9.37 / 8.74  8.23 / 9.05
5      1.28 / 1.24  1.28 / 1.24
6      0.76 / 1.83  0.76 / 1.83
====== ============ ============

The bandwidth at slow_hot went from 7.80 to 8.14 GHz, with peaking of
0.62 dB.

4 Conclusion
------------

Sample 4 still missed at both corners, and at slow_cold by more than
before, because the CML stage's new draws moved its offset. The
followers hold a fifth of the unfollowed drift, so averaging them alone
cannot bring the gain pair's 5.5 mV under the limit. The followers
stayed at two instances a side.
