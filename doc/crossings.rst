=========
Crossings
=========

The locked corners put the slow process with the cold, low supply and the
fast process with the hot, high supply. Each block's shortest bench was also
run once at the crossings that the specification's ranges allow, with the
delay control that the trim search finds there. The runs were made by
``make crossings`` (tools/crossings.py on crossings/crossings.toml) on
2026-12-22 on the tree committed as 750d9d5, and the output stage bench,
which takes no delay control, by
``signoff sim crossings/crossings.toml lobe_cell --corner NAME --samples 0``
on the same tree. The core is extracted from its drawn layout in the pulse,
combiner, ring and delay cell benches. That run of the script read no figure
from signoff's output, whose run names carry the vctrl setting, so the
figures below were read from the output that it kept in
build/crossings/results.txt. The script's parser was corrected afterwards
and has not been run end to end since.

1. Corners
==========

The table lists the crossing corners and the delay control found for a
spectral peak of 3993.6 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
     - vctrl (V)
     - fpeak (MHz)
   * - ss_hot_low
     - ss
     - 1.62
     - 85
     - high
     - 1.1989
     - 3994
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
     - 0.8054
     - 3995
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - 0.7809
     - 3996
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -40
     - low
     - 1.0926
     - 3995
   * - ff_hot_passives_high
     - ff
     - 1.98
     - 85
     - high
     - 0.7905
     - 3994

2. Results
==========

The pulse bench met function, vpp, fpeak, bw10, inband and headroom_tail at
every crossing. The table gives its main figures and those of the block
benches. The sum is the nominal circuit's, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - vpp_diff (V)
     - inband (%)
     - sum (%)
     - Widths (ps)
     - Gaps (ps)
     - Ring error (%)
     - Tap rise / fall (ps)
     - Unstarved τ (ps)
     - Lobe current (mA)
     - Data skew rise / fall (ps)
   * - ss_hot_low
     - 0.520
     - 87.7
     - 5.7
     - 113.3 to 120.3
     - -2.1 to 8.4
     - 0.83
     - 37.5 / 35.6
     - 114.5
     - 7.79
     - 2.4 / 2.6
   * - ff_cold_high
     - 0.623
     - 86.4
     - 8.8
     - 118.4 to 122.9
     - -5.8 to 1.7
     - 0.17
     - not run
     - not run
     - 8.48
     - 5.5 / 7.4
   * - ff_hot_low
     - 0.524
     - 87.7
     - 6.2
     - 119.3 to 124.2
     - -6.8 to 2.7
     - 0.15
     - 32.4 / 33.2
     - 81.9
     - 7.76
     - 0.8 / 2.8
   * - ss_cold_passives_low
     - 0.567
     - 87.9
     - 5.1
     - 118.6 to 124.3
     - -7.0 to 2.6
     - 0.56
     - 38.0 / 29.9
     - 112.4
     - 8.17
     - 2.2 / 2.9
   * - ff_hot_passives_high
     - 0.535
     - 85.2
     - 9.3
     - 119.6 to 122.5
     - -7.6 to 0.6
     - 0.18
     - 27.1 / 29.4
     - 64.8
     - 8.08
     - 1.0 / 3.2

The figures above are those of the core before its data lines were crossed
and the lobes were tapered to 0.2, 0.6, 1 (design notes, sections 36 to 40),
and the block benches have not been run again at the crossings since.

Sum with mismatch at the worst crossing
---------------------------------------

The sum of the +1 and -1 pulses was worst at ff_hot_passives_high, so the
pulse bench was run there with 16 mismatch samples on the tree committed as
105eda2 (crossed data lines, tapered and scaled lobe cells), with the
delay control found there by the trim search (``python3 tools/vctrl_search.py
--config crossings/crossings.toml --corners ff_hot_passives_high``, 0.7948 V
for a peak of 3994 MHz) and given by
``signoff sim crossings/crossings.toml pulse --corner ff_hot_passives_high
--samples 16 --at vctrl=0.7948``. The table gives its figures next to those of
the run of the same 16 samples on the core before the crossover (Design
review, section 6), which gave 9.2 to 9.5 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 16 samples
     - Limit
   * - sum_pct (%)
     - 0.59
     - 0.38 to 1.51
     - at most 3 (sum_margin), 10 (bpsk_sum)
   * - vpp_diff (V)
     - 0.627
     - 0.618 to 0.635
     - at least 0.6 (vpp_stretch)
   * - fcc_rate_mhz (Mpulse/s)
     - 149.8
     - 30.6 to 149.6
     - at least 15.6 (fcc_mask)
   * - fpeak_ghz
     - 3.993
     - 3.928 to 4.061
     - 3.7 to 4.3

3. Misses
=========

The following cases missed a row or did not run. Each stands in the pending
list.

- The tap edges miss 30 ps at ss_hot_low (37.5 and 35.6 ps), ff_hot_low
  (32.4 and 33.2 ps) and ss_cold_passives_low (38.0 ps rising), as tap_edge
  does at ss_cold.
- The unstarved stage misses 95 ps at ss_hot_low (114.5 ps) and
  ss_cold_passives_low (112.4 ps), as stage_unstarved does at ss_cold. τ is
  still trimmed to about 121 ps there.
- The data skew misses 5 ps at ff_cold_high (5.5 ps rising, 7.4 ps falling).
- At ff_cold_high the delay cell bench did not finish within the 30-minute
  limit of a run, since its operating point failed and the transient
  operating point did not converge. Its figures there are missing.
- In the first runs the nominal sum reached 9.3 % at ff_hot_passives_high
  and 8.8 % at ff_cold_high, mostly from the data edge coupled into the
  outputs (design notes, section 27). With the data lines crossed it is 0.59 %
  on the nominal circuit and 1.51 % at most over 16 samples at
  ff_hot_passives_high (section 2).
- vpp_stretch was missed everywhere but ff_cold_high in the first runs. At
  ff_hot_passives_high it is now met (0.627 V).
