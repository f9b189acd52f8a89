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

The modulator's rows are judged in `signoff/venbpsd.toml` on the transistor
schematic (kit models, junction areas, estimated wire loads on the cells that
stay schematic). The resonator with its C1 bank and both OTAs is also drawn
in Magic, and `signoff/resonator.toml` judges its ringing row on the
extracted layout. The extracted core does not meet that row yet, so the
modulator still runs the schematic resonator. The table below gives the
worst value of every row over tt, ss_cold and ff_hot (and over 20 mismatch
samples for the mismatch rows) from one `make test` on a clean clone. The
venbpsd datasheet (section 5) gives the per-corner values.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Notch error from fs/6, typical (mod) | at most 0.7 % | 0.38 % | tt | schematic |
| Notch error from fs/4, typical (mod) | at most 0.7 % | 0.63 % | tt | schematic |
| Notch error from fs/6, every corner (mod) | at most 0.7 % | 0.41 % | ff_hot | schematic |
| Notch error from fs/4, every corner (mod) | at most 0.7 % | 0.67 % | ff_hot | schematic |
| -6 dBFS tone near fs/6 against the ideal model | at most 1 dB | 0.24 dB | tt | schematic |
| -6 dBFS tone near fs/4 against the ideal model | at most 1 dB | 0.16 dB | tt | schematic |
| Resonator ringing error from fs/6 (ring) | at most 0.7 % | 0.42 % | tt | schematic |
| Resonator ringing error from fs/4 (ring) | at most 0.7 % | 0.65 % | ff_hot | schematic |
| Ringing error from fs/6, 20 mismatch samples | at most 0.7 % | 0.50 % | tt | schematic |
| Ringing error from fs/4, 20 mismatch samples | at most 0.7 % | 0.68 % | tt | schematic |
| Ringing error, drawn resonator (resonator.toml) | at most 0.7 % | 2.10 % (fs/4), missed | tt | extracted |
| OTA DC gain over +-0.36 V per side (ota) | at least 60 dB | 60.4 dB | ff_hot | schematic |
| Differential phase margin, worst network (ota) | at least 55 deg | 60.8 deg | ss_cold | schematic |
| Common-mode loop phase margin (ota) | at least 45 deg | 70.8 deg | ss_cold | schematic |
| Integrator settling, largest transfers (settle) | at most 0.5 % | 0.27 % | ss_cold, fs/4 | schematic |
| Power, supply and references (mod) | at most 9 mW | 8.40 mW | tt | schematic |
| Start-up to OTA common mode within 20 mV | at most 64 cycles | 28 cycles | ss_cold | schematic |

The model, SNDR, dynamic-range, IM3, logic and flow rows have no bench yet.
Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

## Commands

```
make sim     # the whole modulator at the typical corner, both ranges: tone, notch and power
make test    # measurement tests, the drawn core, signoff run on every configuration, signoff/pending
```

`make sim` and `make test` build the netlists from the xschem schematics
first, and `make test` also draws the resonator with `make layout`. The
project needs these tools on PATH: ngspice 45, xschem, Magic, Netgen,
KLayout, Icarus Verilog, tclsh 8.6 with tcllib, GNU make and `signoff`, the
project's sign-off command. The last line of `signoff run` is its verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

Runs outside CI, each recorded in the datasheet, are listed below.

| Target | Run |
|---|---|
| `make crossings` | shortest bench of every block at the crossing corners |
| `make mismatch` | 200 mismatch samples of the ring bench for each range at tt |
| `make ron`, `make quantizer`, `make valid`, `make step` | switch, quantizer, VALID and OTA2 hold-step runs |
| `make plots-layout` | PNG views of the drawn resonator and OTA (KLayout module of `$PYTHON_EXE`) |

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics |
| layout/ | Magic script of the drawn resonator and OTA, layout views |
| spice/ | resonator, adder, quantizer and the venbpsd top level |
| benches/ | ngspice testbenches and their Tcl post-processing |
| model/ | real-number SystemVerilog model of the loop |
| tcl/ | measurement library (DFT, tone, pole and notch fits, power) |
| tests/ | measurement and model tests, planted faults |
| signoff/ | sign-off configurations, locked limits, pending list |
| doc/ | datasheet, design review, design notes |
