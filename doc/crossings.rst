========================
VASHI crossing corners
========================

The signed-off corners are tt, ss_cold and ff_hot. Each block's shortest bench was also run once at the corners
between them that the specification's ranges allow, with the block's own limits. The configuration is
``crossings/vashi_crossings.toml`` and ``make crossings`` runs it, outside CI. The drawn core (``cmp_pair``,
``phase_gen`` and ``charge_pump``) is simulated from its extracted layout, and the other blocks from their
schematics.

1. Corners
==========

The crossing corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - low
   * - tt_high_passives
     - tt
     - 1.80
     - 27
     - high
   * - tt_low_passives
     - tt
     - 1.80
     - 27
     - low

2. Results
==========

The coupling, offset, phases and pump figures come from ``make crossings`` on commit 5782001. The enable figures
come from ``signoff sim crossings/vashi_crossings.toml enable`` on commit 50d4330, after the start clamp was
changed (section 3). Every row is met.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_hot
     - ff_cold
     - ff_hot_low_supply
     - tt_high_passives
     - tt_low_passives
   * - coupling.ratio (at least 0.85)
     - 0.960
     - 0.944
     - 0.948
     - 0.958
     - 0.947
   * - offset.threshold_error_mv (-10 to 10)
     - 1.89
     - 3.65
     - 3.21
     - 2.39
     - 3.12
   * - phases.gap_ns (at least 1)
     - 7.26
     - 4.12
     - 5.31
     - 6.07
     - 4.93
   * - pump.down_ua (at least 30)
     - 52.2
     - 64.3
     - 68.6
     - 51.4
     - 65.8
   * - enable.startup_us (at most 10)
     - 3.98
     - 2.89
     - 2.44
     - 4.33
     - 2.77
   * - enable.startup_min_v (at least -0.1)
     - -0.037
     - -0.027
     - -0.012
     - -0.032
     - -0.035

The phases bench also prints the auto-zero pulse, which is 13.3 to 23.4 ns here against the 15 to 20 ns of the
plan, and stays open in ``signoff/pending`` with the signed-off corners.

3. Case mended
==============

In the first run of ``make crossings`` (commit 5782001) the start-up minimum of the output at ff_cold was -0.102 V,
below the -0.1 V of the project row ``startup_floor``, and -0.083 V with typical transistors and either passives.
The start clamp then took its current limit from a mirror of the pump's bias, which settles only after vg has
begun to fall. The limit is now biased from vin through a resistor, and the row is met at every crossing corner
above. The case is kept as the rows ``startup_floor`` and ``startup_floor_phase`` of the signed-off configuration.
