# Review findings and what covers them

The review's cases, the failing case and its fix, are in `doc/design_review.rst`. This table says
where each stands in the design.

| # | covered by | figure | state |
|---|---|---|---|
| R1 | `benches/rx.py` | `gain_drop_db`, 1.1 GHz level at rfp in both transients | built |
| R2 | `benches/rx.py` | the four trimmed codes, their .ac gains, `ac_gain_code0_db` | built |
| R3 | `benches/cancel.py`, `tests/test_cases.py` | each case's EMF phase, Norton size, code angle | built |
| R4 | `benches/port.sp` | `port_r_ohm`, `port_nf_290_db` | built |
| R5 | the model | `fs_gain_err_db`, `fs_phase_err_deg` | pending: the model is not built |
| R6 | `benches/nf.py` | `nf_code0_db`, NF at each trimmed code | built |
| R7 | `benches/cancel.py`, README | `readings_max`, CI wall time | built |
| R8 | `benches/lo_gen.sp` | `fmax_ghz` against 4.0 GHz | built |
| S1 | `trim/search.py`, `tests/test_search.py` | backoff and `ClippedReading` | built in the procedure; the model's clipping is pending |
| S2 | `cells/tia.spice`, `benches/blocks/tia_startup.sp` | `startup_ok` | built |
| S3 | `benches/frontend.py`, `benches/port.sp` | `nf_db`, `port_nf_290_db` | built |
| S4 | `benches/cancel.py` | `cancel_db` (x_off at the trimmed code) | built |
