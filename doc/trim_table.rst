..
   Made by tools/trim/table.py (make trim-table); do not edit by hand.

Trim table
==========

Each row is one cutoff bench run (signoff sim tools/corners.toml cutoff) at 27 C and 1.5 V and
at the temperatures and supplies of its columns, dark, on the netlists that signoff/mudif.toml
lists (the extracted core, the other blocks as schematics). The untrimmed cutoff is code 4 at 10 uA. The code is the one that the bench's trim search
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
     - 4.18
     - 6
     - 5.02
     - +1.9
     - -4.1
     - -1.2
     - +1.1
     - 0.4
   * - ss, low
     - 6.32
     - 2
     - 5.20
     - +0.5
     - -2.5
     - -1.2
     - +1.1
     - 4.0
   * - tt, high
     - 4.25
     - 6
     - 5.08
     - +2.0
     - -4.1
     - -1.1
     - +1.0
     - 1.6
   * - tt, low
     - 6.40
     - 1
     - 4.81
     - -0.1
     - -1.7
     - -1.2
     - +1.1
     - 3.8
   * - ff, high
     - 4.33
     - 6
     - 5.15
     - +2.4
     - -4.3
     - -1.0
     - +1.0
     - 3.0
   * - ff, low
     - 6.48
     - 1
     - 4.91
     - +0.4
     - -1.9
     - -1.1
     - +1.1
     - 1.9
