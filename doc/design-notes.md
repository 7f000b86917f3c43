# Design notes

Each entry is a design failure met while building the receiver: what was seen, its cause, the fix, and
the run that showed it. Runs are `signoff sim signoff/ishcan.toml BENCH --corner CORNER` unless
another deck is named.

## Canceller and trim procedure

- **Every reading fell back to gmin stepping.** Each .ac reading took 1.2 s against 0.2 s (trim, slow).
  Cause: the LNTA's and bias's high-impedance nodes (CMFB amplifier, gate bias) start from 0 V at every
  operating point. Fix: `.nodeset` first guesses for those nodes in `benches/frontend.inc`; the
  solution is unchanged.
- **Codes with a sign bit set still needed gmin stepping.** With the fix above, readings at such codes
  took 1.3 s (typical) to 2.3 s (slow), and a cancel run 9 to 13 minutes (cancel, typical and
  slow_cold). Cause: the kit's MOS model, evaluated through OSDI, does not settle the decode logic by
  plain Newton iteration from an all-zero guess; the group driver's NAND and a transmission-gate
  form both showed it (scratch decks of the driver alone). Fix: the group driver became a NOR of the
  inverted bit and the sign, and `benches/frontend.inc` gives the decode nodes their codes-zero
  levels as first guesses; every reading then settles directly, at every corner (0.2 to 0.45 s;
  scratch deck of the front end at slow_cold). The trim at slow went from 85 s to 18 s. Timed
  afterwards on the netlists of the CI run of commit f5640d8: one reading costs 0.32 s at typical and
  0.37 s at slow_cold (mean of 26 readings in one session), against the plan's 0.3 s.
- **Readings slowed down as a search went on** (0.15 s at the first reading, 0.7 s at the 160th,
  scratch deck). Cause: ngspice keeps every analysis's plot. Fix: `destroy all` after each reading.
- **The shared ngspice library ran without the kit's models** ("Unknown model type psp103va").
  Cause: libngspice does not read the `.spiceinit` that signoff names in SPICE_USERINIT_DIR.
  Fix: `trim/ngspice.py` runs that file's lines itself before loading the deck.
- **The reported reading count left out the eight neighbours** for a target without TX-level control,
  and `width()` returned a number for a sweep with nan in it. Both found by the procedure's tests;
  fixed in `trim/search.py` and `benches/cancel.py`.

## Benches

- **The antenna port's NF self-check read 3.40 dB at every corner**, not 3.01 dB (port). Cause:
  ngspice's resistor instance parameter `temp=16.85` sets its resistance's temperature but its
  thermal noise comes out as if at 317 K (16.85 C above the nominal 27 C). Fix: NF is taken with the
  antenna resistor made noiseless (`alter rant noisy=0`) as F = 1 + added noise / (4 k 290 K 50 ohm),
  so the source's temperature never enters; the self-check scales a 50 ohm load at the corner's
  temperature to 290 K and reads 3.0103 dB at typical and slow.
- **The NF sweep found no noise spectrum** ("ngspice has no vector inoise_spectrum", nf, typical).
  Cause: a .noise over more than one frequency leaves the integrated noise (noise2) as the current
  plot; a one-point .noise makes no integrated plot, so the 1.2 GHz figure never met it. Fix: the
  sweep reads `inoise_spectrum` after `setplot noise1` and checks that its frequencies are those of the
  .ac sweep. At 1.2 GHz the sweep then gives the printed NF and S11 exactly at both codes checked
  (R +6 C -22: 3.872 dB, -13.18 dB; R +23 C +5: 4.295 dB, -13.41 dB; netlists of that nf run).
- **A second ngspice session in one process could not load the kit's MOS** ("Unknown model type
  psp103va", then "Unable to find definition of model", in the first cut of `tests/test_fingers.py`).
  Cause: after a second `ngSpice_Init` of the shared library in the same process, the OSDI models
  that the start-up lines load again are not known to the parser. Fix: one session a process; the
  test loads both netlists into one deck, and the benches already open one session each (rx's
  transients run in processes of their own).

## Front end (balun, LNTA, bias)

- **First balun guess mismatched.** S11 -2 dB and NF 6.2 dB at 1.2 GHz with a 2.4 nH primary and 0.5 nH
  secondary halves (lnta_block, typical). Cause: the two 25 ohm CG inputs need a step-up of about 1.7:1
  and the secondaries must resonate the pairs' gate-source load. Fix: swept in a copy of the bench.
- **Match centred on codes zero.** nf_code0_db 3.03 but nf_db 5.50 and S11 -7.7 dB at the trimmed codes
  (nf, typical). Cause: a trimmed code adds 0.2-0.6 pF at rfp besides its conductance; a 9.5 nH primary
  left rfin at 68 - j50 ohm. Fix: primary 5.5 nH (its shunt inductance absorbs the average trimmed
  capacitance, and its Q-10 loss drops from 7.2 to 4.2 ohm), secondaries 2.47 nH. nf_db 4.58 at typical,
  5.35 at slow; S11 -10.9 dB at typical. Open: S11 -9.2 dB at fast (stretch row).
- **vbn mirror 11% high**, then the LNTA 3.80 mA a branch instead of 4.0 (lnta_block operating point).
  Cause: the PMOS feed's VSD against its diode's at L = 1 um, and the 24-finger LNTA device running 5%
  under the lone diode finger. Fix: the feed trimmed to 118 um; 3.98 mA a branch, gm/ID 10.0.
- **TIA bias currents 22.6 uA instead of 20 uA** at a 0.35 V TIA pin (VSD 0.85 V against the diode's
  0.53 V). Fix: 13.4 um outputs. The pin is the TIA's diode, not 0.35 V: see TIA, bias currents up to 9% under.
- **LNTA output common mode 0.618 V** against 0.600 V: the CMFB amplifier's systematic offset. Fix:
  reference divider 52k over 30k.
- **The LNTA's CMFB loop has no cut reachable from a bench** without an ideal probe inside the block.
  Fix: the loops bench takes its return ratio by Blackman's impedance formula at the CMFB output,
  checked once against a Tian probe in a scratch copy with the node split (7.20 MHz, -107.6 deg, 44.8 dB
  both ways).
- **rppd noise** was checked before any NF relied on it: a 2.639 kohm rppd gives 6.614 nV/rtHz in
  .noise, the 4kTR value (scratch deck, typical).
- **LNTA CMFB loop gain 30.0 dB at ff, 85 C, 1.14 V** (lnta_loop at that crossed corner; 44 to 46 dB
  at the four corners). Cause: the amplifier's output, the PMOS pair's gate, sits at vdd less that
  pair's VSG, 0.65 V there, while its tail, the sensed level plus the amplifier pair's VSG, fell to
  0.75 V: Ma2 had 0.10 V of VSD and ran in triode (gds 17 uS against 2.3 uS for Mm2). The NMOS mirror
  load was not the limit: 70 mV of overdrive and saturated at slow_cold. Fix: the sense divider takes
  0.875 of the output common mode instead of 0.75 (Rs3 140k), which shares the headroom evenly between
  Ma2 at ff 85 C (0.17 V) and the tail source Mt at ss -40 C (0.17 V); the reference divider is
  47k over 35k for vdd/2 at typical. DC loop gain 42.3 dB at ff 85 C 1.14 V and 45.9 to 47.9 dB at the
  four corners, phase margin 65.3 deg (fast) to 72.9 deg (slow), output common mode within 8 mV of
  vdd/2 at every corner and crossing (13.5 mV before); lnta_block's gm_db and nf_db moved by less than
  0.002 dB, nf reads 4.98 dB at slow. Runs: lnta_loop, lnta_block and loops at each corner and nf at
  slow on commit 800ff8b with the working tree's changes to `cells/lnta.spice`, `benches/loops.sp` and
  `benches/blocks/{lnta_loop,tia,tia_loops}.sp`; the crossing as in Crossed corners below.

## Mixer and LO generator

- **Planned mixer switch too weak.** 65 um in 5 um fingers measured 36 ohm at slow (limit 20 ohm): narrow
  fingers raise the threshold in this model. Fix: 104 um in 13 um fingers, 19 ohm at slow. Cost: about
  0.47 pF of gate a phase, not 0.2 pF, which drives the LO generator's power.
- **LO phases overlapped with ratioed latches** (duty 31-34%, 0.96 V at the crossings, 2.4 GHz, typical).
  Cause: NMOS-written latches fall fast and rise late. Fix: C2MOS latches in the first cut.
- **First cut failed at slow.** C2MOS divider, NAND2 phase logic and a three-inverter taper reached
  3.25 GHz at typical but failed the 2.4 GHz clock at slow (lo_gen). Causes: the two rails of the
  pseudo-differential latches form a ring with a stuck state at ss, the kit's PMOS gives 110 uA/um at ss
  against 286 uA/um for the NMOS, and a fixed non-overlap skew eats the 25% pulse as edges slow down.
- **Second cut, each phase timed from a clock half, was worse** (3.0 GHz at typical, 0.92 V pulses at
  slow, 10.1 mW). Cause: the final PMOS must be about 160 um for 0.47 pF at ss, and its own gate is
  nearly the mixer's, so the taper ends at a fan-out near 1. Not installed.
- **Third cut: resistor-loaded NMOS master-slave divider clocked directly by the rail-to-rail clock**,
  inverter readers, NAND2 phases and split pre-drivers. It passed the 2.4 GHz clock at every corner,
  but fmax was 3.75 GHz at typical and slow, 3.5 at slow_cold, and it drew 8.9 mW at typical. A
  mirror-biased tail starved at 1.14 V first, so the clock switch is the tail. Cause of the fmax
  limit: the 50% halves moved with corner (43-48% at tt, 53-54% at ss) because the readers tripped on
  the slow resistor-pulled rise.
- **Fourth cut (installed): each phase is its clock half gated by a divider node that is steady
  around it** (lo0 = ckp and sqb, lo1 = ckm and mq, lo2 = ckp and sq, lo3 = ckm and mqb), so both
  edges of a phase come from the same clock edges; two driver stages instead of six. fmax 5.25 GHz at
  typical, 4.25 at slow and slow_cold, 6.25 at fast; 6.2 mW at typical; duty 23.5-24.5% at 2.4 GHz at
  every corner (lo_gen, each corner). On the way: timing phases from the divider's falls through
  inverter chains came out 12% wide at slow; an inverter between the divider node and the NAND made
  the enable late at 4 GHz; a four-stage taper ate the pulse at slow (3.25 GHz); 1.6 kohm loads
  stopped dividing at slow under the enable load, so the loads are 1.3 kohm. Cost: each clock input
  now carries about 0.2 pF, about 1 mW from the clock source at 2.4 GHz, outside the power row.

## TIA

- **Output common mode 0.42 V** instead of 0.35 V (tia_block). Cause: half of the first-stage load was a
  fixed mirror share with ratio errors of 18-40% from narrow single fingers. Fix: mirrors drawn as equal
  fingers, CMFB pair at 40 uA a side.
- **A second stable state at an output common mode of 0.69 V** (tia_loops operating point). Cause: with a
  fixed share of the first-stage load, the CMFB could not lift the first-stage outputs once the inputs
  were high. Fix: all first-stage load current steered by the CMFB.
- **The receiver's stuck state at vdd is real**: with the start-up pull-downs disabled, inputs and outputs
  held at vdd while ibias is off stay there when ibias arrives (tia_startup, typical, a copy of the cell).
  A bench that started from `.ic` with `uic` recovered even without the fix, because the kick moved the
  floating first-stage nodes, so it proved nothing. Fix: a skewed inverter pair senses the output mean and
  pulls both inputs down while it sits above about 0.8 V; the bench takes its held state from an
  operating point. startup_ok = 1 at every corner.
- **The TIA's operating point needs first guesses** (gmin and source stepping fail, ngspice falls back
  to a transient operating point). Fix: `.nodeset` of inputs, outputs and first-stage nodes in its benches.
- **The TIA benches still fell back to a transient operating point at slow_cold** (tia_block,
  tia_loops and the TIA part of loops, with those first guesses). Cause: the bench's ideal 20 uA
  source drives the TIA's NMOS diode from a 0 V guess, where at ss -40 C it is far off; gmin and
  source stepping both failed, and guesses for every other node did not help. Fix: a first guess
  of 0.55 V for the bias node (the diode sits at 0.60 V at slow_cold); every operating point now solves
  directly: tia_block and tia_loops at the four corners and the ten crossings below, loops at the four.
- **Conversion gain only 22.0 dB at typical with R_F = 700 ohm** (scratch transient of the whole
  receiver, 200 ns, a 100 ns window after 20 to 100 ns gave the same figure within 0.07 dB), against
  a 20 dB limit that must hold at every corner. Cause: the mixer's current conversion (0.39 of the RF
  current into the TIA's virtual ground, mixer_block) and the canceller's loading at the trimmed code
  (1.3 dB) left less than the plan's 28 dB. Fix: R_F 1.2 kohm, C_F 6.6 pF for the same 20 MHz pole
  (+4.7 dB); tia_block gives 67.4 dBohm and 21.2 MHz, loops 76.7 and 66.3 deg.
- **TIA bias currents up to 9% under 20 uA in the receiver** (review case B2). Symptom: with the TIA
  fed from the bias cell as in the receiver, Mpi's drain current (the loops bench's new figure
  `tia_ibias_ua`) read 19.37 uA at typical, 18.45 at slow, 18.22 at slow_cold and 20.58 at fast
  (loops at each corner on commit 363f2eb, the benches already changed, the bias cell as before); at
  slow_cold the TIA's tail ran 327 uA and each output stage 635 uA (scratch operating point of the bias
  cell feeding both TIAs). Cause: Mpi and Mpq were cut at typical with their pin held at 0.35 V, but the
  pin is the TIA's NMOS diode, 0.50 V (fast) to 0.60 V (slow_cold); and they copied vbp, whose current
  is Mc's copy of iref with Mc's drain 0.06 to 0.35 V above Mr's: 21.4 uA at typical, 20.4 to 22.4 uA
  over the corners. No width of Mpi follows that over the corners, and vbp stays where the LNTA's
  current was trimmed. A cascode on Mpi does not fit either: at slow_cold the pin sits at the PMOS
  gate line's own level. Fix: the TIAs' mirror takes its own copy of iref (Mct, an Mr unit) whose drain
  an NMOS cascode holds 35 to 85 mV under iref's level (its gate from a stack of two Mr units and a copy
  of the cascode, fed from vbp, so there is no zero-current state), into a PMOS diode of its own at
  L = 3 um; Mpi and Mpq are 44.7/44 of it. The cascode keeps 0.13 V of VDS against a VDSAT of 0.10 V at
  slow_cold. vbp and the LNTA's currents do not move; the cell draws 40 uA more. The TIAs now get
  20.00, 19.79, 19.76 and 20.24 uA at typical, slow, slow_cold and fast (tail 352 uA and output stages
  684 uA at slow_cold). The loops deck, the TIA block benches and the model's TIA deck now bias the TIA
  from a bias cell fed 20 uA, and tia_startup ramps iref instead of ibias. Runs, commit 207a40e
  (ffe9c2a changes only a comment): loops at the four corners, pm_min_deg 66.33, 69.06, 67.60, 61.47
  and lnta_cmfb_dc_db 46.93, 45.89, 47.93, 47.61 (42.34 at ff, 85 C, 1.14 V); tia_startup, startup_ok
  1 at the four corners and 0 with the planted fault (typical, on a patched copy); tia_block at
  typical, 67.45 dBohm, 21.2 MHz, 2.354 mW, swing 285 mV; tia_loops at typical, 76.7 and 66.3 deg;
  model at typical, 0.164 dB, 1.468 deg, 100%, TIA range 0.6123 V (0.6124 V with the old cell). In
  tia_startup the bias cell's leakage with iref off (1.4 nA into ibias at typical) now runs the TIA's
  tail at 16 nA during the hold, so the held outputs sit at 0.79 to 1.07 V instead of near vdd; the
  planted fault still holds them at 1.2 V after iref arrives. The rx bench was not run with this cell.

## Receiver bench

- **The whole-receiver transient ran at 10 s a nanosecond** (rx, typical, 15 ns scratch run:
  4336 timepoints, 90% of the time in device evaluation). Fixes: the transients alone run at
  ngspice's default reltol of 1e-3 (726 against 1444 timepoints for 5 ns), with first guesses for
  the operating point; the receiver settles within 40 ns, so the window is 40 to 140 ns (one 10 MHz
  period, 120 LO cycles).
- **The rx bench read a vector that did not exist** (`rfp`, which is `xdut.rfp` in the top) only after
  both transients, losing a 17-minute run. Fix: the name; the deck is now tried with a 0.3 ns
  transient before a long run.
- **The loops bench read the LNTA's CMFB margin as 47.6 deg at fast** (first whole sign-off run).
  Cause: its operating point had fallen back to a transient one, left unsettled. Fix: the first
  guesses of `frontend.inc` in `loops.sp` too; fast then reads 68.9 deg. Open: at slow_cold the
  operating point still falls back, and the LNTA's CMFB loop has only 12 dB of loop gain at DC
  there (44.6 dB at typical; its NMOS mirror load runs at 0.40 V of gate drive at -40 C), giving
  49.6 deg and an output common mode of 0.559 V against 0.600 V.
- **Those 12 dB and 49.6 deg at slow_cold were the fallback's, not the LNTA's.** Cause: the deck's
  TIA part (previous section) failed gmin and source stepping, so every operating point of the deck
  fell back to a transient one; in the killed analysis the 1 F capacitor on the CMFB's sense node
  kept it at 0.27 V through that transient, the CMFB amplifier saturated (its output at 0 V, the LNTA
  outputs at 1.11 V), and the killed impedance was that of another circuit. The LNTA part alone
  solves directly and read 46.3 dB and 71.8 deg there; its common mode, 0.559 V, is vdd/2 of 1.14 V
  less 11 mV. Fix: the TIA bias guess; loops now solves every operating point by plain Newton
  iteration at the four corners (the log shows neither stepping nor a transient operating point)
  and prints the CMFB's loop gain at 10 Hz as lnta_cmfb_dc_db (loops, each corner, commit 800ff8b
  with the working tree's changes: 46.9, 45.9, 47.9 and 47.6 dB; the least margin 66.3, 69.0, 67.6
  and 61.5 deg, the TIA's CMFB each time).

## Drawn canceller

- **LVS refused the schematic while it held its estimated wire loads** ("ideal elements"). Fix: the
  `cparasitic` loads left `cells/canceller.spice` before its first LVS; the extracted netlist carries
  the drawn wiring instead.
- **rfp carried 556 fF of wiring in the first drawing** (signoff's extraction, against 150 fF
  estimated). Cause: each switch's Metal2 stripes ran the whole finger, over the rfp and branch-node
  lines, and a gnd line ran beside rfp. Fix: Metal2 only near the stripe's own line, the gnd line
  moved away: 321 fF, of which 165 fF to the unit branch nodes and 115 fF to gnd.
- **192 fF between txp and txm** in the first drawing. Cause: each bus ran under the other branch's
  MIM bottom plates. Fix: each bottom plate reaches its own bus by a tab, and the R buses are spaced
  further apart: 80 fF.
- **Readings on the extracted canceller take 0.62 to 0.70 s**, against 0.32 s on the schematic
  (25 readings timed in one session on the netlists of a `signoff sim ... trim --corner typical` run of
  commit 800ff8b). Cause: the extracted netlist simulates 660 MOS devices (each two-finger switch is
  two devices) against 428, 116 shorted dummy passives and 3151 wiring capacitors, 3235 equations; and
  every operating point carries a fixed cost of about 0.25 s (the models' first evaluation and a matrix
  reorder at each analysis) whatever its Newton iterations. Tried: first guesses on every node from a
  solved operating point cut the iterations from 27-39 to 5-13 a reading but not the time (0.58 against
  0.61 s), so it was taken out again; KLU aborted the .ac. The cancel bench takes about 5 minutes a run
  at 41 readings a search (cancel, typical, extracted canceller).
- **S11 at fast missed the stretch row on the extracted canceller** (-9.54 dB at the worst trimmed
  code, -11.7 dB at codes zero; nf, four corners, commit 3ad0174). The extracted rfp capacitance
  helped NF (4.98 dB at slow, 5.22 dB on the schematic) but left the match centred away from fast.
  Runs of `signoff sim signoff/ishcan.toml nf --corner fast,slow` on copies of 3ad0174 with one change
  each: primary 5.0 nH, -8.65 dB at fast; primary 6.0 nH, -9.68 dB with NF 5.18 dB at slow; input
  capacitor 2.7 pF, -8.50 dB; 3.3 pF, -10.59 dB with NF 4.98 dB; 3.5 pF, -11.29 dB at fast and
  -14.80 dB at slow with NF 5.01 dB at slow. Fix: the input capacitor is 3.5 pF (48.5 um square).

### Second drawing (review L1 to L5)

Figures below are from `signoff run signoff/canceller.toml` on commit 91c971f (after) and on
d6fe1fb (before, the first drawing), and from `python3 layout/couplings.py` on each run's extracted
netlist (`build/signoff/canceller/netlists/canceller.spice`); the tries in between were
`signoff run signoff/canceller.toml --only lvs,pex,drc` on the working tree.

- **The replica reached the units through about 48 ohm** (review L1, P5). The first drawing fed
  1.2 um Metal5 spines from one end (about 27 ohm) into 0.5 um Metal4 row buses (about 21 ohm more
  to the farthest C tab): both DACs about 5% low and C turned 6 deg off orthogonal from R. Extraction
  is capacitance only, so no row showed it. Cause: narrow low metals; below the MIMs the top-plate
  straps fill TopMetal1, so no wide bus fitted there. Fix: 6 um TopMetal1 row buses above the MIMs
  (C rows, pitch 24 to 31.2 um) and over the resistor bodies (R rows), each joined by 18 TopVia2
  cuts to a 12 um TopMetal2 spine at the right edge; the txp and txm pins sit at the middle of the
  span of row buses. Squares (printed by `layout/canceller.py` from its coordinates): txp, spine
  154 um / 12 um = 12.8 sq TopMetal2 and farthest row bus 127 um / 6 um = 21.2 sq TopMetal1; txm
  (the outer spine), 12.2 sq and 23.7 sq. At the process specification's maximum (RSTM2 14.5,
  RSTM1 21 mohm/sq, RTV2 2.2 ohm a cut): txp 0.186 + 0.445 + 0.122 = 0.75 ohm, txm 0.177 + 0.498 +
  0.122 = 0.80 ohm from pin to farthest unit; with the metals' temperature coefficients (3700 and
  3800 ppm/K) at 85 C, txm is 0.95 ohm. Each unit's own via stack (two cuts a level) is in series
  with its unit alone and is not counted. Cost: the replica lines carry more capacitance, txp 209
  to 484 fF and txm 216 to 505 fF in all (to gnd 96 to 280 and 300 fF, txp to txm 80 to 169 fF),
  so the replica's nodes sag a little more: canceller_fs at typical 4.127 to 3.993 mA (R) and
  4.232 to 4.089 mA (C), R to C 89.00 to 89.07 deg; the least full scale of the four corners is
  3.625 mA (R at slow), in 2.88 to 5.76.
- **The DAC's return current ran in the substrate tap ring** (L4). About 2.9 mA returned on 0.5 um
  Metal3 lines into one side of the Metal1/Metal2 ring, about 60 mV of TX on every unit's tap. Fix:
  each row's return line is 2.05 um of Metal3 over the switches (170 um, 83 sq, 8.5 ohm at
  103 mohm/sq end to end) into a 6 um Metal3 and Metal4 strap beyond the spines (Via3 every 1 um in
  two columns), which meets the tap ring only at the gnd port (the gnd label on the strap, one
  Metal2 bar to the ring). With 2.9 mA spread over the four rows of one array: about 3.7 mV along
  the farthest row line (its lead 2.6 ohm carrying 0.73 mA, and half its 4.8 ohm under the units)
  and 3.1 mV along the strap (170 um, 14 sq of the two layers in parallel, 1.5 ohm), about 7 mV at
  the farthest unit's tap.
- **TX rode on the switch gates, and the logic lines loaded rfp** (L2). Fix: a grounded Metal4
  shield under each C row's buses over the next row's enable channel, a Metal4 track between each R
  row's buses and the next channel, and a 0.2 um grounded Metal3 track between the top enable line
  and each row's rfp line. txm to cp4 8.125 to 0.081 fF, rfp to cmb0 15.045 to 0.105 fF, rfp to
  rmb0 12.701 to 0.149 fF; TX to all enable lines 23.6 to 2.7 fF, rfp to them 39.5 to 10.6 fF. The
  rfp shield costs capacitance to gnd: 0.3 um at 0.41 um from rfp read 394 fF on rfp in all, 0.2 um
  at 0.62 um 366 fF, no shield 344 fF; with rfp's row line moved 0.4 um up the switches, away from
  the shield, 343 fF. rfp's wiring capacitance is 321 fF before and 343 fF after (to gnd 115 to
  155, to enable lines 39.5 to 10.6, to txp and txm 2.2 to 14.3 fF; to the branch nodes unchanged).
- **Positive and negative C codes saw different couplings** (L3). Fix: one Metal5 tab a bottom
  plate, up to its own bus; the top-plate straps go down to the switches and cross no bus; a
  grounded TopMetal1 track between the top plates and the buses. First try: the lower row's upper
  bus (txm) reached the next row's top-plate straps, 0.064 fF onto both branches, so TX+ read 0.309
  to 0.393 fF (own bus less the other) against TX- 0.371 to 0.458. A second grounded TopMetal1 track
  between each row's upper bus and the next row's straps, in two halves clear of the rfp trunk's
  via; and the bus order swapped in alternate rows and the strap moved out from under the txp
  spine, so that txp and txm are loaded alike (to gnd 293 against 334 fF before, 280 and 300
  after). Now each TX+ node reads 0.422 to 0.427 fF to txp and 0.028 to 0.053 fF to txm, each TX-
  node 0.422 to 0.427 fF to txm and 0.028 to 0.053 fF to txp: own less other 0.369 to 0.398 fF in
  both branches (before: TX+ 0.534 to 0.557, TX- 0.317 to 0.341). The 0.42 fF is
  the bottom plate's own edge beyond the MIM, alike in every unit.
- **The kit's per-layer no-fill layers broke Magic's extraction** (L5). With Activ, GatPoly and
  metal no-fill (x/23) over the arrays, LVS found none of the 62 rppd and 578 NMOS against 330;
  with the metal ones alone LVS matched but the extraction read 3480 fF of wiring in all and 15 fF
  on rfp, against 8024 and 391 fF on the same drawing without them, and signoff's pex still passed.
  Cause: Magic reads the x/23 layers as obstruction types. Fix: NoMetFiller (160/0, "exclude all
  metal filler" in the kit's layer table), which Magic reads as a fill block, over both arrays and
  the rfp trunk: the extraction is the same to the digit with or without it. Activ and GatPoly fill
  are not blocked.
- The second drawing takes 87,319 um2 (69,872 before): the C pitch for the buses (the R array and
  its decode moved up 26 um) and the spines and the strap at the right edge (30.5 um).
- Receiver rows on the second drawing, `signoff sim signoff/ishcan.toml BENCH --corner CORNER` on
  91c971f, with the first drawing's figures of the CI run of d44d76b in brackets. Typical: cancel
  30.30 dB (29.72), least of five mismatch samples 30.24 dB (29.53), width 24.96 MHz at 15 dB
  (22.44) and 12.81 MHz at 20 dB (10.42), -10 dBm at 0.775 of full scale (0.75); nf 4.32 dB
  (4.295), S11 -12.66 dB (-13.18), NF at codes zero 2.69 dB (2.70); model 0.153 dB (0.164) and
  1.59 deg (1.468), 100% of 200 draws within one LSB. Slow: cancel 29.52 dB, least sample 29.44 dB
  (31.24), width 24.00 MHz (23.44), -10 dBm at 0.885 of full scale; nf 5.03 dB (5.012), S11
  -13.97 dB (-14.80). Slow_cold: cancel 30.80 dB, least sample 30.69 dB (26.95), width 23.86 MHz
  (22.70). Fast: nf 3.56 dB (3.482), S11 -10.89 dB (-11.29): the stretch row's worst corner lost
  0.40 dB, the match having moved with 22 fF more on rfp, and is still met. The MSB-size fault
  (`tests/faults/canceller_msb_cap_size.patch`) applied to a copy of 91c971f and drawn:
  model_gain_error 1.047 dB at typical (limit 0.5 dB).

### Spine spacing (TM2.bR)

- **The txp and txm spines stood 2.5 um apart over a run of about 310 um.** The kit's recommended
  rule TM2.bR asks 5 um beside a TopMetal2 line wider than 5 um over a parallel run of more than
  50 um, and both spines are 12 um wide. Cause: the kit's KLayout deck, which signoff's drc runs
  with the recommended rules on, measures TopMetal2 against the wide part of TopMetal2 with a
  two-layer separation, and that form gives no marker where both lines are wide (KLayout on the
  2.5 um drawing: 0 markers; a one-layer space of the wide part, same 5 um and projection over
  50 um: 1 marker, at the middle of the gap). So DRC passed it. Fix: `SPINE_GAP` = 5.0 um in
  `layout/canceller.py`; the txm spine, the gnd return strap and the right edge move 2.5 um out.
  The one-layer form finds no wide TopMetal2 pair under 5 um in the canceller, the LNTA or the
  mixer. Cost, from the CI run of db2f08e: 88,368 um2 (87,319); txm's farthest row bus 24.1 sq
  of TopMetal1 (23.7), still 0.80 ohm from pin to farthest unit at the high corner; the replica
  lines txp 479 fF and txm 503 fF in all (484 and 505), txp to txm 163 fF (169); full scale
  4.00 and 4.09 mA at typical, least 3.63 mA (R at slow). The rfp couplings of the second drawing
  read the same to the digit. Receiver rows against the CI run of b515028: cancellation at
  typical 30.0 dB (30.3), least mismatch sample 28.01 dB at fast (27.6), width at 15 dB 24.59 MHz
  (24.96), at 20 dB 12.44 MHz (12.8); of the searches' codes two moved by one step (cancel, full
  scale at 135 deg at slow_cold: R +30 where it was +29; nf, -10 dBm at 315 deg at slow: C -6
  where it was -7); conversion gain, NF, S11, power and the loops the same to their printed digits.

## Drawn LNTA and mixer

### LNTA (`layout/lnta.py`, `signoff/lnta.toml`)

Figures from `signoff run signoff/lnta.toml` and `signoff sim signoff/lnta.toml lnta_gm` on the
working tree of fa49a09 with the new files; the per-node wiring summed from the run's extracted
netlist (`build/signoff/lnta/netlists/lnta.spice`, every wiring capacitor of a net).

- **The drawing.** Each input pair is one row of two-finger units at the schematic's finger width
  (NMOS 26 units of 2 x 7 um, PMOS 42 of 2 x 9.75 um, 1.6 um pitch), ABBA ABBA .. between a dummy unit
  at each end, each row in its own guard ring (p+ ring on gnd around the NMOS, n+ ring on vdd in the
  well around the PMOS). The two devices share no net, so each unit has its own active: every unit
  has the same diffusion and neighbours, the dummies give the end units the same poly neighbours and
  well edge, and ABBA is common centroid. The drains face each other on two 2.5 um Metal3 straps
  (outp, outm) between the rows; each row's source straps (Metal3 and Metal4, 3 um each) and gate
  lines lie on its far side, out to the cross-coupling MIMs, which are mirrored about the block's
  axis with tabs of one length on both MIMs of a pair. The CMFB pair is one ABBA four-finger row
  with its mirror above it on the same stripes (common centroid); the resistors are straight rppd
  segments in mirrored banks. NoMetFiller over the block. 18,786 um2 (185.1 x 101.5 um), 1006 fF
  of wiring in all; DRC clean, LVS 22 devices and 10 ports matched (dummies dropped).
- **MIM orientation.** Bottom plate (Metal5) on the source, top plate on the gate, as the schematic
  had it: at the source the bottom plate's substrate capacitance adds to the input node, whose match
  the receiver re-centres; at the gate it would divide the coupling, C / (C + Cgg + Cbottom), and
  cut the doubled gm.
- **Straps.** Process specification 2.15 (given for 11 years at 105 C, so it holds at 85 C):
  Metal2 to Metal5 2 mA/um above 0.3 um. Source straps 3 um of Metal3 and Metal4 in parallel: 12 mA
  allowed against 4 mA; drain straps 2.5 um of Metal3: 5 mA. From the port into the sources at the
  high corner's sheet resistance (2.13, 103 mohm/sq; Via2 20 ohm a cut): sn1 13.8 sq of strap (R/3
  as seen by a current drawn uniformly) and 24 stripes of Metal2 with six Via2 each in parallel,
  0.449 ohm at 27 C and 0.513 ohm at 85 C; sn2 0.518 and 0.595 ohm; sp1 (22.3 sq) 0.511 and 0.598
  ohm; sp2 0.552 and 0.647 ohm. The B device's feed is higher by 0.04 to 0.08 ohm because its strap
  is the outer one. Extraction is capacitance only, so this resistance is in no simulated figure
  (it was not added to a bench). The NMOS drain
  stripe's Metal1 carries up to 238 uA before its Via1s, 66% of the 0.36 mA rule.
- **What the source feeds cost NF.** A scratch copy of `benches/frontend.inc` with the four feeds'
  resistances at 85 C and the high corner (0.513, 0.595, 0.598 and 0.647 ohm) in series between the
  balun and the LNTA, `signoff sim signoff/ishcan.toml nf --corner slow` on 64f0f6c: NF 5.188 dB
  against 5.021 dB without them (codes zero 3.427 against 3.261 dB), S11 -14.08 against -13.78 dB.
  The receiver's NF rows, on a capacitance-only extraction, leave this 0.17 dB out; the limit of
  5.5 dB holds with it.
- **DRC: 45 contact errors** (CntB.a, CntB.a1, CntB.b, Cnt.a) in the first drawing. Cause: the
  ties' contact columns drawn at the vias' 0.19 um. Fix: 0.16 um contacts. **67 M1.d** (Metal1 area):
  gate-contact pads of 0.078 um2; fix: 0.30 x 0.32 um pads.
- **LVS: da split in two nets.** Ma's two outer stripes each ran on Metal2 to the mirror, but the
  two sides were never joined. Fix: a Metal3 bar across Ma.
- **outp carried 198 fF of wiring, 109 fF of it to sp1.** Cause: Metal2 over each drain stripe's
  whole finger beside the sources' Metal2. Fix: Metal2 only over the drain stripe's last 2 um (four
  Via1): outp 132 fF, sn1 to outp 47 to 29 fF; gm at slow -32.452 to -32.396 dB.
- **A and B units wired unalike.** A's source stripes stopped at the inner strap and its gate
  risers at the inner line; sn1 read 116 fF against 135 fF on sn2, gp1 to sp1 37 against 59 fF on
  gp2 to sp2. Fix: every stripe and riser runs to the outer strap and line: sn1 138.2 and sn2 139.2,
  sp1 259.0 and sp2 261.6 fF, each gate to its own source 35.0 / 34.9 fF (NMOS) and 59.3 / 59.0 fF
  (PMOS). Left: the cross-coupling wiring differs (gn1 to sn2 8.9 against gn2 to sn1 4.3 fF), in
  parallel with the 2 and 4 pF MIMs (0.2% of them); sn1 to sn2 44.8 fF and sp1 to sp2 85.9 fF,
  adjacent stripes at 1.6 um pitch (a wider pitch was not tried).
- **The row's bench held cells with no layout.** With the balun and the bias cell as cells with
  `layout = ""`, every drawn check only noted them, but the spec check failed the row ("balun, bias
  has no layout yet; met on the schematic"); including their schematics from the deck stopped ngspice,
  since kit devices in an included file are not mapped. Fix: the balun, coupled inductors that the
  kit has no model for, comes in as a model file (`[spice] include`, as `signoff help drawn` says for
  inductors), and the deck stands in for the bias cell with its LNTA branch (Mr, Mc, Mpd, Mpn, Mnd as
  in `cells/bias.spice`); gm_db read the same to the printed digit (-32.040 dB at typical, -32.398 dB
  at slow) as with the bias cell.
- **The mirror Mm1/Mm2** is drawn as two 1.5 um fingers each for its common centroid; its schematic
  line now says ng=2 (it said ng=1, which LVS does not compare).
- **The row `lnta_gm`**: the schematic with its 30 fF wire loads read -31.941, -32.298, -31.811 and
  -31.625 dB S at typical, slow, slow_cold and fast (`signoff sim signoff/lnta.toml lnta_gm
  --schematic`), so the floor is -32.298 - 0.5 = -32.80 dB. Extracted: -32.040, -32.398, -31.906,
  -31.716 dB; 0.40 dB of margin at slow. The drawing costs 0.10 dB against the schematic with its
  estimated loads.
- **Planted slip** (`tests/faults/lnta_mim_wrong_source.patch`): xcn2's bottom-plate tab on the sn2
  strap, so that xcn2 joins gn2 to its own source; caught by LVS ("port sn1 lacks 1 cap_cmim bottom
  plate; port sn2 also has 1 cap_cmim bottom plate").

### Mixer (`layout/mixer.py`, `signoff/mixer.toml`)

Figures from `signoff run signoff/mixer.toml` on the working tree of fa49a09 with the new files (the
whole run), `--only drc,lvs,pex` for the tries in between, and each net's wiring capacitors summed
from the run's extracted netlist (`build/signoff/mixer/netlists/mixer.spice`).

- **The drawing.** Each 104 um switch is two 52 um halves (four 13 um fingers); each quad is one row
  of halves A B C D D C B A, with grounded dummies and substrate ties at the row ends, the I row above
  the Q row, back to back. Each row carries its four signal lines over its fingers, in the order gnd,
  bb+, sp, sm, bb-, gnd (Metal3 doubled on Metal4), an order that is its own mirror with p and m
  swapped, so both sides see the same neighbours. The LO lines run beyond the gate end of the fingers,
  away from sp and sm, and cross only gate straps; the two lines of a quad swap tracks at the middle
  of the row, so every switch has one short and one long gate strap. The coupling MIMs sit left and
  right of the column, the baseband MIMs above (I) and below (Q) on one grounded Metal5 sheet.
  49,885 um2 (243.4 x 205.0 um, 37,246 um2 of it MIM), 739.5 fF of wiring; DRC clean, LVS matched.
- **MIM orientation.** Coupling MIMs: top plate on the LNTA's output (inp, inm), bottom plate on the
  switch side (sp, sm), whose low impedance makes the bottom plate's substrate capacitance cost
  least; at the LNTA's high-impedance output it would shunt signal current. Baseband MIMs: bottom
  plate on gnd.
- **An 81.5 um MIM breaks MIM.g** (at most 5625 um2 a MIM; 81.5 um square is 6642 um2), read in the
  kit's layout rules before drawing: the schematic's baseband capacitors had never been drawable. Fix:
  each 10 pF is two 57.65 um MIMs (6647 um2 in all), `m=2` on its line in `cells/mixer.spice`.
- **The first drawing had a few vias where all the signal current passes** (found by counting cuts
  after it had passed DRC and LVS; extraction is capacitance only, so no row shows it): sp and sm on
  tracks between the rows, crossing at the middle through one pair of Via3 cuts, each strap meeting
  its track with one or two Via2 cuts: tens of ohms at the process specification's 20 ohm a cut
  against a 12 ohm switch. Fix: each row's own signal lines over its fingers, five Via2 cuts wherever
  a strap meets its line, sp and sm onto a Metal5 tab of the coupling MIM through 60 Via4, the
  baseband lines up through 30 Via4 and 9 TopVia1 to a 3.4 um TopMetal1 riser. `python3
  layout/mixer.py` prints one switch's path at the high corner: 4.81 ohm in all (about 2.5 ohm with
  typical cuts and sheets). The schematic at slow with those resistors put in series (scratch copy)
  read 54.7509 against 54.7760 dBohm, -0.025 dB: the mixer is driven by a current, so series
  resistance costs headroom at the RF node rather than gain.
- **The near and far LO lines were loaded unalike** (lo0 and lo1 28.5 fF, lo2 and lo3 32.9 fF), from
  the far line's longer gate straps. Fix: the track swap at the middle of each row: 23.50 and 23.47
  fF now (14.2 fF of it to gnd, 5.0 fF to the other line of the quad, about 1.1 fF to each of sp and
  sm and 1.0 to 1.1 fF to each baseband node of its quad).
- **inp reached bip and bqp through 3.8 fF**, top plate to top plate across 2.2 um. Fix: a grounded
  TopMetal1 guard between the coupling and baseband MIMs: 0.86 fF.
- **DRC on the way**: Cnt.c at the row-end ties (contacts counted from one end overran the active);
  M5.c1 at the sm tab; V1.b between a tie's own Via1 and the gnd line's.
- **Wiring**: sp 229.4 fF and sm 228.9 fF (60 fF to gnd, which holds the coupling MIM's bottom
  plate over the substrate; 142 fF to the baseband nodes, the source and drain stripes side by side
  along the fingers, in parallel with the switches and at RF ground on the baseband side; 15.9 fF
  between them); inp and inm 24.35 fF; the baseband nodes 124.6 to 128.0 fF beside 10 pF. The
  estimate was 20 fF on sp and sm.
- **The row's bench held lo_gen with no layout**, and the spec check failed the row as "met on the
  schematic", as for the LNTA. Fix: the bench (`benches/mixer_zt.sp`) drives the LO lines from copies
  of lo_gen's final drivers (56 um PMOS, 24 um NMOS), each phase's gates from an ideal 25% pulse with
  35 ps edges (the edge of lo_gen's NAND stage at typical), and holds no cell but the mixer. It is a
  third of the block bench's length: a 450 ns run on the schematic read within 0.002 dB of the settled
  figure over a 100 ns window from 50 ns, so it settles 50 ns and reads 50 to 150 ns.
- **The row `mixer_zt`**: the schematic with its two 20 fF loads put back for the run read 54.921,
  54.866, 54.862 and 54.948 dBohm at typical, slow, slow_cold and fast (`signoff sim
  signoff/mixer.toml mixer_zt --schematic --corner typical,slow,slow_cold,fast`), so the floor is
  54.862 - 0.5 = 54.36 dBohm. Extracted: 54.891, 54.833, 54.831 and 54.918 dBohm, 0.03 dB under the
  schematic and 0.47 dB over the floor at slow_cold. With lo_gen's schematic as the LO (the bench's
  first form) the extracted figures were 0.01 to 0.08 dB lower (54.861, 54.757, 54.751, 54.904).
- **Convergence of the bench's step control** (tran 2p 150n 50n 5p, gear, reltol 1e-4): a scratch copy
  at typical with a quarter of the step (tran 0.5p 150n 50n 1.25p) and reltol 1e-5 read 54.8934
  against 54.8910 dBohm on the extracted mixer, +0.0025 dB against the 0.47 dB margin (93326 against
  30974 timepoints).
- **Planted slip** (`tests/faults/mixer_iq_swap.patch`): the I half M2m takes its baseband side down
  into the Q half below (bqp): an I switch on a Q line, caught by LVS ("sg13_lv_nmos: 9 in the layout,
  8 in the schematic ... port bqp also has 1 sg13_lv_nmos source/drain").
- Left alone: each LO line sees bb- about 0.1 fF more than bb+; the gates are contacted at one
  finger end only; the I and Q LO pins are on opposite edges of the block, so the receiver's LO route
  reaches both.

### The receiver on the extracted front end

- **The rx transients were no longer settled at slow** (`.ci/run` of 64f0f6c, the first run with the
  LNTA and the mixer extracted): the TX-off gain fell 0.0555 dB from the first 10 MHz period to the
  second at slow (0.0309 at slow_cold, 0.0135 at typical, 0.0012 at fast; on the schematic blocks
  0.0304 at slow and 0.0071 at typical), past the 0.05 dB that rx_settled allows, so the bench gave no
  gain drop at slow. The settling time was 60 ns, for the baseband's own 10 to 13 ns; the remaining
  tail is slower than that and its node was not found in the time there was (the TX-on gain fell
  0.0418 dB at slow). Fix: 160 ns of settling, one whole period more, before the two read periods:
  a tail of up to about 500 ns would shrink under 0.05 dB over it. Cost: 420 ns against 260 ns of
  transient, about 1.5 times the rx bench's time.
  In the CI run of b515028 the period-to-period change read 0.0004 dB at typical, 0.0001 at slow,
  0.0011 at slow_cold and 0.0001 at fast; the gain drop 0.0044, 0.0243, 0.0024 and 0.0015 dB; the
  conversion gain 27.27 dB at typical and 26.55 dB at slow.
- The other rows of that run, every corner, against the CI run of 90c29fe (schematic LNTA and
  mixer): conversion gain 27.27 dB at typical and 26.58 dB at slow (27.53 and 26.96), the extracted
  mixer's switch nodes carrying 229 fF (20 fF estimated), 142 fF of it to the baseband nodes; NF
  5.021 dB at slow (5.03), S11 -10.88 dB at fast (-10.89), so the match did not need centring again;
  power 20.93 mW (20.74); loops 61.5 deg at fast; model 0.164 dB and 1.67 deg; lo_gen's fmax 5.0 GHz
  at typical and 4.0 GHz at slow and slow_cold (5.25 and 4.25) with the extracted mixer as its load:
  the row's limit is met with no 0.25 GHz step to spare.

## Crossed corners

Each block's shortest bench, run once outside CI at crossings of the specification's ranges that the
four corners leave out: MOS-only crossings keep the passives typical; "wcs" and "bcs" set res, cap and
hbt together; ss with bcs passives is taken at the slow corner's 1.14 V and 85 C, ff with wcs at the
fast corner's 1.26 V and -40 C. A scratch configuration (not committed) lists these corners, with the
library (the canceller extracted from its drawn layout), options and benches of the sign-off
configuration at commit 800ff8b. Each figure is from

    signoff sim build/crossed/crossed.toml BENCH --corner CROSSING --out build/crossed/out_CROSSING/BENCH

on commits 6d76a91 and 800ff8b, which hold the same lnta, bias, mixer, lo_gen and tia cells and block
benches, with the working tree's changes to `cells/lnta.spice` (the CMFB divider above), `benches/loops.sp`
and `benches/blocks/{lnta_loop,tia,tia_loops}.sp`; tia_startup and trim on 800ff8b, tia_startup with
the working tree's change to `benches/blocks/tia_startup.sp` (its hold's DC level), trim on the
canceller extracted from the layout drawn then. The typical row is
`signoff sim signoff/ishcan.toml BENCH --corner typical` on 800ff8b with the same changes. The trim
column is one production search at -10 dBm of leakage at 45 deg: codes, and the residual's distance
below the same code with the replica off.

| crossing | lnta: gm_db (dB S) / nf_db (dB) | lnta_loop: lnta_cmfb_dc_db (dB) / pm_lnta_cm_deg | mixer_block: conv_zt_dbohm | lo_gen: fmax_ghz | tia_block: zt_db_ohm / f3db_mhz | tia_loops: pm_tia_dm_deg / pm_tia_cm_deg | tia_startup: startup_ok (vout_cm_held) | trim: R, C codes: cancellation (dB) |
|---|---|---|---|---|---|---|---|---|
| typical (tt, 27 C, 1.20 V), for reference | -31.99 / 3.80 | 46.9 / 69.8 | 54.88 | 5.25 | 67.45 / 21.2 | 76.7 / 66.3 | 1 (1.14 V) | 7, -20: 41.93 |
| ff, 85 C, 1.14 V | -32.09 / 4.28 | 42.3 / 71.6 | 54.88 | 5.25 | 67.51 / 21.0 | 75.5 / 66.6 | 1 (0.90 V) | 7, -20: 41.39 |
| ss, -40 C, 1.26 V | -31.79 / 3.15 | 48.8 / 66.9 | 54.88 | 5.25 | 67.39 / 21.5 | 78.7 / 65.8 | 1 (1.25 V) | 7, -20: 37.62 |
| sf, 27 C, 1.20 V | -31.98 / 3.80 | 46.7 / 69.4 | 54.87 | 5.25 | 67.44 / 21.2 | 76.9 / 66.5 | 1 (0.43 V) | 7, -20: 42.03 |
| fs, 27 C, 1.20 V | -31.97 / 3.80 | 47.1 / 70.1 | 54.89 | 5.25 | 67.45 / 21.3 | 76.7 / 66.3 | 1 (1.19 V) | 7, -20: 41.95 |
| sf, 85 C, 1.14 V | -32.28 / 4.39 | 44.8 / 71.7 | 54.83 | 4.75 | 67.51 / 20.9 | 75.0 / 67.2 | 1 (0.47 V) | 7, -20: 40.34 |
| fs, 85 C, 1.14 V | -32.26 / 4.38 | 45.7 / 72.2 | 54.86 | 4.75 | 67.52 / 21.0 | 74.7 / 66.6 | 1 (1.13 V) | 7, -20: 41.45 |
| tt, 27 C, 1.20 V, wcs | -31.86 / 3.77 | 46.9 / 70.3 | 54.88 | 4.25 | 68.26 / 17.2 | 80.3 / 68.8 | 1 (1.14 V) | 7, -19: 33.82 |
| tt, 27 C, 1.20 V, bcs | -32.17 / 3.86 | 46.9 / 69.2 | 54.88 | 5.50 | 66.55 / 26.9 | 72.8 / 63.7 | 1 (1.14 V) | 6, -21: 31.11 |
| ss, 85 C, 1.14 V, bcs | -32.58 / 4.53 | 45.9 / 71.5 | 54.79 | 4.50 | 66.62 / 26.5 | 70.5 / 64.5 | 1 (1.13 V) | 7, -21: 33.47 |
| ff, -40 C, 1.26 V, wcs | -31.41 / 2.99 | 47.6 / 66.0 | 54.92 | 5.50 | 68.20 / 17.4 | 83.3 / 67.3 | 1 (1.25 V) | 7, -19: 36.67 |

Every block works at every crossing and every project row holds: the divider's least fmax is 4.25 GHz
(tt with wcs passives, as at slow: its resistor loads set it), every loop keeps at least 63.7 deg, the
TIA starts at each, and every trim lands with at least 31.1 dB. The one shortfall found, the LNTA's
CMFB loop gain of 30.0 dB at ff, 85 C, 1.14 V, is mended in the cell (Front end, above); the table is
after the fix. nf at ss with bcs passives, the crossing whose block NF exceeds slow's, reads 4.96 dB
against 4.98 dB at slow. Two things the table shows that no row judges: the TIA's bandwidth follows
its R_F and C_F, 17.2 MHz with wcs passives and 26.9 MHz with bcs; and at sf, and at ff 85 C, the
start-up bench's holds keep the outputs at 0.43 to 0.90 V rather than at vdd, so there its pass is
not a test of the stuck state.

## Transient start states (rx and TIA start-up benches)

- **The rx gain moved with the window's start**: 26.85, 27.21, 27.21 and 27.16 dB for one-period
  windows from 20, 30, 35 and 40 ns (TX on, code R -21 C -6, typical), and the drop read 0.17 dB from
  the window at 40 ns. Scratch copies of the bench's two decks, run to 200 ns with inner nodes saved
  (typical, commit 2771817, schematic canceller), showed three causes. (1) TX on: the replica starts
  at 0 ns but the leakage reaches the antenna through the 2 ns coupling network only at 2 ns; for
  those 2 ns rfp carried the uncancelled replica current (150-190 mV peak to peak, against 10-25 mV
  after), which the running mixer turned into a kick of -115 mV (I) and -295 mV (Q) at the baseband
  outputs. (2) Both runs: the desired tone's own start. Both decay with the baseband's time constant,
  about 10 ns (the I output's one-period mean falls to 0.4 every 10 ns). The kick held the TX-on gain
  at 27.16 dB from 40 ns against 26.90 dB settled (windows from 80 ns), so the drop read 0.17 dB where
  the settled gains give 0.39 dB; the tone's start alone left the TX-off gain 0.037 dB high from 40 ns
  and 0.005 dB from 60 ns. (3) The `.ic` on the divider's mq alone held that node through the
  operating point and pulled mqb to 0.18 V, so every lo phase was off and the mixer's switch side sat
  at 0.24 V instead of the TIA inputs' 0.347 V; once the lo ran, the coupling capacitors' charge
  settled through R_F into about 20 pF at the TIA inputs (25 ns), in common mode only: the gain was the
  same without it. Fix: first guesses for both divider nodes instead of the `.ic` (the held clock
  leaves one lo phase on, so the operating point puts the switch side where the running lo keeps it),
  the clock held for the first 5 ns so that the leakage has arrived before anything is down-converted,
  and two whole 10 MHz periods as the window, each period's gain printed with their difference; the
  bench withholds gain_drop_db where a difference exceeds 0.05 dB. With the window from 50 ns (rx,
  typical, commit 800ff8b with this change, extracted canceller, code R -21 C -7): TX off 27.495 and
  27.473 dB (difference -0.022 dB), TX on 27.034 and 27.023 dB (-0.011 dB), conversion gain 27.48 dB,
  drop 0.46 dB, power 20.50 mW. The TIA's bandwidth is 16.9 MHz at slow against 21.2 MHz at typical
  (tia_block, commit 46d9acf), so the baseband's time constant is about 13 ns there and the same
  difference would be about 0.05 dB: the window now starts at 60 ns, 4.3 of those time constants
  after the clock starts.
- **The TIA start-up bench's operating point fell back to a transient one** at typical. Its hold
  source had a dc value of 0, so Newton, gmin and source stepping were tried with the holds off and
  ibias off, and even with the dc value 1 (holds on, the state meant) all three fail: with the
  start-up pull-downs on against the holds, the input pair's tail and the first-stage nodes balance on
  leakage (scratch copies of the cell: with the pull-downs removed, or gated off as in the planted
  fault, the operating point converges). ngspice's transient operating point is that held state:
  inputs 1.118 V, outputs 1.140 V, su2 at vdd, ibias at 0.25 mV; 1 ms more of hold in a scratch run
  moved n1p from 0.45 to 0.48 V and no other node by more than 5 mV. Fix: the hold's dc value is 1 and
  the deck says which state is meant. startup_ok = 1 at typical, 0 with the planted fault
  (tia_startup, typical, commit 800ff8b with this change).
- **reltol 1e-3 moves the TX-on gain by 0.25 dB.** The rx transients run at ngspice's default reltol
  of 1e-3 for time. The TX-on deck of the rx bench (typical, window from 50 ns, code R -21 C -7 on the
  schematic canceller of commit 2771817, scratch copies of the deck differing only in reltol) gave at
  1e-3: gain 27.366 dB (periods 27.366, 27.366), 9.02 mV of 1.1 GHz at rfp, 27.7 mV of 100 MHz at bbi,
  20.512 mW, 32353 timepoints in 904 s; at 1e-4: 27.113 dB (27.117, 27.109), 7.32 mV, 22.5 mV,
  20.509 mW, 80400 timepoints in 2721 s. The cancelled residual is a small difference of two large
  currents, and 1e-3 leaves it 20% high. TX off at 1e-3 on the same netlist (window from 60 ns): 27.287 dB
  (27.290, 27.285), 978 s; at 1e-4: 27.303 dB (27.306, 27.300), 73585 timepoints in 2991 s (same deck
  and netlist). TX off moves by 0.016 dB and TX on by 0.25 dB, so on this netlist (TX on read
  from 50 ns, TX off from 60 ns) the drop is 0.19 dB at 1e-4 and 0.08 dB at 1e-3 (the TX-on gain above
  the TX-off one). Left as it is: the bench keeps 1e-3, because 1e-4 takes three times as long and the
  rx bench already sets CI's wall time; the drop it prints is uncertain by about 0.25 dB, against a
  limit of 1 dB. The TX-on transient has since run at 1e-4 (gain-drop convergence, below).

## Gain-drop convergence (rx transients)

The gain drop is a difference of two gains read in transients with large signals, so each transient's
step control is chosen by a tenfold test: tightened tenfold, neither gain may move by more than
0.02 dB. The test is the bench `rx_convergence` (`signoff sim signoff/ishcan.toml rx_convergence
--corner typical,slow`), which runs the rx bench's own trims and decks over the settling time and one
10 MHz period (60 + 100 ns, as the whole 260 ns at the tighter controls would take hours), the four
transients side by side. Run on commit af727cc, whose circuit is that of the CI run of 4679741 (the
later commits changed the register's stimulus before its load, and the bench's checks); xtrtol 7,
KLU, tmax 20 ps in every run. The seconds are wall time, with 12 to 16 simulations on 8 cores.

| corner, code | transient | reltol | gain I | timepoints | s | moved |
|---|---|---|---|---|---|---|
| typical, R +23 C +7 | TX off | 1e-3 | 27.5134 dB | 20477 | 755 | |
| | | 1e-4 | 27.5273 dB | 44921 | 2463 | +0.0139 dB |
| | TX on | 1e-4 | 27.4736 dB | 44790 | 2478 | |
| | | 1e-5 | 27.5400 dB | 97709 | 5242 | +0.0664 dB |
| slow, R +26 C +6 | TX off | 1e-3 | 26.9642 dB | 18137 | 700 | |
| | | 1e-4 | 26.9698 dB | 41031 | 2161 | +0.0056 dB |
| | TX on | 1e-4 | 27.0242 dB | 41181 | 2223 | |
| | | 1e-5 | 26.9994 dB | 85549 | 4404 | -0.0249 dB |

- **TX off passes at reltol 1e-3** at both corners (0.014 and 0.006 dB), and is kept there.
- **TX on at reltol 1e-4 does not pass**: it moved 0.066 dB at typical and 0.025 dB at slow. At the
  tighter control G_off - G_on is -0.013 dB at typical and -0.030 dB at slow: the TX-on gain sits a
  little above the TX-off one, and the drop itself is a few hundredths of a dB, below what the 1e-4
  run still gets wrong. On the first netlist the TX-on gain moved 0.25 dB from 1e-3 to 1e-4 (transient
  start states), so its error falls about tenfold a decade; the cancelled residual at rfp is the
  small difference of two currents of about 2.9 mA, whose relative error the tolerance sets.
- **Second attempt: TX on at reltol 5e-5**, tested against 5e-6 (a scratch copy of the bench on
  7cd4af9 with only that setting changed and the TX-off runs left out, `signoff sim ... rx_convergence
  --corner typical,slow`): typical 27.5293 dB (55763 timepoints, 2232 s) and 27.5393 dB (121910,
  4488 s), moved +0.010 dB, which passes; slow 27.0252 dB (50666, 2039 s) and 26.9867 dB (106636,
  3631 s), moved -0.039 dB, which does not. The TX-on gain at slow reads 27.024, 27.025, 26.999 and
  26.987 dB at 1e-4, 5e-5, 1e-5 and 5e-6: it has not settled at 5e-6, and it does not fall as a power
  of reltol, so a tighter reltol alone is not the way to a passing control at an affordable cost. At
  typical it has settled (27.540 and 27.539 dB at 1e-5 and 5e-6). Next to try: the integration
  method (trapezoidal against gear, whose damping of the balun's Q of 10 depends on the step) and the
  absolute tolerances, each by the same test.
- **Third attempt: the trapezoidal rule** in both transients, at the same reltols (1e-3 TX off, 1e-4
  TX on) against tenfold tighter. Until then every transient ran gear (order 2), the `method=gear`
  of signoff's `[spice] options` in the header, which the decks did not override. A scratch copy of
  the bench on a4cc468 with only `method=trap` added to each transient's `.option` line,
  `signoff sim ... rx_convergence --corner typical,slow`, eight simulations on 8 cores:

  | corner | transient | reltol | gain I | timepoints | s | moved |
  |---|---|---|---|---|---|---|
  | typical | TX off | 1e-3 | 27.5454 dB | 15909 | 458 | |
  | | | 1e-4 | 27.5469 dB | 34148 | 1050 | +0.0014 dB |
  | | TX on | 1e-4 | 27.5338 dB | 34560 | 1058 | |
  | | | 1e-5 | 27.5453 dB | 74733 | 2048 | +0.0115 dB |
  | slow | TX off | 1e-3 | 26.9937 dB | 14421 | 419 | |
  | | | 1e-4 | 26.9890 dB | 31264 | 985 | -0.0047 dB |
  | | TX on | 1e-4 | 26.9413 dB | 31391 | 958 | |
  | | | 1e-5 | 26.9710 dB | 64738 | 1725 | +0.0297 dB |

  TX off passes at both corners (0.001 and 0.005 dB, against gear's 0.014 and 0.006 dB); TX on
  passes at typical (0.012 dB) and misses at slow by 0.010 dB (0.030 dB). Gear read the TX-off gain
  0.02 dB under the trapezoidal rule even at 1e-4 (27.527 against 27.547 dB at typical, 26.970
  against 26.989 dB at slow), and its reading rose as the step fell, as gear's numerical damping
  would make it (the trapezoidal rule has none).
  The trapezoidal rule also takes 23% fewer timepoints at the same reltol (34560 against 44790 for
  TX on at typical). At the tighter control G_off - G_on is +0.002 dB at typical and +0.018 dB at
  slow. The bench now runs both transients with the trapezoidal rule, TX off at 1e-3 and TX on at
  1e-4; TX on stays open at slow, with 0.030 dB as its best figure.
- **Fourth attempt: the trapezoidal rule at 5e-5** for TX on, against 5e-6 (a scratch copy of the
  bench on a4cc468 with the trapezoidal rule and that reltol, the TX-off runs left out, `signoff sim
  ... rx_convergence --corner typical,slow`, run beside the CI run of 90c29fe): typical 27.5400 dB
  (44558 timepoints, 2646 s) and 27.5458 dB (93338, 4070 s), moved +0.006 dB; slow 26.9421 dB (39355,
  2276 s) and 26.9767 dB (80496, 3669 s), moved +0.035 dB. At slow the TX-on gain reads 26.941,
  26.942, 26.971 and 26.977 dB at 1e-4, 5e-5, 1e-5 and 5e-6: a step of 0.03 dB between 5e-5 and 1e-5
  and little change on either side of it, as gear's readings at slow had (27.024, 27.025, 26.999 and
  26.987 dB). Not a power of reltol, then, but a change of regime between 5e-5 and 1e-5 at slow only,
  whose cause was not found; a tenfold test that starts at 5e-5 or above straddles it. 5e-5 is not
  taken (1.25 to 1.29 times the timepoints, and no better at slow).
- **Run again on the extracted front end** (the LNTA and the mixer drawn and extracted): the bench
  `rx_convergence` as it stands (trapezoidal rule, TX off 1e-3 and TX on 1e-4 against tenfold
  tighter), `signoff sim signoff/ishcan.toml rx_convergence --corner slow` on 64f0f6c, its four
  simulations beside the CI run of that commit; typical was not run again (it passed in the third
  attempt, and the machine had no room for four more):

  | corner | transient | reltol | gain I | timepoints | s | moved |
  |---|---|---|---|---|---|---|
  | slow, R +26 C +6 | TX off | 1e-3 | 26.6046 dB | 14488 | 419 | |
  | | | 1e-4 | 26.5957 dB | 28626 | 950 | -0.0089 dB |
  | | TX on | 1e-4 | 26.6154 dB | 28656 | 1023 | |
  | | | 1e-5 | 26.5884 dB | 61090 | 2220 | -0.0270 dB |

  TX off passes (0.009 dB); TX on misses at slow by 0.007 dB, as on the schematic front end (0.030
  dB). At the tighter control G_off - G_on is +0.007 dB; at the bench's, -0.011 dB. The extracted
  mixer and LNTA moved the conversion gain at slow from 26.99 to 26.60 dB (TX off at 1e-4).
- **The charge tolerance.** ngspice bounds each capacitor's truncation error by reltol times the
  larger of its charge and chgtol (1e-14 C) over the step, so a device charge under 10 fC is held
  only to reltol x 1e-14 C / step, about reltol x 1 mA at a 10 ps step, which is more than the desired
  tone's currents. chgtol 1e-16 (with the trapezoidal rule, TX on, reltol 1e-4) took 10902
  timepoints for the first 25 ns against 4718 (scratch copy as above, typical), 2.3 times; tenfold
  tighter (1e-5, 1e-17) 24755. Its accuracy was not measured: at 2.3 times the TX-on transient's
  cost CI could not carry it.
- The bench keeps TX on at 1e-4, the setting CI can afford: gear at 5e-5 took 1.24 times its
  timepoints and passed at typical only. The gain drop is printed with its signed difference (`gain_diff_db`); it is
  uncertain by about 0.07 dB at typical and at least 0.04 dB at slow, against its 1 dB limit, and the
  drop itself is a few hundredths of a dB. The item stays open in `signoff/pending`.

## Logic (trim_reg)

- **Detailed routing took 273 s for 12 flops and ended clean only at its 27th iteration** (flow,
  scratch run of the kit's stock flow). One Metal3 spacing violation between clk and VDD, 1 um
  inside the die's east edge, stood from the first iteration on; with the platform's own tracks
  instead of the cells' grid the same kind of violation stood (VDD against code[7], Metal3, east
  edge). Cause: a pin on the left or right edge is on Metal3 and its route crosses the via stacks
  where every Metal1 rail meets the power ring. Fix: pins on the top and bottom edges only
  (`PLACE_PINS_ARGS`); the route is clean after three iterations and the whole flow takes 84 s
  (scratch run), 94 s with OpenSTA in the flow bench.
- **Yosys wrote the register flat, with no subcircuit line**, and took each cell's pin order from
  the Liberty, which has no supply pins, so the instances would not have matched the kit's
  standard-cell SPICE. Cause: `write_spice` writes the top module flat, and the order of a cell's
  pins is its module's. Fix: the script reads blackboxes in the order of the kit's `.subckt` lines,
  adds VDD and VSS to the register and connects them to every cell, and clears the top attribute
  before `write_spice`; the function that writes the netlist checks its pin list and that it holds
  reset flip-flops. The register then resets, loads and holds on transistors at typical
  (trim_reg_tran: every wrong-bit count 0, clock to output 0.22 ns into 10 fF).
- **Every residual that the logic bench compared through the model was clipped** (first cut, logic
  at typical: 2.9 to 6.5 V at the baseband against the TIA's 0.61 V range). Cause: the bench drove
  the model at full TX level, which the search never reads at. The comparison still held, but on
  readings that mean nothing. Fix: the bench runs at the search's own 26 dB backoff; the printed
  residuals are 0.066 to 0.33 V and none of the 370 references clips (logic, typical).

- **The whole receiver's operating point fell back to source stepping with trim_reg in it** (107 s
  an operating point, two of them a transient: scratch rx deck at typical). Cause: a flip-flop held
  in reset leaves nodes between two off devices, and the muxes ahead of it more, so Newton from the
  receiver's guesses and gmin stepping both failed. Guesses on the code pins alone did not help
  (51 s). Fix: the rx bench solves the register alone in reset, at the trimmed code's inputs, in its
  front-end session, and writes every node of it as a first guess; the receiver's operating point then
  converges directly (4.4 s).

- **The rx transients took 46 to 52 minutes a corner on the extracted canceller** (CI run of
  1ef1fc0). Cause: the canceller, static through the run, holds 660 of the receiver's 800 MOS
  fingers and 3151 wiring capacitors. A 15 ns piece of the TX-off transient at typical took 85 s as
  extracted, 57 s with the wiring capacitors left out and 7 s with no canceller at all (scratch
  decks, for the split only). Fix: the transients use KLU, which takes exactly the timepoints of the
  default solver: the whole TX-off transient at typical took 1375 s against 2052 s, and its gain
  agreed within 1e-9 dB (scratch runs side by side, code R +23 C +5). A looser trtol (20) took 1141 s
  and moved the gain by 0.001 dB; it was not taken, because the TX-on gain is the one that moved with
  reltol. KLU still aborts the .ac of the front end, so the searches keep the default solver. Each
  search reading costs about 0.63 s, nearly all of it the operating point, which ngspice solves
  again even when nothing has changed; with each switch's two fingers merged into one device (a
  scratch edit of the extracted netlist, 660 to 412 devices) it took 0.36 s. Drawing the switches
  as single fingers would give that, but would put a whole 8 um diffusion on every unit's inner node
  in place of the shared middle one of two 4 um fingers, about three times the junction area there,
  and turn the R units' current by a few degrees (hand estimate); it was not done. The benches now
  merge the fingers in the netlist that they simulate instead (CI time).

- **The rx bench stopped at slow_cold on a singular matrix** (CI run of e17ca63, stopped there). With
  trim_reg in the deck the receiver's operating point at slow_cold no longer converged directly:
  dynamic gmin stepping met a singular matrix at the LNTA output under KLU and failed, and true gmin
  stepping then completed (0.562 V at lnp; the default solver took the same path without the
  warning). The session took any "singular matrix" line as fatal. Fix: such a line is fatal unless a
  later gmin or source stepping of the same command completes (`tests/test_ngspice_lines.py`), and
  the session's log is flushed before it raises, so that the run folder keeps what ngspice said.

- **The rx bench stopped at fast on the transients' operating point** (CI run of e6acd2b, the first
  with the fingers merged). The receiver's operating point at fast and slow_cold was already reached
  only by gmin stepping (CI run of e95f0ac); with the merged netlist's other rounding every DC method
  failed at fast (dynamic gmin stepping met a singular matrix at the TIA's CMFB sense node cms), and
  ngspice fell back to a transient operating point, which the session takes as fatal. The hand-set
  guesses covered only the TIAs' first-stage outputs. Fix: the rx bench solves one TIA alone as the
  model bench drives it, in its front-end session, and writes every inner node of it as a first guess
  for both TIAs. The receiver's operating point then completes directly at typical and slow, by
  dynamic gmin stepping at fast and by true gmin stepping at slow_cold (scratch operating points on
  the decks of that run).

- **The rx transient ran no further than the register's check** (first cut of the d_cosim bench,
  scratch copy with a short window at typical). The transient stops at 4 ns so that trim_reg's load
  can be checked before the long run, with `stop when time > 4n`; `resume` then stopped again at the
  next timepoint, as the condition still held. Fix: `delete all` before `resume`; the run then goes
  on to its end in the same analysis.
- **trim_reg in d_cosim loaded R +4 for R +5** (`tests/test_register_load.py`, four runs in a row
  within about five minutes while the machine ran twelve simulations at once; 55 runs after that,
  25 of them beside eight busy processes, loaded R +5 every time). The wrong bit was one that its
  source held at 1.2 V from time zero; the cause was not found. The bench's check at 4 ns stopped
  the run, as it should. Change: every code bit now starts at its complement and takes its level at
  0.5 ns, inside the reset, so each reaches the logic as an event after the operating point; 40 runs,
  four at a time at a load of 15, loaded the code every time (the same test's deck).
- **A second analysis in a process that holds the register hung it** (the first cut of the test's
  "twice" case: 2 of 20 runs waited for good inside d_cosim, the simulator and libvvp each waiting on
  the other, gdb on the stuck process). libvvp's "already run" on stderr came too late to be read.
  Fix: the bench refuses to start the transient where an analysis has already run in the session,
  or where the register's image cannot be read, before d_cosim is stepped.
- **A register image that could not be opened hung its process** (the first cut of
  `tests/test_register_load.py`, 300 s time-out, once under pytest). It did not come back once the
  test's processes had an empty standard input, but the "twice" case above showed the same kind of
  wait; the bench now checks that the image can be read before the transient starts.

## CI time

CI aims at 30 minutes on 8 cores. The CI run of e95f0ac took 73 min 52 s (SIGNOFF PASS), of 1ef1fc0
73 min 23 s, and of d44d76b, with the fingers merged, 60 min 43 s (66 min 33 s for the same benches on ccf9980). What was tried, with each run:

| attempt | run | result |
|---|---|---|
| rx transients at reltol 1e-3, not 1e-4 | scratch rx decks at typical | 3.0 times faster; the TX-on gain 0.25 dB higher (kept, noted under transient start states) |
| full-node first guesses for the front end | 25 readings timed in one session | 27-39 Newton iterations down to 5-13, time unchanged (reverted) |
| KLU in the rx transients | TX-off transient at typical, side by side | 2052 s to 1375 s, gain within 1e-9 dB (kept) |
| rx listed first in the configuration | CI run of e95f0ac | signoff started the 24 cancel runs first all the same |
| trtol 20 in the transients | TX-off transient at typical | 1375 s to 1141 s; not taken, as the TX-on gain moves with the step control |
| parallel fingers merged in the simulated netlist | 20 ns pieces of the TX-off deck at typical; `signoff sim` of cancel, nf, model and rx at typical | the same Newton iterations and timepoints; 89 to 57 s without trim_reg, 144 to 110 s with it; cancel, NF and model figures unchanged to the printed digit; rx transients 28 against 41 min (kept, below) |
| tmax 50 ps, not 20 ps, in the rx transients | `signoff sim` of rx at typical, merged, side by side | 24 against 28 min; TX-on gain 0.021 dB lower, period-to-period difference 0.022 against 0.009 dB; not taken, as rx_settled had 0.014 dB left at slow |
| clock phases as a tanh-shaped sine with the pulse's 20 ps edges, no breakpoints | 20 ns pieces of the TX-off deck at typical | 89 to 72 s on the unmerged deck, with twice the rejected steps; with the fingers merged (and tmax 50 ps) 59 s against 57 s for the pulses; not taken |

What sets the time is the MOS count that every Newton iteration evaluates: PSP's evaluation is 70%
of the profile of a transient (perf, 9 ns piece at typical). The extracted canceller writes each
two-finger switch as two devices with the same four nets, drain and source swapped (660 MOS, 248
pairs), and trim_reg on the kit's standard cells adds 528 MOS that sit still after the load.

- **Fingers merged.** `benches/frontend.py` writes the included netlist again with each set of MOS
  that share nets, model, size and diffusion (after the swap) as one device with m = their count:
  660 to 412 in the canceller. This is exact where there is no mismatch: a 20 ns piece of the
  transient took the same 8527 iterations at 2208 timepoints, cancel, NF and model read the same
  figures at typical, and `tests/test_fingers.py` finds a merged pair's currents equal to 1e-9. With
  mismatch each pair takes one draw, whose threshold and mobility spread the kit scales by
  1/sqrt(m) (its width and length offsets it does not, so those spread a little wider than for two
  fingers); the samples are other draws than the unmerged ones. Over a whole
  260 ns transient the changed rounding takes other timesteps: at typical the TX-off gain read 27.511
  against 27.512 dB and the TX-on gain 27.439 against 27.469 dB, which is the transient's own
  numerical spread at reltol 1e-3 (see the reltol row).
- **What is left.** In the CI run of d44d76b the spec runs held about 450 core-minutes of
  single-threaded ngspice (run folders' first and last writes): the eight rx transients about 300
  (36 to 42 min each, started after 12 min of cancel runs), the 24 cancel runs 104, lo_gen 17, nf
  11, model 7, the rx searches, flow and the rest about 10. Without trim_reg a merged 20 ns piece
  took 57 s against 110 s, so the transients would still hold about 160 core-minutes and the whole
  about 300, over 38 minutes on 8 cores before the tests, the drawing and the faults (5 min). The
  30-minute aim is out of reach on this machine while rx runs its two 260 ns transients at four
  corners on the extracted canceller, and trim_reg in them (review case D4) nearly doubles each.

- **trim_reg in d_cosim, and the TX-on transient at 1e-4** (CI run of 4679741, 94 min 44 s, with
  four convergence simulations on the same machine). trim_reg now runs as gate-level logic in d_cosim,
  which takes its 528 MOS out of both transients, and the 20 mismatch samples of the cancel bench
  skip the width sweeps. The tenfold test then put the TX-on transient at reltol 1e-4 (gain-drop
  convergence): 67589 to 78146 timepoints a corner, 59 to 64 minutes of wall time on the loaded
  machine, about 50 minutes of one core alone (3000 s of CPU for 260 ns, scaled from the
  convergence runs). The TX-off transients at 1e-3 took 29 to 34 minutes there, the cancel runs 5 to
  15 minutes each (eight at a time). With 13 minutes of cancel runs ahead of it, the TX-on transient
  alone holds CI over 60 minutes; the 30-minute aim stays out of reach while the gain drop is read
  from these transients, and `ci-time` stays open. The CI run of 81f5d0c, the same benches with only
  two other simulations on the machine for its first 33 minutes, took 70 min 44 s: TX off 23 to 25
  and TX on 44 to 50 minutes a corner, every figure the same to the digit.
- **The trapezoidal rule** (CI run of 90c29fe, 69 min 38 s, with the four simulations of the fourth
  convergence attempt on the same machine throughout). The rx transients now run the trapezoidal
  rule, which takes about 23% fewer timepoints than gear at the same reltol: TX off 23541 to 28078
  timepoints (23 to 26 min a corner), TX on 51028 to 62800 (40 to 45 min), against 29663 to 33519 and
  67589 to 78146 with gear. The CI run of b19ced1, the same benches with nothing else on the
  machine, took 58 min 42 s: TX off 17 to 20 and TX on 34 to 41 minutes a corner, every figure the
  same to the digit. The TX-on transient still holds CI near an hour.
- **The LNTA and the mixer extracted** (`.ci/run` of b515028 in a clean clone, nothing else on the
  machine): 72 min 37 s, SIGNOFF PASS on all four configurations. The block sign-offs of the
  canceller, the LNTA and the mixer took 3 min 19 s together (run of 64f0f6c); the rx transients now
  run 420 ns against 260 ns (160 ns of settling; receiver on the extracted front end): TX on 65234 to
  81058 timepoints, 39 to 48 min a corner, TX off 22 to 25 min. On 64f0f6c, with 60 ns of settling,
  CI took 61 min 15 s and failed rx_settled at slow.

## Real-number model

- **The exhaustive search took 0.29 ms a code** in Icarus, so 200 draws of 63 x 63 codes would have
  taken about 4 minutes (scratch bench of the model). Cause: Icarus spends about 14 us on each call
  of a function, and the first cut evaluated every code through complex-number functions and a loop
  over the groups. Fix: the per-code path in `model/canceller.sv` and `model/front_end.sv` is written
  out in real arithmetic, and the canceller tabulates its steered sums for every magnitude once a
  draw; a code now costs about 0.04 ms and 200 searches about 33 s (model, typical).
- **The model's phase was 1.1 deg further off at full scale than the terms warranted** (-2.3 against
  -1.2 deg at (+31, 0), scratch solve of the typical block admittances). Cause: the replica lines'
  capacitance was taken from code zero's txp admittance, which already holds the txp-to-txm
  capacitance, and that capacitance was then added again. Fix: `benches/model.py` subtracts it
  before it takes `c_txp` and `c_txm`.
- **cocotb found no test module** ("No module named ...") when the bench ran the model. Cause:
  cocotb's runner gives the simulator's Python the module path of the process that calls it, not
  PYTHONPATH. Fix: `run_model` in `trim/model_target.py` puts the project's folders on that path.
- **The canceller's drawing failed at a kit PCell** (FileNotFoundError on
  `/tmp/bondpad_code_pre.py`, make gds). Cause: the kit's PCell library writes and deletes
  preprocessed modules of fixed names in the shared temporary folder, and another drawing was
  running at the same time. Fix: `layout/canceller.py` gives its PCell processes a temporary folder
  of their own under `build/layout/`.
