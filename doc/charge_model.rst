Charge model of the split array
===============================

``cdac/model.py`` holds the charge model of a split binary array, as derived in
"Analysis, Testing and Calibration of Charge Distribution SAR ADC Architecture with
Split Capacitor", sections 3 to 6. The block's sizing plan reads Cs from it, and the
vxx bench's prediction of the INL from the extracted alpha and Cs/C is held to it
(``doc/vxx.rst``).

Equations
---------

Two nodes float once the reset switches open. MID joins the LSB-side top plates (the
paper's left side of Cs) and TOP joins the MSB-side top plates (the right side).
Every plate starts with no charge, then bottom plate i moves to b_i, which is Vref or
0 by the code. Conservation of charge on the two nodes gives

.. code-block:: text

   sum_i C_i (V_mid - b_i) + Cp_mid V_mid + Cs (V_mid - V_top) = 0
   sum_j C_j (V_top - b_j) + Cp_top V_top + Cs (V_top - V_mid) = 0

sympy solves the pair once for any capacitor values, and V_xx is V_top with each
code's plate voltages substituted. Every capacitor can carry its own error, Cs
included, and either Cp can be zero.

Split capacitor
---------------

Cs is the value at which one LSB-side step weighs exactly 1/2^n of the smallest
MSB-side step, for n LSB-side bits. ``split_capacitor`` solves
V(2^n) = 2^n V(1) for Cs and then checks that every code lies on the line.

.. list-table::
   :header-rows: 1

   * - Array
     - LSB side
     - MSB side
     - Cs
   * - paper, 3 on the left
     - 8C, 16C, 32C
     - 8C, 16C, 32C
     - 8C (Eq. 6)
   * - paper, 2 on the left
     - 4C, 8C
     - 4C, 8C, 16C, 32C
     - 4C (Table 4)
   * - paper, 4 on the left
     - 4C, 8C, 16C, 32C
     - 16C, 32C
     - 20C (Table 4)
   * - cdac8
     - 1, 2, 4, 8 Cu
     - 1, 2, 4, 8 Cu
     - 1 Cu

The paper does not draw the 2- and 4-capacitor arrays. We keep the C, 2C, ...
weights on each side and scale the LSB side so that Eq. 5 holds, which gives back
the Cs, A and B of Table 4.

The general formula
-------------------

With Cp on MID, Eq. 22 holds for every binary split array when the minimum capacity
of Eq. 23 and 24 is read as the smallest LSB-side capacitor. A is then the MSB-side
sum plus Cs over that capacitor, and B is the MSB-side capacitance on Vref over it.
The model derives A and B this way and holds Eq. 22 against the solved V_xx at every
code of the three arrays of section 4.1 and of cdac8.

For cdac8, with alpha = Cp/Cu, A = 16 and B = floor(xx/16), so

.. code-block:: text

   V_xx = (xx + alpha floor(xx/16)) / (255 + 16 alpha) Vref

The paper's tests keep the paper's C, in which the 3+3 array has Cs/C = 8.

Reproduction of the paper
-------------------------

``tests/test_model.py`` checks every printed entry code by code, with the table
entries typed into ``tests/cases/paper_tables.toml``. The comparisons are exact
(sympy rationals), except Eq. 29, which is held to its printed digits.

.. list-table::
   :header-rows: 1

   * - Printed result
     - Case
     - Outcome
   * - Eq. 19, Eq. 20
     - no parasitic
     - reproduced
   * - Tables 1, 2, 3
     - Cp on the left, 3, 2 and 4 capacitors
     - reproduced, every row
   * - Table 4
     - A = 8, 16, 17, B steps of 1, 1, 4
     - reproduced
   * - Eq. 25
     - Cp on the right, all three arrays
     - reproduced
   * - Eq. 29
     - alpha from V01 = 0.0136986 V
     - 10.0001606, as printed
   * - Tables 5 to 9
     - mismatch of Cs, MSB-side 8C and 16C, LSB-side 8C and 16C
     - reproduced, every row
   * - Tables 10, 11, 12, Eq. 37, 38
     - the corrected forms with 511.68, 496.32 and 520.8
     - reproduced, and each printed table corrects the solved array to xx/63
   * - Section 4.1 text
     - 4 capacitors on the left, "every multiple of 4"
     - not reproduced: the equations and Table 3 change at 16, 32 and 48

The last row is a strict xfail and a row of ``signoff/pending``. Table 3 is right and
the sentence is wrong.

Model bench
-----------

``benches/model.py`` writes one ngspice deck for each case, with every code of the
array on its own copy of ideal capacitors, all driven from one ideal Vref ramp that
starts at 0 V. A transient with ``uic`` starts every node without charge, as in the
paper's charge cycle, and the deck prints V(TOP) of each copy at 2 ns. The bench
compares them with the model and prints ``max_rel_error``, the relative error of
codes 1 to 255 or the error of code 0 in LSB, whichever is larger (design review
R11).

Under ``signoff`` the bench reads the block's bit groups and Cs from
``$SIGNOFF_NETLIST``: the MIM units whose capm sits on MID or TOP are grouped by the
switched net of their met3 plate, and the units between MID and TOP form Cs. Without
a netlist it uses the plan's array at u6. The cases are the same either way.

.. list-table::
   :header-rows: 1

   * - Case
     - Largest error
   * - alpha 0
     - 4.6e-7 at code 217
   * - alpha 0.5
     - 4.4e-7 at code 235
   * - Cs 5% high
     - 4.4e-7 at code 229
   * - alpha 0.1, beta 0.2, bit 1 2% low
     - 4.7e-7 at code 225

These figures come from ``make model-bench`` on the plan's u6 array. The
``model_agreement`` row stays in ``signoff/pending`` until cdac8 has a schematic and
a layout, because signoff measures it on that cell.
