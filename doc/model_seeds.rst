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
     - 60.68
     - 0.281
     - 60.55
     - 0.250
   * - median
     - 60.74
     - 0.133
     - 60.65
     - 0.117
   * - highest SNDR, best DNL
     - 60.83
     - 0.094
     - 60.75
     - 0.094
   * - 1
     - 60.74
     - 0.109
     - 60.61
     - 0.094
   * - 2
     - 60.74
     - 0.109
     - 60.60
     - 0.109
   * - 3
     - 60.73
     - 0.125
     - 60.64
     - 0.109
   * - 4
     - 60.71
     - 0.281
     - 60.64
     - 0.250
   * - 5
     - 60.73
     - 0.109
     - 60.65
     - 0.109
   * - 6
     - 60.75
     - 0.141
     - 60.58
     - 0.109
   * - 7
     - 60.69
     - 0.141
     - 60.63
     - 0.109
   * - 8
     - 60.71
     - 0.141
     - 60.67
     - 0.141
   * - 9
     - 60.68
     - 0.141
     - 60.62
     - 0.156
   * - 10
     - 60.71
     - 0.141
     - 60.63
     - 0.125
   * - 11
     - 60.73
     - 0.094
     - 60.64
     - 0.125
   * - 12
     - 60.75
     - 0.109
     - 60.63
     - 0.125
   * - 13
     - 60.77
     - 0.141
     - 60.66
     - 0.094
   * - 14
     - 60.77
     - 0.141
     - 60.71
     - 0.125
   * - 15
     - 60.70
     - 0.187
     - 60.65
     - 0.172
   * - 16
     - 60.72
     - 0.141
     - 60.65
     - 0.109
   * - 17
     - 60.71
     - 0.109
     - 60.66
     - 0.094
   * - 18
     - 60.83
     - 0.109
     - 60.75
     - 0.094
   * - 19
     - 60.79
     - 0.125
     - 60.67
     - 0.094
   * - 20
     - 60.70
     - 0.187
     - 60.61
     - 0.172
   * - 21
     - 60.75
     - 0.109
     - 60.64
     - 0.109
   * - 22
     - 60.77
     - 0.094
     - 60.70
     - 0.109
   * - 23
     - 60.80
     - 0.109
     - 60.73
     - 0.094
   * - 24
     - 60.79
     - 0.141
     - 60.72
     - 0.125
   * - 25
     - 60.74
     - 0.125
     - 60.72
     - 0.141
   * - 26
     - 60.82
     - 0.141
     - 60.69
     - 0.094
   * - 27
     - 60.69
     - 0.219
     - 60.55
     - 0.203
   * - 28
     - 60.78
     - 0.094
     - 60.64
     - 0.141
   * - 29
     - 60.72
     - 0.141
     - 60.64
     - 0.156
   * - 30
     - 60.72
     - 0.125
     - 60.66
     - 0.141

.. end model seeds table
