Corners and crossings
=====================

Every row of the specification is judged at three corners: tt (1.8 V, 27 C), ss_cold (ss devices, high resistance and capacitance, 1.71 V, -40 C) and ff_hot (ff devices, low resistance and capacitance, 1.89 V, 85 C). Those corners pair the slow end of every range with the slow end of the others, and the fast with the fast. The specification's ranges also allow the crossings below, where one block can be slow while another is fast, so each block's shortest bench was run once at each of them on the schematic, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_lowv
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_cold_highv
     - ff
     - 1.89 V
     - -40 C
     - low
   * - ff_hot_lowv
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.89 V
     - 85 C
     - high
   * - ss_cold_rclow
     - ss
     - 1.71 V
     - -40 C
     - low

The crossings are the corners of ``sweeps/crossings.toml``, a configuration outside ``signoff/`` that CI does not run, and ``make crossings`` runs every bench below at each of them with ``signoff sim`` and types out the table. The figures come from that run on 2026-12-25 (schematic, the circuit of this commit), and a figure outside its limit is in bold.

.. include:: corners_table.rst

No block stops working at a crossing, and every row holds. The thinnest case is the comparator at ss_cold_rclow, where low passives shorten the strobe to 1.00 ns while slow, cold transistors still need 0.85 ns to set the bit latch, which leaves 0.15 ns. The first integrator settles slowest where slow and hot devices meet high passives (ss_hot_lowv) and where fast devices meet high passives (ff_hot_rchigh), at about 91 ns against 200.

The first run at these crossings found the frozen copy of the first integrator on a second operating point at ss_cold_rclow, with its outputs high and its input pair cut off, so that stb1 could not read a margin there. The frozen network now pins its virtual grounds' common mode at DC (Design failures, Benches), and the table holds the run made after that change.

Mismatch at the corners
-----------------------

CI runs the offset bench's 30 seeded mismatch samples at tt. The same 30 samples were run once at ss_cold and at ff_hot with ``make offset-corners``, and at tt with ``signoff sim signoff/modulator.toml offset1 --corner tt --schematic`` (all schematic, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - input offset, mean ± 3 sigma (mV)
     - ±12
     - -4.73 to +4.47
     - -4.71 to +4.50
     - -4.98 to +4.61
   * - first integrator at the end of reset, range of 30 samples (mV)
     - none
     - -29.6 to +13.4 (sigma 9.1)
     - -43.6 to +19.9 (sigma 14.9)
     - -13.6 to +8.5 (sigma 4.7)

The reset residual is OTA1's offset amplified against the output short, which the OTA drives open-loop in reset. It is largest at ss_cold, where the short's transmission gate is weakest, and it only sets where the first integrator starts, so no row holds it.
