==============================
chertrim crossing corner runs
==============================

The specification's crossings were run outside CI with ``make crossings``,
which calls ``signoff sim crossings/crossings.toml`` for each corner below,
runs every corner even when one fails, and lists every row not met at the
end. The record here is the run on the sources of commit 43e50ba, whose
circuits are those of commit 761ea69: the trim current from vref over a
resistor, the reworked folding stage and decision stage, and the drawn pair
and trim array, which the configuration simulates extracted. Each block's
shortest bench was run: ref_startup for the reference, ea_open for the
amplifier and trim, loop and dropout for the pass stage and loop, and startup
for the whole regulator with the controller acting. Every row was met
(status 0), so no case was added to the signed-off configuration.

The run before it, on the sources of commit 875e194 (before the drawn core),
met every row. At the design review, the target run on the circuit before
the folding stage's rework stopped at fast_hot_low with the amplifier gain at 64.9 dB against its 70 dB
row, which the rework answered (failure note 33).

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

The results are given in the table below. The pair and the trim array are
extracted; the other blocks are schematics.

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
     - 0.18 us
     - 1.45 us
   * - amplifier gain at eo = 1.0 V
     - at least 70 dB
     - 74.3 dB
     - 71.6 dB
     - 72.5 dB
     - 75.4 dB
   * - amplifier gain at eo = 0.6 V and at the highest eo
     - (printed)
     - 73.6 / 72.9 dB at 1.25 V
     - 68.0 / 62.4 dB at 1.25 V
     - 69.9 / 68.3 dB at 1.55 V
     - 74.4 / 73.3 dB at 1.25 V
   * - decision stage's trip
     - (printed)
     - 0.672 V
     - 1.007 V
     - 1.418 V
     - 0.633 V
   * - trim step
     - (printed)
     - 0.542 mV
     - 0.535 mV
     - 0.557 mV
     - 0.496 mV
   * - trim span, positive and negative
     - beyond ±12 mV
     - +16.9 / -17.5 mV
     - +16.6 / -17.2 mV
     - +17.4 / -17.9 mV
     - +15.5 / -16.0 mV
   * - phase margin, 0.5 mA
     - at least 45 deg
     - 75.3 deg
     - 62.6 deg
     - 71.4 deg
     - 66.0 deg
   * - phase margin, 5 mA
     - at least 45 deg
     - 84.9 deg
     - 82.3 deg
     - 84.4 deg
     - 82.5 deg
   * - output at 1.65 V and 5 mA
     - at least 1.33 V
     - 1.3506 V
     - 1.3505 V
     - 1.3504 V
     - 1.3506 V
   * - ramp start to calibrated, 5 mA
     - at most 40 us
     - 37.51 us
     - 37.51 us
     - 37.51 us
     - 37.51 us

The trim current is now set by a res_high_po resistor, so the amplifier's
figures at ss_rc_low differ from those at slow_cold: the step is 8 % smaller
with the resistors at their low corner, because the pair's transconductance
does not follow 1 / R exactly. The lowest gain, 62.4 dB at eo = 1.25 V
(fast_hot_low), lies outside eo's range in regulation at that supply, where
the trip is 1.007 V. The start-up time is set by the controller's clock
count from the end of the supply ramp, so it is the same at every corner.
