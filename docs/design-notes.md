# Design notes

Each entry is a design failure met while building the receiver: what was seen, its cause, the fix, and
the run that showed it. Runs are `signoff sim signoff/ishcan.toml BENCH --corner CORNER` unless
another deck is named.

## Canceller and trim procedure

- **Every reading fell back to gmin stepping.** Each .ac reading took 1.2 s against 0.2 s (trim, slow).
  Cause: the LNTA's and bias's high-impedance nodes (CMFB amplifier, gate bias) start from 0 V at every
  operating point. Fix: `.nodeset` first guesses for those nodes in `benches/frontend.inc`; the
  solution is unchanged.
- **Codes with a sign bit and a magnitude bit set still need gmin stepping.** With the fix above,
  readings at such codes take 1.3 s (typical) to 2.3 s (slow) against 0.2 s at codes with positive
  signs (scratch decks of the canceller alone and of its group driver alone). Cause: the PSP model's
  Newton iteration from an all-zero guess does not settle a pass device whose gate is driven by the
  sign inverter; NAND and transmission-gate decoders both showed it, an NMOS-only pass did not (but
  gives a degraded high level). Open: readings are priced at the slower figure in the CI budget.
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
