Design failures
===============

Each entry is a failure met while the blocks and benches were designed, with its cause and the fix. Figures name the bench and corner that showed them. All are schematic simulations unless an entry says otherwise.

Amplifiers
----------

**No headroom for a pfet_01v8 input pair.** At vcmi = 0.6 V and 1.71 V the pair needs about 1.0 to 1.1 V of gate drive, so the tail left the saturation region at ss_cold. The input pair and the class-AB devices were moved to the lvt pfet.

**Class-A second stage too hungry for slew.** A plain common-source second stage needs about 75 uA a side at tt to slew 20 V/us at ss_cold currents, which breaks OTA1's 250 uA. The second stage became a class-AB stage with a floating pair, idling at about 22 uA a side.

**Common-mode gain margin of 8.4 dB.** The nulling zero (2.7 kohm with 2 pF, 29 MHz) flattened the common-mode loop gain above crossover. Rz was cut to 1.4 kohm and the cmc device lengthened to 4 um, which gives 24 dB (scratch loop bench, tt).

**Top current sources near triode.** At L = 0.5 they sat at 0.25 V against a 0.20 V saturation voltage, which shifted cmc from cmref by 50 to 80 mV and dropped the ff_hot gain to 53 dB. They were lengthened to 1 um and widened, which only partly cured it.

**Output common mode 60 mV low.** stb1 at tt read the first integrator's outputs at 0.834 V at the end of ph2 in a clocked run and at 0.839 V in the frozen copy. The switched-capacitor CMFB sets the output common mode to vcm plus the difference between the balanced cmc and cmref, one for one, and cmref came from a replica that carried 5.8 uA where half the balanced 9.9 uA was needed. A DC solve of OTA1 with its output common mode held at vcm gives that difference directly, and XMR0 was trimmed with it to -4, -8 and +7 mV at tt, ss_cold and ff_hot. The replica's drain sits 0.4 V above the cmc device's drain, so the spread over the corners remains.

**Output common mode off vcm by up to 20 mV over the corners.** stb1 and stb2 read their frozen outputs at vcm -3.5, -7.6 and +7.2 mV (OTA1) and -3.2, +13.3 and -19.4 mV (OTA2) at tt, ss_cold and ff_hot, and in the clocked run the virtual grounds stay near vcmi while the frozen copy moves them with the output. The rows ``stb1_operating_point`` and ``stb2_operating_point`` read up to 8.6 and 14.3 mV against 5. The cause is the replica that sets cmref: it copies the unit current of the pfet mirror, while the cmc device carries the difference between an nfet sink and half the pfet tail, mirrored through XMPD into XM9. A DC solve at ff_hot (scratch copy of stb1) gave XM9 45.8 uA at a drain-source voltage of 0.27 V against XMPD's 14.1 uA at 1.07 V, 7.5% under the width ratio, and the cmc device at 0.82 V against the replica's 1.10 V. Attempt 1, not kept: a copy of the cascode XM7 under XMPD, so that XMPD sees XM9's drain voltage, moved cmc - cmref by about -10 mV at every corner and narrowed its spread only from 15 to 13 mV (OTA1) and from 33 to 31 mV (OTA2). The spread follows the nfet-to-pfet mirror ratio, so the next attempt is a replica of the half circuit (sink, half tail, top source and their cascodes) that generates cmref from the fold difference itself. Attempt 2, the design as it stands: each OTA makes cmref with a scaled copy of its outp half (one seventh in OTA1, one half in OTA2), in which the pair, sink, top source, cmc device and diode are units of the main devices and the replica's own output drives its cmc device, so that cmref is the cmc at which the running OTA's fold difference balances. The clocked outputs now sit -3.5, -3.1 and -6.2 mV from vcm in OTA1 and -4.5, -0.5 and -4.9 mV in OTA2 at tt, ss_cold and ff_hot (stb1 and stb2 on the schematic). The operating-point rows were replaced by rows on the clocked run itself.

**Slow common-mode start-up.** With 50 fF refresh against 100 fF sense capacitors, the switched-capacitor CMFB closes only a third of its error a period. settle1 at tt showed the output common mode still at 1.056 V four periods after an operating-point start at 1.8 V. The refresh capacitors now equal the sense capacitors, so the error halves every period.

**Flicker noise 3.4 times its budget.** noise1 at tt gave 21.7 uV of flicker noise from 30 Hz to 8 kHz against 6.3 uV, with the fold sinks (XM3, XM4, 15.4/2 um, 31 um2 each) as the largest source, then the top sources (XM9, XM10) and the input pair. The attempts are listed below, all on noise1 at tt.

1. Sinks and every nfet on the ibias line lengthened from 2 to 10 um at the same W/L (XM3 and XM4 77/10 um, 770 um2 each). Flicker fell to 8.6 uV, with the top sources now the largest part (1.4 of 2.3 pV2/Hz at 30 Hz at the output) and the input pair alone worth 4.6 uV. settle1 and both margins still pass at ss_cold. This is the design as it stands.
2. Top sources and their diode lengthened from 1 to 2 um at the same W/L (XM9 and XM10 104/2 um). Flicker fell to 7.05 uV, but the gate capacitance on vbpc moved its pole under the common-mode crossover and stb1 read 44 degrees of common-mode margin at ff_hot. The change was taken back.

3. The design as it stands. Each top source is split into a fixed long device (XM9A, fourteen 20/3 um units, 28 uA) and a small device that the CMFB controls (XM9B, seven 2.5/1 um units, 7 uA), and cmref's replica follows the split. The input pair grew to seven 11.4/1.5 um units a side (80 um2), which leaves about 0.7 pF at each virtual ground. Flicker noise is 6.09 uV and thermal noise 1.82 uV (noise1 at tt). Pairs of 60/1, 90/1 and 120/1 um read 6.50, 5.61 and 5.15 uV of flicker at 62.9, 60.5 and 58.9 degrees of differential margin in scratch runs of noise1 and stb1 at tt, so 80/1.5 um was taken for a margin of at least 62 degrees at tt. The common mode now starts up in 7.9 periods after the supply ramp at tt and 8.9 at ss_cold (stb1, cm_startup_periods), against 10.9 at tt before the split.

**Common-mode latch of the frozen first integrator at ss_cold.** With the controlled top units at 2.5/2 um, stb1 at ss_cold found the frozen copy with its outputs at 1.71 V, its virtual grounds at 1.38 V and the input pair cut off, so the loop gain read below 0 dB at every frequency. Each Ci1 ties a virtual ground to its output, so a high output common mode cuts the pair off, and the sinks then need more current than the top sources in triode could give with cmc at its top (46.6 against 70 uA). A DC solve with nodesets near the normal state went to the same state. The controlled units were shortened to 1 um, which doubles what they can carry, and the operating point then lands on the normal state at every corner. The clocked runs never reached the high state.

**Transmission gates near 50 kohm at ss_cold.** stb1 at ss_cold read the clocked virtual grounds 45 mV under vcmi. The bottom plates of Cs1 were still 0.1 V from the input at the end of ph1, because a standard 4/8 um gate at mid-rail is 50 kohm at 1.71 V and -40 C (1.8 kohm at tt), and the input path holds two in series. Every integrator switch now uses lvt devices, 2.0 kohm there. settle1 at ss_cold went from 108 to 78 ns.

Integrators
-----------

**Reset short lost to the amplifier.** Reset ties the virtual grounds to vcmi and shorts the two outputs together, so the OTA runs open-loop against the short. With a 2/4 um gate across the outputs and 1/2 um gates on the virtual grounds, the transfers that go on during reset built 0.45 V across the outputs in four periods (settle1, tt). The output short was widened to 20/40 um and the virtual-ground ties to 4/8 um, which leaves 36 mV.

**Charge lost in first-integrator transfers.** In a 200-period run with the sine bench's input at ss_cold (scratch copy of the sine deck), two of 196 transfers left the first integrator 0.58 and 0.77 V from its difference equation, and the loop bench at tt lost 0.6 V in one period. The bits, selects, bottom plates and virtual grounds saved around that period showed the cause. The hold control passes a static latch that closes as ph1 falls, and in a 321 ps time step across that edge the simulated latch flipped its stored level, so hold stayed high for the next ph1, the input switches stayed open, and Cs1 transferred the previous DAC level, a1 times 1.6 V. A bench of the latch alone showed physical kicks under 40 mV. Each of the clock generator's retiming latches now holds its storage node on a 30 fF MIM capacitor. The loop bench reads no DAC level against the bit and no transfer more than 20 mV from the difference equations at tt, ss_cold and ff_hot, with the first integrator within 0.89, 1.15 and 1.96 mV of them (rows ``dac_levels`` and ``loop_transfers``).

**Reset let Cs1 keep transferring.** While rst1 was high, Cs1 kept sampling and the DAC kept transferring into virtual grounds held only by the reset ties, so at ss_cold settle1 left reset with y1 at +92 mV and growing. Reset now forces the DAC to vcm through the phi1-latched mid and holds the input switches open through hold, which the rst pin forces through the phi2 latch and int1_hold holds through the test frame's reset. y1 leaves reset within 0.0001 mV at every corner (row ``reset_y1``, settle1).

**The rst pin left the first integrator running.** rst cleared the bit and the second integrator, and only int1_rst reached rst1. rst now reaches rst1 through the NOR ahead of the phi1 latch. The loop bench pulses rst for eight periods with int1_rst held low, after which y1 reads 0.54, 2.9 and 0.10 mV at tt, ss_cold and ff_hot. The second integrator keeps 54 to 57 mV at tt and ss_cold, because its OTA runs open-loop against the output short with its compensation still charged.

**Sine at ss_cold under the 76 dB of function_tt: the bit latch flipped in one time step.** ``make sine-corners`` read 49.8 dB at ss_cold and 84.6 dB at ff_hot (schematic, 2026-12-26, chgtol = 1e-13 with the strobe and latch guards), and a copy of the sine deck with the default tolerances read 71.8 dB at ss_cold. The cause was found with copies of the sine deck that also write the loop bench's waveforms, judged by the loop bench's post over all 4222 periods. With the default tolerances at ss_cold (schematic) seven periods had the bit change between strobes, six of them with the second DAC on the other level, so y2 left its difference equation by 0.40 V each time (b2 times the 1.6 V step), while y1 stayed within 1.2 mV. Each change came 242 to 246 ns after ph2 rose, as ph1 rose. The same deck at tt had none and read 85.7 dB. A 195-period copy at ss_cold reproduced the first one (period 189) with the comparator's nodes saved: in one 2.2 ns step just before ph1 rose, q and qb went from the rails to 0.63 and 0.88 V while setb and resetb stayed at 1.71 V, so nothing drove the latch, and it settled back after a 1 ns glitch on bs. The latch's nodes hold a few femtocoulombs, and the step control's tolerance grows with the current of the jump itself, so the charge tolerance alone does not reject such a step. In that copy the flip did not occur with a 1 pF guard on q - qb (default tolerances, or chgtol = 1e-13 with the other guards), with the maximum step cut to period/200, or with reltol = 1e-4, the last two at 1.8 and 3 times the points. In the ideal loop's difference equations (a scratch script) with the sine bench's input, one such flip in the record gives 73.0 to 83.0 dB depending on the period it falls in (median 78.2 dB over 80 periods), so one flip is enough to miss 76 dB. The decks now carry the q - qb guard as well (``Eguard_bit``). The whole sine with it read 82.8 dB at tt (extracted core) and 81.9 dB at ff_hot (schematic) with no period lost at either, and 73.1 dB at ss_cold (schematic), where one flip remained, in period 1593, again as ph1 rose. The loop bench with it loses nothing at tt, ss_cold or ff_hot. With the largest step cut from period/20 to period/100 besides the bench's settings and the bit guard, the ss_cold sine did worse (five flips, 70.9 dB, 0.79 million points). A run with reltol = 1e-4, the default charge tolerance and no guards (the same kind of copy, schematic, 2.25 million points and 155 minutes of one core), lost no period in the record (y1 within 1.1 mV and y2 within 3.2 mV of their equations) and read 82.6 dB at ss_cold. So the circuit holds 76 dB at ss_cold, and the shortfall was the simulator's. The benches keep their settings, under which the tt sine lost no period in its whole record, and the ss_cold sine is recorded with the tighter tolerance.

Bias
----

**Start-up held ss_cold in a low-current state.** The injection device ran from the pfet gate line to the nfet gate line. At ss_cold the running core has its nfet gate above its pfet gate, so with the injector on both nodes sat near 0.58 V and the outputs gave 0.85 uA. The injector now pulls the pfet gate line to vss.

**Replica shifted the vcmi tap by 40 mV.** The replica's source and sink were half-width copies of the core units and did not carry matched currents. They became full-size copies.

**Start-up branch kept drawing current.** With its gates on vss the pull-up drew 0.2 to 0.36 uA once running. Its gates moved to the nfet bias node, which cut this to 3 to 69 nA over the corners.

Comparator and clock generator
------------------------------

**Hysteresis from the bit latch.** Driven directly from the StrongARM outputs, the NAND latch loaded them unequally as the stored bit changed, and a -1 mV input never flipped q. A two-inverter buffer on each side brought hysteresis below the 0.25 mV step of the test at every corner.

**Comparator decisions lost at the clock edges.** The first whole-circuit sine runs at tt read 46.5 dB (trapezoidal integration) and 56.3 dB (Gear), against 76. A 68-period run at a DC input of 0.1 V (tt, scratch copy of the sine deck) compared each period's integrator states with the loop's difference equations. The first integrator followed them to 0.1 mV, but in some periods the second integrator's DAC had used the other bit. The strobe then stayed high from ph1d falling until ph1 rose, so the regenerated StrongARM sat through the busy edges of the clock generator, and at such an edge the simulated latch swapped sides within one time step, with the strobe unchanged, and the bit latch followed. A swap after the first DAC had used the bit gave the two integrators different bits, an unshaped error that raised the in-band floor to about -62 dB a bin. The comparator alone, with a static ±77 mV input, decided correctly every period. The attempts, each on the scratch runs at tt:

1. Gear integration in place of the trapezoidal rule, whose ringing also regenerated the latch the wrong way for inputs of 30 to 50 mV: 4 periods of 58 still used a swapped bit (0.72 s a period without device bypass, 2 of 58 and 0.53 s with it).
2. A charge tolerance of 1e-16 with Gear and bypass: no swapped bit in 58 periods, at 2.3 times the time, and swaps again once the strobe changed.
3. Strobe high only in the gap between ph1d falling and ph2 rising (clk low): every swap came before any DAC used the bit, so the loop stayed consistent, but the swaps, now at the end of the gap, still turned 5 of 60 decisions with Gear; with the trapezoidal rule and the sine bench's input the states grew to twice their ideal range, and a full sine run read 71.1 dB.
4. The design as it stands: the strobe is a pulse from ph1d falling until an RC copy of ph1db rises (1.1, 1.4 and 1.9 ns at ff_hot, tt and ss_cold), after which the bit latch holds the decision and the StrongARM is back in precharge, a state with one solution, before any later edge. A 200-period run with the sine bench's input and Gear integration decided 1 of 197 periods against the sign of y2 (at -8 mV) at tt and none at ss_cold or ff_hot, with the second integrator within 4 mV of its difference equation.

The dc and sine benches use Gear integration with KLU and device bypass.

**Non-overlap and window out of balance.** The first RC sizing (gap l = 100, lag l = 20) gave an ff_hot gap of 10.85 ns but only 218.7 ns of ss_cold window and 0.83 ns of ph1d lag at ff_hot. Gap l = 85 and lag l = 40 give 9.38 ns, at least 1.46 ns and 218.5 ns.

Simulator settings
------------------

The dc, sine and loop benches run Gear integration with KLU and device bypass. With the default tolerances the 256-period loop bench at tt takes about 238 time points a period, 27% of them rejected, and 198 s of one core on a busy machine. Looser settings were tried on scratch copies of the loop deck to halve that, and each was judged by the integrator states against the difference equations, the DAC levels and the decisions against the sign of y2. The decks now run ten times the default charge tolerance with step guards on the comparator, which keeps the loop bench as exact as before at every corner for 0.7 to 0.8 of the time. Every setting that came closer to half failed in one of the ways below.

**Decisions lost with a looser charge or truncation tolerance.** With chgtol = 1e-13 a 48-period run at tt took 103 points a period and decided 4 of 31 periods against y2, once at 405 mV. The StrongARM's nodes hold a few fC, so the charge tolerance stops limiting the step there, and the strobe and the whole regeneration fell into one or two steps of about 0.8 ns. trtol = 20 failed the same way (5 of 31, up to 96 mV) and left 51 mV on y1 after the reset instead of 2.5 mV. chgtol = 3e-14 still lost one decision in 31, at 16 mV, for 0.77 of the time.

**Step guards on the comparator.** A controlled source that copies the strobe, or outp minus outn, onto a capacitor of its own gives the truncation check a charge to watch without loading the circuit. With chgtol = 1e-13 and 1 pF guards on both, the loop bench at tt, ss_cold and ff_hot decided two periods against y2, both within 1.1 mV of zero, and this is the setting the decks use. With chgtol = 3e-13 the same guards lost no decision at tt in 0.54 of the time, while a 100 fF strobe guard lost 7 of 235 at up to 43 mV, and the whole sine bench with it read 46.7 dB at tt against 86.0 dB with the default tolerances. With chgtol = 1e-12, trtol = 14 and guards that saturate at 0.1 V, the loop was exact at tt and ff_hot in 0.37 to 0.41 of the time. A guard only shortens the step when the check sees its charge, though, and with the larger charge tolerance a linear guard let the strobe rise inside one step of 0.6 ns at ss_cold, and 8 decisions went against y2 (up to 42 mV). reltol = 2e-3 with guards lost a decision at 12 mV.

**Bit latch flipped between strobes at ss_cold.** Four guarded settings looser than chgtol = 1e-13 were run at ss_cold, and all failed there in the same way. The comparator's NAND latch changed state with no strobe, in steps of 2 to 8 ns while ph1, ph1d or ph2d rose and the DAC selects switched, so the two DACs used different bits. With chgtol = 1e-12 and trtol = 14 two transfers left y2 401 mV from its equation, and with chgtol = 3e-13 the loop went into overload with y2 at 1.65 V. A 1 pF guard on q minus qb did not stop it (two flips). 30 fF on q and qb, as on the clock generator's latches, cut the comparator bench's set margin at ss_cold from 1.07 to 0.44 ns and was not kept. With the default tolerances, and with chgtol = 1e-13 and the guards, the loop bench at ss_cold loses no transfer in 235 periods.

**Hold latch flipped in one long step of the test frame.** The testmode bench on the extracted OTA1 at ss_cold read a step of 0.006 mV and one retimed edge inside a phase. Saving the hold chain showed one 7.7 ns time step that spanned ph1's rising edge, in which hold1 rose, as it should, and the phi2 latch that makes hold, closed at the time, came out on its other state. The input switches then stayed open in the sampling period. The 30 fF on the storage node does not help against a step that long, because its companion conductance is only a few uS. The testmode deck now limits its steps to about 1 ns (period/500), and the same run reads a 100.1 mV step.

**Test-step overshoot with Gear integration.** The testmode bench runs the trapezoidal rule at default tolerances, and before the first OTA was redesigned it read 5.49% at the pads at tt. With the whole-circuit options (Gear, KLU, bypass) it read 9.23%, and 8.12% without bypass, where reltol = 1e-4 gives 5.11% (trapezoidal) and 5.66% (Gear). The testmode bench therefore keeps its own settings.

Benches
-------

**Frozen network off its operating point.** With 1 Tohm bias paths the noise bench put the virtual grounds far from vcmi, because ngspice's junction gmin (1e-12 S) was as large as the bias conductance. The noise bench uses 10 Gohm, whose pole (about 4 Hz with Ci1) lies below the band.

**Gigaohm resistors add noise.** A 1 Gohm resistor across Ci1 injects about 1.6 uV/rtHz at 100 Hz into the virtual ground. The frozen network's DC paths are noiseless conductances (G elements) instead.

**Reset released before the supply was up.** The stability decks released reset after four periods, before the end of the 2 us ramp and before the bias had started at ss_cold. The CMFB had not brought the shorted outputs to vcm, so Ci1 left reset with the wrong charge and the virtual grounds relaxed back over tens of periods. The decks now hold reset for sixteen periods. In the same way the test-mode frame began two periods after power-up, and its virtual grounds read 17 mV off vcmi in the measured transfer. The testmode bench now lets the modulator convert for sixteen periods before the frame, as a tester does.

**Gate leakage through the bias paths.** With 1 Gohm paths the frozen virtual grounds of stb1 sat 2.6 mV above the value the paths set, from a few pA of input-pair gate current. The paths are 100 Mohm (a 400 Hz pole on 4 pF), and 1 Gohm is the second value for the margin shift.

**Comparator decisions lost to the time step.** The comparator bench at tt with Gear integration and default tolerances took about 18 time points in each 1.4 ns strobe. The bit latch then set about 0.9 ns after the strobe rose instead of 0.52 ns, and 15 of 30 decisions of 1 mV went the wrong way or left the latch where it was. With reltol = 1e-4 and trtol = 1 the bench takes about 130 points a strobe and decides all 30, within 5 ps of the set time that reltol = 1e-5 with trtol = 0.5 gives.

**settle1 measured from the feedthrough kick.** The step window began at ph2d rising, after the DAC's step had kicked the output the wrong way, so step_v read -0.611 V at ss_cold for a -0.501 V step. The step is now measured from the state at the end of the sampling ph1. The first run with it found that the integrator bench tied rst to int1_rst, so the new hold forcing kept the input switches open in the sampling period and the step read -0.400 V, a1 (0 - v). The bench now releases rst and int1_hold a period before int1_rst, as the controller will, and reads the step within 0.23% of a1 (u - v) at every corner (row ``settle1_step``).

**Frozen copy moved by the clocked copy's references.** With the bench references fed through 100 ohm, the clocked modulator's DAC charge moved the shared reference nodes, and the frozen copy's AC analysis and operating point followed them (stb1 at tt read its closed-loop step with 1.2 of overshoot and 38 mV between the copies). The frozen copy now has references of its own.

**The dc bench ran its transient twice.** The dc bench took 15 to 17 minutes a corner in CI, 1.8 s a period against the sine's 0.8. Its log held two transient solutions: ngspice in batch mode runs a deck's analysis once more after the control section when the deck holds ``.meas`` lines, and the dc deck measured the supplies' average currents that way. Copies of the deck at tt on the extracted core, run side by side, took 845 s as it was and 464 s without its ``.meas`` lines, while a copy of the sine deck cut to the same 521 periods took 440 s. The deck now writes the four supply currents on the run's own points and the post averages them over the same window. The run at tt took 385 s and read the same density (0.623047) and power (0.729211 mW) as the last CI run (extracted core).

**Noise referred through the wrong gain.** Referred to the reference input of the frozen network, OTA noise was scaled by the continuous-time noise gain, about 3.2. In the switched-capacitor integrator a slow OTA input error enters with a gain of 1, like an offset, so the bench refers the output noise to the OTA's own input through the measured feedback factor.

Behavioural model
-----------------

**Comparator trip points lost to the time step.** The first characterisation deck ran the comparator on a staircase with the whole-circuit settings (Gear, KLU, default tolerances) and decided inputs between -10 and +10 mV at random at tt (1 mV steps). With the comparator bench's reltol = 1e-4 and trtol = 1 it trips between -0.1 and +0.1 mV on the way up and down, so the deck now uses those settings, on a staircase of six levels 0.2 mV apart to keep it short (about a minute at tt).

**Noise analysis after the AC sweeps.** In the frozen integrator deck a noise analysis placed after the loop-gain sweeps stopped with "too many iterations without convergence" at tt, although the operating point of the sweeps had converged. Run first, right after the deck loads, it converges at every corner.

**Slew rate read from the break's kick.** A 1 V step in the series source at OTA1's output first kicks the output by 0.7 V through the Miller capacitors, which then returns within 2 ns. Timed between its first crossings of 20% and 60% the step read 744 V/us. The slope is now taken between the last crossings of 30% and 70%, where the output slews, and reads 28.5 V/us at tt on the extracted OTA1 (the linear response at the 14.6 MHz crossover would need 64 V/us for that step).

**DC sweep with gmin stepping at every point.** The servoed DC sweep of OTA1 with the bias block took five minutes at 5 mV steps, because ngspice fell back to gmin stepping at each of its 521 points. The model needs the gain only against the output level, so the sweep takes fifteen points over ±1.4 V and reads the secant gain of each segment (77.0 dB at the middle, 73.8 dB at 1.3 V at tt).

**Whole-circuit run cut at ten minutes.** The agreement bench's first runs stopped at the ten minutes that each block simulation is allowed, before the 521 periods of the whole circuit were done. The whole-circuit deck has 45 minutes of its own.

Test-mode controller
--------------------

**Two clock edges for one.** The first testmode run with the controller in d_cosim started the frame a period early and held int1_rst for seven periods instead of eight (tt, extracted core). Its input bridge had thresholds at 0.45 and 0.55 of the supply, and between them it passes an unknown. Verilog takes 0 to x and then x to 1 as two rising edges, so whenever the solver put a time point inside that 0.2 ns band the controller counted a clock twice. A bare d_cosim deck with steps of 0.02 ns reproduced it (the frame began two periods early and lasted four), and with one threshold at half the supply it keeps the RTL's timing at any step. The bridge now has that one threshold.

**No overshoot map at ss_cold.** The datasheet's map fits a small-signal network of the first integrator's transfer to stb1's crossover and margin and to the testmode run's pad overshoot at each corner. At ss_cold no output resistance brought the network below 6.6% at the pad at stb1's 62.0 degrees, where the testmode run shows 2.0% (extracted core). The attempts, each on the network alone:

1. Each corner's own switch resistance in series with Cs1, from DC runs of the lvt transmission gate (820, 2240 and 565 ohm at tt, ss_cold and ff_hot, 2026-12-26) in place of 500 ohm everywhere. The network's output then crosses its final value 33.0 ns after the plate switches, against 34 ns in the testmode run, but the least pad overshoot is still 4.8%. This is kept. The Cc-scaled copies that check the tt map read within 0.6 degrees of it, but the bit that the second DAC held in their transfer periods was not recorded, and the two bits lie about 0.9 degrees apart on that map.
2. Plate capacitances from an AC run at ss_cold (96 fF at the bottom plate, 32 fF at the top): 4.81%.
3. A pole-zero doublet in the OTA at 2, 5 and 10 MHz: 5.0 to 6.1%.

The datasheet gives no ss_cold column, and the item is on ``signoff/pending``.

Cost of CI
----------

**Sine past its time-out in CI.** With the agreement bench in CI, its three whole-circuit records ran beside the dc runs and the sine, and every one of them took about twice its time alone (dc at tt, 25 minutes against 10.2). The sine at tt ran past its 95-minute time-out and CI used 386.7 core-minutes (run 6 of 3919e3e). The agreement bench was moved out of CI (``make agreement``), and the sine was given 110 minutes. In run 7 (e8476ca) every other bench was done 34 minutes in, but the sine had used 61 minutes of one core at 65 minutes and was still running, and the landing run of 38f51ab ended after 117 minutes with the sine past its 110.

**A whole-circuit period costs twice what it did.** A copy of the sine deck cut to 521 periods took 957 s at tt on the extracted core (2026-12-26, with up to five runs on the machine), 1.8 s a period, where the same copy had taken 440 s before the controller (see The dc bench ran its transient twice). Without the controller's d_cosim it took 894 s, and without the bit guard 924 s, so neither explains the difference. One offset sample took 57 s against 26 s before, with the same deck and netlist, so the machine itself now runs these decks about 2.2 times slower, and the sine's 4233 periods need about 130 minutes of one core. Of the 122 accepted time points of a period (a 40-period copy, merged netlist), 69 fall in the 36 ns after clk falls, where the strobe and latch guards hold the comparator's decision in short steps, 29 in the 36 ns after clk rises, and about 24 in the quiet rest of the period, where the largest step (period/20) sets them. About a quarter of the points tried are rejected. Two changes followed, and the sine now runs outside CI (``make sine``) with its row on ``signoff/pending``.

1. The extracted OTA1 had every finger as its own instance (191, against 59 in the schematic), and device evaluation is about 70% of the time. ``make extract`` merges the fingers of each device into one instance with m and mult, which keeps the circuit, and the 521-period copy took 743 s, 0.78 of its time. stb1 at tt reads the same figures to the digits printed.
2. With the merged netlist the planted fault ``ota1_pair_one_unit`` stopped the model bench at tt instead of failing its row: the servoed DC sweep of the faulted OTA1 ended with the output at +1.4 V and the input 29 mV the other way, and the model refused a transfer that is not monotonic. Segments that turn back past the swing are now left out of the gain table, and only a transfer that turns back next to zero is refused. The fault then reads 78.9 dB at tt and 78.5 dB at ff_hot (model, scratch copy of the project).

**CI over its 150 core-minutes.** Each attempt below is a clean-clone run of ``.ci/run``.

1. The agreement bench out of CI (run 7 of e8476ca): not measured, because the run did not finish.
2. OTA1's fingers merged, the sine out of CI and the offset bench on Gear integration with device bypass (run 8 of 3c3672d, the sine running beside it on one core): 168.4 core-minutes and 30.5 minutes, SIGNOFF OPEN with only the two rows that run outside CI open. Its eight runs side by side each took about 1.6 times their time alone (dc, 20 minutes a corner against about 12.4).
3. The same with four simulations at a time instead of eight (run 9 of d68a71b, the sine again beside it): 134.2 core-minutes and 38.2 minutes, the same figures. This is the setting CI keeps, and run 10 of 97da3c8, alone on the machine, took 127.9 core-minutes and 36.9 minutes.

Layout
------

**Strap contacts too close to the ring's.** The tap strap under each supply track ran its contacts to 0.1 um inside the ring, 0.16 um from the contacts of the ring's side (licon.2 asks 0.17 um). Whether it failed depended on where the centred contact rows happened to fall, so it only showed once OTA1's rows changed width. The strap's contacts now stop 0.25 um inside the ring.

**Metal1 notch at a 0.35 um gate.** At L = 0.35 um the gate bar's contact lands 0.34 um from the strip beside it, so the two met1 stubs leave 0.11 um between them (met1.2 asks 0.14 um). This holds for a diode too, where both stubs are one net and the script's own spacing check does not see it. The gate bars of XMB6, XM7, XM8 and XR7 leave past the outer end of their diffusions.

**NPC short of the gate bars' contacts.** The NPC over each gate contact bar reached 0.02 um past the bar's ends, and the end contacts sit 0.05 to 0.075 um in from them, so NPC enclosed them by only 0.07 to 0.095 um (licon.15 asks 0.1 um): 24 contacts in OTA1 and 16 in the CMFB. The kit's sky130A_mr.drc deck has no licon.15 and Magic's rules as the sign-off runs them did not report these contacts; the kit's sky130A.lydrc deck with its front-end rules turned on does. NPC now reaches 0.05 um past the bar's ends, and where the NPC of two bars on one side of a diffusion would then come within 0.27 um of each other (npc.2), the gap between them is filled.

**Metal3 beside a MIM capacitor.** The rgn trunk of the replica's Miller capacitor passed 1.03 um from the load capacitor's plate, and capm.11 keeps unrelated metal3 1.34 um from a MIM. The Miller capacitor was moved left so that the trunk clears the load by 1.73 um.
