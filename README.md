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
inductor model for ngspice).

```
  TX source -> 2 ns LC coupling network --(copied into the antenna EMF)---------+
  replica txp/txm (+6 dBm, 2 x 50 ohm)                                           |
        |                                                                        v
  +-----v--------------------------+   r_s r_b4..0 c_s c_b4..0 (pins)   antenna: 50 ohm + EMF
  | canceller: R-DAC + C-DAC,      |<---------------------------------        |
  | 31 + 31 steered units          |                                          |
  +-------------+------------------+                                        rfin
                | i_canc                                                      |
                +------------------------------------ rfp <------ cs 3 pF ---+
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

All figures are from the whole sign-off run that CI made on commit f5640d8 (`signoff run
signoff/ishcan.toml` in a clean clone, 22 minutes 27 seconds of wall time on 8 cores, 164 core-minutes;
verdict SIGNOFF OPEN, every open item on `signoff/pending`). Every block is simulated from its
schematic with estimated wire loads; nothing is extracted yet. Corners: typical (tt, 1.20 V, 27 C),
slow (ss, 1.14 V, 85 C), slow_cold (ss, 1.14 V, -40 C), fast (ff, 1.26 V, -40 C); passives follow
(wcs at the slow corners, bcs at fast).

| row | limit | typical | worst corner | state |
|---|---|---|---|---|
| cancellation at 1.1 GHz after trim, typical | at least 25 dB | 31.6 dB | | met (schematic) |
| cancellation, every corner, 5 mismatch samples each | at least 22 dB | 31.1 dB (least sample) | 29.5 dB (slow_cold, sample 5) | met (schematic) |
| width with at least 15 dB of cancellation | at least 15 MHz | 24.5 MHz | 24.0 MHz (fast) | met (schematic) |
| width with at least 20 dB of cancellation (stretch, typical) | at least 10 MHz | 11.9 MHz | | met (schematic) |
| conversion gain, antenna to baseband I, 1.21 GHz in, 1.2 GHz LO | at least 20 dB | 27.3 dB | 26.9 dB (slow) | met (transistors) |
| gain drop with -10 dBm of leakage, trimmed | at most 1 dB | 0.17 dB | 0.37 dB (slow) | met (transistors) |
| NF of the LNTA at the trimmed codes, 1.2 GHz (.noise estimate) | at most 5.5 dB | 4.51 dB | 5.22 dB (slow) | met (transistors) |
| power, typical | at most 24 mW | 20.5 mW | | met (transistors) |
| S11 at 1.2 GHz, trimmed codes (stretch) | at most -10 dB | -11.0 dB | -9.2 dB (fast) | missed at fast |
| least phase margin of every feedback loop | at least 45 deg | 66.3 deg | 49.6 deg (slow_cold, LNTA CMFB) | met (transistors) |
| model agreement (gain, phase) and search accuracy | 0.5 dB, 3 deg, 95% | | | not built (pending) |
| trim-code logic bench, reset, flow and slacks | | | | not built (pending) |
| highest divider clock (project row) | at least 4.0 GHz | 5.25 GHz | 4.25 GHz (slow, slow_cold) | met (transistors) |
| TIA start-up from inputs and outputs at vdd (project row) | 1 | 1 | 1 at every corner | met (transistors) |
| antenna port: source resistance, NF of a 50 ohm load at 290 K (bench self-checks) | 50 ohm, 3.01 dB | 50.0 ohm, 3.010 dB | the same at every corner | met |

Other figures of the same run: canceller full scale 4.17 mA (R) and 4.22 mA (C) at typical, 89.1 deg
apart, so -10 dBm of leakage is 0.69 of full scale (0.73 to 0.79 at the other corners); at most 42
readings a search; NF with codes zero 2.73 dB at typical and 3.34 dB at slow; power 17.2 to 23.8 mW at
the other corners. The planted fault (the TIA's start-up path disabled) is caught by the start-up row.
One reading of the trim search costs 0.32 s at typical and 0.37 s at slow_cold on the front end's
netlist (26 readings timed in one session, a separate run of the same commit's netlists).

## Set-up and use

On a fresh machine of this kind (Debian with ngspice 45, the IHP kit under `$PDK_ROOT` and the
`signoff` command installed), two commands do everything:

    make typical     # the whole receiver on transistors at 27 C: every bench at the typical corner
    make check       # the procedure's tests, the whole sign-off, then the open items

`make check` is what CI runs (`.ci/run`). Other targets: `make corners` (every corner and the
canceller's mismatch samples, the whole sign-off), `make trim CORNER=slow` (the production search
on the transistors at one corner, printing the R and C codes, their signs and the residual),
`make test` (the procedure's tests alone), `make gmid` (the gm/ID tables).

The project needs the `signoff` command, which judges the benches against the specification's rows
(`signoff/ishcan.toml`, which includes the locked `signoff/ishcan.limits.toml`). Its last line is the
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
tone. The model target comes with the real-number model.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file (`canceller`, `balun`, `lnta`, `mixer`, `lo_gen`, `tia`, `bias`), and the top `ishcan.spice` |
| `benches/` | the antenna port and coupling network, the front-end and receiver benches, block benches in `blocks/` |
| `trim/` | the search, the case arithmetic, the ngspice session and the transistor target |
| `gmid/` | the gm/ID table builder and its tables |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest cases (`cases/` inputs written here), planted faults (`faults/`) |
| `doc/`, `docs/` | the design review, the review's coverage, the design notes |

## Estimates and caveats

NF is a .noise estimate of the LNTA's output current into a fixed load standing in for the mixer's
input impedance: ngspice has no periodic noise analysis, so the mixer's noise folding is not in it.
Every block is a schematic with estimated wire loads; the canceller's layout, the real-number model and
the trim-code register are not built yet (see `signoff/pending`).
