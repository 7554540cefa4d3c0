kuio_pre_nand2
==============

kuio_pre_nand2 is a row cell of kuballast (PGATE predriver, 2-input NAND).
Its output is ``Y = !(A&B)``. You place it in the rows of the kit's
sg13g2_stdcell library, which it abuts, and it works on the core supply VDD
with ground VSS. Its nearest kit cell is sg13g2_nand2_1, and this page sets
the two side by side.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Name
     - Direction
     - Description
   * - A
     - input
     - Logic input
   * - B
     - input
     - Logic input
   * - Y
     - output
     - Output, ``Y = !(A&B)``
   * - VDD
     - power
     - Core supply, 1.2 V at tt, 1.08 V at ss and 1.32 V at ff
   * - VSS
     - ground
     - Ground

Function
--------

The output follows ``Y = !(A&B)``, in Liberty notation. The truth table
gives every input state.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10

   * - A
     - B
     - Y
   * - 0
     - 0
     - 1
   * - 0
     - 1
     - 1
   * - 1
     - 0
     - 1
   * - 1
     - 1
     - 0

Area
----

kuio_pre_nand2 takes 7.258 µm² and sg13g2_nand2_1 takes 7.258 µm². Both
figures are the area attribute of the Liberty files.

Figures beside sg13g2_nand2_1
-----------------------------

The tables give the figures of kuio_pre_nand2 beside those of sg13g2_nand2_1
at each corner of the specification. Each timing and energy figure is read
from the Liberty tables at an input slew of 50 ps and an output load of 10
fF, by bilinear interpolation between the table entries, as a timing tool
reads them. Delay runs from 50 % of the input swing to 50 % of the output
swing. Transition is the time that the output takes from 20 % to 80 % of its
swing.

Internal energy is the sum of the arc's rise_power and fall_power tables. It
is the energy that the cell takes for one rising and one falling output,
without the energy that charges the load.

Leakage is given in two ways. The mean of the states is the mean leakage
over the input states, and both the kit's and kuballast's Liberty files give
it as cell_leakage_power. The greatest state is the leakage of the worst
input state, which you can read from the leakage_power group of that state.

Figures at tt, 1.2 V and 25 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Figure
     - Unit
     - kuio_pre_nand2
     - sg13g2_nand2_1
   * - Delay, A to Y, rising output
     - ps
     - 58.95
     - 60.44
   * - Delay, A to Y, falling output
     - ps
     - 64.99
     - 80.11
   * - Delay, B to Y, rising output
     - ps
     - 62.43
     - 65.29
   * - Delay, B to Y, falling output
     - ps
     - 68.57
     - 84.37
   * - Transition, A to Y, rising output
     - ps
     - 48.06
     - 55.57
   * - Transition, A to Y, falling output
     - ps
     - 52.92
     - 72.32
   * - Transition, B to Y, rising output
     - ps
     - 51.71
     - 58.86
   * - Transition, B to Y, falling output
     - ps
     - 52.85
     - 70.15
   * - Internal energy, A to Y
     - fJ
     - 4.890
     - 4.207
   * - Internal energy, B to Y
     - fJ
     - 6.664
     - 6.029
   * - Input capacitance, A
     - fF
     - 3.599
     - 2.886
   * - Input capacitance, B
     - fF
     - 3.401
     - 2.978
   * - Leakage, mean of the states
     - pW
     - 86.98
     - 81.25
   * - Leakage, greatest state
     - pW
     - 180.7
     - 164.8

Figures at ss, 1.08 V and 125 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Figure
     - Unit
     - kuio_pre_nand2
     - sg13g2_nand2_1
   * - Delay, A to Y, rising output
     - ps
     - 81.68
     - 85.58
   * - Delay, A to Y, falling output
     - ps
     - 95.11
     - 120.5
   * - Delay, B to Y, rising output
     - ps
     - 86.84
     - 91.90
   * - Delay, B to Y, falling output
     - ps
     - 101.9
     - 128.1
   * - Transition, A to Y, rising output
     - ps
     - 74.08
     - 80.99
   * - Transition, A to Y, falling output
     - ps
     - 86.97
     - 114.6
   * - Transition, B to Y, rising output
     - ps
     - 79.67
     - 85.76
   * - Transition, B to Y, falling output
     - ps
     - 86.91
     - 112.7
   * - Internal energy, A to Y
     - fJ
     - 4.195
     - 3.524
   * - Internal energy, B to Y
     - fJ
     - 5.590
     - 4.946
   * - Input capacitance, A
     - fF
     - 3.460
     - 2.722
   * - Input capacitance, B
     - fF
     - 3.261
     - 2.787
   * - Leakage, mean of the states
     - pW
     - 357.0
     - 316.2
   * - Leakage, greatest state
     - pW
     - 1019
     - 955.4

Figures at ff, 1.32 V and -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Figure
     - Unit
     - kuio_pre_nand2
     - sg13g2_nand2_1
   * - Delay, A to Y, rising output
     - ps
     - 43.98
     - 42.62
   * - Delay, A to Y, falling output
     - ps
     - 49.72
     - 58.68
   * - Delay, B to Y, rising output
     - ps
     - 46.24
     - 46.36
   * - Delay, B to Y, falling output
     - ps
     - 50.80
     - 60.33
   * - Transition, A to Y, rising output
     - ps
     - 33.60
     - 39.06
   * - Transition, A to Y, falling output
     - ps
     - 39.08
     - 53.29
   * - Transition, B to Y, rising output
     - ps
     - 35.81
     - 41.63
   * - Transition, B to Y, falling output
     - ps
     - 38.28
     - 51.05
   * - Internal energy, A to Y
     - fJ
     - 5.771
     - 5.171
   * - Internal energy, B to Y
     - fJ
     - 7.977
     - 7.380
   * - Input capacitance, A
     - fF
     - 3.747
     - 3.073
   * - Input capacitance, B
     - fF
     - 3.553
     - 3.196
   * - Leakage, mean of the states
     - pW
     - 208.9
     - 184.6
   * - Leakage, greatest state
     - pW
     - 395.8
     - 315.7

Delay against load
------------------

The plot shows the delay from A to Y at tt with an input slew of 50 ps, over
the loads of the characterisation grid from 1 fF to 150 fF. The solid lines
with points are kuio_pre_nand2 at the grid's loads. The dashed lines are
sg13g2_nand2_1, interpolated at the same loads.

.. image:: kuio_pre_nand2_delay.svg
   :alt: Delay of kuio_pre_nand2 and sg13g2_nand2_1 from A to Y against output load at tt

How this page is made
---------------------

This page is generated, and you must not edit it, because the next run
overwrites it. Change the inputs instead, and run the command again.

::

   .venv/bin/python -m kuballast.datasheet kuio_pre_nand2

The command reads these files:

- ``lib/kuio_tt.lib``, kuballast's Liberty file at tt
- ``lib/kuio_ss.lib``, kuballast's Liberty file at ss
- ``lib/kuio_ff.lib``, kuballast's Liberty file at ff
- ``cells/cells.toml``, for the description, function and nearest kit cell
- ``cells/kuio_pre_nand2.cdl``, for the ports
- ``signoff/kuio.limits.toml``, for the corners
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``, the kit's Liberty file at tt
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib``, the kit's Liberty file at ss
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib``, the kit's Liberty file at ff
