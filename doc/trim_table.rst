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
     - 4.22
     - 6
     - 4.82
     - +1.1
     - -4.1
     - -1.8
     - +1.5
     - 3.8
   * - ss, low
     - 5.97
     - 2
     - 4.90
     - -0.1
     - -2.2
     - -1.6
     - +1.5
     - 2.0
   * - tt, high
     - 4.36
     - 6
     - 4.98
     - +1.5
     - -4.1
     - -1.7
     - +1.4
     - 0.4
   * - tt, low
     - 6.16
     - 1
     - 4.66
     - -0.4
     - -1.4
     - -1.5
     - +1.5
     - 7.1
   * - ff, high
     - 4.52
     - 5
     - 4.73
     - +1.1
     - -3.2
     - -1.5
     - +1.2
     - 5.5
   * - ff, low
     - 6.36
     - 1
     - 4.82
     - +0.1
     - -1.6
     - -1.3
     - +1.2
     - 3.6
