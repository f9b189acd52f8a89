# venbpsd

venbpsd is a second-order, fully differential switched-capacitor bandpass
delta-sigma modulator on SKY130 (sky130A, 1.8 V devices) for the IF strip of
a GSM/DECT receiver. It samples at fs = 30 MHz and places its noise-transfer
notch at fs/6 (5 MHz) or fs/4 (7.5 MHz), selected by the RANGE pin. Only the
C1 capacitor bank of the resonator switches between the two centres, so the
notch is set by a ratio of whole unit capacitors (C0 C1 = 1 or 2).

The loop is the one-coefficient tuned structure of "A Tunable Bandpass
Sigma-Delta Modulator with Novel Architecture" (Section II), with
A0 = B0 = 0.95, A1 = B1 = 0.47, A2 = C0 = 1 and C1 = 1 or 2.

```
 INP/INN --+----------------------------+---------------------+
           |                            |                     |
           v                            v                     v
     +-----------+   x1   +-----------+          +-------+  v  +-----------+  Y
     | INT1      |------->| INT2      |  x1 ---->| ADDER |---->| QUANTIZER |-----> DOUT
     | A0/B0     |<-------| C0, A1/B1 |          | OTA3  |     | StrongARM |
     | OTA1      |  C1 w  | OTA2      |          +-------+     | SR latch  |
     +-----------+        +-----------+                        +-----------+
       resonator: both OTAs, C1 bank                              | Y, YB, VALID
           ^  ^                                                   +--> DAC switches
  VREFP/VREFN  CLK -> clkgen -> PH1, PH1D, PH2, PH2D, inverses, CKQ
  IBIAS -> bias -> VBN, VBNC, VBP, VBPC, VCMI
```

## Results

Every figure below is from the transistor schematic (kit device models with
junction areas and estimated wire loads, no layout yet). The venbpsd datasheet (section 5)
gives the per-corner values and the runs that made them.

The table below gives the worst value of every locked row over tt, ss_cold
and ff_hot (and over 20 mismatch samples for the mismatch rows), from one
`signoff run signoff/venbpsd.toml` on a clean clone. Every figure is from the
transistor schematic.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Notch error from fs/6, typical (mod) | at most 0.7 % | 0.28 % | tt |
| Notch error from fs/4, typical (mod) | at most 0.7 % | 0.39 % | tt |
| Notch error from fs/6, every corner (mod) | at most 0.7 % | 0.36 % | ff_hot |
| Notch error from fs/4, every corner (mod) | at most 0.7 % | 0.51 % | ff_hot |
| -6 dBFS tone near fs/6 against the ideal model | at most 1 dB | 0.13 dB | ss_cold |
| -6 dBFS tone near fs/4 against the ideal model | at most 1 dB | 0.10 dB | tt |
| Resonator ringing error from fs/6 (ring) | at most 0.7 % | 0.31 % | ff_hot |
| Resonator ringing error from fs/4 (ring) | at most 0.7 % | 0.59 % | ss_cold |
| Ringing error from fs/6, 20 mismatch samples | at most 0.7 % | 0.37 % | tt |
| Ringing error from fs/4, 20 mismatch samples | at most 0.7 % | 0.46 % | tt |
| OTA DC gain (ota) | at least 60 dB | 62.1 dB | ff_hot |
| Differential phase margin, worst network (ota) | at least 55 deg | 58.7 deg | ss_cold |
| Common-mode loop phase margin (ota) | at least 45 deg | 70.0 deg | tt |
| Integrator settling, full-scale step (settle) | at most 0.5 % | 0.49 % | ss_cold, fs/4 |
| Power, supply and references (mod) | at most 9 mW | 6.78 mW | tt |
| Start-up to OTA common mode within 20 mV | at most 64 cycles | not settled | tt, ff_hot (missed) |

The model, SNDR, dynamic-range, IM3, logic and flow rows have no bench yet.

Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

## Commands

```
make sim     # the whole modulator at the typical corner, both ranges: tone, notch and power
make test    # measurement tests, then signoff run on every configuration, then signoff/pending
```

`make sim` and `make test` build the netlists from the xschem schematics
first. The project needs these tools on PATH: ngspice 45, xschem, Icarus
Verilog, tclsh 8.6 with tcllib, GNU make and `signoff`, the project's
sign-off command. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics |
| spice/ | resonator, adder, quantizer and the venbpsd top level |
| benches/ | ngspice testbenches and their Tcl post-processing |
| model/ | real-number SystemVerilog model of the loop |
| tcl/ | measurement library (DFT, tone, pole and notch fits, power) |
| tests/ | measurement and model tests, planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet, design review, design notes |
