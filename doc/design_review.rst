Design review
=============

The plan was reviewed by reading and hand calculation, with no simulation: first the architecture
against the specification (R1 to R8), then the plan and the specification once more (S1 to S4), then
the plan for the drawn canceller, the model and the logic with the first build in hand (D1 to D5).
The first build itself was then reviewed against its runs (F1 to F4). With the specification built and
signed off, the built cells and benches (B1, B2), the drawn canceller and its extracted netlist (L1 to
L5) and the plan for the next work (P1 to P5) were read once more, with short single-thread runs where
a claim needed one. Each failing case below held
for what was reviewed. The severity says what the fault would have done to the product: *high* means
a row would pass while the circuit or the handset fails. The last column says where each case
stands in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - R1
     - The gain-drop reference kept the replica on at the trimmed code with no leakage, so the
       canceller injected about 2.9 mA into rfp uncancelled and the drop read zero or negative.
     - high
     - Reference with the TX source off (leakage and replica zero, resistors kept), same code;
       the drop is the absolute difference.
     - rx bench: 1.1 GHz level at rfp in both transients, ``gain_drop_db``
     - built
   * - R2
     - Conversion gain taken at codes zero overstated the margin by up to 2 dB.
     - medium
     - Gain and power at the trimmed code that loads rfp most, chosen by the .ac gain at 1.2 GHz.
     - rx bench: the four codes, their .ac gains, the codes-zero gain and the code used
     - built
   * - R3
     - Two definitions of leakage phase that differ by about 58 degrees.
     - medium
     - Phase is the leakage EMF's against the replica EMF; size is the Norton current into rfp held
       at 0 V, in units of full scale.
     - cancel bench prints each case's set phase, Norton size and code angle;
       ``tests/test_cases.py``
     - built
   * - R4
     - Two 50 ohm sources on rfin (a 25 ohm source and a cold pad).
     - high
     - One noisy 50 ohm antenna resistor with a series EMF of desired tone plus copied leakage.
     - port bench: ``port_r_ohm``, ``port_nf_290_db`` (rows port_resistance and port_nf)
     - built
   * - R5
     - The model's rfp was an ideal current source, 2-6 dB and 14-36 degrees off at full scale.
     - high
     - rfp solved as a node with the antenna, LNTA and canceller admittances.
     - model bench: ``fs_gain_err_db``, ``fs_phase_err_deg``, also at (+22, +22)
     - built
   * - R6
     - The NF budget split did not close for an R-heavy code.
     - medium
     - Balun and LNTA at most 3.4 dB at codes zero, canceller 2.0 dB.
     - nf bench: ``nf_code0_db`` and NF at each trimmed code, every corner
     - built
   * - R7
     - CI time undercounted; a reading with alterparam and reset cost about 2 s.
     - medium
     - Codes as sources changed with alter, no reset, a code read once per search.
     - cancel bench prints ``readings_max``; the README records the wall time of the quoted run
     - built
   * - R8
     - The divider might not reach the 2 GHz band edge (a 4 GHz clock) at the slow corner.
     - high
     - lo_gen must divide a 4.0 GHz clock at every corner.
     - lo_gen bench, row lo_gen_fmax (at least 4.0 GHz)
     - built
   * - S1
     - The production search at full TX power puts up to 3.8 V of baseband residual on a TIA that
       clips near 0.7 V, so the four quadrant readings can be almost equal and the sign of R chosen
       wrongly, while every linear reading passes.
     - high
     - The search runs with the TX level backed off by 26 dB and reads its result and the eight
       neighbours again at full level; a target that clips raises ``ClippedReading``. The model's
       clipping comes with the model.
     - ``tests/test_search.py`` (backoff with a clipping target); ``tests/test_model.py`` and the
       model bench (without the backoff the search clips on the model, with it it lands)
     - built
   * - S2
     - The TIA has a second stable state with inputs and outputs at vdd when vdd comes up before
       the bias.
     - high
     - A start-up device pulls the TIA inputs down while the output mean sits above about 0.8 V.
     - tia_startup bench at every corner, row tia_startup
     - built
   * - S3
     - NF referred to an antenna resistor at the corner's temperature reads 0.7 dB low at 85 C.
     - medium
     - NF is taken with the antenna resistor noiseless, as 1 + added noise over 4 k 290 K 50 ohm.
     - nf bench at every corner; port bench ``port_nf_290_db``
     - built
   * - S4
     - The canceller's loading of the desired path (about 1 dB) was counted as cancellation.
     - medium
     - x_off is taken at the same trimmed code with the replica EMF at zero, its resistors kept,
       for the cancellation and width rows.
     - cancel bench: ``cancel_db`` and, for comparison, ``cancel_code0_db``
     - built
   * - D1
     - The first guesses named the canceller's inner nodes as in the schematic
       (``xcanc.xrp0.bb``). The extracted netlist is flat, so those guesses dangle, ngspice drops
       them without a word, and readings fall back to gmin stepping (1.3 to 2.3 s each, 45 to 60
       minutes of CI).
     - high
     - The benches write the canceller's first guesses from the netlist that they include
       (``x/n`` in the schematic, ``x_n`` extracted), and stop where a guessed node is missing from
       the netlist or from the loaded circuit.
     - ``benches/frontend.py`` (``canceller_guesses``, ``check_guesses``),
       ``tests/test_guesses.py``; cancel, nf, rx and trim on the extracted canceller,
       ``readings_max``
     - built
   * - D2
     - The kit's cap_cmim takes its top plate first and netgen does not permute it; the schematic
       wrote the unit capacitors with the replica first, the reverse of the drawn orientation, so
       all 62 units mismatched in LVS.
     - high
     - Unit capacitors written ``np txp`` and ``nm txm``: bottom plate on the replica side, top
       plate on the switch side, in the schematic and in the layout.
     - LVS of the canceller (``signoff/canceller.toml``)
     - built
   * - D3
     - The model's rfp equation took txp and txm as AC grounds and left out the canceller's fixed
       capacitance on rfp: 0.5 dB and 2.5 to 7 degrees off at full scale.
     - high
     - txp, txm and rfp solved as three nodes with the replica's 50 ohm; the fixed capacitance its
       own term; Y_in measured without the canceller.
     - model bench: ``fs_gain_err_db``, ``fs_phase_err_deg`` at every corner;
       ``tests/test_model.py`` (either term left out moves the full-scale gain beyond the rows)
     - built
   * - D4
     - The trim register never appeared in an ngspice run, so a register whose outputs synthesise
       to constants passed every analog row.
     - high
     - The rx transient synthesises the register for the kit's standard cells, resets it and loads
       the trimmed code through it before settling.
     - rx bench at every corner (the code read back at the canceller's pins at the settling time,
       ``trim_reg_code_r`` and ``trim_reg_code_c``; the bench stops if it differs from the trimmed
       code); ``tests/test_rx_window.py`` (pin levels to a code)
     - built
   * - D5
     - A logic bench around a model whose parameters come from a corner could not be corner-free.
     - medium
     - The logic bench runs at typical with its blocks listed; only the flow bench has no corner.
     - logic bench, rows logic_bench and logic_reset
     - built: the logic bench lists the model's blocks, makes the model's parameters at typical in its
       own run, and loads 183 seeded codes through the register into the model against a second
       model driven straight (370 exact comparisons, with the reset ones); the sign-reset fault
       fails it with 4 failures, all at the pins, as r_s at magnitude zero steers no unit
   * - F1
     - In the TX-on transient the 10 MHz gain read 26.85 to 27.21 dB for one-period windows from 20
       to 40 ns, and the gain drop (0.17 dB) was of the order of that spread: the replica reached rfp
       2 ns before the leakage, and the kick and the tone's own start were still decaying.
     - high
     - The clock is held until the leakage has arrived, the divider is guessed in a running state,
       and the gain is taken over two whole periods from 60 ns; each period's gain is printed and the
       drop is withheld unless they agree within 0.05 dB. reltol 1e-3 and 1e-4 were compared once.
     - rx bench: ``gain_settle_db`` (row rx_settled), each period's gain; ``tests/test_rx_window.py``
     - built; reltol 1e-3 reads the TX-on gain 0.25 dB high (design notes)
   * - F2
     - The LNTA's CMFB showed 12 dB of DC loop gain and 49.6 degrees at slow_cold.
     - medium
     - The figure was the loops deck's transient operating point, not the circuit (46 dB once
       solved). The crossed corners found the real weak point, 30.0 dB at fast transistors, 85 C and
       1.14 V, where the amplifier's output device had 0.10 V across it; the sense divider now takes
       0.875 of the output common mode (42.3 dB there, 46 to 48 dB at the four corners).
     - loops bench: ``lnta_cmfb_dc_db`` (rows lnta_cmfb_gain and lnta_cmfb_gain_hot_low, at least
       30 dB); crossed corners in the design notes
     - built
   * - F3
     - The loops deck fell back to a transient operating point at slow_cold, and tia_startup at
       typical, so their results could rest on an unsolved state.
     - medium
     - loops: a first guess for the TIA's bias node, which the bench's 20 uA drove from 0 V; every
       corner now solves by Newton iteration. tia_startup: its holds are on at the operating point,
       and the transient operating point is shown to be the held state that the bench means.
     - loops and tia_startup logs at every corner; row tia_startup and its planted fault
     - built
   * - F4
     - The review table called the review the work of three reviewers by hand and kept its coverage
       in a second document.
     - low
     - One table in ``doc/``, its coverage column merged, the wording as done: by reading and hand
       calculation.
     - this table
     - built
   * - B1
     - The gain drop (0.07 to 0.17 dB) was smaller than the TX-on transient's own numerical error:
       reltol 1e-3 read the TX-on gain 27.366 dB against 27.113 dB at 1e-4, so the row did not
       measure the circuit.
     - high
     - Each transient's step control chosen by a tenfold test (a tenfold tighter control moves
       neither gain by more than 0.02 dB), at typical and slow; the signed difference
       G_off - G_on printed beside the drop.
     - bench rx_convergence at typical and slow, recorded in the design notes; rx bench:
       ``gain_diff_db``
     - open: with the trapezoidal rule TX off passes at reltol 1e-3 (0.001 dB typical, 0.005 dB
       slow) and TX on at 1e-4 moves 0.012 dB at typical and 0.030 dB at slow; with gear TX on
       moved 0.066 and 0.025 dB at 1e-4, and 0.010 and 0.039 dB at 5e-5; the trapezoidal rule at 5e-5
       moved 0.006 and 0.035 dB. Four attempts recorded; stands in ``signoff/pending``
       (rx-step-control)
   * - B2
     - The TIA's reference mirror was cut with its output at 0.35 V, but the pin is the TIA's
       diode at 0.50 to 0.60 V: the TIAs ran 18.2 to 20.6 uA against 20 uA, and the loops, TIA
       and model benches fed the TIA from an ideal 20 uA.
     - medium
     - The TIAs' mirror takes its own cascoded copy of iref into a PMOS diode of its own; every
       bench of the TIA takes its bias from the bias cell.
     - loops bench: ``tia_ibias_ua`` at every corner; rx bench: ``tia_bias_i_ua``,
       ``tia_bias_q_ua``; row loop_stability; the model's TIA range
     - built
   * - L1
     - The replica reached the units through about 48 ohm of narrow Metal5 spine and Metal4 row bus:
       both DACs about 5% low and C 6 deg off orthogonal from R, which a C-only extraction hides.
     - high
     - TopMetal1 row buses above the MIMs, TopMetal2 spines fed at the middle: at most 0.80 ohm pin to
       farthest unit at the high corner, 0.95 ohm at 85 C.
     - squares and resistance printed by ``layout/canceller.py``, in the design notes; canceller_fs
     - built
   * - L2
     - TX rode on the switch gates (txm to cp4 8.1 fF) and the enable lines loaded rfp (rfp to cmb0
       15.0 fF, to rmb0 12.7 fF).
     - medium
     - Grounded shields: Metal4 under the buses over the next enable channel, Metal3 between the
       channel and rfp: 0.081, 0.105 and 0.149 fF; rfp's wiring 321 to 343 fF.
     - ``layout/couplings.py`` on the extracted netlist, before and after (design notes)
     - built
   * - L3
     - A C unit's TX+ node coupled 0.534 fF more to its own bus than to the other, its TX- node
       0.317 fF: positive and negative C codes differed by about 0.2 LSB at full scale.
     - medium
     - One tab for each bottom plate, top-plate straps crossing no bus, TopMetal1 shields: both
       branches 0.369 to 0.398 fF.
     - ``layout/couplings.py``
     - built
   * - L4
     - The DAC's return current ran in the substrate tap ring, about 60 mV of TX on every unit's tap.
     - medium
     - Wide row return lines into a Metal3 and Metal4 strap that meets the ring only at the gnd port:
       about 7 mV.
     - design notes (squares); LVS of the drawn canceller
     - built
   * - L5
     - No fill exclusion over the arrays: chip fill could move the rfp capacitance the match was
       centred on.
     - low
     - NoMetFiller over both arrays and the rfp trunk (the per-layer no-fill layers break Magic's
       extraction).
     - the layer in the drawn GDS; design notes
     - built
   * - P1
     - A d_cosim register dies after an operating point in the same process: libvvp complains
       only on stderr, and both transients then run at codes zero.
     - high
     - One analysis in any process that holds the register; the first guesses are checked on a
       copy of the deck without it; the transient stops at 4 ns, where the register's stderr and
       the code at the canceller's pins are checked before the run goes on.
     - rx bench; ``tests/test_register_load.py`` (a missing image and a second analysis stop the
       bench)
     - built
   * - P2
     - Any XSPICE device cuts trtol from 7 to 1 for the whole circuit: 81% more timepoints.
     - medium
     - ``set xtrtol=7`` in the transients, and the log's line that says so is checked.
     - rx bench (stops without the line); the convergence runs use the same setting
     - built
   * - P3
     - The CI budget missed 30 minutes by its own sums.
     - medium
     - Budget written with its packing; where it cannot fit, ci-time stays open with its figure.
     - ``.ci/run`` wall time and core count; each bench's ngspice time
     - open: the CI run of b19ced1 took 58 min 42 s; ci-time stands in ``signoff/pending``
   * - P4
     - A larger desired tone cannot lower the transient's error, which comes through the tone and
       scales with it.
     - medium
     - The step control of each transient chosen by the tenfold test.
     - the convergence runs (design notes)
     - open, with B1
   * - P5
     - Wide spines alone could not reach the 1 ohm feed: the Metal4 row buses leave about 20 ohm,
       and at the bus height the MIM top plates fill TopMetal1.
     - medium
     - Row buses on TopMetal1 above the MIMs (L1); L3 restated as equal crossings.
     - as L1
     - built
