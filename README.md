# cellsense-modulator

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for a bridge-sensor readout chip, on SkyWater SKY130 1.8 V devices (sky130A). It converts ±0.8 V differential at a 2.048 MHz clock into a bitstream, and is specified for 80 dB peak SNDR in an 8 kHz band (OSR 128). A test mode lets a production tester screen the first integrator's stability through a buffer onto the pads.

```
          1 kohm                 y1                      y2
 inp ──/\/\──┐  ┌────────────┐       ┌────────────┐       ┌────────────┐
             ├──┤ integrator1├──┬────┤ integrator2├───────┤ comparator ├──┬── bs
 inn ──/\/\──┘  │ a1 = 0.5   │  │    │ a2 = 0.5   │       │ StrongARM  │  │
                │ ota1, cmfb │  │    │ b2 = 0.25  │       └────────────┘  │
                └─────▲──────┘  │    │ ota2, cmfb │                       │
                      │ DAC1    │    └─────▲──────┘                       │
                      │         │          │ DAC2                         │
                ┌─────┴─────────┴──────────┴──────────┐                   │
 clk ───────────┤ clockgen: phases, strobe, selects,  │◄──────────────────┘
 rst, tm ───────┤ retiming latches                    │
                └─────────────────────────────────────┘
 bias: constant-gm reference, ib1 ib2 ibuf, vcmi         buffer: y1 onto tp, tn in test mode
```

The loop is the CIFB form with NTF = (1 - z^-1)^2:

    y1(n) = y1(n-1) + a1 (u(n) - v(n-1))
    y2(n) = y2(n-1) + a2 y1(n) - b2 v(n-1)
    v(n)  = sgn y2(n)

The first integrator samples the input on 2 pF capacitors (Cs1, cap_mim_m3_1) in ph1 and integrates onto 4 pF in ph2 with the DAC sharing Cs1. The second integrator samples y1 in the same ph2 and integrates in the next ph1. Both OTAs are folded-cascode with a class-AB second stage, Miller capacitors and nulling resistors, and their virtual grounds sit at vcmi (about vdd/3) so that the lvt pfet input pair keeps its tail headroom at 1.71 V and -40 C.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | one supply |
| inp, inn | input | ±0.8 V differential around vcm | from a 1 kohm source in each leg |
| vrefp, vrefn, vcm | input | 1.3, 0.5, 0.9 V | bench references |
| clk | input | 2.048 MHz | edges of about 1 ns |
| rst | input | logic | high clears both integrators and the bit |
| tm0, tm1 | input | logic | test mode (tm1 tm0): 00 normal, 01 integrator step, 10 and 11 normal (reserved) |
| bs | output | logic | bitstream, 1 for a positive input |
| tp, tn | output | in test mode, y1's common mode less the follower's gate-source voltage, which moves with process and temperature (the step is read as tp - tn); vdd otherwise | first integrator through the test buffer, 10 pF pad load each |

## Results

The results come from CI run 9 (`make test`, which runs `signoff run` on both configurations) on a clean clone of commit d68a71b on 2026-12-26. Two rows run outside CI on the same circuits: function_tt comes from `make sine` and model_agreement from `make agreement` (2026-12-26), and both are on `signoff/pending` for that reason. In these runs OTA1 and the CMFB are simulated from their extracted layouts (capacitance only, each device's fingers merged into one instance) and every other block from its schematic, so the column "Source" says extracted wherever a bench holds the first integrator. The datasheet's results table is generated from the same runs. A dash means the row is judged at tt only. Rows that are not built yet are on `signoff/pending`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|---|
| sndr | lowest SNDR of four tones at -6 dBFS, 65536 samples (dB) | ≥ 80 | 81.4 | 82.1 | 80.3 | model | model, extracted OTA1 and CMFB |
| dynamic_range (stretch) | noise floor at -60 to -40 dBFS below full scale (dB) | ≥ 90 | 86.9 | 87.1 | 87.0 | model | model, extracted OTA1 and CMFB |
| model_agreement (pending, outside CI) | bit density at 0.25 FS, model against transistors, 512 periods | ≤ 0.01 | 0.0039 | 0.0039 | 0 | agreement (`make agreement`) | model and extracted core |
| function_tt (pending, outside CI) | SNDR at -6 dBFS, 4096 samples (dB) | ≥ 76 | 79.3 | – | – | sine (`make sine`) | extracted |
| function | bit density at 0.25 FS | 0.615 to 0.635 | 0.623 | 0.623 | 0.625 | dc | extracted |
| power | total power (mW) | ≤ 1.0 | 0.729 | (0.471) | (1.089) | dc | extracted |
| offset | input offset, mean ± 3 sigma of 30 samples (mV) | ±12 | -3.75 to +4.78 | – | – | offset1 | extracted |
| phase_margin_dm | first integrator, differential (deg) | ≥ 55 | 61.2 | 62.0 | 60.6 | stb1 | extracted |
| phase_margin_cm | first integrator, common mode (deg) | ≥ 55 | 78.0 | 74.1 | 78.0 | stb1 | extracted |
| gain_margin_dm | first integrator, differential (dB) | ≥ 10 | 17.4 | 16.5 | 16.3 | stb1 | extracted |
| gain_margin_cm | first integrator, common mode (dB) | ≥ 10 | 26.8 | 27.6 | 28.9 | stb1 | extracted |
| stb1_virtual_ground_cm | clocked virtual grounds against vcmi (mV) | ±10 | 0.98 | 0.39 | 0.25 | stb1 | extracted |
| stb1_output_cm | clocked outputs against vcm (mV) | ±10 | -1.35 | -0.23 | -4.13 | stb1 | extracted |
| stb1_cmc_margin | cmc device's least of saturation and overdrive margin (mV) | ≥ 0 | 182 | 136 | 223 | stb1 | extracted |
| stb1_frozen_convergence | frozen against clocked common modes (mV) | ≤ 2 | 0.54 | 0.81 | 0.30 | stb1 | extracted |
| settling | 0.05% of the clocked step (ns) | ≤ 200 | 81.8 | 100.4 | 70.4 | settle1 | extracted |
| settle1_step | step against a1 (u - v) (%) | ±1 | -0.10 | +0.07 | -0.30 | settle1 | extracted |
| reset_y1 | first integrator at the end of reset (mV) | ≤ 10 | 0.31 | 0.33 | 0.31 | settle1 | extracted |
| test_overshoot (stretch) | pad overshoot of the test step, with a 1 in the transfer period at tt and ff_hot and a 0 at ss_cold (%) | ≤ 12 | 7.51 | 2.52 | 10.2 | testmode | extracted |
| testmode_step | test step at the integrator (mV) | 90 to 110 | 99.97 | 100.15 | 99.78 | testmode | extracted |
| testmode_input_common_mode | virtual grounds against vcmi in the step (mV) | ±10 | 0.64 | 1.91 | 0.56 | testmode | extracted |
| control_retiming | retimed edges inside a phase they gate | 0 | 0 | 0 | 0 | testmode | extracted |
| dac_levels | periods with a DAC level other than the bit, of 235 checked | 0 | 0 | 0 | 0 | loop | extracted |
| loop_transfers | periods more than 20 mV off the difference equations | 0 | 0 | 0 | 0 | loop | extracted |
| logic_bench | testbench failures, RTL and routed netlist (11,304 checks each) | 0 | 0 | – | – | rtl | RTL and routed netlist |
| logic_reset | outputs unknown after reset | 0 | 0 | – | – | rtl | RTL and routed netlist |
| route_violations | router violations in the routed controller | 0 | 0 | – | – | flow | sky130hd, stock flow |
| setup_slack_slow, hold_slack_slow | slow Liberty (ss, 100 C, 1.60 V), 5% derate (ns) | ≥ 0 | 18.87, 0.238 | – | – | flow | sky130hd, stock flow |
| setup_slack_fast, hold_slack_fast | fast Liberty (ff, -40 C, 1.95 V), 5% derate (ns) | ≥ 0 | 19.61, 0.127 | – | – | flow | sky130hd, stock flow |
| ota1_thermal_noise | 30 Hz to 8 kHz, input-referred (uV rms) | ≤ 6.3 | 1.80 | – | – | noise1 | extracted |
| ota1_flicker_noise | 30 Hz to 8 kHz, input-referred (uV rms) | ≤ 6.3 | 6.02 | – | – | noise1 | extracted |
| phase_margin_dm_2 | second integrator, differential (deg) | ≥ 55 | 71.8 | 75.7 | 71.3 | stb2 | schematic OTA2, extracted CMFB |
| phase_margin_cm_2 | second integrator, common mode (deg) | ≥ 55 | 76.9 | 78.7 | 75.7 | stb2 | schematic OTA2, extracted CMFB |
| gain_margin_dm_2 | second integrator, differential (dB) | ≥ 10 | 22.1 | 17.9 | 23.0 | stb2 | schematic OTA2, extracted CMFB |
| gain_margin_cm_2 | second integrator, common mode (dB) | ≥ 10 | 24.7 | 22.5 | 27.0 | stb2 | schematic OTA2, extracted CMFB |
| stb2_virtual_ground_cm | clocked virtual grounds against vcmi (mV) | ±10 | 0.82 | 0.84 | 2.50 | stb2 | schematic OTA2, extracted CMFB |
| stb2_output_cm | clocked outputs against vcm (mV) | ±10 | -2.82 | +2.24 | -2.76 | stb2 | schematic OTA2, extracted CMFB |
| stb2_cmc_margin | cmc device's least margin (mV) | ≥ 0 | 361 | 268 | 434 | stb2 | schematic OTA2, extracted CMFB |
| stb2_frozen_convergence | frozen against clocked common modes (mV) | ≤ 2 | 0.29 | 0.23 | 0.16 | stb2 | schematic OTA2, extracted CMFB |
| bias_startup | settle_us after a 2 us ramp / 200 us ramp | 0 to 20 | 0.65 / 0 | 0.97 / 0 | 0.29 / 0 | startup | schematic |
| bias_running_current | ib1 of the steady copy (uA) | 5 to 20 | 9.87 | 6.92 | 13.7 | startup | schematic |
| comparator_decision | strobe width less bit-latch set time, 1 mV input (ns) | ≥ 0 | 0.927 | 1.07 | 0.753 | comparator | schematic |
| comparator_sign | wrong decisions of 30, 1 mV alternating and after 0.5 V | 0 | 0 | 0 | 0 | comparator | schematic |

Power is judged at tt only; the other corners are shown in brackets. The test step's pad overshoot depends on the bit that the second DAC holds in the transfer period, which the test mode does not set. Copies of the testmode deck that also save the DAC's selects, run on the same circuits on 2026-12-27, read the same pad overshoots as run 9 to the digits shown, with a 1 there at tt and ff_hot and a 0 at ss_cold. With the frame entered one period later the tt copy holds a 0 and reads 8.46%. The margin shifts from 0.1 to 1 Gohm of bias resistance stay below 0.2 degrees in every case (rows `stb1_phase_shift_*`, `stb2_phase_shift_*`). The output common mode of the first integrator starts up within 7.9, 10.9 and 7.9 periods of the end of the supply ramp at tt, ss_cold and ff_hot (stb1, cm_startup_periods, extracted), against 10.9 periods at tt before the top sources were split (schematic).

The first integrator's rows on the schematic, from `signoff sim signoff/modulator.toml BENCH --corner CORNER --schematic` on 2026-12-25 and 2026-12-26, stand beside the extracted ones above as follows.

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | Bench |
|---|---|---|---|---|---|---|---|
| differential phase margin (deg) | 62.9 | 61.2 | 64.4 | 62.0 | 61.9 | 60.6 | stb1 |
| common-mode phase margin (deg) | 80.2 | 78.0 | 77.4 | 74.1 | 80.0 | 78.0 | stb1 |
| differential gain margin (dB) | 18.8 | 17.4 | 18.5 | 16.5 | 17.3 | 16.3 | stb1 |
| common-mode gain margin (dB) | 26.5 | 26.8 | 27.3 | 27.6 | 29.2 | 28.9 | stb1 |
| settling to 0.05% (ns) | 74.9 | 81.9 | 78.8 | 100.4 | 73.2 | 70.4 | settle1 |
| step against a1 (u - v) (%) | -0.04 | -0.10 | +0.14 | +0.07 | -0.23 | -0.30 | settle1 |
| first integrator at the end of reset (mV) | 0.00002 | 0.31 | 0.00005 | 0.33 | 0.00003 | 0.31 | settle1 |
| pad overshoot of the test step, bit in the transfer period not recorded (%) | 7.60 | 8.45 | 2.78 | 2.97 | 10.25 | 11.2 | testmode |
| test step at the integrator (mV) | 99.96 | 99.97 | 100.14 | 100.15 | 99.76 | 99.78 | testmode |

The comparator bench at the five crossings of `sweeps/crossings.toml` leaves at least 0.15 ns, at ss_cold_rclow, where low passives shorten the strobe to 1.00 ns while the latch still needs 0.85 ns. Every block's shortest bench at the crossings is tabled in the corners document (Corners and crossings), with the corner offset runs.

### Corner sines

`make sine-corners` runs the sine bench once at ss_cold and once at ff_hot on the schematic, outside CI, with the bench's settings (Gear, KLU, bypass, chgtol = 1e-13 and the three step guards). The figures below come from copies of the sine deck that also write the loop bench's waveforms, judged by the loop bench's post over all 4222 periods (2026-12-26).

| Corner | Source | Settings | SNDR (dB) | periods with the bit changed between strobes | decisions against y2 |
|---|---|---|---|---|---|
| tt | extracted core | the bench's | 82.8 | 0 | 3 |
| ss_cold | schematic | reltol = 1e-4, default charge tolerance, no guards | 82.6 | 0 | 2 |
| ff_hot | schematic | the bench's | 81.9 | 0 | 17 |
| ss_cold | schematic | the bench's | 73.1 | 1 | 6 |

With the bench's settings the ss_cold sine loses one period to a flip of the comparator's bit latch between strobes (period 1593, as ph1 rose), after which the two DACs used different bits. A copy that saved the comparator's nodes around an earlier flip of the same kind showed it to be numerical: q and qb left the rails in one 2.2 ns step while both latch inputs stayed at the supply. With reltol = 1e-4 the same corner loses nothing and reads 82.6 dB, but the run takes 155 minutes of one core, so `make sine-corners` keeps the bench's settings and its ss_cold figure is not to be trusted (Design failures, Integrators).

### Behavioural model

The specification's SNDR is carried by a Python model of the loop (`model/modulator.py`), because a 4096-sample transistor spectrum scatters by about 3 dB and a longer one takes hours. Each period runs the difference equations of both integrators as the circuit builds them:

- charge conservation at each virtual ground with the OTA's DC gain at its present output (a table from a servoed DC sweep), the capacitor ratios and the virtual ground's other capacitance (from the measured feedback factor),
- settling in the integration phase, slewing at the measured slew rate first and then with the time constant of the loop-gain crossover, over the measured phase width,
- clipping at each OTA's output swing,
- kT/C of Cs1, Cs2 and Cd2 at the corner's temperature (2 kT/C differential, twice a period),
- capacitor mismatch, from the kit's own mismatch model drawn with the run's seed at the drawn sizes,
- the comparator's offset and hysteresis from its trip points on a staircase,
- OTA1 and OTA2 noise from `.noise` of each integrator frozen in its integration phase, referred to the virtual ground and folded into the first Nyquist zone, since the state keeps the virtual ground's noise as the sampling switch opens. ngspice has no periodic noise analysis, so this term is an estimate.

The `model` bench (a command bench, `python3 -m model.bench model`) makes every one of these block simulations at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with OTA1 and the CMFB extracted, and then runs 65536 samples for four tones across the band at -6 dBFS with fixed seeds. It prints the lowest of the four as `sndr_db`, and the noise floor at -60 to -40 dBFS against full scale as `dr_db`. The `agreement` bench runs the same characterisation, the whole circuit for 512 periods at 0.25 full scale from reset, and the model over the same record, and prints the absolute difference of the bit densities. It runs outside CI (`make agreement`, see Cost of CI). On the merged extraction it read 0.0039, 0.0039 and 0 at tt, ss_cold and ff_hot (`make agreement`, 2026-12-26), in CI run 6 on the unmerged extraction 0.0039, 0.0039 and 0.0020, and the first runs without the controller 0.0020, 0.0020 and 0. One decision in 512 is 0.0020.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db, lowest of four tones (dB) | 81.4 | 82.1 | 80.3 |
| SNDR of the tones in bins 13, 67, 131 and 211 (dB) | 82.3, 81.4, 81.6, 82.0 | 83.2, 82.1, 82.6, 83.0 | 81.9, 80.3, 80.9, 81.5 |
| dr_db, stretch (dB) | 86.9 | 87.1 | 87.0 |
| OTA1 loop crossover (MHz) / phase margin (deg) | 14.6 / 61.2 | | |
| OTA1 slew rate (V/us) | 28.5 | | |

These come from the model bench in CI run 8 (commit 3c3672d, 2026-12-26, OTA1 and CMFB extracted with their fingers merged, the rest schematic, model). Without its error terms the model gives the ideal loop's bits exactly, and over the four tones at tt the error terms take the ideal 84.2 to 85.3 dB down to 81.4 to 82.3 dB. In an earlier run with the unmerged extraction almost all of that was the OTA noise estimate (81.5 to 82.3 dB with it alone, from that run's parameters run by hand), in which 150 uV rms of folded thermal noise a sample sits beside 6.3 uV of flicker in the band. The dynamic range stretch row is missed by about 3 dB, as the plan expected without a chopped first integrator.

The planted fault `tests/faults/ota1_pair_one_unit.patch` leaves OTA1's input pair one unit a side instead of seven, in the schematic and the layout alike. The model's SNDR then reads 78.9 dB at tt and 78.5 dB at ff_hot (`signoff sim` on a patched copy with its extraction merged, 2026-12-26), and the sndr row refuses it.

### Test-mode controller

`rtl/controller.sv` decodes tm0 and tm1 after a two-flip-flop synchronizer and takes a code only when two synchronized samples agree, so a 00 to 11 change with skewed pins never decodes as 01. rst asserts it asynchronously and is released through a two-stage reset synchronizer. In step mode it repeats the 32-period frame and drives int1_rst, int1_hold, dac1_mid and buf_en into the clock generator's retiming latches. int1_hold is issued a period early for every change, because the clock generator delays it by a period.

| Frame period | int1_rst | int1_hold | dac1_mid | buf_en |
|---|---|---|---|---|
| lead period on entry | 0 | 1 | 0 | 1 |
| 0 to 6 | 1 | 1 | 0 | 1 |
| 7 | 1 | 0 | 0 | 1 |
| 8 | 0 | 1 | 1 | 1 |
| 9 to 31 | 0 | 1 | 1 | 1 |
| normal mode | 0 | 0 | 0 | 0 |
| pin reset | 1 | 1 | 0 | 0 |

Each row gives the registered outputs from the clock edge that starts the period. After a pin reset int1_hold falls one edge before int1_rst. The `rtl` bench runs a self-checking Icarus testbench (`tb/controller_tb.sv`, with a reference model of its own, seed 1801) on the RTL and on the routed netlist with the kit's cell models, and the `flow` bench runs the kit's stock OpenROAD flow on sky130hd with slow and fast Liberty, a 5% derate and a hold margin of 0.1 ns (`flow/run.py`). The planted fault `tests/faults/controller_no_agreement.patch` drops the agreement check.

In the whole-circuit benches the RTL runs through ngspice's d_cosim, built by Verilator (`circuit/controller.spice`), with a kit buffer on each output, so its logic adds no transistor steps to a period. The testmode bench drives the frame from the tm pins, pulses rst in the middle of the first frame and returns tm0 to normal during the second.

### Layout

The first OTA and the CMFB are drawn by one gdstk script, `layout/ota1.py`, with every device size in a table at its top. `make layout` writes `build/gds/ota1.gds` and `build/gds/cmfb.gds`, and `make pictures` renders `doc/ota1_layout.png` and `doc/cmfb_layout.png` with KLayout's Python module.

OTA1 is drawn in rows about a vertical axis, and every unit of the kit's m is one finger of its own size. From the top:

| Row | Contents |
|---|---|
| vdd pfets | one diffusion of every 7/1 um unit on vbp1 (the tail XM0 on the axis, cmref's tail XRT and the bias units XMB2, XMB3 and XMB10 at its ends), the bias diodes and XROP beside it, the output pfets outermost |
| top sources | the fixed units XM9A and XM10A in one diffusion with their bias diode XMB14 and the replica's XR9A, the controlled units XM9B and XM10B interdigitated on one side with XR9B at their end, and the cmc mirror's diode XMPD with the replica's XRPD on the other |
| own wells | input pair, the replica's pair halves XRIP and XRIN beside it, cascodes, floating pair and the replica's XR7 and XRFP, each in its own n-tap ring |
| nfets | cascodes, floating nfets, output nfets, bias (the cmc device XMC and the replica's XRC in one diffusion) and the replica's nfets |
| sinks | XM3 and XM4 interdigitated on the axis, the replica's XRS at their end |
| compensation | the Miller capacitors with their nulling resistors outside them, the replica's capacitors and resistor between them |

In the fixed top sources, topp and topn units are placed about the XR9A pair in the middle so that both have that pair's centroid. The input pair is A BB AA BB AA BB AA B with a shorted dummy at each end. Seven units a side cannot share one centroid in one row of shared drains, so XM1's centroid sits a seventh of a finger pitch (0.26 um) left of XM2's, and the sinks and the controlled top sources are laid out the same way. Every device of the outp half has its mirror image on the outn side. An n-tap ring holds the vdd pfets and a p-tap ring the nfets, each with a strap through its middle to keep every diffusion within the latch-up distance of a tap. The cell is 171 by 167 um.

Wiring follows one pattern. Each source, drain and gate bar leaves its device as a vertical met1 stub to a horizontal met2 track of its net in the channel above or below the row, and met3 trunks join the channels. The MIM top plates are reached through met4. The CMFB holds its sense capacitors at the ends and the refresh capacitors between them, under four transmission-gate columns.

`signoff run signoff/ota1.toml` checks both cells in KLayout's and Magic's DRC, in Magic and netgen LVS, and extracts them with capacitance only. Its one row is the DC differential gain of the extracted OTA1 (bench `gain1`), taken as the smallest secant gain over 0.1 V steps while each output swings 0.45 V about vcm, with the CMFB's DC relation held by the bench. The kit's KLayout deck that the sign-off runs, `sky130A_mr.drc`, has no licon.15 (NPC enclosure of a poly contact, 0.1 um), and Magic's rules did not report one, so CI does not check that rule. The kit's other KLayout deck, `sky130A.lydrc`, checks it once its front-end rules are turned on in a copy outside the repository; run that way on both cells on 2026-12-27, outside CI, it reported no licon.15, npc.1 or npc.2 item.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| ota1_dc_gain | least DC gain over the swing (dB, extracted) | ≥ 70 | 76.4 | 75.8 | 72.0 | gain1 |

The figures come from `signoff run signoff/ota1.toml`. The schematic reads 76.4, 76.3 and 71.9 dB (`signoff sim signoff/ota1.toml gain1 --corner CORNER --schematic`). The first integrator's rows on the extracted OTA1 and CMFB at tt (`signoff sim signoff/modulator.toml BENCH --corner tt`, with the layout keys) compare with the same benches on the schematic (the same command with `--schematic`) as follows.

| Figure | Schematic | Extracted | Bench |
|---|---|---|---|
| differential phase margin (deg) | 62.9 | 61.2 | stb1 |
| common-mode phase margin (deg) | 80.2 | 78.0 | stb1 |
| differential gain margin (dB) | 18.8 | 17.4 | stb1 |
| common-mode gain margin (dB) | 26.5 | 26.8 | stb1 |
| differential crossover (MHz) | 15.3 | 14.6 | stb1 |
| clocked output common mode against vcm (mV) | -4.03 | -1.83 | stb1 |
| settling to 0.05% (ns) | 75.0 | 81.9 | settle1 |
| pad overshoot of the test step, bit in the transfer period not recorded (%) | 7.60 | 8.45 | testmode |

`make extract` takes Magic's extraction of both cells (`signoff extract signoff/ota1.toml ota1 cmfb`) and writes it again with the fingers of each device as one instance with m and mult (`layout/merge_fingers.py`). Every wire capacitance stays, and each finger's drain and source areas are averaged on the instance's own orientation, so the netlist is the same circuit. The kit's models scale mismatch with mult, so a merged device draws the mismatch of its whole area. Magic gives OTA1 191 instances and the merged netlist 61, a whole-circuit period costs about a fifth less (a 521-period copy of the sine deck at tt took 743 s against 957 s), and stb1 at tt reads the same margins, crossover and common modes to the digits printed (61.21 degrees, 17.35 dB, 14.57 MHz, 0.98 mV). The configuration names the merged netlists as the cells' `extracted`, which signoff matches against the schematic and against the capacitance that Magic finds.

The extracted OTA1 carries 2.1 pF of wiring capacitance, most of it on the supplies. Of the signal nodes, gnp and gnn carry about 130 fF each, 85 fF of it between the plates of their Miller capacitor beside its 2 pF, and the top-source drains topp and topn about 110 fF each.

### Cost of a period

A whole-circuit period at tt costs about 240 time points on the netlist that CI runs (about 390 MOSFETs) with Gear integration, KLU, device bypass and the default tolerances, and 27% of those points are rejected. The dc, sine and loop decks now run ten times the default charge tolerance, with step guards that keep the comparator's strobe and regeneration in short steps (a third guard, on the bit latch, came later; see Corner sines). That takes about 165 points a period and 0.7 to 0.8 of the time at every corner, and the loop bench stays as exact as it was. The figures below are schematic runs of the circuit before the first OTA's redesign, made with `signoff sim` on a copy of the configuration without the layout keys, on a machine with about eight runs on eight cores.

| Run | Default tolerances | chgtol = 1e-13 and guards |
|---|---|---|
| loop, 256 periods, tt (s) | 198 | 136 |
| loop, 256 periods, ss_cold (s) | 196 | 158 |
| loop, 256 periods, ff_hot (s) | 162 | 128 |
| sine, 4233 periods, tt (min) | 51.9 | 41.8 |
| sine SNDR, tt (dB) | 85.99 | 88.65 |
| dc, 521 periods, tt (s) | 896 | 553 |
| dc density, and power (mW), tt | 0.625, 0.678 | 0.625, 0.678 |

The dc times above are of two transients each: ngspice in batch mode ran the dc deck a second time because it held `.meas` lines. Copies of the deck at tt on the extracted core took 845 s with the `.meas` lines and 464 s without them. The deck now writes the supply currents and its post averages them; its run at tt took 385 s and gave the same density and power as the CI run before it.

The SNDR figures differ by 2.7 dB, about the scatter of one 4096-sample record of this tone (design review, case 4), so the loop bench judges the settings instead. With the guards its state errors are no larger than before at every corner, with no lost transfer, no DAC mismatch and no decision against y2 beyond 1.1 mV.

Halving the cost needs looser settings still, and those lose comparator decisions at tt or let the bit latch flip between strobes at ss_cold (Design failures, Simulator settings). The 30 fF on the clock generator's latches costs nothing measurable (190 s for the tt loop without them).

The times above were taken on an earlier machine. On the machine that runs CI now, a 521-period copy of the sine deck at tt on the extracted core took 957 s, 1.8 s a period, against 440 s for the same copy before (2026-12-26, with up to five runs on the machine). The controller's d_cosim accounts for 7% of that (894 s without it) and the bit guard for 3.5% (924 s without it). Merging the fingers of the extracted devices (see Layout) brought the copy to 743 s. The sine's 4233 periods still need about 100 minutes of one core, so the sine runs outside CI (`make sine`), and its row is on `signoff/pending`.

### Cost of CI

Before the model and the controller, a clean-clone CI run (`.ci/run` with an empty HOME, 2026-12-26) took 59.9 minutes on 8 cores and 128.6 core-minutes (user time of `.ci/run`), with the sine at tt as its critical path at about an hour of one core on the extracted core.

The first clean-clone run with the model, the controller in the whole-circuit benches and the agreement bench (run 6, commit 3919e3e) took 103.7 minutes and 386.7 core-minutes, with the 16384-sample spectrum running beside it, and its sine ran past its 95-minute time-out. With the agreement bench out of CI, run 7 (e8476ca) had every other bench done 34 minutes in, but its sine was still running at 65 minutes, and the landing run of 38f51ab ended after 117 minutes with the sine past its 110.

Run 8 (commit 3c3672d, 2026-12-26) has the sine and the agreement outside CI, the extraction's fingers merged and the offset bench on Gear integration. It took 30.5 minutes and 168.4 core-minutes, with the sine running beside it on one core, and ended SIGNOFF OPEN with only the two rows that run outside CI open and all three planted faults caught. Its eight runs side by side took about 1.6 times their time alone (dc, 20 minutes a corner), so CI now runs four simulations at a time (`JOBS` in the Makefile). Run 9 (commit d68a71b, 2026-12-26), the same with four simulations at a time, took 38.2 minutes and 134.2 core-minutes, again with the sine beside it on one core, and ended SIGNOFF OPEN with the same two rows open, the same figures as run 8 and all three planted faults caught (282 s). The three dc runs took 13.8 minutes a corner against 20. Run 10 (commit 97da3c8), with nothing else on the machine, took 36.9 minutes and 127.9 core-minutes with the same figures and all three faults caught. The sine from `make sine` took 103 minutes of one core beside runs 8 and 9 and read 79.3 dB, where run 5 read 82.8 dB on the unmerged extraction without the controller. Its spectrum holds the third harmonic at -83 dB and the two bins next to DC at -63 and -69 dB, and no flat floor of the kind that a lost decision leaves, and the row's description allows 3 dB of scatter for one 4096-sample record.

## Using it

The project needs the `signoff` command (the project's sign-off, installed on this machine), ngspice 45 with d_cosim and Verilator (the controller's RTL in the whole-circuit benches), Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with numpy, pytest and gdstk (from PyPI), KLayout's Python module for the layout pictures, and matplotlib (from PyPI) for the datasheet's plots only. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on `signoff/pending`.

    make setup && PATH=$PWD/build/venv/bin:$PATH make main    # the whole modulator on transistors at tt (dc and sine)
    make setup && PATH=$PWD/build/venv/bin:$PATH make test    # tests, then signoff run, then the open list

`make test` is the test command that `.ci/run` runs. Six targets run what CI leaves out: `make sine` (the 4096-sample sine at tt on the extracted core, about 100 minutes of one core), `make agreement` (the model against the whole circuit at every corner), `make sine-corners` (the sine at ss_cold and ff_hot), `make offset-corners` (the 30 offset samples at ss_cold and ff_hot), `make crossings` (each block's shortest bench at the crossings, which also types out the corners document's table) and `make spectrum-16k` (a 16384-sample transistor spectrum at tt on the schematic). `make controller` runs the stock flow and the controller's testbench by hand, and `make datasheet` regenerates the datasheet's tables and plots from a sign-off run. One bench at one corner runs with `signoff sim signoff/modulator.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the integrator and modulator levels |
| bench/ | the ngspice testbenches (stb1.sp and stb2.sp are typed out by stb_decks.py) |
| analysis/ | measurement code behind the benches' figures |
| model/ | the behavioural model, its characterisation decks and its command benches |
| rtl/, tb/, flow/ | the test-mode controller, its testbench and the script for the stock OpenROAD flow |
| sweeps/ | configurations of runs kept out of CI (the sine, the agreement, the crossings and the 16384-sample spectrum) |
| sizing/ | gm/ID and gate-delay tables and the scripts that generate them |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tests of the measurement code and the model, the planted faults (faults/) |
| layout/ | the gdstk script that draws OTA1 and the CMFB, the script that merges the fingers of their extraction, and the script that renders their pictures |
| doc/ | datasheet with its generator and plots, design review, design-failure notes and the layout pictures |
