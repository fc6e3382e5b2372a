==============================
chertrim crossing corner runs
==============================

The specification's crossings were run outside CI with ``make crossings``,
which calls ``signoff sim crossings/crossings.toml`` for each corner below,
runs every corner even when one fails, and lists every row not met at the
end. The record here is the run on the sources of commit e12b1ec, with
changes to documents only in the work tree: the trim current from vref over
a resistor, the reworked folding stage and decision stage, the bias core of
K = 8, the brown-out flag, the controller that waits for the flag's
comparator, and the drawn pair and trim array, which the configuration
simulates extracted. Each block's shortest bench was run: ref_startup for
the reference, ea_open for the amplifier and trim, loop and dropout for the
pass stage and loop, startup for the whole regulator with the controller
acting, and pgood_step for the flag. Every row was met (status 0), so no case
was added to the signed-off configuration. The run took 14 min 52 s of wall
time.

The same target on the sources of commit e5718f5, before the flag, met every
row, with the start-up at 37.51 us at every corner. The same target on the sources of commit 43e50ba, before the bias core of
K = 8, also met every row. The run before those, on the sources of commit
875e194 (before the drawn core), met every row. At the design review, the target run on the circuit before
the folding stage's rework stopped at fast_hot_low with the amplifier gain at 64.9 dB against its 70 dB
row, which the rework answered (failure note 33).

This record has no supply-rejection bench. The supply rejection at 100 kHz
is judged in CI at fast_hot_low and ff_rc_high, with the drawn cells, by
``signoff/supply_crossings.toml`` (rows psrr at 5 mA and psrr_half_ma at
0.5 mA); its figures are in section 5.6 of the datasheet. The record itself
was not run again on the reworked pass stage or on the drawn cells.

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
     - 2.28 us
     - 3.49 us
     - 2.24 us
     - 2.91 us
   * - amplifier gain at eo = 1.0 V
     - at least 70 dB
     - 74.4 dB
     - 71.6 dB
     - 72.4 dB
     - 75.5 dB
   * - amplifier gain at eo = 0.6 V and at the highest eo
     - (printed)
     - 73.7 / 73.0 dB at 1.25 V
     - 68.0 / 62.4 dB at 1.25 V
     - 69.9 / 68.3 dB at 1.55 V
     - 74.5 / 73.3 dB at 1.25 V
   * - decision stage's trip
     - (printed)
     - 0.668 V
     - 1.007 V
     - 1.422 V
     - 0.628 V
   * - trim step
     - (printed)
     - 0.532 mV
     - 0.533 mV
     - 0.551 mV
     - 0.493 mV
   * - trim span, positive and negative
     - beyond ±12 mV
     - +16.6 / -17.2 mV
     - +16.6 / -17.1 mV
     - +17.2 / -17.7 mV
     - +15.4 / -15.8 mV
   * - phase margin, 0.5 mA
     - at least 45 deg
     - 74.8 deg
     - 62.7 deg
     - 71.8 deg
     - 65.4 deg
   * - phase margin, 5 mA
     - at least 45 deg
     - 84.7 deg
     - 82.3 deg
     - 84.5 deg
     - 82.2 deg
   * - output at 1.65 V and 5 mA
     - at least 1.33 V
     - 1.3506 V
     - 1.3505 V
     - 1.3504 V
     - 1.3506 V
   * - ramp start to calibrated, 5 mA
     - at most 40 us
     - 38.51 us
     - 37.51 us
     - 37.51 us
     - 37.51 us
   * - pgood response, output to 1.25 V in 100 ns and held
     - at most 2 us
     - 1.51 us
     - 1.01 us
     - 1.61 us
     - 1.15 us
   * - pgood through a 0.6 us dip to 1.25 V
     - never low
     - never low
     - never low
     - never low
     - never low

The trim current is now set by a res_high_po resistor, so the amplifier's
figures at ss_rc_low differ from those at slow_cold: the step is 7 % smaller
with the resistors at their low corner, because the pair's transconductance
does not follow 1 / R exactly. The lowest gain, 62.4 dB at eo = 1.25 V
(fast_hot_low), lies 0.24 V above that corner's trip of 1.007 V, near which
eo sits in regulation. The start-up time is set by the controller's clock
count from the end of the supply ramp, and ready also waits for the flag's
comparator, two clock edges after it reads in band. At slow_cold the output
rises slowest, so ready comes one cycle later than at the other corners.
The flag's delay is shortest at fast_hot_low, where the resistors that set
its drain current are low and the supply that sets its swing is low too, and
even there a 0.6 us dip leaves pgood high.
