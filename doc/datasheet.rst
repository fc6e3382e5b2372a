=========================================================
chertrim 1.35 V self-calibrating LDO regulator, SKY130
=========================================================

1 Description
=============

chertrim regulates the 1.35 V core rail of a microcontroller from a 1.65 to
1.98 V input. It drives 0.5 to 5 mA into the 1 nF of on-chip decoupling of the
digital domain and needs no external capacitor. A folded-cascode error
amplifier with a PMOS input pair drives a pfet_01v8 pass device through a
native source follower, and a Miller capacitor of 20 pF from the follower's
input to the output sets the dominant pole. A res_high_po divider of ratio 3
feeds the output back against the 0.45 V reference.

At every power-up the controller calibrates the amplifier's input offset. The
amplifier is isolated from the pass stage, its inputs are shorted to the
reference, and the inverter that reads its free output gives the decisions of
a six-bit successive-approximation search of a current trim on the folding
nodes. The loop then closes with the code held until the next power-up. No
fuse or production trim is used.

All figures in this datasheet come from ``signoff run signoff/chertrim.toml``
and ``signoff run signoff/core.toml`` on the sources of bfbfc06 unless a
figure names another run. The input pair and the trim unit array are drawn,
and every bench simulates their extracted netlists (devices and wiring
capacitance). The rest of the regulator is simulated on the schematic with
junction areas and wire-load estimates.

2 Pins
======

The pins of the top level are listed in the table below. Digital levels are
those of vin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - input supply, 1.65 to 1.98 V, also supplies the controller
   * - vss
     - ground
     -
   * - vref
     - input
     - 0.45 V from the chip's bandgap buffer
   * - vout
     - output
     - 1.35 V core rail, 0.5 to 5 mA, 1 nF
   * - vsense
     - input
     - top of the feedback divider, joined to vout at the load
   * - clk
     - input
     - 1 MHz calibration clock
   * - en
     - input
     - low resets the controller and holds the pass device off
   * - ref_ok
     - input
     - high while vref is within its specified value, from the reference
   * - ready
     - output
     - calibration finished and loop closed

The internal nets cal, trim[5:0], cmp, bias_ok and vin_ok join the analog top
level to the controller.

3 Electrical characteristics
============================

The table below holds the specification's rows over the corners tt (1.8 V,
27 C), ss_cold (ss, 1.65 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C,
low R and C). The worst value is given with its corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Corner
   * - Offset after calibration
     - 20 seeds at each corner, 0.5 and 5 mA
     - within ±1.0 mV
     - +0.581 mV
     - ff_hot
   * - Offset before calibration
     - 20 seeds at each corner
     - reported
     - -2.37 to +6.01 mV
     - all
   * - Output error from 1.35 V
     - 20 seeds, divider included
     - within ±5 mV (stretch)
     - +2.97 mV
     - tt
   * - Output at dropout
     - vin 1.65 V, 5 mA
     - at least 1.33 V
     - 1.3505 V
     - ss_cold
   * - Load-step undershoot
     - 0.5 to 5 mA, 5 us edges
     - at most 200 mV
     - 28.6 mV
     - ff_hot
   * - Phase margin
     - 0.5 and 5 mA
     - at least 45 deg
     - 62.5 deg
     - ff_hot, 0.5 mA
   * - Ramp start to calibrated and in band
     - 10 us supply ramp
     - at most 40 us
     - 37.51 us
     - ss_cold
   * - Ground current
     - 0.5 mA
     - at most 160 uA
     - 114.3 uA
     - tt
   * - Reference settling
     - 1 us, 10 us and 1 ms ramps
     - at most 5 us
     - 2.46 us
     - ff_hot, 1 us ramp
   * - Supply rejection
     - 100 kHz, 5 mA
     - at least 30 dB (stretch)
     - 9.1 dB, missed
     - ss_cold
   * - Peak output at the end of calibration
     - from the fall of cal, 0.5 and 5 mA
     - at most 1.377 V
     - 1.3541 V
     - ff_hot, 0.5 mA
   * - Peak supply current above the load
     - from the fall of cal, 0.5 and 5 mA
     - at most 10 mA
     - 8.12 mA
     - ff_hot, 5 mA
   * - Offset with the code held at 1.65 and 1.98 V
     - 20 seeds at each corner, 0.5 and 5 mA
     - within ±1.0 mV
     - +0.581 mV
     - ff_hot

The loop gain at 100 kHz is about 5, so the supply rejection there stays near
10 to 14 dB. The unity-gain frequency is kept near 0.4 MHz because the output
pole at 0.5 mA forbids a faster loop.

4 Calibration sequence
======================

The controller is held in reset while en or bias_ok is low. The release passes
two flops on clk, so a power-up with en already high still calibrates. The
supply detector compares a divided supply with vref, so its vin_ok means
nothing until the reference is present. The controller therefore waits for
vin_ok and ref_ok together, through two flops, before settling starts. vin_ok
can still read high for a comparator delay after the reference arrives, so
both must hold on three clock edges in a row. vin_ok
rises near 1.54 V and falls near 1.49 V. Both inputs are ignored once the
controller has left its wait state. The phases are given in the table below in
cycles of the 1 MHz clock.

.. list-table::
   :header-rows: 1

   * - Phase
     - Length
     - State
   * - reset
     - while en or bias_ok is low
     - cal high, trim 32, pass gate pulled to vin, drv held near vin - Vt
   * - wait
     - until vin_ok and ref_ok are seen high together on three edges in a row
     - as in reset
   * - settle
     - 5 cycles
     - bias, trim gate line and amplifier settle in calibration
   * - search
     - 12 cycles
     - bit k set on a rising edge and decided two edges later, MSB first
   * - close
     - 6 cycles
     - cal low: S_short opens, S_fb and S_iso close, pull-up and drv hold
       release, and the output ramps up
   * - ready
     - after close
     - ready high, trim held until the next reset

A decision of cmp = 1 (amplifier output low) clears the trial bit. While cal is
high a spare trim unit, worth half an LSB at the input, is steered into one
folding node, so the residue in regulation is centred on zero.

The close is a soft start. drv is held near vin - Vt during calibration, close
to the pass device's threshold, so when cal falls the amplifier slews drv
through the Miller capacitor and the output ramps at 0.34 to 0.86 V/us. In the
start-up runs of the sign-off run named in section 1, the output enters its
band 1.5 us (ff_hot, 0.5 mA) to 4.6 us (ss_cold, 5 mA) after cal falls, and
ready rises 6 us after it. ready is a CMOS output of the vin domain and is
defined only once vin is above about 1.0 V.

5 Typical curves
================

The figures below are drawn by ``make plots`` from the runs named under each.

.. image:: plots/startup_tt.png

Power-up at tt and 5 mA from ``signoff sim`` of the startup bench at tt,
with the locked rows only, on the sources of bfbfc06 (as ``make plots``
runs it). The output ramps up from the fall of cal at 31.5 us, and ready
rises 6 us later. The brief rise of ready near 2 us is the output buffer
floating while the supply is below its threshold.

.. image:: plots/loop_gain_tt.png

Loop gain at tt, 0.5 and 5 mA, from the same kind of run of the loop bench.

.. image:: plots/load_step_tt.png

Load step at tt from the same kind of run of the load_step
bench. The release of the load overshoots to 1.383 V for
about 1 us, because the amplifier slews the pass gate back up.

6 Layout
========

The input pair and the trim unit array are drawn by the Magic scripts in
``layout/`` from the PDK's device generators, and are DRC clean in the PDK's
KLayout deck and in Magic and match their schematics in netgen. Their figures
from ``signoff run signoff/core.toml`` are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row on the extracted cell, 20 seeds at each corner
     - Worst
   * - chertrim_pair
     - 1042.8 um2
     - input offset, within ±9 mV
     - -3.64 mV, ss_cold
   * - chertrim_trim_array
     - 5449.3 um2
     - smallest code step, positive
     - 0.758 LSB, ss_cold
   * - chertrim_trim_array
     - 5449.3 um2
     - DNL at the major carries, within ±0.5 LSB
     - 0.253 LSB, ss_cold

.. image:: plots/layout_chertrim_pair.png

The pair as two rows of six fingers, ABBA over BAAB with a dummy at each end,
in one n-well with its tap ring carrying the tail.

.. image:: plots/layout_chertrim_trim_array.png

The trim array as its 8 x 8 common-centroid map inside a ring of dummies. The
map has one source, which both the netlist generator and the layout script
read. Both pictures are written by ``make layout-plots``.

7 Limitations
=============

The folding stage, reference, pass stage and divider are not drawn, so their
wiring is estimated. The behavioural model for OpenVAF is not built. These
items and the missed stretch rows stand in ``signoff/pending``. The
specification's crossing corners were last run before the drawn core and the
start-up repairs, as recorded in ``doc/crossings.rst``.
