..
   Made by tools/trim/table.py (make trim-table); do not edit by hand.

Trim table
==========

Each row is one cutoff bench run (signoff sim tools/corners.toml cutoff) at 27 C and 1.5 V and
at the temperatures and supplies of its columns, dark, on the netlists that signoff/mudif.toml
lists. The untrimmed cutoff is code 4 at 10 uA. The code is the one that the bench's trim search
chooses at 27 C and 1.5 V, and each drift column is the cutoff at that same code against its value
at 27 C and 1.5 V. The trim error is the trimmed cutoff's distance from 5.0 MHz.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - Untrimmed (MHz)
     - Code
     - Trimmed (MHz)
     - -20 C (%)
     - 85 C (%)
     - 1.425 V (%)
     - 1.575 V (%)
     - Trim error (%)
   * - ss, high
     - 4.15
     - 7
     - 4.65
     - +1.7
     - -7.8
     - -2.0
     - +1.8
     - 7.2
   * - ss, low
     - 5.85
     - 1
     - 4.79
     - +0.1
     - -3.1
     - -1.6
     - +1.4
     - 4.3
   * - tt, high
     - 4.29
     - 7
     - 4.80
     - +1.9
     - -12.0
     - -1.7
     - +1.5
     - 4.1
   * - tt, low
     - 6.03
     - 0
     - 4.67
     - -0.0
     - -2.5
     - -1.6
     - +1.5
     - 6.8
   * - ff, high
     - 4.42
     - 7
     - 4.93
     - +2.7
     - -21.2
     - -1.9
     - +1.7
     - 1.4
   * - ff, low
     - 6.18
     - 0
     - 4.82
     - +0.5
     - -3.8
     - -1.4
     - +1.3
     - 3.6
