==============================
chertrim crossing corner runs
==============================

The specification's crossings were run once outside CI with ``make
crossings``, which calls ``signoff sim crossings/crossings.toml`` for each
corner below, on the sources of commit 875e194. Each block's shortest bench
was run: ref_startup for the reference, ea_open for the amplifier and trim,
loop and dropout for the pass stage and loop, and startup for the whole
regulator with the controller acting. Every row held, so no case was added to
the signed-off configuration.

This record predates the drawn core and the start-up repairs (ref_ok, the soft
start, the lvt folding loads and the l = 16 trim units), and has not been run
again since. The configuration now simulates the drawn pair and array.

The corners are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - R and C
   * - slow_cold
     - ss
     - 1.65 V
     - -40 C
     - high
   * - fast_hot_low
     - ff
     - 1.65 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_rc_low
     - ss
     - 1.65 V
     - -40 C
     - low

The results are given in the table below, all on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ff_rc_high
     - ss_rc_low
   * - reference settling, 1 us ramp
     - at most 5 us
     - 2.44 us
     - 2.98 us
     - 0.15 us
     - 1.45 us
   * - amplifier gain at eo = 1.0 V
     - at least 70 dB
     - 79.8 dB
     - 77.4 dB
     - 78.1 dB
     - 79.8 dB
   * - trim span, positive and negative
     - beyond ±12 mV
     - +13.0 / -13.4 mV
     - +17.6 / -18.2 mV
     - +17.9 / -18.5 mV
     - +13.0 / -13.4 mV
   * - phase margin, 0.5 mA
     - at least 45 deg
     - 76.0 deg
     - 63.9 deg
     - 72.3 deg
     - 67.0 deg
   * - phase margin, 5 mA
     - at least 45 deg
     - 85.4 deg
     - 83.0 deg
     - 84.9 deg
     - 83.0 deg
   * - output at 1.65 V and 5 mA
     - at least 1.33 V
     - 1.3508 V
     - 1.3522 V
     - 1.3511 V
     - 1.3514 V
   * - ramp start to calibrated, 5 mA
     - at most 40 us
     - 34.96 us
     - 33.51 us
     - 33.51 us
     - 33.76 us

The amplifier's own figures at ss_rc_low equal those at slow_cold, because the
amplifier and trim contain no resistor or capacitor of the kit.
