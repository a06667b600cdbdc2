Model over 30 seeds
===================

``model_sndr`` holds the SNDR of nominal devices at every corner, and
``model_dnl`` the DNL of 30 seeds at ss_cold and ff_hot. This record gives
both over 30 seeds at tt and ss_cold from the same model bench, each seed
with its own capacitor weights, comparator offset and noise draws, all from
that seed's block simulations. It is made outside CI by ``make
model-seeds``, which runs

::

   signoff sim signoff/odic.toml model --corner tt,ss_cold --samples 30 -j 4 --out build/model-seeds/model

and writes the table below with ``tools/model_seeds.py``.

.. begin model seeds table, written by tools/model_seeds.py

Run of 2026-12-25, the model with the comparator extracted from its layout, 30 seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12

   * - Seed
     - SNDR (dB) ``tt``
     - DNL (LSB) ``tt``
     - SNDR (dB) ``ss_cold``
     - DNL (LSB) ``ss_cold``
   * - lowest SNDR, worst DNL
     - 60.58
     - 0.266
     - 60.54
     - 0.250
   * - median
     - 60.75
     - 0.133
     - 60.65
     - 0.109
   * - highest SNDR, best DNL
     - 60.86
     - 0.109
     - 60.73
     - 0.078
   * - 1
     - 60.74
     - 0.109
     - 60.64
     - 0.109
   * - 2
     - 60.74
     - 0.125
     - 60.65
     - 0.109
   * - 3
     - 60.76
     - 0.141
     - 60.67
     - 0.141
   * - 4
     - 60.58
     - 0.266
     - 60.57
     - 0.250
   * - 5
     - 60.75
     - 0.125
     - 60.66
     - 0.109
   * - 6
     - 60.77
     - 0.125
     - 60.62
     - 0.109
   * - 7
     - 60.69
     - 0.125
     - 60.62
     - 0.109
   * - 8
     - 60.65
     - 0.156
     - 60.59
     - 0.156
   * - 9
     - 60.71
     - 0.156
     - 60.63
     - 0.141
   * - 10
     - 60.71
     - 0.141
     - 60.65
     - 0.141
   * - 11
     - 60.77
     - 0.125
     - 60.56
     - 0.109
   * - 12
     - 60.75
     - 0.156
     - 60.66
     - 0.094
   * - 13
     - 60.74
     - 0.156
     - 60.65
     - 0.125
   * - 14
     - 60.76
     - 0.141
     - 60.70
     - 0.125
   * - 15
     - 60.69
     - 0.203
     - 60.67
     - 0.188
   * - 16
     - 60.76
     - 0.141
     - 60.70
     - 0.109
   * - 17
     - 60.72
     - 0.172
     - 60.61
     - 0.156
   * - 18
     - 60.86
     - 0.109
     - 60.65
     - 0.094
   * - 19
     - 60.83
     - 0.109
     - 60.66
     - 0.094
   * - 20
     - 60.72
     - 0.172
     - 60.60
     - 0.172
   * - 21
     - 60.79
     - 0.109
     - 60.73
     - 0.094
   * - 22
     - 60.77
     - 0.109
     - 60.71
     - 0.078
   * - 23
     - 60.82
     - 0.109
     - 60.69
     - 0.094
   * - 24
     - 60.82
     - 0.125
     - 60.66
     - 0.109
   * - 25
     - 60.78
     - 0.156
     - 60.70
     - 0.141
   * - 26
     - 60.82
     - 0.109
     - 60.73
     - 0.094
   * - 27
     - 60.67
     - 0.234
     - 60.54
     - 0.219
   * - 28
     - 60.77
     - 0.109
     - 60.64
     - 0.109
   * - 29
     - 60.75
     - 0.156
     - 60.63
     - 0.141
   * - 30
     - 60.75
     - 0.109
     - 60.65
     - 0.125

.. end model seeds table
