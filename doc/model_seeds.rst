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
     - 60.57
     - 0.203
     - 60.53
     - 0.203
   * - median
     - 60.74
     - 0.133
     - 60.64
     - 0.125
   * - highest SNDR, best DNL
     - 60.79
     - 0.094
     - 60.73
     - 0.078
   * - 1
     - 60.72
     - 0.141
     - 60.57
     - 0.156
   * - 2
     - 60.73
     - 0.141
     - 60.64
     - 0.172
   * - 3
     - 60.57
     - 0.156
     - 60.53
     - 0.156
   * - 4
     - 60.77
     - 0.109
     - 60.68
     - 0.094
   * - 5
     - 60.77
     - 0.094
     - 60.68
     - 0.109
   * - 6
     - 60.71
     - 0.109
     - 60.63
     - 0.125
   * - 7
     - 60.71
     - 0.125
     - 60.64
     - 0.172
   * - 8
     - 60.63
     - 0.125
     - 60.58
     - 0.141
   * - 9
     - 60.60
     - 0.141
     - 60.62
     - 0.109
   * - 10
     - 60.68
     - 0.156
     - 60.62
     - 0.125
   * - 11
     - 60.78
     - 0.125
     - 60.68
     - 0.094
   * - 12
     - 60.67
     - 0.109
     - 60.63
     - 0.141
   * - 13
     - 60.66
     - 0.141
     - 60.61
     - 0.156
   * - 14
     - 60.78
     - 0.109
     - 60.73
     - 0.078
   * - 15
     - 60.77
     - 0.109
     - 60.68
     - 0.109
   * - 16
     - 60.75
     - 0.109
     - 60.66
     - 0.109
   * - 17
     - 60.72
     - 0.125
     - 60.66
     - 0.125
   * - 18
     - 60.76
     - 0.094
     - 60.67
     - 0.109
   * - 19
     - 60.75
     - 0.172
     - 60.64
     - 0.172
   * - 20
     - 60.79
     - 0.109
     - 60.69
     - 0.109
   * - 21
     - 60.75
     - 0.125
     - 60.65
     - 0.109
   * - 22
     - 60.76
     - 0.156
     - 60.64
     - 0.109
   * - 23
     - 60.73
     - 0.156
     - 60.68
     - 0.156
   * - 24
     - 60.76
     - 0.141
     - 60.66
     - 0.125
   * - 25
     - 60.68
     - 0.172
     - 60.59
     - 0.156
   * - 26
     - 60.77
     - 0.156
     - 60.68
     - 0.094
   * - 27
     - 60.65
     - 0.203
     - 60.57
     - 0.203
   * - 28
     - 60.68
     - 0.188
     - 60.57
     - 0.188
   * - 29
     - 60.77
     - 0.109
     - 60.63
     - 0.125
   * - 30
     - 60.76
     - 0.141
     - 60.70
     - 0.094

.. end model seeds table
