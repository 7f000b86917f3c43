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

## Results

RESULTS_TABLE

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
