..
   =========================================================================
   datasheet.rst: venbpsd bandpass delta-sigma modulator datasheet
   =========================================================================

venbpsd datasheet
=================

1. Description
--------------

venbpsd is a second-order, fully differential switched-capacitor bandpass
delta-sigma modulator on SKY130 (sky130A, 1.8 V devices). It samples at
fs = 30 MHz and places its noise-transfer notch at fs/6 (RANGE low) or fs/4
(RANGE high). The NTF numerator is z^2 + (C0 C1 - 2) z + 1, so only the C1
bank moves the notch, and C0 C1 is a ratio of whole 5 x 5 um MIM units. The
signal transfer function is exactly 1, because every input branch samples u
at the end of PH2.

The block diagram is given below. The resonator holds both integrators,
OTA1 and OTA2 and the C1 bank, and is drawn in Magic. The adder (OTA3) and
the quantizer close the loop, and the control logic sits between the pins
RANGE, RST_N and DOUT and the loop.

::

   INP/INN ---+-------------------------+------------------+
              |                         |                  |
              v                         v                  v
        +-----------+  x1   +-----------+         +-------+  v   +-----------+  Y
        | INT1      |------>| INT2      |  x1 --->| ADDER |----->| QUANTIZER |---+
        | A0/B0     |<------| C0, A1/B1 |         | OTA3  |      | StrongARM |   |
        | OTA1      | C1 w  | OTA2      |         +-------+      | SR latch  |   |
        +-----------+       +-----------+                        +-----------+   |
          resonator: OTA1, OTA2, C1 bank      Y, YB, VALID to the DAC switches   |
              ^        ^                                                         v
              |        | C1 select, RES_RST_N  +--------------+                  |
              |        +-----------------------| venbpsd_ctrl |<-----------------+
              |                                |  sky130_fd_  |--> DOUT
   CLK --> clkgen --> PH1, PH1D, PH2, PH2D,    |  sc_hd cells |<-- RANGE, RST_N
                      inverses, CKQ            +--------------+
   IBIAS --> bias --> VBN, VBNC, VBP, VBPC, VCMI

Each period n holds PH1(n) and then PH2(n). INT1 integrates its A0/B0 charge
in PH1 and its C1 charge in PH2, INT2 integrates in PH1 and holds in PH2, and
the adder tracks A2 u + x1 in PH2. The StrongARM latch decides as PH2 ends,
and its SR latch holds Y through the next reset. The DAC switches are gated
by PH1D and VALID, and the adder reset waits for VALID. The control logic
takes RANGE through a synchroniser so that the C1 bank changes at the start
of PH1, holds both integrators in reset for four periods after the reset
is released and after every change of range, and registers Y on the
falling edge of CLK into DOUT.

2. Ports and operating conditions
---------------------------------

2.1 Ports
~~~~~~~~~

The top level is the SPICE subcircuit venbpsd, with the ports below.

=========  =========  =====================================================
Port       Direction  Function
=========  =========  =====================================================
VDD        supply     1.7 to 1.9 V
VSS        supply     ground
INP, INN   input      differential input, 1 V differential peak is 0 dBFS
VREFP      input      DAC reference, 1.4 V
VREFN      input      DAC reference, 0.4 V
VCM        input      output common mode, 0.9 V
IBIAS      input      20 uA into the pin
CLK        input      30 MHz, 50 % duty, PH1 while high
RANGE      input      0 selects fs/6, 1 selects fs/4, asynchronous
RST_N      input      low resets the logic and both integrators, asynchronous
DOUT       output     quantizer output, high for a positive decision,
                      changes after the falling edge of CLK
=========  =========  =====================================================

2.2 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of section 5 holds at the sign-off corners, tt (27 C, 1.8 V),
ss_cold (ss, -40 C, 1.7 V) and ff_hot (ff, 85 C, 1.9 V), or at the
condition that its table gives. At 85 C and 1.7 V the OTA gain at the
edge of the swing and the INT2 settling are worse, as given in section 5.4,
and power at 1.9 V is higher, as given in section 5.7. The operating
conditions are given below.

=========================  ===================  ======================
Condition                  Range                Note
=========================  ===================  ======================
Supply VDD                 1.7 to 1.9 V
Temperature                -40 to 85 C
Sample rate fs             30 MHz               CLK, 0.3 ns edges
Input common mode          0.9 V                VCM
Full scale                 1 V differential     VREFP - VREFN
Bias current               20 uA                IBIAS
DOUT load                  100 fF               bench value
=========================  ===================  ======================

2.3 Modes
~~~~~~~~~

The modes are set by RANGE and RST_N, as given below.

==================  =====================================================
Mode                Behaviour
==================  =====================================================
Reset               RST_N low clears every register of the logic at once
                    and holds both integrators at VCM. DOUT is low.
Start               two rising CLK edges after RST_N rises the logic
                    leaves reset, and the integrators are released four
                    periods later. With RANGE high they are released
                    three periods later again, because the RANGE register
                    leaves reset at 0 and its first change restarts the
                    hold.
fs/6                RANGE low for at least three periods, C1 = 1
fs/4                RANGE high for at least three periods, C1 = 2
Range change        the C1 bank changes at the start of PH1, three rising
                    edges after the pin, and both integrators are held in
                    reset for the next four periods, so the first bits
                    after a change are not valid.
==================  =====================================================

3. Capacitors
-------------

Every capacitor is a separate sky130_fd_pr__cap_mim_m3_1 of 5 x 5 um (53 fF
at tt). The states are scaled by k = 0.421. The unit counts per side are
given below.

===================  =========  ========================================
Branch               Units      Coefficient
===================  =========  ========================================
INT1 Ci1             10
INT1 A0/B0 shared    4          0.4 / k = 0.950
INT1 C1 fixed        10         C1 = 1
INT1 C1 switched     10         C1 = 2 with RANGE high
INT2 Ci2             10
INT2 C0              10         1
INT2 A1/B1 shared    2          0.2 / k = 0.475
Adder Cf, u, x1      10, 3, 7   A2 = 0.3 / (0.7 k) = 1.02
OTA CMFB sense       2          per output
OTA CMFB refresh     2          per output
===================  =========  ========================================

4. Blocks
---------

The OTA is a fully differential folded cascode with a low-Vt PMOS input
pair and gain-boosted NMOS cascodes, drawn as two cells, ota_core and
ota_cmfb, which the ota cell joins. The device sizes are given below.

================================  ==============  ============================
Device                            W/L (um)        Role
================================  ==============  ============================
Tail                              4 x 920/2       about 0.95 mA
Input pair                        640/0.35        low Vt, weak inversion
Top sources                       960/2           0.23 mA each
PMOS cascodes                     960/2           VBPC from a replica
NMOS cascodes                     120/0.5         low Vt, gate from a booster
Fixed sinks                       150/0.5         on VBN
CMFB sinks                        75/0.5          about a third of the sink
Booster tail                      60/2            15 uA
Booster pair                      6/0.5           standard Vt
Booster mirror                    4/1
================================  ==============  ============================

Each booster compares its folding node with VBNC and drives its cascode
gate, so the folding node is held at VBNC and the output resistance of the
NMOS side rises by the booster gain. The switched-capacitor CMFB uses two
sense units and two refresh units per output, with the refresh units
charged between VCM and VBN in PH1. The bias cell takes VBN from a 1/16
half-circuit copy of the OTA (tail, input device at VCMI, both cascodes,
both sinks), so the output common mode stays at VCM, and VBNC is the
folding node of that copy, so the sinks of the OTA and of the copy see the
same drain voltage. VBP comes from 60 uA through a copy of a top source and
its cascode. VBPC is a low-voltage cascode bias with 60 uA, so that the
cascode gates charge quickly at start-up. VCMI is set by a high-resistance
poly resistor near 0.4 V, with four MIM units of decoupling. There is no
self-biased loop.

The clock generator is a cross-coupled NOR latch with delay lines, giving
early phases (PH1, PH2) for the virtual-ground switches, delayed phases
(PH1D, PH2D) for the input-side switches, their inverses, and CKQ for the
StrongARM latch. The gaps and edges below were measured with 0.5 pF on every
phase output (scratch clock deck, schematic).

========================  =====  =======  ======
Interval (ns)             tt     ss_cold  ff_hot
========================  =====  =======  ======
Gap PH1 to PH2            0.70   0.93     0.54
Gap PH1D to PH2D          0.64   0.86     0.49
Delayed after early fall  0.54   0.68     0.45
CKQ rise after PH2 fall   0.47   0.63     0.34
========================  =====  =======  ======

The switches are low-Vt units repeated in parallel: swn (NMOS 4 um), swp
(PMOS 10/0.35 um) and swt (transmission gate, 5 um NMOS and 10/0.35 um PMOS).
Each C1 half has six swt units on VCM and four swn units on the virtual
ground, about 0.18 ns of RC on its 0.5 pF at ss_cold (make ron figures).
VCM switches are transmission gates, because a low-Vt NMOS at 0.9 V reads
6.0 kohm at ss_cold (make ron). The quantizer decides within 1.79 ns of PH2
falling with 10 mV at ss_cold, and VALID follows within 2.05 ns (make
quantizer).

The control logic venbpsd_ctrl (rtl/venbpsd_ctrl.sv) is synthesised to
sky130_fd_sc_hd cells and runs as those cells, at transistor level, in the
mod and start-up benches. Its registers are given below. Every register
is cleared by the synchronised reset, which is asserted at once by RST_N
and released on the second rising edge of CLK.

==============  ========  ==========================================
Register        Clock     Function
==============  ========  ==========================================
reset_meta      CLK rise  first reset synchroniser stage
reset_sync_n    CLK rise  synchronised reset, active low
range_meta      CLK rise  first RANGE synchroniser stage
range_sync      CLK rise  second RANGE synchroniser stage
RANGE           CLK rise  C1 select into the resonator
remaining       CLK rise  periods of integrator reset left, 2 bits
RES_RST_N       CLK rise  integrator reset into the resonator, active low
DOUT            CLK fall  output register
==============  ========  ==========================================

RANGE sits one register behind the synchroniser, so that the C1 select
and the integrator reset change on the same rising edge, and the change is
detected between two settled registers. RES_RST_N comes straight from a
register, so it cannot glitch into the reset switches while the counter
changes.

5. Results
----------

The figures in the table below and in sections 5.1 to 5.3 and 5.6 are
from the clean-clone CI of commit 8031513, which runs each bench of signoff/venbpsd.toml at tt,
ss_cold and ff_hot as ``signoff run`` judges it. The resonator and the OTA
(in the adder too) run as drawn, from the merged capacitance extraction of
``make pex``. The cells of the control logic run from the kit's layout,
extracted with capacitance. The bias, clock generator, quantizer and gates
are schematic, with estimated wire loads. The mod bench runs the whole
modulator for 320 cycles after the control logic releases the
integrators, with a -6 dBFS tone in DFT bin 43 (range 0) or 64 (range 1)
of the last 256 bits. The tone error is taken against the ideal
real-number model fed with the same sampled inputs, and the notch is the
pole pair fitted to the run's own x1, u and y. Section 5.5 gives the drawn
resonator.

Every row of the specification, with its limit and its worst figure at
each corner, is given below. The source column names the netlist: the
extracted resonator and OTA with the other cells schematic (ext), the
real-number model with parameters from extracted and schematic block
runs (model), or the RTL and the routed logic block (logic). Rows marked
stretch gate nothing, and rows marked open stand in the pending list.
The booster margin is not measured yet (--).

=====================================  ==========  ======  =======  ======  ======
Row (unit)                             Limit       tt      ss_cold  ff_hot  Source
=====================================  ==========  ======  =======  ======  ======
ring_fs6, ringing error (%)            <= 0.7      0.49    0.48     0.41    ext
ring_fs4, ringing error (%)            <= 0.7      0.07    0.44     0.45    ext
ring_fs6_mismatch, 20 samples (%)      <= 0.7      0.55                     ext
ring_fs4_mismatch, 20 samples (%)      <= 0.7      0.14                     ext
notch_fs6_tt, notch_fs6 (%)            <= 0.7      0.48    0.39     0.42    ext
notch_fs4_tt, notch_fs4 (%)            <= 0.7      0.06    0.22     0.44    ext
tone_fs6_tt, tone_fs6 (dB)             <= 1        0.008   0.068    0.020   ext
tone_fs4_tt, tone_fs4 (dB)             <= 1        0.103   0.156    0.156   ext
power (mW)                             <= 9        8.89                     ext
startup (cycles)                       <= 64       30      39       24      ext
ota_gain (dB)                          >= 60       75.6    74.1     76.5    ext
ota_pm (deg)                           >= 55       66.4    63.1     70.4    ext
cmfb_pm (deg)                          >= 45       65.2    68.3     68.3    ext
booster_pm (deg), open                 >= 45       --      --       --      ext
settle (%)                             <= 0.5              0.22             ext
model_ring (%), open                   <= 0.3      0.17    0.32     0.37    model
sndr_fs6 (dB)                          >= 46       51.72   52.80    52.91   model
sndr_fs4 (dB)                          >= 46       53.24   51.78    51.11   model
dr_fs6 (dB), stretch                   >= 54       30.19   27.37    52.69   model
dr_fs4 (dB), stretch                   >= 54       49.79   49.52    39.64   model
im3_fs6 (dBc), stretch                 <= -54      -61.36  -57.71   -55.94  model
im3_fs4 (dBc), stretch                 <= -54      -69.47  -70.03   -77.09  model
logic_bench (failures)                 <= 0        0                        logic
logic_reset (outputs)                  <= 0        0                        logic
flow_setup (ns), slow and fast         >= 0        4.127                    logic
flow_hold (ns), slow and fast          >= 0        0.285                    logic
flow_violations                        <= 0        0                        logic
=====================================  ==========  ======  =======  ======  ======

5.1 Main function
~~~~~~~~~~~~~~~~~

The worst value of each row at each corner is given below (extracted).

===================================  ======  =======  ======  ========
Row (unit)                           tt      ss_cold  ff_hot  Limit
===================================  ======  =======  ======  ========
Notch error from fs/6 (%)            0.48    0.39     0.42    0.7
Notch error from fs/4 (%)            0.06    0.22     0.44    0.7
Tone error near fs/6 (dB)            0.008   0.068    0.020   1
Tone error near fs/4 (dB)            0.103   0.156    0.156   1
Ringing error from fs/6 (%)          0.49    0.48     0.41    0.7
Ringing error from fs/4 (%)          0.07    0.44     0.45    0.7
Peak OTA swing after the kick (V)    0.09    0.09     0.09
Peak x1 and w per side, fs/6 (V)     0.31    0.34     0.35
Integrator settling, worst (%)               0.22             0.5
Power (mW)                           8.88                     9
===================================  ======  =======  ======  ========

The output spectrum of both ranges at tt is plotted in spectrum.png,
beside the spectrum of the model with the tt block figures fed the same
input, and the sampled ringing of x1 with its fitted sinusoid in
ringing.png (``make plots``). Over samples 1 to 20 of the CI run at tt
the ringing error reaches
0.55 % (fs/6) and 0.14 % (fs/4). Section 5.4 gives the 200 samples of
``make mismatch``, run before the ring record was cut to 26 cycles after
the kick. On the schematic, before the VBP branch and the
bias replica were halved (``signoff sim`` of the ring and mod benches at
the three corners), the same rows read at most 0.29 % (ring) and 0.27 %
(notch). The extracted fs/6 error is about 0.2 points larger than the
schematic one, which review R19 traces to the wiring of the drawn core
(C0 C1 is 0.57 % short of whole units at range 0). Power at tt is
8.75 mW at range 0 and 8.89 mW at range 1.

5.2 OTA
~~~~~~~

Each OTA is measured in every network it meets, with the loop broken by
double injection and the CMFB capacitors in place, including the adder hold
network and each OTA in the non-overlap gaps. The gain is the lowest DC gain
over balanced outputs and +-0.36 V per side. The worst network at each
corner is given below (extracted OTA in the differential networks, the
schematic ota_core and ota_cmfb in the opened common-mode loop). Both
injections are taken between the two sides of the break, because the
drawn OTA is not its own mirror image (design notes 6.15).

===================================  ======  =======  ======  ========
Row (unit)                           tt      ss_cold  ff_hot  Limit
===================================  ======  =======  ======  ========
DC gain over the range (dB)          75.6    74.1     76.5    60
Differential phase margin (deg)      66.4    63.1     70.4    55
Common-mode phase margin (deg)       65.2    68.3     68.3    45
===================================  ======  =======  ======  ========

In ``make step`` (OTA2 in hold at ff_hot, 10 fF stepping 1 V into each
virtual ground, schematic) the output overshoots the step by 4.3 %, inside
the 5 % review target. The loop gain and phase of the network with the
lowest margin at tt are plotted in ota_loop.png (``make plots``). Below
about 100 kHz the phase falls towards -180 degrees, because the couplings
of the drawn OTA from each input to its in-phase output give the open-loop
OTA a right-half-plane pole near 23 kHz, which the closed loop does not
have (design notes 6.15).

5.3 Start-up and common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From a supply ramp with every capacitor discharged, every OTA output common
mode enters and stays within 20 mV of VCM after 30 cycles at tt, 39 at
ss_cold and 24 at ff_hot, against the 64-cycle row. After 100 cycles the
common-mode error is at most 9.0 mV at tt, 4.8 mV at ss_cold and 6.5 mV at
ff_hot (OTA1 at each corner), inside the 10 mV target (startup bench,
extracted). The control logic comes up in reset and holds the integrators
for the first 7.5 cycles.

5.4 Recorded runs outside CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The on-resistance of one switch unit from ``make ron`` is given below in
ohm, at ss_cold.

=====  ======  ======  ======
V      swn     swp     swt
=====  ======  ======  ======
0.3    247     off     195
0.4    276     off     217
0.5    323     off     253
0.6    404     818k    316
0.7    582     63k     447
0.8    1182    8.5k    805
0.9    6006    2.76k   1650
1.0    110k    1527    1494
1.1    off     1061    1060
1.2    off     826     826
1.3    off     689     689
1.4    off     601     601
1.5    off     542     542
=====  ======  ======  ======

``make quantizer`` at ss_cold, with the estimated wire loads of the clock
generator and the quantizer, gives Y within 2.26 ns of PH2 falling at 10 mV
and VALID within 2.55 ns. That is 0.05 ns over the 2.5 ns budget of the
plan, and the settle bench carries the quantizer's own delay. ``make valid``
runs the quantizer with the adder and the resonator at ss_cold, with the
integrators held in reset. For adder outputs of 300 mV and 10 mV of both
signs after both previous decisions, VALID rose 1.11 to 2.02 ns after PH2
fell, the DAC gate 0.13 to 0.56 ns after VALID, and the adder reset 0.13 to
0.15 ns after VALID (run before the wire loads were added).

``make crossings`` ran the shortest bench of every block at the five
crossing corners (schematic, with the bias of section 4). The worst
figures are given below.

===================  =========  ======  =======  =======  ========  =======
Corner               Gain (dB)  PM      Settle   Ring     VALID     Start
===================  =========  ======  =======  =======  ========  =======
ss, 85 C, 1.7 V      62.8       69.0    0.70 %   0.42 %   2.26 ns   30
ff, 85 C, 1.7 V      59.0       70.6    1.01 %   0.34 %   1.65 ns   26
ff, -40 C, 1.9 V     80.3       69.9    0.13 %   0.46 %   1.44 ns   32
tt, res, cap high    75.7       69.1    0.30 %   0.39 %   1.80 ns   30
tt, res, cap low     75.6       70.2    0.39 %   0.59 %   1.80 ns   31
===================  =========  ======  =======  =======  ========  =======

The gain is the lowest over the +-0.36 V range, PM the worst differential
margin in degrees, VALID the latest quantizer decision after PH2 falls and
Start the start-up cycles. Two crossings miss a row. The gain at the edge
of the range is 59.0 dB at ff, 85 C, 1.7 V, where the PMOS cascodes run out
of headroom at the top of the swing. INT2 settles to 0.70 % at ss, 85 C,
1.7 V and to 1.01 % at ff, 85 C, 1.7 V against the 0.5 % row, in its DAC
step and its PH1 transfer at fs/4. The settle run at ff, 85 C, 1.7 V with
the previous bias (a 120 uA VBP branch and a 1/8 replica) reads 1.02 %, so
the bias trim is not the cause, and the cause has not been found. Both
stand open.

``make mismatch`` ran 200 mismatch samples of the ring bench at tt for
each range, on the drawn resonator and OTA. The spread is given below.

=========  =======  ======  ========  =====================
Range      Mean     Sigma   Worst     Worst sample
=========  =======  ======  ========  =====================
fs/6       0.486 %  0.023   0.551 %   120
fs/4       0.069 %  0.029   0.135 %   9
=========  =======  ======  ========  =====================

ngspice devices are silent in transient, so no transistor figure above
contains thermal noise. Section 6.2 gives the noise estimate.

5.5 Drawn resonator
~~~~~~~~~~~~~~~~~~~

The resonator with its C1 bank, switches, gates and both OTAs is drawn by
one Magic script (``make layout``), with the OTA drawn once and placed
twice. OTA1, the INT1 array, the switch bands, the INT2 array and OTA2 are
placed from west to east, and the C0 and C1 switches sit in the bands of
their own capacitor rows. Each integrator's units sit in a point-symmetric
array with a ring of dummy units, the switched half of the C1 bank is
interleaved with the fixed half, the OTA input pair is drawn ABBA with
dummy fingers, and each booster's pair is interleaved beside its own
cascode. ``make pex`` extracts capacitance only, with parallel fingers
merged into one device of the summed width. DRC, LVS and the areas below
are from ``signoff run signoff/resonator.toml``, and the wiring is the sum
of every capacitor on the net in the netlist of ``signoff extract
signoff/resonator.toml ota resonator``.

==================================  ===================================
Item                                Result
==================================  ===================================
DRC (KLayout deck, Magic rules)     0 errors, resonator and ota
LVS                                 match, resonator and ota
Area                                251,280 um2 (ota 52,237 um2)
Wiring on X1P, wp                   309 fF, 324 fF
Wiring on g1a, g1b                  189 fF, 207 fF
Wiring on each C1 bottom plate      187 to 200 fF
==================================  ===================================

The extracted ringing error (``signoff sim`` of the ring bench at each
corner) is given below against the 0.7 % row.

==================  ======  =======  ======
Range               tt      ss_cold  ff_hot
==================  ======  =======  ======
fs/6 (%)            0.48    0.49     0.41
fs/4 (%)            0.06    0.43     0.44
==================  ======  =======  ======

5.6 Control logic
~~~~~~~~~~~~~~~~~

The control logic is checked as RTL in Icarus Verilog by the logic bench
(``benches/logic.tcl``), which runs two testbenches and needs no corner,
because neither the RTL nor the ideal loop model has a process, supply or
temperature. The self-checking testbench connects venbpsd_ctrl to the
real-number model, ideal apart from integrators clipping at 2 FS, and runs
7,765 cycles at 30 MHz with a -6 dBFS tone 40 kHz above the selected
centre. RANGE is toggled more than 20 times, some changes 20 ps on either
side of a rising edge, with short pulses and a change during a reset, and
two +6 dBFS bursts of 40 cycles are applied, one at each centre. A
reference model in the testbench, built from the pins alone, checks RANGE,
RES_RST_N and DOUT every half period, and checks that each output changes
only at its own clock edge or at reset. The loop states must stay within
1.8 FS at fs/6 and 1.25 FS at fs/4 and return inside that bound within 16
cycles after each burst. Without the integrator reset, a change from fs/6
to fs/4 takes the states to 1.4 to 1.9 FS at some switching instants. The
reset test starts with RST_N low and RANGE and Y unknown, applies four
resets at different points of the clock, and checks the three outputs for
X or Z 1 ps after every clock edge.

The flow bench (``flow/flow.tcl``) takes venbpsd_ctrl through the stock
OpenROAD flow on sky130hd with a 33.33 ns clock, the slow (ss, -40 C,
1.60 V) and fast (ff, 100 C, 1.95 V) Liberty views, a hold margin of
0.3 ns and a 5 % early and late derate, and times the final database one
corner at a time. The die is 45 x 45 um and holds 34 cells, 20 from
synthesis and 14 added by the flow (input and output buffers, hold delay
cells and clock buffers), in 453 um2. The results from the clean-clone CI
of commit 8031513 (RTL and routed block) are given below. The slack at
each corner is from the flow bench's own timing reports of that run.

===================================  =========  =========  ========
Row (unit)                           Slow       Fast       Limit
===================================  =========  =========  ========
Failed checks, loop testbench        0                     0
Outputs unknown after reset          0                     0
Setup slack (ns)                     4.127      4.771      0
Hold slack (ns)                      0.904      0.285      0
Routing DRC, antenna and unrouted    0                     0
===================================  =========  =========  ========

The setup slack is set by the 5 ns bound on the asynchronous RANGE input,
and the hold slack by the removal check of the reset release at the fast
corner. The synthesised netlist (``make logic``) runs in the mod and
start-up benches as sky130_fd_sc_hd cells at transistor level, each cell
extracted from the kit's own layout with capacitance. The 14 cells that
the flow adds are not in those benches, and the routed GDS was not run
through Magic DRC.

The planted logic fault loads the hold counter with four in place of
three. The two-bit counter wraps to zero, so the integrators are held for
one period instead of four, and the loop testbench reports 142 failed
checks (``signoff sim`` of the logic bench on a patched copy).

5.7 Power per block
~~~~~~~~~~~~~~~~~~~

``make power`` runs the power bench at tt with the stimulus of the mod
bench. Each block of the top level has a supply pin of its own, fed by its
own source, and IBIAS is drawn from the bias supply. The average over 32
cycles, from 20 cycles after the integrators are released, is given below
in mW (extracted resonator and OTA, other cells schematic, logic cells
extracted from the kit's layout).

==============================  ======  ======  ======  ======
Block                           fs/6    fs/4    fs/6    fs/4
                                1.8 V   1.8 V   1.9 V   1.9 V
==============================  ======  ======  ======  ======
Resonator (OTA1, OTA2, gates)   5.239   5.374   5.588   5.739
Adder (OTA3)                    2.608   2.608   2.782   2.782
Bias                            0.432   0.432   0.460   0.460
Clock generator                 0.389   0.394   0.434   0.440
Quantizer                       0.058   0.050   0.064   0.056
Control logic                   0.016   0.014   0.018   0.016
References (VREFP, VREFN, VCM)  0.013   0.012   0.014   0.013
Total                           8.755   8.884   9.360   9.506
==============================  ======  ======  ======  ======

The totals at 1.8 V agree with the mod bench's power row within 0.003 mW.
Static current hardly moves with the supply, so power at 1.9 V is 7 %
higher and above the 9 mW of the tt row, which is judged at 1.8 V. Each
OTA draws about 1.45 mA, most of it in the tail, which carries 14 % more
than its mirror ratio gives (review R21).

6. Real-number model
--------------------

The real-number model (model/venbpsd_model.sv, run in Icarus Verilog)
carries the loop of section 1 with one event per clock edge. Its ports are
CLK, RANGE, RST_N, the real differential input INP and INN, and Y. At the
rising edge of CLK, which ends PH2, u = INP - INN is sampled, INT1
completes its transfer of -C1 w, the adder output settles from its reset
towards A2 u + x1, and the quantizer decides. At the falling edge, which
ends PH1, INT2 takes C0 x1 + A1 u - B1 y and INT1 takes A0 u - B0 y. Both
integrators are held at zero while RST_N is low.

Each transfer is one OTA step in its network. Its static end point solves
the charge balance at the virtual ground with the network's feedback
factor beta, in which 1/A rises with the square of the output level from
the balanced gain to the gain at 0.36 V per side. This gives both the leak
of the held charge and the loss on the transferred charge. A step that
does not slew ends at that point plus eps times the step, where eps is the
error left at the end of the phase by a small step of the OTA in its
network (negative short of the final value, positive past it). A step
larger than the slew rate times tau = 1 / (2 pi fc) slews first and then
settles with the single pole tau for the rest of the phase. The output is
clipped at the swing. The quantizer decides on the adder output
plus the comparator offset referred through the adder's x1 branch. A
seeded Gaussian of the estimated input noise is added to u every cycle.
With no parameter file the model reproduces the loop equations bit for
bit (model tests on 3,000 cycles of both ranges).

6.1 Parameters
~~~~~~~~~~~~~~

The model bench (``benches/model.tcl``) runs short block runs at the
corner being judged through the sign-off header and netlist, writes the
parameter file, and then runs the model. The OTA runs place the extracted
OTA with its CMFB in each network of the loop, with the network capacitors
of the ota bench (AC for the crossover and feedback factor, DC for the gain
against level and the swing, one 1.44 V step for the slew rate, and one
0.1 V step, under KLU, for the phase-end error at the phase time of the
clock run). The
capacitor coefficients are read from the extracted resonator netlist, as
the MIM units plus the wiring in parallel with them less the wiring to the
opposite side. The adder coefficient comes from its unit counts. The phase
times come from the schematic clock generator loaded as in the modulator,
the comparator offset from a slow input triangle through the schematic
quantizer, and the reference ringing from the ring deck on the extracted
resonator. The values below are from the model bench of the clean-clone
CI of commit 8031513 at each corner.

==================  ======  =========  =========  =========  ============
Parameter           Unit    tt         ss_cold    ff_hot     Block run
==================  ======  =========  =========  =========  ============
a0, b0              1       0.9425     0.9435     0.9413     netlist
a1, b1              1       0.4703     0.4709     0.4695     netlist
a2                  1       1.0180     1.0180     1.0180     adder units
c0                  1       0.9919     0.9930     0.9906     netlist
c1_r0               1       1.0027     1.0024     1.0031     netlist
c1_r1               1       2.0175     2.0152     2.0202     netlist
gain0_db            dB      80.26      79.84      80.17      ota dc
gain_edge_db        dB      75.64      74.10      76.55      ota dc
swing               V       0.609      0.595      0.575      ota dc
beta_int1_ph1       1       0.293      0.317      0.273      ota ac
beta_int1_ph2_r0    1       0.271      0.288      0.254      ota ac
beta_int1_ph2_r1    1       0.216      0.226      0.205      ota ac
beta_int2_ph1_r0    1       0.255      0.270      0.240      ota ac
beta_int2_ph1_r1    1       0.258      0.273      0.243      ota ac
beta_adder_ph2      1       0.262      0.279      0.246      ota ac
fc_int1_ph1         MHz     198.4      257.6      152.2      ota ac
fc_int1_ph2_r0      MHz     99.0       132.0      76.6       ota ac
fc_int1_ph2_r1      MHz     78.9       104.5      62.3       ota ac
fc_int2_ph1_r0      MHz     114.7      147.8      89.4       ota ac
fc_int2_ph1_r1      MHz     91.8       118.3      72.1       ota ac
fc_adder_ph2        MHz     156.1      209.4      117.1      ota ac
eps_int1_ph1        %       0.0000     -0.0001    -0.0003    small step
eps_int1_ph2_r0     %       -0.0095    -0.1405    -0.0480    small step
eps_int1_ph2_r1     %       0.0024     -0.2084    0.1301     small step
eps_int2_ph1_r0     %       -0.0028    0.0002     -0.0384    small step
eps_int2_ph1_r1     %       -0.0210    -0.0006    -0.0357    small step
eps_adder_ph2       %       -0.0001    -0.1241    -0.0070    small step
slew_int1_ph1       V/us    460        483        394        ota step
slew_int1_ph2_r0    V/us    201        207        191        ota step
slew_int1_ph2_r1    V/us    199        195        185        ota step
slew_int2_ph1_r0    V/us    291        310        256        ota step
slew_int2_ph1_r1    V/us    215        222        197        ota step
slew_adder_ph2      V/us    380        423        321        ota step
t_ph1               ns      15.72      15.40      15.88      clock
t_ph2               ns      15.76      15.45      15.95      clock
comp_offset         mV      0.0001     0.0000     -0.0001    comparator
noise_rms           mFS     1.78       1.49       2.13       estimate
ring_r0             fs      0.165848   0.165867   0.165978   ring
ring_r1             fs      0.249836   0.248896   0.251125   ring
==================  ======  =========  =========  =========  ============

The state scale k is the 0.421 of the coefficient set. The nominal
coefficients from unit counts are 0.9501 (a0, b0), 0.4751 (a1, b1), 1.0180
(a2), 1 (c0, c1_r0) and 2 (c1_r1). The swing is the output per side where
the DC gain has fallen to 40 dB. The comparator offset is that of the
mismatch-free schematic on a grid of 1.33 mV per decision, so only its
bound of 0.67 mV is meaningful. Each feedback factor is the loop gain
over the open-loop gain at 1 MHz, and includes the input pair's gate
capacitance on the virtual ground.

6.2 Noise estimate
~~~~~~~~~~~~~~~~~~

The noise is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in transient. Each switched branch contributes
4 kT C / Ci^2 of differential state noise per cycle, each integrating
network contributes its virtual-ground noise from .noise (OTA and bias,
1 kHz to 20 GHz) scaled by (Cs / Cf)^2, and every term is referred to the
input through the linearised loop at the notch centre. The contributions
at fs/4, the larger range, are given below in 1e-4 FS per sample (model
bench, extracted capacitors and OTA).

==================  ======  =========  =========
Source              tt      ss_cold    ff_hot
==================  ======  =========  =========
kT/C, A0/B0         3.87    3.18       4.55
kT/C, C1            8.73    7.17       10.28
kT/C, C0            8.74    7.17       10.29
kT/C, A1/B1         3.91    3.21       4.60
kT/C, adder         0.01    0.00       0.01
OTA1, PH1           2.72    2.29       3.24
OTA1, PH2           8.42    7.25       10.17
OTA2, PH1           7.55    6.37       9.23
Total               17.84   14.89      21.27
==================  ======  =========  =========

Taken as white, the totals give -70.7 dBFS (tt), -72.3 dBFS (ss_cold) and
-69.2 dBFS (ff_hot) in 200 kHz.

6.3 Model rows
~~~~~~~~~~~~~~

SNDR is taken with a -6 dBFS tone on the first prime bin 30 to 60 kHz above
the centre, over 16,384 bits after 2,048 settling cycles, with a
Blackman-Harris window. The signal is the tone's main lobe (4 bins each
side), and noise and distortion are the rest of the 200 kHz band. Dynamic
range is the smallest SNDR less input level over -40 to -20 dBFS in 5 dB
steps, the level where a slope-1 line through the worst point meets 0 dB.
IM3 takes two -12 dBFS tones on odd bins about 22 kHz apart around the
centre (65,536 points) and gives the larger third-order product against
the weaker tone. The model ringing takes the ring bench's stimulus with Y
held high and no noise, and is fitted as in the ring bench. The figures
from the model bench of the clean-clone CI of commit 8031513 at each
corner are given below (model with extracted-block parameters).

==============================  ======  =======  ======  ==========
Row (unit)                      tt      ss_cold  ff_hot  Limit
==============================  ======  =======  ======  ==========
Model against transistor (%)    0.17    0.32     0.37    0.3
SNDR at fs/6 (dB)               51.72   52.80    52.91   46
SNDR at fs/4 (dB)               53.24   51.78    51.11   46
Dynamic range, fs/6 (dB)        30.19   27.37    52.69   54, stretch
Dynamic range, fs/4 (dB)        49.79   49.52    39.64   54, stretch
IM3 at fs/6 (dBc)               -61.36  -57.71   -55.94  -54, stretch
IM3 at fs/4 (dBc)               -69.47  -70.03   -77.09  -54, stretch
==============================  ======  =======  ======  ==========

Both SNDR rows are met at every corner. The model ringing agrees with the
transistors within 0.17 % at fs/6 everywhere and within 0.07 % at fs/4 at
tt, but misses at fs/4 at ff_hot (0.372 %) and ss_cold (0.317 %). Run at
15 MHz the transistors ring at fs/4 within 0.03 points of each other at
every corner, so their spread at 30 MHz comes from settling in the
switched resonator. The measured phase-end errors carry about a third of
it, and the rest does not show in the OTA in its own network (design
notes 8.1 and 8.2), so model_ring is open. The dynamic-range stretch rows
are missed because idle tones below about -30 dBFS keep the SNDR from
falling with the level, as the ideal loop also shows (40 to 41 dB). The
figure moves by up to 24 dB between parameter sets of one corner (fs/6
at tt read 53.7 dB before the feedback factors were measured between
both sides of the break, and 30.2 dB after), because the SNDR at -40 to
-20 dBFS does not fall steadily with the level (sndr_level.png, ``make
plots``, model at tt, -60 to 0 dBFS in 3 dB steps). The
level at which it is set was not examined further.

Measuring the OTA loop gain between both sides of the break (design notes
6.15) raised the feedback factors of the model from 0.06 to 0.22 to the
0.21 to 0.32 of the table above, and moved the SNDR rows up by 0.7 to 1.0 dB
and model_ring by -0.012 to +0.015 points.

The planted bias fault (the VBP mirror drawn at the size of its
reference) cuts the crossovers and slew rates by 2.4 to 3.6 times. It is
caught on the fs/4 ringing row, which reads 3.4 % at tt. Under it the
model bench reads an SNDR of 39.78 dB (tt), 46.98 dB (ss_cold) and
28.86 dB (ff_hot) at fs/4, and model_ring rises to 5.6 to 35 %
(``signoff sim`` of the model bench on a patched copy of commit 0b63cb6).

``make placements`` runs the model bench's block runs at ss_cold and then
the model over 16 prime-bin tone placements per range, 30 to 74 kHz above
and below the centre, at -6 dBFS with 65,536 points. The lowest SNDR is
47.55 dB at fs/6 (47.8 kHz above the centre) and 49.30 dB at fs/4 (38.0 kHz
below), and the highest 53.99 and 54.46 dB (commit 0b63cb6, with the
phase-end errors; 48.58 and 48.59 dB before them).

7. CI
-----

The clean-clone CI (``.ci/run``) runs ``make test``, which signs off
signoff/venbpsd.toml and signoff/resonator.toml on the extracted resonator
and OTA. Each CI makes 58 ring runs (6 corner runs, 40 mismatch samples
and 3 runs for each of the two planted faults in venbpsd.toml, and 6 in
resonator.toml), 6 mod runs, 2 settle runs, 3 start-up runs, 3 ota runs,
3 model runs, one logic run, one flow run and one logic run for the
planted logic fault. The sign-off starts the runs in the order of the rows of
the locked limits file, so the ring runs start first and the mod runs
after them (design notes 6.9). The CPU time was cut in two steps, each
measured as a pair of runs on this machine, one after the other.

7.1 Solver, ring record and settle tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring, mod, settle and start-up decks solve with KLU in place of
Sparse 1.3, the ring record ends 36 cycles after the kick instead of 48,
which leaves 34 cycles to the fit, and the settle deck runs at a relative
tolerance of 1e-4 instead of 1e-5 (design notes 6.13). The CPU time of one
run is given below, before (commit 6d00e15) and after these changes. Each
is the user and system time of ``signoff sim BENCH --corner C`` over both
ranges (ngspice, post-processing and the set-up of the run), divided by the
runs. The ring, mod and start-up runs were made one bench at a time with
``-j 1`` (commit d29d1fd). The mod runs at ff_hot were not measured and are
charged at the ss_cold time, and the ota deck is unchanged and was measured
before only. The settle runs after the change were made with eight runs
sharing the machine, where the previous deck took 484 s a run. The model
bench did not exist before, and its time is the sum of its ngspice runs
(137 to 153 s) and its model runs (34 to 36 s) from the bench's own log at
each corner.

=======  ===============  ====  ==========  =========  =========  =========
Bench    Corner           Runs  Before (s)  After (s)  Total (s)  Total (s)
                                                       before     after
=======  ===============  ====  ==========  =========  =========  =========
ring     tt               45    96.6        59.4       4348       2671
ring     ss_cold          5     95.6        65.0       478        325
ring     ff_hot           5     98.0        56.7       490        284
mod      tt               2     605.6       359.8      1211       720
mod      ss_cold, ff_hot  4     627.4       357.9      2510       1432
settle   ss_cold          2     769.0       316        1538       632
startup  tt               1     242.7       187.6      243        188
startup  ss_cold          1     240.1       174.9      240        175
startup  ff_hot           1     240.5       183.3      240        183
ota      every corner     3     14 to 16    same       47         47
model    every corner     6                 about 180             1080
All                       75                           11345      7737
=======  ===============  ====  ==========  =========  =========  =========

Without the new model bench the CI total falls by 41 %, to 6657 s, short of
the half that was aimed for, and with it the total is 68 % of the previous
one. The other cuts that were tried moved a figure and were not taken: a
coupling-capacitor threshold in the extraction (below), a shorter ring
reset (design notes 6.10), fewer settle idle cycles (6.11), 100 ns settle
holds (6.13), and a maximum time step of 1 or 3 ns in the ring bench,
which moved the ringing errors at tt by up to 0.008 and 0.089 points for
20 % and 24 % less CPU time. The ring run spends two thirds of its time
evaluating the transistor models (the 208 MOSFETs of the extracted
resonator and those of the adder, bias and clock generator) at about
12,000 time points. The runs were made on this machine, at most
three of them at a time unless stated, with 8 cores shared with other
jobs (load average 2 to 7). One mod run took 341 to 350 s of wall time
after the change, against 565 to 621 s before, a settle run 340 s with
eight runs at once, a start-up run 152 to 166 s and a ring run 45 to 53 s
(tt and ss_cold), each within a quarter of its time-out (10 minutes for
mod, 7.5 minutes for the others).

The clean-clone CI of commit bb1c1e8 (``.ci/run`` with an empty HOME, on
this machine with 8 cores and no other jobs) took 20.3 minutes of wall
time and 114 CPU minutes, and signed off resonator.toml (PASS) and
venbpsd.toml (OPEN, every failing item pending). Within it, with up to
eight runs at once, the longest runs took 312 to 343 s (mod), 279 to
311 s (settle), 164 to 173 s (model) and 148 to 153 s (start-up) of wall
time, each within a quarter of its time-out. The same CI of the previous
commit, 35a9a80, took 20.9 minutes and 117 CPU minutes with the same
figures.

7.2 Time step, ring record and fault bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the second step the transient decks cap their time step at 0.5 ns
(ring, mod, start-up) or 0.2 ns (settle, clock block run) instead of the
print step, the ring record ends 26 cycles after the kick, the comparator
block run ramps over 15 cycles instead of 30, and the planted bias fault
is caught on the fs/4 ringing row instead of the model's fs/4 SNDR row
(design notes 6.14). Its reruns are then 3 ring runs of about 29 s
instead of 3 model runs of about 140 s. The model bench also gained its
small-step run (2 s). The CPU time per run was measured with both decks
in the same conditions, eight runs at a time, first the decks of commit
bb1c1e8 and then the new ones, on copies of the run folders of that
commit's CI (user and system time of ngspice). The model bench was run
with ``signoff sim --corner tt -j 1``, old and new side by side.

=======  =======================  ==========  =========  =========  =========
Bench    Runs measured            Runs per    Per run    Per run    Total (s)
                                  CI, before  before     after      before,
                                  and after   (s)        (s)        after
=======  =======================  ==========  =========  =========  =========
ring     tt (2), ss_cold, ff_hot  55, 58      44.3       29.2       2437, 1694
mod      tt, ss_cold              6, 6        328.5      311.3      1971, 1868
settle   ss_cold                  2, 2        307.7      247.4      615, 495
startup  tt                       3, 3        149.0      83.4       447, 250
ota      none, unchanged          3, 3        15.7       15.7       47, 47
model    tt                       6, 3        184.9      140.5      1109, 422
All                               75, 75                            6626, 4776
=======  =======================  ==========  =========  =========  =========

The second step leaves 72 % of the CPU time of the first, and the two
together leave 49 % of the time at commit 6d00e15 (0.682 times 0.721).
A whole clean-clone CI (``.ci/run``, empty HOME, 8 cores, no other jobs)
took 13.2 minutes of wall time and 81.5 CPU minutes at commit fc4d373,
and 14.4 and 91.3 at commit 1fe5825, against 20.3 and 114 at commit
bb1c1e8. Over both runs the longest runs took 284 to 369 s (mod), 207 to
266 s (settle), 136 to 154 s (model), 85 to 106 s (start-up) and at most
40 s (ring) of wall time, each within a quarter of its time-out
(10 minutes for mod, 7.5 minutes for the others).

The figures at the measured corners are given below at commit 6d00e15,
after the first step (``signoff sim``) and after the second (clean-clone
CI of commit fc4d373), with the resonator and OTA extracted.

==============================  =======  ========  ========  ========
Figure                          Corner   6d00e15   Step 1    Step 2
==============================  =======  ========  ========  ========
Ringing error, fs/6 (%)         tt       0.4848    0.4837    0.4912
Ringing error, fs/4 (%)         tt       0.0576    0.0581    0.0657
Ringing error, fs/6 (%)         ss_cold  0.4831    0.4861    0.4796
Ringing error, fs/4 (%)         ss_cold  0.4276    0.4312    0.4418
Ringing error, fs/6 (%)         ff_hot   0.4110    0.4108    0.4129
Ringing error, fs/4 (%)         ff_hot   0.4379    0.4378    0.4502
Notch error, fs/6 (%)           tt       0.4764    0.4738    0.4782
Notch error, fs/4 (%)           tt       0.0619    0.0569    0.0576
Tone error, fs/6 (dB)           tt       0.0012    0.0481    0.0010
Tone error, fs/4 (dB)           tt       0.1559    0.2585    0.0000
Power, fs/6 (mW)                tt       8.740     8.738     8.739
Power, fs/4 (mW)                tt       8.877     8.876     8.875
Notch error, fs/6 (%)           ss_cold  0.4230    0.4225    0.4220
Notch error, fs/4 (%)           ss_cold  0.2194    0.2203    0.2191
Tone error, fs/6 (dB)           ss_cold  0.0791    0.0813    0.0813
Tone error, fs/4 (dB)           ss_cold  0.0967    0.0967    0.0967
Settling error, worst (%)       ss_cold  0.2168    0.2168    0.2178
Start-up (cycles)               tt       30        30        30
Start-up (cycles)               ss_cold  39        39        39
Start-up (cycles)               ff_hot   25        25        25
==============================  =======  ========  ========  ========

The ringing figures move by at most 0.0036 points. The same cut of the
record, applied to the KLU runs of mismatch samples 1 and 2 at tt, moves
them by at most 0.0031 points. With the planted C1 fault
(c1_bank_missing_unit.patch) the shorter ring bench reads 1.68 % at fs/4
(tt), so it still catches the fault. The tone and notch figures of the mod
bench follow its bit stream, which a change of rounding alters. Under
Sparse with VCM raised by 1 uV they read as with KLU (design notes 6.8).
The five settling steps of each range agree within 0.0005 points.
In the second step the ringing figures move by -0.007 to +0.012 points,
within the ring deck's own numerical error (design notes 6.14), the notch
by at most 0.0044 points and power by 0.001 mW. The settling steps move
by at most 0.0013 points, and the start-up counts not at all.

Coupling capacitors below a threshold (``ext2spice cthresh``) were dropped
in a trial and moved the ringing rows, so the extraction keeps every
capacitor. The rows of that trial are given below (ring bench at tt,
Sparse 1.3, before the record was cut). The other rows were not run at
either threshold, because the ring rows had already moved.

==============================  ========  ========  ========
Row                             0 fF      0.1 fF    0.5 fF
==============================  ========  ========  ========
Resonator capacitors            2021      1442      695
Ringing error, fs/6 (%)         0.4848    0.4909    0.4753
Ringing error, fs/4 (%)         0.0576    0.0645    0.0334
CPU time per ring run (s)       96.6      77.9      81.2
==============================  ========  ========  ========

7.3 Control logic in the decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 20 kit cells of the control logic in the mod and start-up decks
(design notes 9.1) each of their runs takes about twice its previous time.
The clean-clone CI of commit 8031513 (``.ci/run``, empty HOME, 8 cores, no
other jobs) took 19.7 minutes of wall time and 125.2 CPU minutes, against
14.2 minutes and 88.6 CPU minutes at commit 379584c. The wall time of
each run, from its deck to its last log, is given below. Every run is one
thread, so with at most eight runs on eight cores the wall time stands for
the CPU time. The flow run uses up to two threads and took 96 s of CPU.

=========================  ====  ==============  =========  ========
Bench                      Runs  Per run (s)     Total (s)  Time-out
=========================  ====  ==============  =========  ========
ring, venbpsd.toml         46    at most 39      1481       30 min
ring, resonator.toml       6     at most 35      191        30 min
ring, planted faults       6     at most 87      364        30 min
mod                        6     587 to 668      3769       60 min
settle                     2     211 to 256      467        30 min
startup                    3     at most 208     587        30 min
ota                        3     at most 13      36         30 min
model                      3     140 to 151      436        30 min
logic and its fault        2     1               2          30 min
flow                       1     72              72         30 min
=========================  ====  ==============  =========  ========

The mod time-out was raised from 40 to 60 minutes, so that its longest
run stays within a quarter of it. Every other run is within a quarter of
its time-out.

8. Open items
-------------

Every row that is not met and every part not yet built is listed in the
pending file of the sign-off configurations. The open rows are the model
ringing against the transistors (section 6.3), with three attempts
recorded, and the booster loop margin, which the ota bench does not
measure yet. The gain at the swing edge at ff, 85 C, 1.7 V, the INT2
settling at both 85 C, 1.7 V crossings and the substrate tap rings around
the arrays are also open, and so are the capacitor ratios of the drawn
core, the booster speed and the power margin (review R19 to R21). The
dynamic-range stretch rows are printed and missed.

Four faults are planted. One unit of the switched C1 half is dropped from
both the schematic and the layout, which the fs/4 ringing row catches.
One switched C1 unit is strapped to the wrong virtual ground in the
layout, which LVS catches. The VBP mirror of the bias is drawn at the
size of its reference, which the fs/4 ringing row catches and which also
moves the model's SNDR rows. The hold counter of the control logic is
loaded one too high, which the logic bench catches.
