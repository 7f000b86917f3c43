# ishcan

ishcan is a receiver macro for an FDD transceiver on IHP SG13G2: a 1 to 2 GHz current-mode front end
with a passive canceller of the transmitter's leakage. A lumped balun feeds a complementary
cross-coupled common-gate LNTA, whose output current is down-converted by a four-phase 25% passive
mixer into two baseband TIAs. The canceller injects a scaled, phase-chosen copy of the TX signal into
the LNTA's input from a +6 dBm differential replica: a 5-bit plus sign rppd R-DAC and a 5-bit plus
sign cap_cmim C-DAC, 31 unit cells each, every branch steered to rfp or to ground so that the replica
sees the same load at every code. Its twelve code bits are found once per handset at final test by
the Python procedure in `trim/`, which ships with the macro. Every block is transistors on the kit's
sg13_lv devices, rppd resistors and MIM capacitors (the balun is a lumped model, as the kit has no
inductor model for ngspice). The canceller, the LNTA and the mixer are drawn (`layout/canceller.py`,
`layout/lnta.py`, `layout/mixer.py`), pass the kit's DRC and LVS, and are simulated extracted in
every bench that holds them.

```
  TX source -> 2 ns LC coupling network --(copied into the antenna EMF)---------+
  replica txp/txm (+6 dBm, 2 x 50 ohm)                                           |
        |                                                                        v
  +-----v--------------------------+   r_s r_b4..0 c_s c_b4..0 (pins)   antenna: 50 ohm + EMF
  | canceller: R-DAC + C-DAC,      |<---------------------------------        |
  | 31 + 31 steered units          |                                          |
  +-------------+------------------+                                        rfin
                | i_canc                                                      |
                +------------------------------------ rfp <---- cs 3.5 pF ---+
                                                       |
                                     balun (k 0.7, Q 10): N secondary (CT gnd), P secondary (CT vdd)
                                                       |
                                     lnta (CG, cross-coupled, class AB, CMFB) -> lnp/lnm
                                                       |
  ckp/ckm (2 x LO) -> lo_gen -> lo0..lo3 -> mixer (4 x 25%, 8 NMOS switches) -> tia_i -> bbi_p/m
                                                                              -> tia_q -> bbq_p/m
  iref (20 uA) -> bias -> vbn, vbp, TIA currents, vcm
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, gnd | supply | 1.14 to 1.26 V |
| rfin | input | antenna, 50 ohm, 1 to 2 GHz |
| txp, txm | input | TX replica, +6 dBm available differential behind 2 x 50 ohm; the canceller presents the same load at every code: on each side the units' 110 ohm (31 R units of 4.75 kohm and 31 C units of 4.8 kohm at 1.1 GHz, in parallel) and, in parallel with them, the replica lines' extracted wiring, 479 fF at txp and 503 fF at txm, 163 fF of it from txp to txm (CI run of db2f08e, `layout/couplings.py`'s reader on the extracted canceller) |
| ckp, ckm | input | complementary rail-to-rail clock at twice the LO (2.4 GHz for a 1.2 GHz LO, up to 4 GHz); about 0.2 pF each |
| iref | input | 20 uA into the pin, from the chip's bias block |
| r_s, r_b4..r_b0 | input | R-DAC sign and magnitude (CMOS levels, static) |
| c_s, c_b4..c_b0 | input | C-DAC sign and magnitude |
| bbi_p, bbi_m, bbq_p, bbq_m | output | I and Q baseband, common mode 0.35 V; TIA feedback pole 20 MHz (r_f 1.2 kohm, c_f 6.6 pF), the TIA alone 3 dB down at 17 to 27 MHz over the corners (tia_block on 470785a: 21.2 typical, 16.9 slow, 17.4 slow_cold, 27.2 fast) |

A code R = +k steers the TX+ branches of k R units to the LNTA's input (r_s = 0); R = -k steers the
TX- branches (r_s = 1). C likewise.

## Results

All figures are from the CI run of commit db2f08e (`.ci/run` in a clean clone with an empty HOME:
`signoff run` on `signoff/canceller.toml`, `signoff/lnta.toml`, `signoff/mixer.toml` and
`signoff/ishcan.toml`, SIGNOFF PASS on all four; 44 min 26 s of wall time on 8 cores and 251
core-minutes of CPU by `/usr/bin/time`, with nothing else on the machine). The datasheet,
`doc/datasheet.md`, is generated from that run by `make datasheet` and holds every row at every
corner with its margin. The canceller, the LNTA and the mixer are simulated from their drawn
layouts, extracted with wiring capacitance only; the balun (a lumped model), the LO generator, the
TIAs and the bias cell are schematics, the LO generator and the TIAs with estimated wire loads
(signoff marks each row of the receiver "met on the schematic" for that reason). Corners: typical
(tt, 1.20 V, 27 C), slow (ss, 1.14 V, 85 C), slow_cold (ss, 1.14 V, -40 C), fast (ff, 1.26 V, -40
C); passives follow (wcs at the slow corners, bcs at fast).

| row | limit | typical | worst corner | source |
|---|---|---|---|---|
| cancellation at 1.1 GHz after trim, typical | at least 25 dB | 30.0 dB | | canceller and LNTA extracted |
| cancellation, every corner, 5 mismatch samples each | at least 22 dB | 29.94 dB (least sample) | 28.01 dB (fast, sample 3) | canceller and LNTA extracted |
| width with at least 15 dB of cancellation | at least 15 MHz | 24.59 MHz | 22.74 MHz (fast) | canceller and LNTA extracted |
| width with at least 20 dB of cancellation (stretch, typical) | at least 10 MHz | 12.44 MHz | | canceller and LNTA extracted |
| conversion gain, antenna to baseband I, 1.21 GHz in, 1.2 GHz LO | at least 20 dB | 27.27 dB | 26.55 dB (slow) | transistors, canceller, LNTA and mixer extracted, code through trim_reg in d_cosim |
| gain drop with -10 dBm of leakage, trimmed (G_off - G_on beside it) | at most 1 dB | 0.001 dB (-0.001) | 0.022 dB (slow, -0.022) | transistors, canceller, LNTA and mixer extracted, code through trim_reg in d_cosim; uncertain by about 0.03 dB (below) |
| NF of the LNTA at the trimmed codes, 1.2 GHz (.noise estimate) | at most 5.5 dB | 4.31 dB | 5.02 dB (slow) | transistors, canceller and LNTA extracted; 0.17 dB more at slow with the LNTA's source feeds' resistance (below) |
| power, typical | at most 24 mW | 20.93 mW | | transistors, canceller, LNTA and mixer extracted, code through trim_reg in d_cosim |
| S11 at 1.2 GHz, trimmed codes (stretch) | at most -10 dB | -12.58 dB | -10.88 dB (fast) | transistors, canceller and LNTA extracted |
| least phase margin of every feedback loop | at least 45 deg | 66.3 deg | 61.5 deg (fast, TIA CMFB) | LNTA extracted, TIA schematic biased from the bias cell |
| model agreement (gain, phase) and search accuracy over 200 draws | 0.5 dB, 3 deg, 95% | 0.152 dB, 1.60 deg, 100% | 0.164 dB (fast), 1.67 deg (slow), 100% at every corner | model, parameters from block simulations with the canceller and the LNTA extracted |
| trim-code logic: failures of the Icarus bench around the model, outputs unknown after reset | 0, 0 | 0, 0 | | RTL and the model, its parameters from block simulations at typical |
| trim-code logic in the kit's stock flow: route violations; setup and hold slack, 50 MHz, 5% derate | 0; at least 0 ns | 0; slow 15.08, 0.477 ns; fast 15.62, 0.198 ns | 0.198 ns (hold, fast) | routed, extracted |
| trim_reg on transistors: wrong bits after all ones, a reset across a clock edge and 24 codes (project row) | 0 | 0 | 0 at every corner | the kit's standard cells on transistors |
| canceller alone: full-scale Norton current, R and C | 2.88 to 5.76 mA | 4.00, 4.09 mA | 3.63 mA (R at slow) | extracted canceller |
| LNTA alone: transconductance at 1.2 GHz, antenna EMF to output current into the mixer stand-in (project row) | at least -32.80 dB S | -32.04 dB S | -32.40 dB S (slow) | extracted LNTA |
| mixer alone: conversion transimpedance at 10 MHz (project row) | at least 54.36 dBohm | 54.89 dBohm | 54.83 dBohm (slow_cold) | extracted mixer |
| highest divider clock (project row) | at least 4.0 GHz | 5.0 GHz | 4.0 GHz (slow, slow_cold) | LO generator schematic, mixer extracted as its load |
| TIA start-up from inputs and outputs at vdd (project row) | 1 | 1 | 1 at every corner | schematic, iref ramped into the bias cell |
| DC loop gain of the LNTA's CMFB (project rows) | at least 30 dB | 47.1 dB | 46.0 dB (slow); 42.5 dB at ff, 85 C, 1.14 V | LNTA extracted |
| rx transients settled: gain change between two 10 MHz periods (project row) | at most 0.05 dB | 0.0002 dB | 0.0016 dB (slow_cold) | transistors, canceller, LNTA and mixer extracted |
| antenna port: source resistance, NF of a 50 ohm load at 290 K (bench self-checks) | 50 ohm, 3.01 dB | 50.0 ohm, 3.010 dB | the same at every corner | bench |

The gain drop is the difference of a TX-off transient at ngspice's reltol 1e-3 and a TX-on transient
at 1e-4, both by the trapezoidal rule, read over two 10 MHz periods after 160 ns of settling (60 ns
until the LNTA and the mixer were extracted, which left a slower tail: 0.056 dB from one period to
the next at slow; design notes, receiver on the extracted front end). Tightened tenfold over the
settling time and one period, on the extracted front end at slow (60 ns of settling, the bench
`rx_convergence` on 64f0f6c), the TX-off gain moved 0.009 dB, within the 0.02 dB that the step
control must hold, and the TX-on gain 0.027 dB, which misses; on the schematic front end the TX-on
gain moved 0.012 dB at typical and 0.030 dB at slow (third attempt, a4cc468). So the drop is
uncertain by about 0.03 dB against its 1 dB limit, and the step control stays open in
`signoff/pending` (design notes, gain-drop convergence, with the five runs). At the tighter setting
G_off - G_on was +0.007 dB at slow: with the canceller trimmed, -10 dBm of leakage moves the desired
gain by a few hundredths of a dB.

Other figures of the same run. The TIAs get 20.00 uA at typical, 19.79 uA at slow, 19.77 uA at
slow_cold, 20.24 uA at fast from the bias cell in the receiver's TX-off transient. trim_reg,
synthesised for the kit's standard cells, runs as gate-level logic in d_cosim in both rx transients,
loads the trimmed code at 2 ns and is read back at the canceller's pins at 4 and 160 ns at every
corner (R +23 C +7 at typical, R +26 C +6 at slow and slow_cold, R +20 C +8 at fast). Power is 17.81
to 23.96 mW at the other corners; NF with codes zero is 2.66 dB at typical. The rx transients took
32661 to 36072 timepoints (TX off, 11 to 13 min of ngspice) and 65212 to 80994 (TX on, 23 to 29 min)
a corner. The six planted faults are caught: one canceller unit drawn on its neighbour group's
enable lines, an LNTA cross-coupling MIM's bottom plate on the wrong source strap, and an I switch
of the mixer drawn onto a Q baseband line (LVS of each drawn block); the TIA's start-up path
disabled (start-up row at every corner), the sign bit of r_s reset to 1 in trim_reg (logic bench),
and the C-DAC's MSB units drawn 3.47 um wide instead of 4.47 um (model_gain_error).

Against the run of 90c29fe, where the LNTA and the mixer were schematics with 30 fF and 20 fF of
estimated wiring: the conversion gain fell from 27.53 to 27.27 dB at typical and from 26.96 to 26.55 dB at slow (the extracted mixer's switch nodes carry 229
fF, 142 fF of it to the baseband nodes, against 20 fF estimated); NF at slow 5.03 to 5.02 dB and S11
at fast -10.89 to -10.88 dB, so the input match was not centred again; lo_gen's highest clock
4.25 to 4.0 GHz at slow and slow_cold with the extracted mixer as its load, which meets its 4.0 GHz
row with no 0.25 GHz step to spare; the cancellation and the loops read the same to their printed
digits, the model 0.01 deg more phase error at most, the LNTA's CMFB gain 0.1 to 0.2 dB more.

The canceller is drawn a second time (design notes, "Second drawing"): TopMetal1 replica row buses
fed from two 12 um TopMetal2 spines 5 um apart (the kit's TM2.bR beside lines wider than 5 um over
a run of more than 50 um), at most 0.80 ohm from the txp or txm pin to the farthest unit at the high
corner's sheet resistance; a gnd return strap apart from the tap ring; grounded shields between the
buses, the enable channel and rfp; one tab for each MIM bottom plate; no metal fill over the arrays
and the rfp trunk. It takes 0.088 mm2 (88,368 um2) and carries 7.97 pF of extracted wiring
capacitance in all, 0.343 pF of it on rfp (CI run of db2f08e); DRC clean in the kit's KLayout deck
with its recommended rules, LVS 536 devices and 17 ports matched. Its full scale in the front end
is 4.00 mA (R) and 4.09 mA (C) at typical, 89.07 deg apart, so -10 dBm of leakage is 0.774 of full
scale (0.884 at slow). The extracted couplings that the first drawing put on the switch gates and rfp
fell from 8.1 fF (txm to cp4), 15.0 fF (rfp to cmb0) and 12.7 fF (rfp to rmb0) to 0.08, 0.11 and
0.15 fF (`layout/couplings.py` on the extracted netlists of d6fe1fb and 91c971f; the same to the
digit on that of the CI run of db2f08e).

![The drawn canceller: decode and group drivers at the left, the C array below and the R array above,
the rfp trunk down the middle, the txp and txm spines and the gnd return strap at the right; hatched
frames mark the no-fill areas](doc/canceller_layout.png)

The LNTA and the mixer are drawn by `layout/lnta.py` and `layout/mixer.py` (design notes, drawn LNTA
and mixer; figures of the CI run of db2f08e unless named):

- **LNTA**: each input pair one row of two-finger units, ABBA between end dummies, in its own guard
  ring; the joined drains on two straps between the rows; the cross-coupling MIMs mirrored beside
  the rows, bottom plate on the source, where its substrate capacitance adds to the input that the
  match absorbs rather than dividing the gate's coupling; the CMFB pair and its mirror common
  centroid. Source straps of 3 um of Metal3 and Metal4 (12 mA allowed by the kit's 2 mA/um against
  4 mA a side), 0.51 to 0.65 ohm from port to sources at 85 C and the high sheet corner, which the
  capacitance-only extraction leaves out: with them NF at slow read 5.19 dB against 5.02 dB (scratch
  run on 64f0f6c). 18,786 um2, 1006 fF of wiring (sn 138 fF and sp 260 fF a side, outp and outm
  131 fF); DRC clean, LVS 22 devices and 10 ports matched. Its own row: -32.04 dB S at typical and
  -32.40 dB S at slow, against a floor of -32.80 dB S, the schematic's worst corner less 0.5 dB.
- **Mixer**: the eight switches as two common-centroid quads (halves A B C D D C B A), each row's
  signal lines over its fingers in an order that mirrors p onto m, the LO lines beyond the gate ends
  with their tracks swapped at the middle so that each line sees the same load (23.5 fF each);
  coupling MIMs beside the switches with their bottom plates on the low-impedance switch side, the
  10 pF baseband capacitors each two MIMs (the kit allows 5625 um2 a MIM, and 81.5 um square is
  6642 um2). 49,885 um2, 739 fF of wiring; DRC clean, LVS matched. Its own row: 54.89 dBohm at
  typical and 54.83 dBohm at slow_cold, against a floor of 54.36 dBohm; the bench's step control
  moved it 0.0025 dB when tightened (a quarter of the step, reltol 1e-5).

![The drawn LNTA: the NMOS row below and the PMOS row above with the output straps between them,
the cross-coupling MIMs at the sides, the CMFB amplifier and the resistor banks at the top](doc/lnta_layout.png)

![The drawn mixer: the I and Q switch quads in the middle, the coupling MIMs beside them, the halves of
the baseband MIMs above and below](doc/mixer_layout.png)

## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP kit under `$PDK_ROOT` and the
`signoff` command installed), two commands do everything:

    make typical     # the whole receiver on transistors at 27 C: every bench at the typical corner
    make check       # the procedure's tests, the canceller's and the receiver's sign-off, the open items

`make check` is what CI runs (`.ci/run`). Other targets: `make layout` (draws the canceller, the
LNTA and the mixer with the kit's PCells, writes `doc/canceller_layout.png`, `doc/lnta_layout.png`
and `doc/mixer_layout.png`, then signs each off as a drawn block: DRC, LVS, C-only extraction and
its own row at every corner), `make corners` (every corner and the canceller's mismatch
samples, the receiver's whole sign-off), `make trim CORNER=slow` (the production search on the
transistors at one corner, printing the R and C codes, their signs and the residual; with
`TARGET=model`, on the real-number model), `make convergence` (the rx
transients' tenfold step-control test at typical and slow, about 1.5 hours on 8 cores), `make test`
(the procedure's tests alone), `make gmid` (the gm/ID tables), `make datasheet` (writes
`doc/datasheet.md` and its plots from the last whole sign-off run under `build/signoff/`, such as the
one that `make check` leaves; it simulates nothing and stops where there is no whole run). Every target that simulates draws the
three blocks first, into `build/layout/` (the GDS is never committed).

The project needs the `signoff` command, which judges the benches against the specification's rows
(`signoff/ishcan.toml`, `signoff/canceller.toml`, `signoff/lnta.toml` and `signoff/mixer.toml`,
which include the locked `signoff/NAME.limits.toml` of each). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items, `signoff/pending`, which CI prints.

## Trim procedure

`trim/search.py` is the search: a quadrant search of the four sign pairs at mid-scale, then
alternating binary searches of |R| and |C| within that quadrant until neither moves, within a count of
readings; the eight neighbours of the result are read and reported, not moved to. The search runs with
the TX level backed off by 26 dB where the target can lower it, so that the first readings' large
residuals do not clip the baseband, and reads its result again at full level. A reading must be one
finite positive number; anything else, or a clipped reading, raises. `trim/spice_target.py` is the
transistor target: one ngspice session of the canceller, balun, LNTA and the antenna port, codes
changed with `alter` and read as one .ac point at 1.1 GHz, standing in for the LO tuned near the TX
tone. `trim/model_target.py` is the model target, `ModelTarget`: the same two calls on the
real-number model in Icarus, driven through cocotb, where a reading beyond the TIA's output range
raises `ClippedReading`. `make trim CORNER=slow TARGET=model` runs the search on the model at that
corner and prints what `make trim` prints for the transistors.

## Trim-code register

`rtl/trim_reg.sv` holds the canceller's twelve code bits between trims.

| port | direction | function |
|---|---|---|
| clk | input | load clock, 50 MHz at most |
| rst_n | input | asynchronous reset, active low: every bit zero, so the canceller is off |
| load | input | high: code_in is captured on the rising clk edge |
| code_in[11:0] | input | r_s, r_b4..r_b0, c_s, c_b4..c_b0 |
| code[11:0] | output | to the canceller's pins, in the same order |

The logic bench (`rtl/logic.py`, at typical) runs it in Icarus from an unknown start through reset
and loads every code, then drives the real-number model through it and compares each residual with
that of the same code driven straight into the model, its parameters made by the model bench's own
block simulations. The flow bench (`flow/flow.py`) takes it through the kit's stock OpenROAD flow and
times the routed block with the slow and the fast Liberty, one at a time, with a 5% derate. The rx
bench synthesises it with Yosys for the kit's standard cells and runs the gate-level netlist in
d_cosim (Icarus, with the cells' own Verilog models), holds it in reset through the
operating point, loads the trimmed code at 2 ns and reads the code back at the canceller's pins.

## Real-number model

`model/` holds the receiver up to the baseband reading as real-number SystemVerilog, one module a
block, every signal the complex phasor of the 1.1 GHz TX tone. `canceller` holds the 31 R and 31 C
units, each with a TX+ and a TX- branch: from its replica node through its element (rppd, or MIM)
to an inner node with its own capacitance, then through a switch to rfp or to ground as the code
steers it. The fixed admittance that the canceller puts on rfp at every code, and the replica
lines' capacitance, are terms of their own. `front_end` solves txp, txm and rfp as three nodes:
the replica's two EMFs behind 50 ohm each, and at rfp the antenna branch (50 ohm and cs, its EMF
the leakage) and the balun and LNTA input admittance. The LNTA's output current is g_m times
v(rfp). `baseband` turns that current into the I-path amplitude with the LO tuned 1 MHz off the
TX tone (the ideal 25% mixer's sqrt(2)/pi, the TIA's transimpedance at 1 MHz) and flags a clip
beyond the TIA's output range. The top, `ishcan_model`, takes the code as the canceller's pins,
`code[11:0]` = r_s, r_b4..r_b0, c_s, c_b4..c_b0, and holds the exhaustive search of all 63 x 63
codes, one call a draw. A seed draws every unit's relative error from the kit's mismatch figures
(0.42% for the 1 x 18 um rppd unit, 0.22% for the 4.47 um MIM unit).

The model bench (`benches/model.py`) takes the parameters at the corner and sample that signoff
gives, from block simulations in one ngspice session, and writes them to its own run folder:

| parameter | from |
|---|---|
| R unit, C unit, switch, inner-node capacitances | the extracted canceller alone at codes (+1, 0) and (0, +1) against code zero, its three ports held by sources |
| fixed admittance on rfp, replica-line capacitances | the same canceller at code zero |
| balun and LNTA input admittance, g_m | balun, LNTA and bias without the canceller, rfp driven |
| cs | the antenna branch of the deck alone |
| TIA transimpedance and output range | one TIA as in its block bench: .ac at 1 MHz, and .dc to where the output leaves the straight line by 1% |

Its rows compare the full-scale complex gain, replica EMF to the LNTA's output current, with one
.ac point of the front end on transistors at (+31, 0) and (0, +31), and run the production search
on `ModelTarget` against the exhaustive optimum on 200 seeded draws (leakage 0.5 to 1 of full scale
at any phase). Neither compares anything that the parameters were fitted to. One run takes ten .ac
points in one ngspice session (seven for the blocks, three for the comparison), one .ac and one .dc
sweep of the TIA, and 65 to 90 s of wall time on one core, 35 to 55 s of it in Icarus. The bench also shows review
case S1 on the model: at the largest leakage the search without the TX backoff clips at its first
reading (about 6 V against a range of 0.6 V), and with the backoff it lands on the exhaustive
optimum.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file (`canceller`, `balun`, `lnta`, `mixer`, `lo_gen`, `tia`, `bias`), and the top `ishcan.spice` |
| `layout/` | the gdstk scripts of the canceller, the LNTA and the mixer on the kit's PCells (`pcell.py` fetches a PCell for all three), their pictures, and the canceller's coupling report |
| `benches/` | the antenna port and coupling network, the front-end and receiver benches, the drawn blocks' own rows (`canceller_fs.sp`, `lnta_gm.sp`, `mixer_zt.sp`), block benches in `blocks/` |
| `trim/` | the search, the case arithmetic, the ngspice session, the transistor and model targets |
| `model/` | the real-number model (SystemVerilog, one module a block) and the model bench's cocotb tests |
| `rtl/` | `trim_reg.sv`, its Icarus bench, its Yosys netlist for the kit's standard cells (SPICE for its transient, Verilog for d_cosim) and the d_cosim top |
| `flow/` | trim_reg through the kit's stock OpenROAD flow, and OpenSTA one corner at a time |
| `gmid/` | the gm/ID table builder and its tables |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | pytest cases (`cases/` inputs written here), planted faults (`faults/`) |
| `doc/` | the datasheet, its generator and plots, the design review with its coverage, the design notes with the crossed corners, the three drawings' pictures |

## Estimates and caveats

NF is a .noise estimate of the LNTA's output current into a fixed load standing in for the mixer's
input impedance: ngspice has no periodic noise analysis, so the mixer's noise folding is not in it.
The canceller, the LNTA and the mixer are drawn and extracted with wiring capacitance only, so wire
resistance is in no simulated figure: it is worked out from squares for each feed that carries
signal current (the canceller's replica buses, the LNTA's source feeds, the mixer's switch paths),
and the LNTA's source feeds cost 0.17 dB of NF at slow when added (design notes, drawn LNTA). The
balun is a lumped model, and the LO generator and the TIAs are schematics with estimated wire loads.
The rx transients run the trapezoidal rule at ngspice's reltol of 1e-3 (TX off) and 1e-4 (TX on),
chosen by the tenfold test, which the TX-on setting passes at typical and not at slow: the gain drop
is uncertain by about 0.03 dB (design notes, gain-drop convergence). The TIA start-up bench starts
from ngspice's transient operating point on purpose: with the start-up pull-downs fighting the holds
no DC method converges, and that point is the held state the bench means. CI took 72 min 37 s on 8
cores (CI run of b515028; 44 min 26 s in that of db2f08e, whose rx transients took nearly the same
timepoints in about 40% less ngspice time, so the machine ran faster) against its 30-minute aim: the
three drawn blocks' sign-offs take about 3.5 minutes, and the rx bench's TX-on transients, at the
tighter step control that accuracy asks for and now over 420 ns, 39 to 48 minutes a corner after the
cancel runs, 23 to 29 in the run of db2f08e (listed in `signoff/pending`; the design notes give
what was tried, and why 30 minutes is out of reach with these transients on 8 cores). The model's
baseband takes the ideal 25% mixer's conversion and the TIA's static output range: it is meant for
the trim's readings and their clip, not for the receiver's gain, which the rx bench measures on
transistors.
