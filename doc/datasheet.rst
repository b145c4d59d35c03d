heskim datasheet
================

heskim is one readout channel for a cooled long-wave infrared photodiode, in SKY130 with
5 V devices. A current-mirroring integration input stage holds the detector node at VREF
and copies the detector current into a 3 pF reset integrator, sampled onto 300 fF and read
by a PMOS source follower. The background is removed in two steps before each integration.
A self-cascode PMOS source set by VSKIM supplies about half of it, and a current memory
stores five times the rest and returns one fifth of it through a cascode 1:5 mirror while
the channel integrates. The residual background stays within 2 % of a 1 uA background, or
3 nA, over the corners and without trim. An on-chip sequencer runs the frame from a 1 MHz
clock, and a TEST mode lets a production tester measure each channel's memory error and set
its coarse skim.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - analog supply, 4.5 to 5.5 V
   * - VDDD
     - supply
     - logic supply for the sequencer and the level shifters' inputs, 1.62 to 1.98 V
   * - DET
     - analog in
     - detector node, held at VREF
   * - VREF
     - analog in
     - 0.6 V bias reference, driven through at most 1 kOhm, and the integrator's reset level
   * - VSKIM
     - analog in
     - coarse skim voltage, a PMOS gate voltage referred to VDD
   * - TESTIN
     - analog in
     - TEST_INPUT_DESCRIPTION
   * - CLK, EN, TEST
     - logic in
     - 1 MHz clock; enable (low resets the sequencer and powers the bias down); TEST mode,
       taken at each frame start
   * - OUT
     - analog out
     - PMOS source-follower output, valid from h0 to the next h12, drives 2 pF

Frame timing
------------

A frame is 16 clocks (16 us). Steps are half clocks, h0 being the rising edge of clock 0.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - h0
     - SMP opens and the sample of the last frame is held on OUT; SUB and KA open
   * - h1
     - DUMP falls and MEM closes, so the memory is diode-connected on the x5 output; RST closes
   * - h9
     - MEM opens after 4 us: the memory holds five times the remaining background
   * - h10
     - SUB and KA close and DUMP rises; the detector signal is expected from here
   * - h11
     - SMP closes and the 300 fF follows the integrator
   * - h12
     - RST opens: 10 us of integration until the next h0

The background is memorised in every frame, so the signal must arrive after h9. A signal
that is present while the memory samples is subtracted as background. After EN rises, or
after a step in background, frame 1 is not valid. Read no frame before the third to keep a
margin of one frame; the frames after a background step are counted the same way.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 4.5
     - 5.0
     - 5.5
     - V
   * - VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock
     -
     - 1
     -
     - MHz
   * - Background current
     - 100
     -
     - 1000
     - nA
   * - Signal current
     - 20
     -
     - 500
     - nA
   * - Detector shunt resistance, capacitance
     -
     - 1, 1
     -
     - MOhm, pF

The coarse skim must be set to about half the background. Below 50 nA of background the
input device starves while memorising.

Electrical characteristics
--------------------------

ELECTRICAL_INTRODUCTION

.. include:: electrical.rst

CURVES

TEST procedure
--------------

TEST_PROCEDURE

Area
----

The drawn core is three cells, each DRC clean in KLayout and Magic and matched in netgen.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - cmi_mirror (input mirror with x1 and x5)
     - 57.03 x 37.98
     - 2166
   * - memory (memory cell, switch, steering and cascode bias)
     - 83.88 x 34.38
     - 2884
   * - mirror_1to5
     - 40.13 x 51.85
     - 2081

The areas are CELL.area_um2 of ``signoff run signoff/heskim_core.toml`` in CORE_RUN. The
amplifier, input stage, skim, integrator, bias, level shifters and sequencer are not drawn.

.. image:: core_layout.png

What is not verified
--------------------

NOT_VERIFIED
