Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation against the specification and its locked limits. A second reading added cases 12 to 15. Cases 16 to 25 came from a review of the first whole circuit, read from its netlists, benches and waveforms. Case 26 came from checking the spectrum measurement against white noise of known level, case 27 from the first whole-circuit runs with the controller's logic in them, case 28 from the CI runs that followed, and case 29 from reading the second DAC's bit in the test step. Each row gives the failing case, its severity, the fix now in the design (or why there is none yet) and the test or run that covers it. "Not built yet" means the part is on ``signoff/pending`` and the rule is written into that part's description there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the switches frozen in ph2, the only DC path to a virtual ground is the bias resistor across Ci1, so the input pair sits at 0.9 V instead of vcmi and a pfet pair loses its tail headroom at ss_cold. Both resistor values land on the same wrong point.
     - serious
     - A source in series with each resistor across an integrating capacitor, set from the clocked run at the same corner (case 20).
     - rows ``stb1_frozen_convergence`` and ``stb2_frozen_convergence`` (stb1, stb2 at every corner)
   * - 2
     - A lone resistor from cmc to a fixed voltage opens the common-mode loop at DC, and one from the outputs settles them at cmref.
     - serious
     - cmc is fed from the output midpoint through a resistor in series with a source of cmref - vcm.
     - the same two rows
   * - 3
     - At 13 MHz GBW and 55 degrees, linear settling to 0.05% takes 238 ns at ss_cold, and a constant-gm reference cuts currents by up to 43% there.
     - serious
     - OTA1 is sized for at least 19 MHz GBW at ss_cold by gm, with slew and buffer currents budgeted at ss_cold currents and up to 250 uA of supply current.
     - row ``settling`` (settle1 at every corner), margins in stb1
   * - 4
     - A single 4096-sample spectrum of a chaotic bit pattern scatters by about 3 dB, so an 80 dB transistor row would flip on unrelated edits.
     - serious
     - The transistor row ``function_tt`` holds 76 dB, and the 80 dB is carried by the model's SNDR row. The sine stimulus was checked against the ideal loop.
     - ``tests/test_spectrum.py`` (the ideal loop on the sine bench's stimulus reads within 2 dB of the 84 dB median)
   * - 5
     - Whole-circuit transients cost 0.3 to 0.7 s of one core a period, so the planned records exceed the CPU budget.
     - serious
     - The cost of a period was measured on the netlist that CI runs (0.57 s of one core at tt with Gear integration, KLU and device bypass) and the records were sized from it: the sine bench's 4233 periods took 40 minutes. Only measured nodes are saved and the clock generator keeps few gates.
     - the timing run recorded in the README
   * - 6
     - The controller's flip-flops change on clk rising, in the tail of ph2, so dac1_mid can fall while the top-plate switch is still closed.
     - serious
     - Every control that gates a switch passes a latch transparent only while the opposite phase is high.
     - row ``control_retiming`` (testmode at every corner)
   * - 7
     - A 00 to 11 change on the test pins with a nanosecond of skew decodes as 01 for one period and resets the first integrator.
     - minor
     - The controller acts on a new code only when two synchronized samples agree. Its testbench changes 00 to 11 with the pins skewed across a clock edge, and a patch that drops the agreement is a planted fault.
     - row ``logic_bench`` (rtl, on the RTL and the routed netlist), ``tests/faults/controller_no_agreement.patch``
   * - 8
     - The quantization figure was the best tone, and the loop overloads above about -4 dBFS.
     - minor
     - The noise budget uses the worst tone (-83 dBc). The model reports the lowest SNDR of four tones across the band and clips each state at its OTA's measured swing.
     - pending (model)
   * - 9
     - The floor near -89 dBFS leaves the dynamic-range stretch about 1 dB short.
     - minor
     - None within this architecture short of the chopped first integrator. The stretch row stays as it is.
     - pending (model)
   * - 10
     - The buffer's pole lowers the overshoot seen at the pad, so a plain two-pole map overstates the margin.
     - minor
     - Not built yet: the datasheet's map includes the buffer's pole at the same corner.
     - pending (datasheet); testmode prints the overshoot at the integrator and at the pad
   * - 11
     - A ramp slower than the bias start-up gives a negative settle time, and a signed density error passes a one-sided limit.
     - minor
     - settle_us is max(0, last time outside the band less the ramp's end). The density error will be an absolute value.
     - ``tests/test_transient.py``; pending (agreement)
   * - 12
     - A constant-gm reference also rests at zero current. If it stays there after a slow ramp, a band centred on the final value is centred on leakage, and settle_us reads 0.
     - serious
     - The band is centred on a copy of the bias block and its loads solved on a steady supply at the same corner, so a dead reference stays outside it to the end of the record.
     - row ``bias_startup`` (startup at both ramps and every corner), ``tests/test_transient.py``
   * - 13
     - int1_hold gates ph1 switches, so its latch is transparent in ph2 and closes on the same clk edge that changes the controller's flip-flops. If it misses, period 9 samples Vt again.
     - serious
     - hold passes a latch transparent in ph1 and then one transparent in ph2, so it is never caught by a closing latch and acts one period after it is set. The controller issues it one period early, and the testmode bench now takes the frame from the tm pins.
     - testmode (row ``testmode_step``, row ``control_retiming``)
   * - 14
     - When ph2d closes, the step on Cs1 feeds through Ci1 and the output first jumps the wrong way, so the two-pole overshoot map reads the margin low.
     - minor
     - Not built yet: the datasheet map will be derived from the switched-capacitor network with feedthrough, load and buffer pole, and checked against transients at known margins.
     - pending (datasheet); testmode prints overshoot at the integrator and the pad beside stb1's margins
   * - 15
     - A reset that shorts Ci1 puts the virtual grounds at vcm, so the single transfer of the test frame runs at another input level.
     - serious
     - Reset ties the virtual grounds to vcmi and shorts the outputs together, and the cmfb holds them at vcm, so Ci1 keeps vcmi - vcm.
     - rows ``testmode_input_common_mode`` and ``testmode_step``
   * - 16
     - A clean-clone CI run ended SIGNOFF FAIL because the sine bench had not finished within its 60 minutes at tt on a loaded machine. Looser tolerances halved the time but broke the loop (43.8 dB with chgtol = 1e-13 and trtol = 20).
     - serious
     - No setting or saving was found that halves the cost with the accuracy kept, because the comparator's few femtocoulombs lose decisions once the charge tolerance is loosened further. A tenfold charge tolerance (chgtol = 1e-13) with two step guards on the comparator, bench-side sources that copy the strobe and the latch difference onto 1 pF of their own so that the step control keeps short steps through each decision, brings a period to 0.69, 0.81 and 0.79 of its cost at tt, ss_cold and ff_hot. The sine has 95 minutes, 1.5 times its 62-minute run on the extracted core in a loaded CI run. The loop bench stays exact at every corner with them. The dc bench ran its transient twice, because ngspice in batch mode reruns a deck that holds ``.meas`` lines, so its post now averages the supply currents itself (385 s at tt against 845 s), and every bench solves with KLU. The whole sine at ss_cold read 49.8 dB with the settings and 71.8 dB with the default tolerances, and a run that wrote the loop's waveforms showed why: the bit latch flipped in single long steps as ph1 rose, with both of its inputs steady, and the two DACs used different bits. A third guard, on q - qb, leaves the tt sine at 82.8 dB (extracted) and ff_hot at 81.9 dB with no flip, but one flip remained at ss_cold (73.1 dB). With reltol = 1e-4 the ss_cold sine lost no period and read 82.6 dB (schematic, 155 minutes), so the circuit holds there and the ss_cold sine is recorded with that tolerance.
     - rows ``dac_levels`` and ``loop_transfers`` (loop, with the same settings, at every corner), row ``function_tt``
   * - 17
     - Charge lost in the first integrator: transfers 0.58 and 0.77 V off the difference equation at ss_cold, about a1 times the DAC's full 1.6 V.
     - serious
     - The hold latch's stored level flipped in a long time step as ph1 closed, so the input switches stayed open and Cs1 transferred the previous DAC level. Every retiming latch holds its storage node on 30 fF.
     - rows ``dac_levels`` and ``loop_transfers`` (loop at every corner)
   * - 18
     - The rst pin cleared the bit and the second integrator but never reached rst1.
     - serious
     - rst joins int1_rst in the NOR ahead of rst1's phi1 latch.
     - loop (rst pulsed for eight periods with int1_rst held low, reset_y1_mv)
   * - 19
     - While rst1 was high, Cs1 kept sampling and the DAC kept transferring into the virtual grounds, so y1 left reset at up to 0.24 V at ss_cold.
     - serious
     - Reset forces mid through the phi1 latch and hold through the phi2 latch, and int1_hold holds the input switches open through the test frame's reset, issued a period early. OTA1's offset against the output short leaves a residual, -29.6 to +13.4 mV over the offset bench's 30 samples at tt (sigma 9.1 mV).
     - row ``reset_y1`` (settle1 at every corner), offset1 (reset_y1_mv)
   * - 20
     - The frozen stability copies biased each Ci at vcmi - vcm, while the CMFB holds the outputs up to 20 mV from vcm, so the operating-point rows missed by that difference.
     - serious
     - The frozen copy takes each Ci's voltage and cmc from the clocked run, and the bench judges the clocked run itself: virtual grounds against vcmi and outputs against vcm within 10 mV, and the cmc device in saturation with overdrive. Each OTA's cmref comes from a scaled replica of its outp half that follows the fold difference.
     - rows ``stbN_virtual_ground_cm``, ``stbN_output_cm``, ``stbN_cmc_margin`` and ``stbN_frozen_convergence`` (stb1, stb2 at every corner)
   * - 21
     - OTA1's flicker noise read 8.6 uV against 6.3 after two attempts.
     - serious
     - Top sources split into a fixed long part and a small controlled part, and an 80 um2 input pair. The common mode starts up in 7.9 periods at tt against 10.9 before.
     - row ``ota1_flicker_noise`` (noise1 at tt), stb1 (cm_startup_periods)
   * - 22
     - settle1 measured its step from after the DAC's feedthrough kick, so it read -0.611 V for a -0.501 V step at ss_cold.
     - minor
     - The step runs from the state at the end of the sampling ph1, and the bench fails unless it is a1 (u - v) within 1%.
     - row ``settle1_step`` (settle1 at every corner)
   * - 23
     - The benches fed vrefp, vrefn and vcm from ideal sources on the pins, which hides the DAC's signal-dependent charge.
     - minor
     - The harness feeds each reference through 100 ohm (``rref``). The dc density stayed at 0.625 and the tt sine read 85.99 dB against 85.5 dB before (schematic), so no on-chip decoupling was added.
     - dc and sine, with ``rref`` in the harness
   * - 24
     - The plan allowed 3 ns for a 1 mV decision at ss_cold, but the strobe lasts 1.9 ns there and about 1.5 ns where slow transistors meet low passives.
     - serious
     - The comparator has a bench of its own, with its strobe from the clock generator and its bit latch as load.
     - rows ``comparator_decision`` and ``comparator_sign`` (comparator at every corner and at the crossings)
   * - 25
     - The sizing scripts held a fixed path to the kit.
     - minor
     - They take the kit from PDK_ROOT and stop with a message when it is not set.
     - running ``make sizing`` without PDK_ROOT
   * - 26
     - The SNDR measurement took the in-band bins outside the tone's five and the two at DC as the whole band's noise. At 4096 samples that is 10 of the 16 bins, so a tone in white noise with a true in-band SNR of 72.0 dB read a median of 74.3 dB over 200 seeded draws (64.8 dB for 62.5 dB). Shaped quantization noise puts under 2% of its in-band power in those bins, so the ideal loop hardly noticed, but the white noise terms of a behavioural model were understated by about 2 dB.
     - serious
     - The band is taken as bins 1 to 16 at 4096 samples (bins 1 to 256 at 65536), and the bins under the tone and below the guard take the level of their neighbours by interpolation. A bin-count scaling was not used because it would overstate shaped noise, which falls steeply towards DC. The same 200 draws now read 72.1 and 62.6 dB. The ideal loop at -6 dBFS moved from 83.43 to 83.36 dB in bin 5 of 4096 (median of 16 start phases) and stayed at 85.02 dB in bin 37 of 65536.
     - ``tests/test_spectrum.py`` (the median of 1000 draws at 4096 samples within 0.6 dB of the true SNR, and of 500 draws at 65536 within 0.1 dB)
   * - 27
     - The controller in kit cells would add 500 to 700 MOSFETs clocked every period to each whole-circuit bench, which alone would push the sine past its time-out.
     - serious
     - The RTL runs through ngspice's d_cosim, built by Verilator, inside the modulator's netlist, with a kit buffer on each of its four outputs, so its logic costs events and no transistor steps. The routed netlist is simulated in Icarus by the rtl bench instead.
     - testmode (frame from the tm pins, with a reset and a code change in the middle of a frame), and the cost of CI in the README
   * - 28
     - The sine cannot finish inside CI. On the machine that CI now runs on, a whole-circuit period at tt costs 1.8 s of one core, 2.2 times the earlier figure for the same deck, so the sine's 4233 periods need about 130 minutes against its 110-minute time-out, and two CI runs ended with it unfinished.
     - serious
     - Magic's extraction gave OTA1 every finger as an instance of its own. The simulated netlist now carries each device's fingers as one instance with m and mult, with every wire capacitance kept, which takes a period to 0.78 of its cost with the same figures in stb1. The sine still needs about 100 minutes alone, so it runs outside CI (``make sine``) and ``function_tt`` is on ``signoff/pending``.
     - ``make sine``; the agreement of stb1's figures on both netlists (README, Layout); tests/test_merge_fingers.py
   * - 29
     - The test mode leaves the second DAC's bit in the transfer period free, and a 0 there reads about 1% more pad overshoot than a 1.
     - minor
     - None in the circuit; the documents name each figure's bit.
     - no bench; deck copies saving the DAC's selects
