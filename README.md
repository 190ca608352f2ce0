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

Schematic figures from the blocks as simulated by `signoff`. Each row names the run that made it.

RESULTS_TABLE

## Using it

The project needs the `signoff` command (the project's sign-off, installed on this machine), ngspice 45, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with numpy and pytest (from PyPI). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on `signoff/pending`.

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
| doc/ | design review and design-failure notes |
