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
inductor model for ngspice). The canceller is drawn (`layout/canceller.py`), passes the kit's DRC and
LVS, and is simulated extracted in every bench that holds it.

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
| txp, txm | input | TX replica, +6 dBm available differential behind 2 x 50 ohm; the canceller loads each side with about 110 ohm at every code |
| ckp, ckm | input | complementary rail-to-rail clock at twice the LO (2.4 GHz for a 1.2 GHz LO, up to 4 GHz); about 0.2 pF each |
| iref | input | 20 uA into the pin, from the chip's bias block |
| r_s, r_b4..r_b0 | input | R-DAC sign and magnitude (CMOS levels, static) |
| c_s, c_b4..c_b0 | input | C-DAC sign and magnitude |
| bbi_p, bbi_m, bbq_p, bbq_m | output | I and Q baseband, common mode 0.35 V, 20 MHz bandwidth |

A code R = +k steers the TX+ branches of k R units to the LNTA's input (r_s = 0); R = -k steers the
TX- branches (r_s = 1). C likewise.

## Results

All figures are from the CI run of commit d44d76b (`.ci/run` in a clean clone with an empty HOME:
`signoff run` on `signoff/canceller.toml` and on `signoff/ishcan.toml`, SIGNOFF PASS on both; 60
minutes 43 seconds of wall time on 8 cores). The datasheet, `doc/datasheet.md`, is generated from
that run by `make datasheet` and holds every row at every corner with its margin. The canceller is
simulated from its drawn layout, extracted
with wiring capacitance; the balun, LNTA, mixer, LO generator, TIAs and bias are schematics with
estimated wire loads (signoff marks each row "met on the schematic" for that reason). Corners:
typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 85 C), slow_cold (ss, 1.14 V, -40 C), fast (ff, 1.26 V,
-40 C); passives follow (wcs at the slow corners, bcs at fast).

| row | limit | typical | worst corner | source |
|---|---|---|---|---|
| cancellation at 1.1 GHz after trim, typical | at least 25 dB | 29.7 dB | | extracted canceller |
| cancellation, every corner, 5 mismatch samples each | at least 22 dB | 29.5 dB (least sample) | 26.95 dB (slow_cold, sample 2) | extracted canceller |
| width with at least 15 dB of cancellation | at least 15 MHz | 22.4 MHz | 22.4 MHz (typical) | extracted canceller |
| width with at least 20 dB of cancellation (stretch, typical) | at least 10 MHz | 10.4 MHz | | extracted canceller |
| conversion gain, antenna to baseband I, 1.21 GHz in, 1.2 GHz LO | at least 20 dB | 27.5 dB | 26.9 dB (slow) | transistors, canceller extracted, code through trim_reg |
| gain drop with -10 dBm of leakage, trimmed | at most 1 dB | 0.07 dB | 0.17 dB (slow) | transistors, canceller extracted, code through trim_reg |
| NF of the LNTA at the trimmed codes, 1.2 GHz (.noise estimate) | at most 5.5 dB | 4.30 dB | 5.01 dB (slow) | transistors, canceller extracted |
| power, typical | at most 24 mW | 20.5 mW | | transistors, canceller extracted, code through trim_reg |
| S11 at 1.2 GHz, trimmed codes (stretch) | at most -10 dB | -13.2 dB | -11.3 dB (fast) | transistors, canceller extracted |
| least phase margin of every feedback loop | at least 45 deg | 66.3 deg | 61.5 deg (fast, TIA CMFB) | schematic |
| model agreement (gain, phase) and search accuracy over 200 draws | 0.5 dB, 3 deg, 95% | 0.164 dB, 1.47 deg, 100% | 0.190 dB (fast), 1.57 deg (slow), 100% at every corner | model, parameters from block simulations with the extracted canceller |
| trim-code logic: failures of the Icarus bench around the model, outputs unknown after reset | 0, 0 | 0, 0 | | RTL and the model, its parameters from block simulations at typical |
| trim-code logic in the kit's stock flow: route violations; setup and hold slack, 50 MHz, 5% derate | 0; at least 0 ns | 0; slow 15.08, 0.477 ns; fast 15.62, 0.198 ns | 0.198 ns (hold, fast) | routed, extracted |
| canceller alone: full-scale Norton current, R and C | 2.88 to 5.76 mA | 4.13, 4.23 mA | 3.76 mA (R at slow, C at fast) | extracted canceller |
| highest divider clock (project row) | at least 4.0 GHz | 5.25 GHz | 4.25 GHz (slow, slow_cold) | schematic |
| TIA start-up from inputs and outputs at vdd (project row) | 1 | 1 | 1 at every corner | schematic |
| DC loop gain of the LNTA's CMFB (project rows) | at least 30 dB | 46.9 dB | 45.9 dB (slow); 42.3 dB at ff, 85 C, 1.14 V | schematic |
| rx transients settled: gain change between two 10 MHz periods (project row) | at most 0.05 dB | 0.012 dB | 0.039 dB (slow) | transistors, canceller extracted |
| antenna port: source resistance, NF of a 50 ohm load at 290 K (bench self-checks) | 50 ohm, 3.01 dB | 50.0 ohm, 3.010 dB | the same at every corner | bench |

Other figures of the same run: the first drawing of the canceller took 0.070 mm2 (69,872 um2) and
carried 7.07 pF of extracted wiring capacitance in all, 0.32 pF of it on rfp. Its full scale in the
front end was 4.13 mA (R) and 4.23 mA (C) at typical, 89.0 deg apart, so -10 dBm of leakage was 0.75
of full scale (0.79 to 0.85 at the other corners).

The canceller has since been drawn again (commit 91c971f; design notes, "Second drawing"): TopMetal1
replica row buses fed from TopMetal2 spines, at most 0.80 ohm from the txp or txm pin to the farthest
unit at the high corner's sheet resistance; a gnd return strap apart from the tap ring; grounded
shields between the buses, the enable channel and rfp; one tab for each MIM bottom plate; no metal
fill over the arrays and the rfp trunk. `signoff run signoff/canceller.toml` on that commit: SIGNOFF
PASS, DRC clean in the kit's KLayout deck, LVS 536 devices and 17 ports matched, 0.087 mm2
(87,319 um2), 7.97 pF of extracted wiring capacitance in all, 0.343 pF of it on rfp, full scale
3.625 to 4.403 mA (R) and 3.638 to 4.528 mA (C) over the four corners. The figures of the table
above are from the first drawing; on the second, `signoff sim signoff/ishcan.toml BENCH --corner
typical` on 91c971f gave: cancel 30.30 dB (least of five mismatch samples 30.24 dB), width 24.96 MHz
at 15 dB and 12.81 MHz at 20 dB, full scale 3.99 mA (R) and 4.09 mA (C) 89.07 deg apart, -10 dBm at
0.775 of full scale, at most 40 readings a search; nf 4.32 dB, S11 -12.66 dB, NF with codes zero
2.69 dB; model 0.153 dB and 1.59 deg, search within one LSB on 100% of 200 draws. At slow (the same
command with `--corner slow`): cancel 29.52 dB (least sample 29.44 dB), width 24.00 MHz at 15 dB,
-10 dBm at 0.885 of full scale; nf 5.03 dB, S11 -13.97 dB. At slow_cold: cancel 30.80 dB (least
sample 30.69 dB), width 23.86 MHz. At fast: nf 3.56 dB, S11 -10.89 dB (-11.29 dB on the first
drawing). The other rows have not been run on the second drawing yet. A search takes at most 46 readings; NF with codes zero is 2.70 dB at typical and 3.31 dB
at slow; power is 17.2 to 23.8 mW at the other corners. In the rx transients the trimmed code is
loaded through trim_reg, synthesised for the kit's standard cells, and read back at the canceller's
pins at every corner (R +23 C +5 at typical, R -20 C -6 at fast). The four planted faults are
caught: one canceller unit drawn on its neighbour group's enable lines (LVS of the drawn canceller),
the TIA's start-up path disabled (start-up row at every corner), the sign bit of r_s reset to 1 in
trim_reg (logic bench, 4 failures), and the C-DAC's MSB units drawn 3.47 um wide instead of 4.47 um
(model_gain_error, 1.02 to 1.11 dB at the four corners, against 0.15 to 0.19 dB without the fault).
One trim reading costs 0.62 to 0.70 s on the extracted canceller at typical (25 readings timed in one
session on the netlists of a `signoff sim` run of commit 800ff8b), against 0.32 s on the schematic;
the benches simulate the extracted canceller with each switch's two fingers as one device of m = 2,
which takes 0.46 s (20 readings in one session, scratch deck on the netlists of the CI run of
57ef2ee); at typical it reads the same .ac figures as the unmerged netlist.
In the same clean clone after that run, `make trim CORNER=slow` found R +6 C -21 on the transistors
in 34 readings, and `make trim CORNER=slow TARGET=model` found the same code on the model.

![The drawn canceller: decode and group drivers at the left, the C array below and the R array above,
the rfp trunk down the middle, the txp and txm spines and the gnd return strap at the right; hatched
frames mark the no-fill areas](doc/canceller_layout.png)

## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP kit under `$PDK_ROOT` and the
`signoff` command installed), two commands do everything:

    make typical     # the whole receiver on transistors at 27 C: every bench at the typical corner
    make check       # the procedure's tests, the canceller's and the receiver's sign-off, the open items

`make check` is what CI runs (`.ci/run`). Other targets: `make layout` (draws the canceller with the
kit's PCells, writes `doc/canceller_layout.png`, then signs it off as a drawn block: DRC, LVS, C-only
extraction and its full-scale row), `make corners` (every corner and the canceller's mismatch
samples, the receiver's whole sign-off), `make trim CORNER=slow` (the production search on the
transistors at one corner, printing the R and C codes, their signs and the residual; with
`TARGET=model`, on the real-number model), `make test`
(the procedure's tests alone), `make gmid` (the gm/ID tables), `make datasheet` (writes
`doc/datasheet.md` and its plots from the last whole sign-off run under `build/signoff/`, such as the
one that `make check` leaves; it simulates nothing and stops where there is no whole run). Every target that simulates draws the
canceller first, into `build/layout/` (the GDS is never committed).

The project needs the `signoff` command, which judges the benches against the specification's rows
(`signoff/ishcan.toml` and `signoff/canceller.toml`, which include the locked
`signoff/ishcan.limits.toml` and `signoff/canceller.limits.toml`). Its last line is the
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
bench synthesises it with Yosys for the kit's standard cells, holds it in reset through the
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
| `layout/` | the canceller's gdstk script on the kit's PCells, and its picture |
| `benches/` | the antenna port and coupling network, the front-end and receiver benches, block benches in `blocks/` |
| `trim/` | the search, the case arithmetic, the ngspice session, the transistor and model targets |
| `model/` | the real-number model (SystemVerilog, one module a block) and the model bench's cocotb tests |
| `rtl/` | `trim_reg.sv`, its Icarus bench, its Yosys netlist for the kit's standard cells and that netlist's transient |
| `flow/` | trim_reg through the kit's stock OpenROAD flow, and OpenSTA one corner at a time |
| `gmid/` | the gm/ID table builder and its tables |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | pytest cases (`cases/` inputs written here), planted faults (`faults/`) |
| `doc/` | the datasheet, its generator and plots, the design review with its coverage, the design notes with the crossed corners, the layout's picture |

## Estimates and caveats

NF is a .noise estimate of the LNTA's output current into a fixed load standing in for the mixer's
input impedance: ngspice has no periodic noise analysis, so the mixer's noise folding is not in it.
The canceller is drawn and extracted with wiring capacitance only; the other blocks are schematics
with estimated wire loads. The rx transients run at ngspice's reltol of 1e-3 for time: on one
netlist, 1e-4 read the TX-on gain 0.25 dB lower and the TX-off gain 0.016 dB higher, so the gain drop
is uncertain by about 0.25 dB (design notes). The TIA start-up bench starts from ngspice's transient
operating point on purpose: with the start-up pull-downs fighting the holds no DC method converges,
and that point is the held state the bench means. CI took 61 minutes on 8 cores (67 in a second run of the same benches) against its
30-minute aim, because the rx bench's two 260 ns transients on the extracted canceller, with
trim_reg on transistors, took 36 to 42 minutes a corner in that run, started after 12 minutes of the
cancel runs (listed in `signoff/pending`; the design notes give what was tried, and why 30 minutes
is out of reach with these transients on 8 cores). The model's
baseband takes the ideal 25% mixer's conversion and the
TIA's static output range: it is meant for the trim's readings and their clip, not for the
receiver's gain, which the rx bench measures on transistors.