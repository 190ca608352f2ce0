Cellsense modulator
===================

The cellsense modulator is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a bridge-sensor readout, built on the 1.8 V devices of the SkyWater SKY130 kit (sky130A). It converts a differential input of up to ±0.8 V at a 2.048 MHz clock into a bitstream, and it is specified for 80 dB peak SNDR in an 8 kHz band (OSR 128). A test mode lets a production tester screen the first integrator's stability by a step whose overshoot is seen at two pads.

The loop is the CIFB form with NTF = (1 - z^-1)^2. The first integrator samples the input on 2 pF a side (Cs1) in ph1 and integrates onto 4 pF (Ci1) in ph2, with the feedback DAC sharing Cs1, so a1 = 0.5. The second integrator samples y1 in the same ph2 with a2 = 0.5 and b2 = 0.25, and a StrongARM comparator decides the bit. Both OTAs are folded-cascode amplifiers with a class-AB second stage and Miller compensation.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 26 46

   * - Pin
     - Type and direction
     - Range
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one supply for the whole block
   * - inp, inn
     - analog input
     - ±0.8 V differential around vcm
     - from a source of 1 kohm in each leg
   * - vrefp, vrefn, vcm
     - analog input
     - 1.3, 0.5 and 0.9 V
     - references, with vrefp - vrefn setting full scale
   * - clk
     - digital input
     - 2.048 MHz, edges of about 1 ns
     - ph1 while clk is high, ph2 while it is low
   * - rst
     - digital input
     - logic
     - high clears both integrators and the bit
   * - tm0, tm1
     - digital input
     - logic
     - test-mode code, synchronized inside the block (see Test mode)
   * - bs
     - digital output
     - logic
     - bitstream, 1 for a positive input
   * - tp, tn
     - analog output
     - in test mode, y1's common mode less the follower's gate-source voltage, which moves with process and temperature (the step is read as tp - tn); vdd otherwise
     - y1 through the test buffer, for a pad load of 10 pF each

The first integrator's test controls int1_rst, int1_hold, dac1_mid and buf_en are outputs of the test-mode controller (``rtl/controller.sv``) inside the block, not pins.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - vrefp, vrefn, vcm
     -
     - 1.3, 0.5, 0.9
     -
     - V
   * - Clock frequency
     -
     - 2.048
     -
     - MHz
   * - Input, differential
     - -0.8
     -
     - 0.8
     - V
   * - Source resistance, each leg
     -
     - 1
     -
     - kohm
   * - Load on tp and tn, each
     -
     - 10
     -
     - pF

The block is signed off at three corners: tt (1.8 V, 27 C), ss_cold (ss devices, high resistance and capacitance, 1.71 V, -40 C) and ff_hot (ff devices, low resistance and capacitance, 1.89 V, 85 C). The corners document covers the crossings between them.

Normal operation
----------------

With tm1 tm0 = 00 the block converts continuously. Each clock period gives one bit on bs, and the bit density follows the input: 0.5 at zero and 0.625 at a quarter of full scale. Full scale is vrefp - vrefn = 0.8 V differential, so a sine of 0.4 V peak is -6 dBFS. The block holds no decimation filter. The user's filter takes the 2.048 MHz bitstream down to the 16 kHz rate of the 8 kHz band and sets the final resolution.

A high level on rst clears both integrators and the bit. The test buffer is off in normal operation and tp and tn sit at vdd.

Test mode
---------

With tm1 tm0 = 01 the controller runs a frame of 32 clock periods, over and over, for as long as the code stays. Codes 10 and 11 are reserved and act as 00. The pins pass a two-stage synchronizer and a code is taken only when two successive synchronized samples agree, so a new code takes effect a few periods after the pins change and skew between the pins never decodes a false code.

.. list-table::
   :header-rows: 1

   * - Frame periods
     - First integrator
   * - 0 to 7
     - reset, with its virtual grounds at vcmi and its outputs shorted
   * - 8
     - samples the tester's DC input Vt on Cs1 in ph1 and transfers it onto Ci1 in ph2, with the DAC at vcm
   * - 9 to 31
     - holds, with the input switches open and the DAC at vcm

The tester applies a DC input Vt = 0.2 V differential on inp and inn, through the same 1 kohm legs. The transfer in period 8 is a single step of a1 Vt at y1, which is 0.1 V differential. The buffer copies y1 onto tp and tn with a gain of about 0.85, so the tester sees a step of about 85 mV on tp - tn once every 15.6 us. The step first moves the wrong way, because the charge on Cs1 reaches the output through Ci1 before the OTA responds, and then rises to its final value with an overshoot that grows as the first integrator's phase margin falls.

The overshoot is the peak of tp - tn beyond its settled value, within the ph2 of period 8 (the 240 ns after clk falls), as a percentage of the step. The settled value is taken later in the hold, for example four periods after the transfer as the testmode bench does. Note that every later ph2 of the hold kicks y1 by up to about 30 mV for a few nanoseconds, and the recovery from a kick can overshoot, so the peak must be taken within the transfer itself. For example, the testmode run at ss_cold read 2.0% within the transfer and 3.0% over the whole hold (extracted core, 2026-12-26). The testmode bench, and with it the row ``test_overshoot``, takes the peak up to the middle of period 9, before the next ph2.

The overshoot also depends on the bit that the second integrator's DAC holds in the transfer period, because the second integrator keeps converting and its sampling of y1 kicks y1 as ph2 starts. A 0 there reads higher than a 1, and the test mode does not set that bit, so a tester meets both.

The table below maps the pad's overshoot to the first integrator's differential phase margin at each corner. A tester at room temperature uses the tt column. The map holds for Vt = 0.2 V only, because the step is not quite linear: with Vt = 0.05 V the design's pad overshoot read 7.05% against 7.60% (testmode at tt on the schematic, 2026-12-26).

.. include:: datasheet_results.rst
   :start-after: .. map-start
   :end-before: .. map-end

The map comes from a small-signal network of the first integrator in its transfer phase (``analysis/overshoot.py``), for one half of the differential circuit. It holds Cs1 behind the on-resistance of its two switches (the DAC switch at vcm and the top-plate switch at vcmi, 820, 2240 and 565 ohm in series at tt, ss_cold and ff_hot from DC runs of the lvt transmission gate on 2026-12-26), the virtual ground's parasitic, Ci1 between the virtual ground and the output, the output's load (Cs2 of the second integrator, the CMFB capacitors, the buffer's gate and wiring) and the buffer as a gain and one pole onto the 10 pF pad. The OTA is a voltage amplifier with a dominant pole and a second pole behind an output resistance. A Miller-compensated OTA behaves so above its dominant pole, and a transconductance model overstated the feedthrough through Ci1 and read about twice the overshoot.

At each corner the network takes its capacitors and feedback factor from the model bench's block runs and the buffer's gain and pole from a fit to the testmode step's y1 and pad waveforms. Its OTA's unity-gain frequency and second pole are set so that the network's loop gain, taken by double injection at the OTA's output as in stb1, crosses where stb1's does with the same phase margin. The output resistance, which no small-signal run gives apart, is set so that the network's pad shows the testmode run's overshoot. The map then varies the unity-gain frequency as a change of the Miller capacitors would, and reads off the phase margin and the pad's overshoot together. The network's own overshoot at y1 is a check on the buffer's part, as it is not fitted.

.. list-table::
   :header-rows: 1

   * - Corner
     - stb1 crossover (MHz)
     - stb1 phase margin (deg)
     - Buffer gain, pole (MHz)
     - Output resistance (ohm)
     - Overshoot at y1, network (%)
     - Overshoot at y1, testmode (%)
   * - tt
     - 14.57
     - 61.2
     - 0.851, 111
     - 971
     - 8.68
     - 8.73
   * - ff_hot
     - 17.14
     - 60.6
     - 0.833, 122
     - 1230
     - 11.55
     - 11.57
   * - ss_cold
     - 12.53
     - 62.0
     - 0.847, 108
     - none
     - at least 4.9
     - 2.12

The testmode runs that the tt and ff_hot networks are fitted to (2026-12-26, extracted core) did not record the bit that the second DAC held in their transfer periods. Their figures match copies of the testmode deck that hold a 0 there: 8.46% at the pad and 8.71% at y1 at tt, and 11.20% and 11.57% at ff_hot (the frame entered one period later at tt and two at ff_hot, with the DAC's selects saved, extracted core, 2026-12-27). The deck as committed holds a 1 there at tt and ff_hot and reads 7.51% and 10.16% at the pad, which the map reads as 62.1 and 61.4 degrees against stb1's 61.2 and 60.6, so with a 1 in the transfer period the map reads the margin about 0.8 to 0.9 degrees high.

At ss_cold no output resistance brings the network's pad overshoot below 4.8% at the 62 degree margin of stb1, while the testmode run shows 2.0%, so no map is given there. In that run the output crosses its final value about 34 ns after Cs1's plate switches, against 21 ns at tt, although stb1's crossover is only 14% lower there. The switches' 2240 ohm explain that delay (33.0 ns in the network, 21.8 ns at tt) but not the small overshoot, which was 6.6% with 500 ohm. Plate capacitances from an AC run at ss_cold (96 fF at the bottom plate, 32 fF at the top) changed it by 0.01%, a pole-zero doublet in the OTA raised it, and a current limit at the model bench's slew rate (17.7 V/us at ss_cold) lowered it by less than half a percent. The network still lacks something that we have not identified.

The map was checked against transients at known margins. Copies of the design with both Miller capacitors of OTA1 scaled were run on the schematic at tt with ``signoff sim signoff/modulator.toml stb1 --corner tt --schematic`` and the same for testmode, on 2026-12-26. The network was fitted to the design's own stb1 and testmode runs on the schematic and read at each copy's pad overshoot. The plain two-pole relation between overshoot and phase margin is shown for comparison.

.. list-table::
   :header-rows: 1

   * - Cc (pF)
     - stb1 phase margin (deg)
     - stb1 crossover (MHz)
     - Pad overshoot in the transfer (%)
     - Map (deg)
     - Error (deg)
     - Two-pole relation (deg)
     - Error (deg)
   * - 1.20
     - 51.4
     - 22.9
     - 20.88
     - 52.0
     - +0.6
     - 47.3
     - -4.1
   * - 1.61
     - 58.0
     - 18.4
     - 13.02
     - 58.3
     - +0.3
     - 55.3
     - -2.8
   * - 2.01 (design)
     - 62.9
     - 15.3
     - 7.60
     - 62.9
     - 0 (fitted)
     - 61.4
     - -1.5
   * - 3.01
     - 70.4
     - 10.6
     - 0.87
     - 70.3
     - -0.1
     - 71.2
     - +0.8

The bit that the second DAC held in the transfer period was not recorded in the design's run or in any copy's, and at tt a 0 there reads about 0.95% more at the pad than a 1, about 0.9 degrees on the map, so these errors show no accuracy for the map and none is claimed. In the same runs the two-pole relation reads the margin up to 4 degrees low, and a network whose output resistance was set from stb1's phase at four times the crossover (503 ohm) instead of the testmode run read the copies 0.3 to 3.8 degrees low. The Cc = 3.01 pF copy's bench figure is 3.98%, which is the kick of a later ph2 rather than the step.

Results
-------

The figures below come from the runs named above each table. In those runs OTA1 and the CMFB are simulated from their extracted layouts (capacitance only, with each device's fingers merged into one instance) and every other block from its schematic. The model's rows come from the behavioural model, whose parameters are measured at each corner on the same netlists. A dash means the row is judged at tt only, Min and Max are taken over the three corners, and a stretch row gates nothing.

.. include:: datasheet_results.rst
   :start-after: .. performance-start
   :end-before: .. performance-end

.. figure:: datasheet_sndr.png

   SNDR against input amplitude from the behavioural model at tt, with the parameters of the model bench in CI run 9 (2026-12-26, OTA1 and CMFB extracted, the other blocks schematic). The loop overloads above about -4 dBFS.

.. figure:: datasheet_spectrum.png

   Spectrum of the bitstream at -6 dBFS from the 4096-sample transistor sine at tt (``make sine``, extracted core, 2026-12-26). The plot's title names its source. The 16384-sample transistor run (``make spectrum-16k``) needs about 6.5 hours of one core and has not been run to its end.

.. figure:: datasheet_loop_gain.png

   Loop gain T of the first integrator in its transfer phase by Middlebrook's double injection, from stb1 at tt in CI run 9 (2026-12-26, OTA1 and CMFB extracted).

.. figure:: datasheet_step.png

   The test-mode step at y1 and at the pads, from testmode at tt in CI run 9 (2026-12-26, OTA1 and CMFB extracted), with Vt = 0.2 V.

The remaining rows are the benches' own checks of their operating points and of the circuit's internal timing.

.. include:: datasheet_results.rst
   :start-after: .. checks-start
   :end-before: .. checks-end

Layout
------

OTA1 and its CMFB are drawn by ``layout/ota1.py`` with every device size in a table at its top, and ``make pictures`` renders them with KLayout. OTA1 is 171 by 167 um.

.. figure:: ota1_layout.png
   :width: 60%

   OTA1.

.. figure:: cmfb_layout.png
   :width: 60%

   The CMFB, with its sense capacitors at the ends and the refresh capacitors between them.

Regenerating the tables and plots
---------------------------------

``doc/datasheet.py`` writes ``datasheet_results.rst`` and the four plots from the files on its command line. After a sign-off run, ``make sine`` and ``make agreement``, from the project's root:

.. code-block:: sh

   python3 doc/datasheet.py --values build/signoff/modulator/spec/values.csv \
       --label "sign-off run of DATE" --date DATE \
       --printed function_tt=tt=build/sine_tt/spec/sine/tt/post.log \
       model_agreement=tt=build/agreement_tt/spec/agreement/tt/command.log ... \
       --parameters PARAMETERS_JSON --bits build/sine_tt/spec/sine/tt/bits.txt --deck bench/sine.sp \
       --bits-label "sine at tt, extracted core" --stb1 STB1_RUN --testmode TESTMODE_RUN

``--printed`` takes a row's figure as its bench printed it in a run kept out of sign-off, one ROW=CORNER=LOG for each corner (``make datasheet`` names the sine's and the agreement's logs). PARAMETERS_JSON is the model's parameter file at tt, and STB1_RUN and TESTMODE_RUN are the run folders of stb1 and testmode at tt, each from ``signoff sim ... --out DIR`` (the files lie under DIR/spec/BENCH/tt). With ``--model-spectrum`` in place of ``--bits`` the model's spectrum stands in, and ``--map-csv FOLDER`` also writes the map at each corner as a CSV file that a tester's program can read with ``Table.parse`` of the same module. The map's corner figures are kept in ``analysis/overshoot.py`` (CORNERS), with the runs they come from.
