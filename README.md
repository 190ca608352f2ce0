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
| int1_rst, int1_hold, dac1_mid, buf_en | input | logic | test-mode controls, pins until the test-mode controller is in |
| bs | output | logic | bitstream, 1 for a positive input |
| tp, tn | output | 0.2 to 0.4 V | first integrator through the test buffer, 10 pF pad load each |

## Results

All figures below come from schematic simulations made before the first OTA and the CMFB were drawn, by `signoff sim signoff/modulator.toml BENCH --corner CORNER` on 2026-12-25, with the blocks' wire-load estimates in place. The models configuration now simulates the extracted OTA1 and CMFB (see Layout below), so these rows are due to be run again. A dash means the row is judged at tt only. Rows that miss are on `signoff/pending`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| function_tt | SNDR at -6 dBFS, 4096 samples (dB) | ≥ 76 | 85.5 | – | – | sine |
| function | bit density at 0.25 FS | 0.615 to 0.635 | 0.625 | 0.625 | 0.625 | dc |
| power | total power (mW) | ≤ 1.0 | 0.678 | (0.444) | (1.004) | dc |
| offset | input offset, mean ± 3 sigma of 30 samples (mV) | ±12 | -6.33 to +6.13 | – | – | offset1 |
| phase_margin_dm | first integrator, differential (deg) | ≥ 55 | 65.8 | 68.6 | 63.3 | stb1 |
| phase_margin_cm | first integrator, common mode (deg) | ≥ 55 | 72.6 | 74.7 | 71.2 | stb1 |
| gain_margin_dm | first integrator, differential (dB) | ≥ 10 | 21.6 | 21.2 | 18.8 | stb1 |
| gain_margin_cm | first integrator, common mode (dB) | ≥ 10 | 28.1 | 26.3 | 30.9 | stb1 |
| stb1_operating_point | frozen against clocked common modes (mV) | ≤ 5 | 3.62 | **7.25** | **6.93** | stb1 |
| settling | 0.05% of the clocked step (ns) | ≤ 200 | 69.9 | 77.2 | 67.2 | settle1 |
| test_overshoot (stretch) | pad overshoot of the test step (%) | ≤ 12 | 5.64 | 3.52 | 9.25 | testmode |
| phase_margin_dm_2 | second integrator, differential (deg) | ≥ 55 | 74.6 | 85.7 | 71.5 | stb2 |
| phase_margin_cm_2 | second integrator, common mode (deg) | ≥ 55 | 75.4 | 80.4 | 72.1 | stb2 |
| gain_margin_dm_2 | second integrator, differential (dB) | ≥ 10 | 21.8 | 18.2 | 22.6 | stb2 |
| gain_margin_cm_2 | second integrator, common mode (dB) | ≥ 10 | 26.0 | 22.3 | 30.0 | stb2 |
| stb2_operating_point | frozen against clocked common modes (mV) | ≤ 5 | **5.48** | **11.5** | **14.6** | stb2 |
| bias_startup | settle_us after a 2 us ramp / 200 us ramp | 0 to 20 | 0.60 / 0 | 0.95 / 0 | 0.31 / 0 | startup |
| bias_running_current | ib1 of the steady copy (uA) | 5 to 20 | 9.87 | 6.92 | 13.7 | startup |
| ota1_thermal_noise | 30 Hz to 8 kHz, input-referred (uV rms) | ≤ 6.3 | 1.75 | – | – | noise1 |
| ota1_flicker_noise | 30 Hz to 8 kHz, input-referred (uV rms) | ≤ 6.3 | **8.59** | – | – | noise1 |
| testmode_step | test step at the integrator (mV) | 90 to 110 | 100.0 | 100.1 | 99.7 | testmode |
| testmode_input_common_mode | virtual grounds against vcmi in the step (mV) | ±10 | 0.77 | 0.14 | 0.47 | testmode |
| control_retiming | retimed edges inside a phase they gate | 0 | 0 | 0 | 0 | testmode |
| comparator_decision | strobe width less bit-latch set time, 1 mV input (ns) | ≥ 0 | 0.926 | 1.07 | 0.753 | comparator |
| comparator_sign | wrong decisions of 30, 1 mV alternating and after 0.5 V | 0 | 0 | 0 | 0 | comparator |

Power is judged at tt only; the other corners are shown in brackets. The margin shifts from 0.1 to 1 Gohm of bias resistance are below 0.05 degrees in every case (rows `stb1_phase_shift_*`, `stb2_phase_shift_*`). The hold-phase (ph1) margins of the first integrator are 69.8, 71.8 and 65.8 degrees differential at tt, ss_cold and ff_hot, for information.

In the comparator bench the strobe lasts 1.45, 1.92 and 1.14 ns and the bit latch sets 0.52, 0.85 and 0.39 ns after the strobe rises, at tt, ss_cold and ff_hot. The same bench at the five crossings of `sweeps/crossings.toml` leaves at least 0.15 ns, at ss_cold_rclow, where low passives shorten the strobe to 1.00 ns while the latch still needs 0.85 ns.

The behavioural-model rows (sndr, model_agreement, and the dynamic_range stretch row) and the controller's rows wait for those parts; `signoff/pending` lists them.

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

`signoff run signoff/ota1.toml` checks both cells in KLayout's and Magic's DRC, in Magic and netgen LVS, and extracts them with capacitance only. Its one row is the DC differential gain of the extracted OTA1 (bench `gain1`), taken as the smallest secant gain over 0.1 V steps while each output swings 0.45 V about vcm, with the CMFB's DC relation held by the bench.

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
| clocked output common mode against vcm (mV) | -4.03 | -1.86 | stb1 |
| settling to 0.05% (ns) | 75.0 | 81.8 | settle1 |
| pad overshoot of the test step (%) | 8.78 | 10.4 | testmode |

The extracted OTA1 carries 2.1 pF of wiring capacitance, most of it on the supplies. Of the signal nodes, gnp and gnn carry about 130 fF each, 85 fF of it between the plates of their Miller capacitor beside its 2 pF, and the top-source drains topp and topn about 110 fF each.

### Cost of a period

A whole-circuit period at tt costs about 240 time points on the netlist that CI runs (about 390 MOSFETs) with Gear integration, KLU, device bypass and the default tolerances, and 27% of those points are rejected. The dc, sine and loop decks now run ten times the default charge tolerance, with two step guards that keep the comparator's strobe and regeneration in short steps. That takes about 165 points a period and 0.7 to 0.8 of the time at every corner, and the loop bench stays as exact as it was. The figures below are schematic runs made with `signoff sim` on a copy of the configuration without the layout keys, on a machine with about eight runs on eight cores.

| Run | Default tolerances | chgtol = 1e-13 and guards |
|---|---|---|
| loop, 256 periods, tt (s) | 198 | 136 |
| loop, 256 periods, ss_cold (s) | 196 | 158 |
| loop, 256 periods, ff_hot (s) | 162 | 128 |
| sine, 4233 periods, tt (min) | 51.9 | 41.8 |
| sine SNDR, tt (dB) | 85.99 | 88.65 |
| dc, 521 periods, tt (s) | 896 | 553 |
| dc density, and power (mW), tt | 0.625, 0.678 | 0.625, 0.678 |

The SNDR figures differ by 2.7 dB, which one 4096-sample record of this tone cannot resolve. The loop's difference equations alone (the model) read anywhere from 78.7 to 92.8 dB on it when the input is offset by up to ±0.1 mV. The loop bench judges the settings instead. With the guards its state errors are no larger than before at every corner, with no lost transfer, no DAC mismatch and no decision against y2 beyond 1.1 mV.

Halving the cost needs looser settings still, and those lose comparator decisions at tt or let the bit latch flip between strobes at ss_cold (Design failures, Simulator settings). The 30 fF on the clock generator's latches costs nothing measurable (190 s for the tt loop without them). The sine bench's time-out should be 75 minutes. That is 1.8 times the guarded run on a loaded machine and 1.4 times the run with default tolerances, and it leaves 45 minutes inside CI's 120.

## Using it

The project needs the `signoff` command (the project's sign-off, installed on this machine), ngspice 45, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with numpy, pytest and gdstk (from PyPI), and KLayout's Python module for the layout pictures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on `signoff/pending`.

    make setup && PATH=$PWD/build/venv/bin:$PATH make main    # the whole modulator on transistors at tt (dc and sine)
    make setup && PATH=$PWD/build/venv/bin:$PATH make test    # tests, then signoff run, then the open list

`make test` is the test command that `.ci/run` runs. One bench at one corner runs with `signoff sim signoff/modulator.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the integrator and modulator levels |
| bench/ | the ngspice testbenches (stb1.sp and stb2.sp are typed out by stb_decks.py) |
| analysis/ | measurement code behind the benches' figures |
| model/ | the modulator's difference equations |
| sizing/ | gm/ID and gate-delay tables and the scripts that generate them |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tests of the measurement code |
| layout/ | the gdstk script that draws OTA1 and the CMFB, and the script that renders their pictures |
| doc/ | design review, design-failure notes and the layout pictures |
