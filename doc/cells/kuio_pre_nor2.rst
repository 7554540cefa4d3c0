kuio_pre_nor2
=============

kuio_pre_nor2 is a row cell of kuballast (NGATE predriver, 2-input NOR). Its
output is ``Y = !(A|B)``. You place it in the rows of the kit's
sg13g2_stdcell library, which it abuts, and it works on the core supply VDD
with ground VSS. Its nearest kit cell is sg13g2_nor2_1, and this page sets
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
     - Output, ``Y = !(A|B)``
   * - VDD
     - power
     - Core supply, 1.2 V at tt, 1.08 V at ss and 1.32 V at ff
   * - VSS
     - ground
     - Ground

Function
--------

The output follows ``Y = !(A|B)``, in Liberty notation. The truth table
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
     - 0
   * - 1
     - 0
     - 0
   * - 1
     - 1
     - 0

Area
----

kuio_pre_nor2 takes 7.258 µm² and sg13g2_nor2_1 takes 7.258 µm². Both
figures are the area attribute of the Liberty files.

Figures beside sg13g2_nor2_1
----------------------------

The tables give the figures of kuio_pre_nor2 beside those of sg13g2_nor2_1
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
     - kuio_pre_nor2
     - sg13g2_nor2_1
   * - Delay, A to Y, rising output
     - ps
     - 97.71
     - 105.3
   * - Delay, A to Y, falling output
     - ps
     - 54.26
     - 59.71
   * - Delay, B to Y, rising output
     - ps
     - 93.41
     - 99.88
   * - Delay, B to Y, falling output
     - ps
     - 52.08
     - 55.32
   * - Transition, A to Y, rising output
     - ps
     - 94.93
     - 101.9
   * - Transition, A to Y, falling output
     - ps
     - 37.96
     - 46.76
   * - Transition, B to Y, rising output
     - ps
     - 94.99
     - 104.0
   * - Transition, B to Y, falling output
     - ps
     - 35.32
     - 43.36
   * - Internal energy, A to Y
     - fJ
     - 6.253
     - 6.318
   * - Internal energy, B to Y
     - fJ
     - 4.599
     - 4.192
   * - Input capacitance, A
     - fF
     - 3.138
     - 3.041
   * - Input capacitance, B
     - fF
     - 3.334
     - 2.919
   * - Leakage, mean of the states
     - pW
     - 82.06
     - 82.92
   * - Leakage, greatest state
     - pW
     - 103.9
     - 103.6

Figures at ss, 1.08 V and 125 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Figure
     - Unit
     - kuio_pre_nor2
     - sg13g2_nor2_1
   * - Delay, A to Y, rising output
     - ps
     - 146.5
     - 156.9
   * - Delay, A to Y, falling output
     - ps
     - 75.93
     - 85.56
   * - Delay, B to Y, rising output
     - ps
     - 138.4
     - 148.3
   * - Delay, B to Y, falling output
     - ps
     - 72.27
     - 79.55
   * - Transition, A to Y, rising output
     - ps
     - 147.9
     - 155.8
   * - Transition, A to Y, falling output
     - ps
     - 61.57
     - 70.99
   * - Transition, B to Y, rising output
     - ps
     - 147.9
     - 157.6
   * - Transition, B to Y, falling output
     - ps
     - 57.07
     - 66.00
   * - Internal energy, A to Y
     - fJ
     - 5.262
     - 5.131
   * - Internal energy, B to Y
     - fJ
     - 3.916
     - 3.483
   * - Input capacitance, A
     - fF
     - 3.014
     - 2.840
   * - Input capacitance, B
     - fF
     - 3.206
     - 2.758
   * - Leakage, mean of the states
     - pW
     - 436.1
     - 408.9
   * - Leakage, greatest state
     - pW
     - 671.0
     - 630.6

Figures at ff, 1.32 V and -40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Figure
     - Unit
     - kuio_pre_nor2
     - sg13g2_nor2_1
   * - Delay, A to Y, rising output
     - ps
     - 65.38
     - 69.92
   * - Delay, A to Y, falling output
     - ps
     - 42.64
     - 44.27
   * - Delay, B to Y, rising output
     - ps
     - 64.12
     - 67.52
   * - Delay, B to Y, falling output
     - ps
     - 41.09
     - 40.65
   * - Transition, A to Y, rising output
     - ps
     - 60.69
     - 67.14
   * - Transition, A to Y, falling output
     - ps
     - 28.89
     - 35.39
   * - Transition, B to Y, rising output
     - ps
     - 60.87
     - 69.16
   * - Transition, B to Y, falling output
     - ps
     - 27.17
     - 32.61
   * - Internal energy, A to Y
     - fJ
     - 7.444
     - 7.760
   * - Internal energy, B to Y
     - fJ
     - 5.421
     - 5.146
   * - Input capacitance, A
     - fF
     - 3.279
     - 3.267
   * - Input capacitance, B
     - fF
     - 3.469
     - 3.102
   * - Leakage, mean of the states
     - pW
     - 201.2
     - 198.3
   * - Leakage, greatest state
     - pW
     - 275.0
     - 256.2

Delay against load
------------------

The plot shows the delay from A to Y at tt with an input slew of 50 ps, over
the loads of the characterisation grid from 1 fF to 150 fF. The solid lines
with points are kuio_pre_nor2 at the grid's loads. The dashed lines are
sg13g2_nor2_1, interpolated at the same loads.

.. image:: kuio_pre_nor2_delay.svg
   :alt: Delay of kuio_pre_nor2 and sg13g2_nor2_1 from A to Y against output load at tt

How this page is made
---------------------

This page is generated, and you must not edit it, because the next run
overwrites it. Change the inputs instead, and run the command again.

::

   .venv/bin/python -m kuballast.datasheet kuio_pre_nor2

The command reads these files:

- ``lib/kuio_tt.lib``, kuballast's Liberty file at tt
- ``lib/kuio_ss.lib``, kuballast's Liberty file at ss
- ``lib/kuio_ff.lib``, kuballast's Liberty file at ff
- ``cells/cells.toml``, for the description, function and nearest kit cell
- ``cells/kuio_pre_nor2.cdl``, for the ports
- ``signoff/kuio.limits.toml``, for the corners
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``, the kit's Liberty file at tt
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib``, the kit's Liberty file at ss
- ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib``, the kit's Liberty file at ff
