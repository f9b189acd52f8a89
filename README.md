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
     +-----------+   x1   +-----------+          +-------+  v  +-----------+  Y  +--------------+
     | INT1      |------->| INT2      |  x1 ---->| ADDER |---->| QUANTIZER |---->| venbpsd_ctrl |--> DOUT
     | A0/B0     |<-------| C0, A1/B1 |          | OTA3  |     | StrongARM |     | sky130_fd_   |<-- RANGE
     | OTA1      |  C1 w  | OTA2      |          +-------+     | SR latch  |     | sc_hd cells  |<-- RST_N
     +-----------+        +-----------+                        +-----------+     +--------------+
       resonator: both OTAs, C1 bank          Y, YB, VALID to the DAC switches     |
           ^  ^                                                                    |
           |  +--------------------- C1 select, integrator reset (RES_RST_N) ------+
  VREFP/VREFN  CLK -> clkgen -> PH1, PH1D, PH2, PH2D, inverses, CKQ
  IBIAS -> bias -> VBN, VBNC, VBP, VBPC, VCMI
```

## Results

The modulator's rows are judged in `signoff/venbpsd.toml`. The resonator,
with its C1 bank and both OTAs, and the OTA itself (also in the adder) run
as drawn in Magic, from the merged capacitance extraction of `make pex`.
The control logic runs as its synthesised sky130_fd_sc_hd cells,
extracted from the kit's layout. The bias, clock generator, quantizer and
gates stay schematic, with estimated wire loads. `signoff/resonator.toml`
judges the drawn resonator's DRC, LVS and ringing row. The table below
gives the worst value of every row over tt, ss_cold and ff_hot (and over
20 mismatch samples for the mismatch rows) from the clean-clone CI run of
commit 8031513. The venbpsd datasheet (section 5) gives the per-corner
values and the runs that made them.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Notch error from fs/6, typical and every corner (mod) | at most 0.7 % | 0.48 % | tt | extracted |
| Notch error from fs/4, typical (mod) | at most 0.7 % | 0.06 % | tt | extracted |
| Notch error from fs/4, every corner (mod) | at most 0.7 % | 0.44 % | ff_hot | extracted |
| -6 dBFS tone near fs/6 against the ideal model | at most 1 dB | 0.07 dB | ss_cold | extracted |
| -6 dBFS tone near fs/4 against the ideal model | at most 1 dB | 0.16 dB | ss_cold, ff_hot | extracted |
| Resonator ringing error from fs/6 (ring) | at most 0.7 % | 0.49 % | tt | extracted |
| Resonator ringing error from fs/4 (ring) | at most 0.7 % | 0.45 % | ff_hot | extracted |
| Ringing error from fs/6, 20 mismatch samples | at most 0.7 % | 0.55 % | tt | extracted |
| Ringing error from fs/4, 20 mismatch samples | at most 0.7 % | 0.14 % | tt | extracted |
| Ringing error, drawn resonator (resonator.toml) | at most 0.7 % | 0.49 % | tt | extracted |
| OTA DC gain over +-0.36 V per side (ota) | at least 60 dB | 74.1 dB | ss_cold | extracted |
| Differential phase margin, worst network (ota) | at least 55 deg | 63.1 deg | ss_cold | extracted |
| Common-mode loop phase margin (ota) | at least 45 deg | 65.2 deg | tt | extracted |
| Booster loop phase margin (ota) | at least 45 deg | not measured (open) | | |
| Integrator settling, largest transfers (settle) | at most 0.5 % | 0.22 % | ss_cold, fs/4 | extracted |
| Power, supply and references (mod) | at most 9 mW | 8.89 mW | tt | extracted |
| Start-up to OTA common mode within 20 mV | at most 64 cycles | 39 cycles | ss_cold | extracted |
| SNDR in 200 kHz at -6 dBFS, fs/6 (model) | at least 46 dB | 51.72 dB | tt | model |
| SNDR in 200 kHz at -6 dBFS, fs/4 (model) | at least 46 dB | 51.11 dB | ff_hot | model |
| Model ringing against the transistors (model) | at most 0.3 % | 0.37 % (missed, open) | ff_hot, fs/4 | model, extracted |
| Dynamic range in 200 kHz, stretch (model) | at least 54 dB | 27.37 dB (missed) | ss_cold, fs/6 | model |
| Two-tone IM3 at -12 dBFS, stretch (model) | at most -54 dBc | -55.94 dBc | ff_hot, fs/6 | model |
| Self-checking bench around the model (logic) | no failure | 0 | | RTL and model |
| Outputs unknown after reset (logic) | none | 0 | | RTL |
| Setup slack, slow and fast corners (flow) | at least 0 ns | 4.127 ns | slow | routed block |
| Hold slack, slow and fast corners (flow) | at least 0 ns | 0.285 ns | fast | routed block |
| Routing DRC, antenna and unrouted-net violations (flow) | none | 0 | | routed block |

The 20-sample rows are samples 1 to 20 of the CI run. `make mismatch`,
run before the ring record was cut, reaches 0.551 % (fs/6) and 0.135 %
(fs/4) over 200 samples for each range.

The model rows come from the real-number SystemVerilog model, whose
capacitor ratios, OTA gain against level, bandwidth, phase-end error, slew
and swing, phase times, comparator offset and noise estimate are taken
from block runs at the same corner (extracted resonator and OTA,
schematic bias, clock generator and quantizer), and are compared with the
transistors on the resonator's ringing. At fs/4 the transistors' ringing
moves across the corners through settling in the switched resonator,
which the model follows only in part, so the model ringing row is open
(datasheet section 6.3). The control logic is checked as RTL in Icarus
around the model and taken through the stock OpenROAD flow on sky130hd
(datasheet section 5.6). Rows not yet met, and parts not yet built, are
listed in `signoff/pending`.

The plots below are made by `make plots` from runs at tt: the output
spectrum of the transistor modulator beside the model's, the model's SNDR
against input level, the OTA loop gain and the ringing of x1.

![Output spectrum](doc/spectrum.png)
![SNDR against input level](doc/sndr_level.png)
![OTA loop gain](doc/ota_loop.png)
![Ringing of x1](doc/ringing.png)
![Drawn resonator](doc/resonator_layout.png)

## Commands

```
make sim     # the whole modulator at the typical corner, both ranges: tone, notch and power
make test    # measurement tests, the drawn core, signoff run on every configuration, signoff/pending
```

`make sim` and `make test` build the netlists from the xschem schematics,
draw the resonator and OTA with `make layout` and extract them with
`make pex` first, and `make sim` also synthesises the control logic with
`make logic`. `make sim` runs the two ranges side by side and prints the
wall time of the two runs. On a fresh clone with an empty HOME, on 8 cores
with `make plots` running beside it, the runs took 615 s and the whole
`make sim` 632 s. The project needs these tools on PATH: ngspice 45,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make and
`signoff`, the project's sign-off command. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Runs outside CI, each recorded in the datasheet, are listed below.

| Target | Run |
|---|---|
| `make crossings` | shortest bench of every block at the crossing corners |
| `make mismatch` | 200 mismatch samples of the ring bench for each range at tt |
| `make ron`, `make quantizer`, `make valid`, `make step` | switch, quantizer, VALID and OTA2 hold-step runs |
| `make placements` | model SNDR over 16 tone placements per range, with the block figures of ss_cold |
| `make power` | power of each block at tt, both ranges, 1.8 and 1.9 V |
| `make plots` | the datasheet's plots from mod, ota, ring and model runs at tt, and the layout views |
| `make plots-layout` | PNG views of the drawn resonator and OTA (KLayout module of `$PYTHON_EXE`) |
| `make logic`, `make flow` | synthesised gate netlist of venbpsd_ctrl, and the whole OpenROAD flow in build/flow |

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf-cell schematics |
| layout/ | Magic script of the drawn resonator and OTA, layout views |
| spice/ | resonator, adder, quantizer and the venbpsd top level |
| rtl/ | control logic venbpsd_ctrl (SystemVerilog) |
| flow/ | OpenROAD flow settings, constraints and scripts of venbpsd_ctrl |
| benches/ | ngspice testbenches, their Tcl post-processing, the model, logic and plot scripts |
| model/ | real-number SystemVerilog model of the loop |
| tcl/ | measurement library (DFT, fits, power), block runs, model figures |
| tests/ | measurement and model tests, planted faults |
| signoff/ | sign-off configurations, locked limits, pending list |
| doc/ | datasheet, design review, design notes |
